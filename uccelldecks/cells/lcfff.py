def lcfff_x1(circuit):
    raise NotImplementedError
