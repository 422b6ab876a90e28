import sys

from uccelldecks.bench.flop import Flop, main

DFRBP = Flop(
    bench="dfrbp",
    cell="sg13g2_dfrbp_1",
    pins="{q} qn{index} {clock} {d} vddcell vddcell 0",
    supplies=(("vddcell", "vdd"),),
    storage=(("net5", True), ("net2", False)),
    double_edge=False,
    generator=False,
    clock_level="vdd",
    data_level="vdd",
    rate_mhz=200.0,
    # the setup knee lay 110 ps before CLK in a sweep on the schematic at typ, and lies further out at slow
    window_ps=(-450.0, 50.0),
)

if __name__ == "__main__":
    sys.exit(main(DFRBP))
