import sys

from uccelldecks.bench.flop import Flop, main

LCFFF = Flop(
    bench="lcfff",
    cell="uc_lcfff_x1",
    pins="{q} {d} {clock} vddcell vddlcell 0",
    supplies=(("vddcell", "vdd"), ("vddlcell", "vddl")),
    storage=(("s", True), ("qb", False)),
    double_edge=True,
    generator=True,
    clock_level="vdd",
    data_level="vddl",
    rate_mhz=100.0,
    window_ps=(-200.0, 300.0),
)

if __name__ == "__main__":
    sys.exit(main(LCFFF))
