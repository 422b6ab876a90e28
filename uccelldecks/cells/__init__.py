from uccelldecks.cells import lcfff, pgen

FAMILIES = {
    "uc_pgen2_x1": pgen.pgen2_x1,
    "uc_lcfff_x1": lcfff.lcfff_x1,
}

RELEASES = {
    "core": ["uc_pgen2_x1", "uc_lcfff_x1", "uc_lcsa_x1"],
    "next": ["uc_lcfff_x2", "uc_lcmux2_x1", "uc_lcmux2_x2", "uc_lcebufn_x2", "uc_lcebufn_x4", "uc_lsup_x1"],
}
