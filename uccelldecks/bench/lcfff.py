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
    # A sweep on the schematic at slow put each case's least D-to-Q between 140 ps before P rises and 220 ps
    # after, and no capture past 270 ps. The window's 500 ps leave a last bracket of 17 ps, inside the
    # neighbours' 20 ps.
    window_ps=(-200.0, 300.0),
)

if __name__ == "__main__":
    sys.exit(main(LCFFF))
