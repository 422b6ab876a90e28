import sys

from uccelldecks.bench.flop import Flop, main

LCSA = Flop(
    bench="lcsa",
    cell="uc_lcsa_x1",
    pins="{q} {d} {clock} vddcell vddlcell 0",
    supplies=(("vddcell", "vdd"), ("vddlcell", "vddl")),
    storage=(("qb", False),),
    double_edge=False,
    generator=False,
    clock_level="vddl",
    data_level="vddl",
    rate_mhz=200.0,
    # the level shifter delays clkh past CLK at the pin, so D may arrive after that edge
    window_ps=(-400.0, 300.0),
)

if __name__ == "__main__":
    sys.exit(main(LCSA))
