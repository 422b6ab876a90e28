from uccelldecks.cells import lcfff, lcsa, pgen

FAMILIES = {
    "uc_pgen2_x1": pgen.pgen2_x1,
    "uc_lcfff_x1": lcfff.lcfff_x1,
    "uc_lcsa_x1": lcsa.lcsa_x1,
}

RELEASES = {
    "core": ["uc_pgen2_x1", "uc_lcfff_x1", "uc_lcsa_x1"],
    "next": [],
}
