import os
import re
import stat
import sys
from pathlib import Path

import pytest

from uccelldecks.bench import write
from uccelldecks.bench.write import BenchError, Pulse, Trial

ROOT = Path(__file__).resolve().parent.parent
KIT_NGSPICE = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
KIT_CELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VDD = 1.08
RESOLUTION = write.LONGEST_PS / 2 ** write.STEPS
PULSE = Pulse(start=0.0, end=400.0, peak=1.08, rise=130.0, fall=170.0)


def thresholds(*widths, above=True):
    calls = []

    def writes(trial_widths):
        calls.append(list(trial_widths))
        return [(width >= least) == above for width, least in zip(trial_widths, widths)]

    return writes, calls


def bisect(writes, count):
    names = [f"trial{index}" for index in range(count)]
    return write.least_widths(writes, names, [0.0] * count, [write.LONGEST_PS] * count, write.STEPS)


@pytest.mark.parametrize("least", [0.01, 333.3, write.LONGEST_PS - 0.01])
def test_bisection_inside_bracket(least):
    writes, calls = thresholds(least)
    found, = bisect(writes, 1)
    assert least <= found < least + RESOLUTION
    assert len(calls) == write.STEPS + 2


@pytest.mark.parametrize("least", [(300.0, 700.0), (700.0, 300.0)])
def test_bisection_unequal_trials_in_both_orders(least):
    writes, calls = thresholds(*least)
    found = bisect(writes, 2)
    for width, expected in zip(found, least):
        assert expected <= width < expected + RESOLUTION
    assert len(calls) == write.STEPS + 2


@pytest.mark.parametrize("least", [-0.01, 0.0])
def test_bisection_writes_at_low_end(least):
    writes, _ = thresholds(500.0, least)
    with pytest.raises(BenchError, match="trial1 already wrote at the bracket's low end"):
        bisect(writes, 2)


def test_bisection_no_write_at_high_end():
    writes, _ = thresholds(write.LONGEST_PS + 0.01, 500.0)
    with pytest.raises(BenchError, match="trial0 did not write at the bracket's high end"):
        bisect(writes, 2)


def test_bisection_writing_below_a_width_fails():
    writes, _ = thresholds(500.0, above=False)
    with pytest.raises(BenchError, match="low end"):
        bisect(writes, 1)


@pytest.mark.parametrize("answer", [[True], [True, False, True], ["yes", True], [1, 0]])
def test_bisection_garbled_outcomes(answer):
    with pytest.raises(BenchError, match="a write trial gave"):
        bisect(lambda widths: answer, 2)


@pytest.mark.parametrize("steps, lows, highs", [(0, [0.0], [10.0]), (3, [10.0], [10.0]), (3, [0.0, 0.0], [10.0])])
def test_bisection_bad_bracket(steps, lows, highs):
    writes, _ = thresholds(5.0)
    with pytest.raises(BenchError, match="needs at least one step"):
        write.least_widths(writes, ["trial0"], lows, highs, steps)


def sample(shapes, stop, step=0.5):
    times = [index * step for index in range(int(stop / step) + 1)]
    volts = []
    for time in times:
        level = 0.0
        for shape in shapes:
            for (t0, v0), (t1, v1) in zip(shape, shape[1:]):
                if t0 <= time <= t1:
                    level = v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        volts.append(level)
    return times, volts


def assert_pulse(found, expected, start):
    assert found.start == pytest.approx(start, abs=0.05)
    assert found.width == pytest.approx(expected.width, abs=0.05)
    assert found.peak == pytest.approx(expected.peak, abs=1e-6)
    assert found.rise == pytest.approx(expected.rise, abs=0.05)
    assert found.fall == pytest.approx(expected.fall, abs=0.05)


@pytest.mark.parametrize("widths", [(400.0, 430.0), (430.0, 400.0)])
def test_pulses_narrower_in_both_orders(widths):
    first = Pulse(0.0, widths[0], 1.10, 130.0, 170.0)
    second = Pulse(0.0, widths[1], 1.05, 110.0, 150.0)
    shapes = [write.trapezoid(first, widths[0], 200.0, VDD), write.trapezoid(second, widths[1], 2200.0, VDD)]
    found = write.pulses(*sample(shapes, 4000.0), VDD)
    assert len(found) == 2
    assert_pulse(found[0], first, 200.0 + 130.0 / 0.8 * VDD / 2 / 1.10)
    assert_pulse(found[1], second, 2200.0 + 110.0 / 0.8 * VDD / 2 / 1.05)
    assert write.narrower(found).width == pytest.approx(400.0, abs=0.05)


@pytest.mark.parametrize("starts", [[200.0], [200.0, 1200.0, 2200.0]])
def test_narrower_needs_two_pulses(starts):
    shapes = [write.trapezoid(PULSE, 400.0, start, VDD) for start in starts]
    with pytest.raises(BenchError, match=f"gave {len(starts)} pulses"):
        write.narrower(write.pulses(*sample(shapes, 3000.0), VDD))


@pytest.mark.parametrize("times, volts", [([0.0, 1.0, 2.0], [0.6, 0.0, 0.0]), ([0.0, 1.0, 2.0], [0.0, 0.0, 0.6]),
                                          ([0.0], [0.0]), ([0.0, 1.0], [0.0])])
def test_pulses_high_at_ends_or_garbled(times, volts):
    with pytest.raises(BenchError):
        write.pulses(times, volts, VDD)


@pytest.mark.parametrize("floor, fails", [(0.105, True), (0.095, False)])
def test_pulses_must_fall_below_ten_percent(floor, fails):
    times = [0.0, 100.0, 200.0, 300.0, 400.0, 500.0, 600.0]
    volts = [0.0, 0.0, 1.0, 1.0, floor, floor, floor]
    if fails:
        with pytest.raises(BenchError, match="ends before P has fallen below 10%"):
            write.pulses(times, volts, 1.0)
    else:
        assert len(write.pulses(times, volts, 1.0)) == 1


def width_at_half(shape, vdd):
    half = vdd / 2
    crossings = []
    for (t0, v0), (t1, v1) in zip(shape, shape[1:]):
        if (v0 - half) * (v1 - half) <= 0 and v0 != v1:
            crossings.append(t0 + (half - v0) * (t1 - t0) / (v1 - v0))
    return crossings[-1] - crossings[0]


@pytest.mark.parametrize("width", [0.0, 50.0, 187.4, 187.6, 400.0, 3000.0])
def test_trapezoid_width_at_half(width):
    shape = write.trapezoid(PULSE, width, 500.0, VDD)
    assert shape[0] == (500.0, 0.0)
    assert shape[-1][1] == 0.0
    assert width_at_half(shape, VDD) == pytest.approx(width, abs=1e-6)


def test_trapezoid_keeps_edges_and_peak():
    found, = write.pulses(*sample([write.trapezoid(PULSE, 400.0, 500.0, VDD)], 2000.0), VDD)
    assert_pulse(found, PULSE, 500.0 + PULSE.rise / 0.8 / 2)


def test_trapezoid_meets_triangle_at_shortest_width():
    shortest = (PULSE.rise + PULSE.fall) / 0.8 * (1 - VDD / 2 / PULSE.peak)
    assert shortest == pytest.approx(187.5)
    assert max(v for _, v in write.trapezoid(PULSE, shortest - 0.01, 0.0, VDD)) == pytest.approx(PULSE.peak, abs=1e-4)
    assert max(v for _, v in write.trapezoid(PULSE, 100.0, 0.0, VDD)) < PULSE.peak - 0.1


@pytest.mark.parametrize("peak, width, message", [(0.54, 400.0, "below half of VDDH"), (1.08, -1.0, "pulse width")])
def test_trapezoid_refuses(peak, width, message):
    with pytest.raises(BenchError, match=message):
        write.trapezoid(Pulse(0.0, 400.0, peak, 130.0, 170.0), width, 0.0, VDD)


@pytest.mark.parametrize("write1, write0, expected", [(400.0, 300.0, 1.25), (300.0, 400.0, 1.25)])
def test_margin_takes_larger_write(write1, write0, expected):
    assert write.margin(500.0, write1, write0) == pytest.approx(expected)


@pytest.mark.parametrize("extracted, schematic, expected", [
    (261.0, 200.0, 1.305),
    (259.0, 200.0, 1.295),
    (200.0, 261.0, 200.0 / 261.0),
    (200.0, 259.0, 200.0 / 259.0),
])
def test_ratio_extracted_over_schematic(extracted, schematic, expected):
    assert write.ratio(extracted, schematic) == pytest.approx(expected)


@pytest.mark.parametrize("extracted, schematic", [(0.0, 200.0), (200.0, 0.0), (-1.0, 200.0)])
def test_ratio_refuses_width(extracted, schematic):
    with pytest.raises(BenchError, match="least width"):
        write.ratio(extracted, schematic)


@pytest.mark.parametrize("bit, start, end, wrote", [
    (1, 0.107, 0.973, True),
    (1, 0.107, 0.971, False),
    (0, 0.973, 0.107, True),
    (0, 0.973, 0.109, False),
])
def test_judge_rails(bit, start, end, wrote):
    assert write.judge(Trial("trial", bit, "vddl", PULSE), start, end, VDD) is wrote


@pytest.mark.parametrize("bit, start", [(1, 0.109), (0, 0.971)])
def test_judge_stored_state_not_held(bit, start):
    with pytest.raises(BenchError, match="before the pulse"):
        write.judge(Trial("trial", bit, "vddl", PULSE), start, 0.5, VDD)


def test_measures():
    output = "start0              =  1.080000e+00\nend0 = 2.5e-09\n"
    assert write.measures(output, ["start0", "end0"]) == {"start0": 1.08, "end0": 2.5e-09}


@pytest.mark.parametrize("output, message", [("start0 = 1.0\n", "end0 is missing"), ("start0 = 1.0\nend0 = failed\n", "gave 'failed'")])
def test_measures_missing_or_failed(output, message):
    with pytest.raises(BenchError, match=message):
        write.measures(output, ["start0", "end0"])


def test_read_waveform(tmp_path):
    path = tmp_path / "pulses.txt"
    path.write_text(" time  v(p)  v(plow) \n 0.0e+00 0.0 0.1\n 2.0e-12 0.5 0.6\n")
    assert write.read_waveform(path, ["v(p)", "v(plow)"]) == ([0.0, 2.0], [[0.0, 0.5], [0.1, 0.6]])


@pytest.mark.parametrize("text", [None, "", " time v(p)\n 0.0 0.0\n", " time v(p) v(plow)\n 0.0 0.0\n",
                                  " time v(p) v(plow)\n 0.0 0.0 nope\n"])
def test_read_waveform_missing_or_garbled(tmp_path, text):
    path = tmp_path / "pulses.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError):
        write.read_waveform(path, ["v(p)", "v(plow)"])


def fake_ngspice(tmp_path, output, status=0):
    program = tmp_path / "fake-ngspice"
    program.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {status}\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return str(program)


def test_simulate_missing_program(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(BenchError, match="did not start"):
        write.simulate(deck, str(tmp_path / "no-such-ngspice"))


@pytest.mark.parametrize("output, status, message", [
    ("start0 = 1.0", 1, "exited with 1"),
    ("Error on line 12 or its substitute:", 0, "Error on line 12"),
    ("doAnalyses: TRAN:  Timestep too small\n tran simulation(s) aborted", 0, "aborted"),
    ("    Simulation interrupted due to error!", 0, "Simulation interrupted"),
])
def test_simulate_failures(tmp_path, output, status, message):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(BenchError, match=message):
        write.simulate(deck, fake_ngspice(tmp_path, output, status))


def test_writes_refuses_width_count(tmp_path):
    writes = write.Writes(tmp_path, "header.spice", ["cells.spice"], VDD, [Trial("write1", 1, "vddl", PULSE)])
    with pytest.raises(BenchError, match="2 widths for 1 write trials"):
        writes([400.0, 400.0])


def test_writes_judges_each_trial(tmp_path):
    trials = [Trial("write1", 1, "vddl", PULSE), Trial("write0", 0, "vddl", PULSE)]
    program = fake_ngspice(tmp_path, "start0 = 0.0\nend0 = 1.08\nstart1 = 1.08\nend1 = 1.08")
    writes = write.Writes(tmp_path, "header.spice", ["cells.spice", "schematic.spice"], VDD, trials, program)
    assert writes([400.0, 400.0]) == [True, False]
    assert (tmp_path / "write01.sp").exists() and (tmp_path / "write01.log").exists()
    includes = re.findall(r"^\.include (\S+)$", (tmp_path / "write01.sp").read_text(), re.M)
    assert includes == ["header.spice", "cells.spice", "schematic.spice"]


def corners(deck, source):
    words = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    return [(float(time.rstrip("p")), level) for time, level in zip(words[0::2], words[1::2])]


# D must hold its bit until P is back at 0 V, and must then change, or a write left unfinished passes.
@pytest.mark.parametrize("widths", [(50.0, 400.0, 3000.0, 187.5), (3000.0, 187.5, 50.0, 400.0)])
def test_trial_deck_changes_d_once_pulse_is_back_at_zero(widths):
    trials = [Trial("write1", 1, "vddl", PULSE), Trial("write0", 0, "vddl", PULSE),
              Trial("write1_low_vddl", 1, "vddllow", PULSE, write.SCHEMATIC_CELL),
              Trial("write0_low_vddl", 0, "vddllow", PULSE, write.SCHEMATIC_CELL)]
    deck = write.trial_deck("header.spice", ["cells.spice"], trials, list(widths), VDD)
    levels = {"vddl": "{vddl}", "vddllow": "{vddl-0.05}"}
    for index, trial in enumerate(trials):
        pulse = corners(deck, f"vp{index}")
        returned, level = pulse[-1]
        assert float(level) == 0 and all(float(volts) > 0 for _, volts in pulse[2:-1])

        # an inverter on the trial's supply drives D from the source
        assert re.search(rf"^xd{index} d{index} din{index} {trial.supply} 0 sg13g2_inv_1$", deck, re.M)
        assert re.search(rf"^xtrial{index} q{index} d{index} p{index} vdd {trial.supply} 0 {trial.cell}$", deck, re.M)
        data = corners(deck, f"vd{index}")
        changes = [start for (start, before), (_, after) in zip(data, data[1:]) if before != after]
        assert changes, f"D of {trial.name} never changes"
        assert min(changes) >= returned, f"D of {trial.name} changes at {min(changes)} ps, before P is at 0 V at {returned} ps"
        held, turned = ("0", levels[trial.supply]) if trial.bit else (levels[trial.supply], "0")
        assert (data[0][1], data[-1][1]) == (held, turned)


def test_schematic_netlist_from_cdl():
    cdl = (ROOT / "cells/uc_lcfff_x1.cdl").read_text().splitlines()
    lines = write.schematic_netlist(ROOT / "cells/uc_lcfff_x1.cdl", "copy").splitlines()
    assert lines[0] == ".subckt copy Q D P VDD VDDL VSS"
    assert lines[-1] == ".ends copy"
    assert lines[1:-1] == ["X" + line for line in cdl if line.startswith("M")]


def test_schematic_netlist_joins_continuations(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(".SUBCKT uc_lcfff_x1 Q D P VDD VDDL VSS\nMN1 n1 D n2 VSS sg13_lv_nmos\n+ w=2.00u l=130.00n\n.ENDS\n")
    assert write.schematic_netlist(path, "copy").splitlines()[1] == "XMN1 n1 D n2 VSS sg13_lv_nmos w=2.00u l=130.00n"


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the schematic"),
    (b"\xff\xfe\x00", "cannot read the schematic"),
    ("", "no complete subcircuit"),
    (".SUBCKT uc_lcfff_x1 Q D P VDD VDDL VSS\nMN1 n1 D n2 VSS sg13_lv_nmos\n", "no complete subcircuit"),
    (".SUBCKT uc_lcfff_x1 Q D P VDD VDDL VSS\n.ENDS\n", "no complete subcircuit"),
    (".SUBCKT uc_lcfff_x2 Q D P VDD VDDL VSS\nMN1 n1 D n2 VSS sg13_lv_nmos\n.ENDS\n", "unparsed line"),
    (".SUBCKT uc_lcfff_x1 D Q P VDD VDDL VSS\nMN1 n1 D n2 VSS sg13_lv_nmos\n.ENDS\n", "has pins D Q P"),
    (".SUBCKT uc_lcfff_x1 Q D P VDD VDDL VSS\nMN1 n1 D n2 sg13_lv_nmos\n.ENDS\n", "unparsed line"),
    (".SUBCKT uc_lcfff_x1 Q D P VDD VDDL VSS\nR1 n1 n2 1k\n.ENDS\n", "unparsed line"),
    (".SUBCKT uc_lcfff_x1 Q D P VDD VDDL VSS\nMN1 n1 D n2 VSS sg13_lv_nmos\n.ENDS\nMN2 x P n1 VSS sg13_lv_nmos\n",
     "unparsed line"),
])
def test_schematic_netlist_missing_or_garbled(tmp_path, text, message):
    path = tmp_path / "cell.cdl"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=message):
        write.schematic_netlist(path, "copy")


FAKE_SIMULATOR = """#!{python}
import re
import sys
from pathlib import Path

sys.path.insert(0, {root!r})
from uccelldecks.bench import write

vdd = 1.08
deck = Path(sys.argv[-1]).read_text()
if deck.startswith("lcfff_write pulses"):
    nominal = write.Pulse(0.0, 400.0, 1.10, 130.0, 170.0)
    low = write.Pulse(0.0, 380.0, 1.09, 120.0, 160.0)
    shapes = {{"p": [write.trapezoid(nominal, 430.0, 200.0, vdd), write.trapezoid(nominal, 400.0, 2200.0, vdd)],
              "plow": [write.trapezoid(low, 380.0, 200.0, vdd), write.trapezoid(low, 410.0, 2200.0, vdd)]}}
    rows = [" time v(p) v(plow)"]
    for step in range(8401):
        time = step * 0.5
        levels = []
        for name in ("p", "plow"):
            level = 0.0
            for shape in shapes[name]:
                for (t0, v0), (t1, v1) in zip(shape, shape[1:]):
                    if t0 <= time <= t1:
                        level = v0 + (v1 - v0) * (time - t0) / (t1 - t0)
            levels.append(level)
        rows.append(f" {{time * 1e-12:.10e}} {{levels[0]:.10e}} {{levels[1]:.10e}}")
    Path("pulses.txt").write_text("\\n".join(rows) + "\\n")
    sys.exit(0)

# each trial writes above a width of its own, keyed by cell, supply and bit
least = {least!r}
for index, data, supply, cell in re.findall(r"^xtrial(\\d+) \\S+ (\\S+) \\S+ vdd (\\S+) 0 (\\S+)$", deck, re.M):
    source = re.search(rf"^xd{{index}} {{data}} (\\S+) {{supply}} 0 sg13g2_inv_1$", deck, re.M).group(1)
    held = re.search(rf"^vd{{index}} {{source}} 0 pwl\\(0 (\\S+) ", deck, re.M).group(1)
    words = re.search(rf"^vp{{index}} \\S+ 0 pwl\\((.*)\\)", deck, re.M).group(1).split()
    shape = [(float(words[k].rstrip("p")), float(words[k + 1])) for k in range(2, len(words), 2)]
    half = vdd / 2
    times = [t0 + (half - v0) * (t1 - t0) / (v1 - v0) for (t0, v0), (t1, v1) in zip(shape, shape[1:])
             if (v0 - half) * (v1 - half) <= 0 and v0 != v1]
    bit = 1 if held == "0" else 0
    wrote = times[-1] - times[0] >= least[(cell, supply, bit)]
    print(f"start{{index}} = {{1 - bit:.1f}}")
    print(f"end{{index}} = {{float(bit if wrote else 1 - bit):.1f}}")
"""

EXTRACTED = {("uc_lcfff_x1", "vddl", 1): 300.3, ("uc_lcfff_x1", "vddl", 0): 200.3,
             ("uc_lcfff_x1", "vddllow", 1): 450.3, ("uc_lcfff_x1", "vddllow", 0): 500.3}


def fake_simulator(tmp_path, least):
    program = tmp_path / "fake-ngspice"
    program.write_text(FAKE_SIMULATOR.format(python=sys.executable, root=str(ROOT), least=least))
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return str(program)


# The schematic writes a 1 and a 0 faster than the extracted cell by a factor either side of 1.3, in both orders.
@pytest.mark.parametrize("schematic1, schematic0", [(340.3, 400.3), (400.3, 370.3)])
def test_measure_names_each_figure(tmp_path, monkeypatch, schematic1, schematic0):
    monkeypatch.chdir(ROOT)
    least = {**EXTRACTED, ("uc_lcfff_x1_schematic", "vddllow", 1): schematic1,
             ("uc_lcfff_x1_schematic", "vddllow", 0): schematic0}
    figures = write.measure(tmp_path, "header.spice", "cells.spice", VDD, fake_simulator(tmp_path, least))
    assert figures["pulse_ps"] == pytest.approx(400.0, abs=0.05)
    assert figures["pulse_rise_ps"] == pytest.approx(130.0, abs=0.05)
    assert figures["pulse_fall_ps"] == pytest.approx(170.0, abs=0.05)
    assert figures["pulse_peak_pct"] == pytest.approx(110 / 1.08)
    assert figures["pulse_low_vddl_ps"] == pytest.approx(380.0, abs=0.05)
    for name, expected in (("write1", 300.3), ("write0", 200.3), ("write1_low_vddl", 450.3), ("write0_low_vddl", 500.3),
                           ("write1_schematic_low_vddl", schematic1), ("write0_schematic_low_vddl", schematic0)):
        assert expected <= figures[f"{name}_ps"] < expected + RESOLUTION
    assert figures["write_margin"] == pytest.approx(400.0 / figures["write1_ps"])
    assert figures["write_margin_low_vddl"] == pytest.approx(380.0 / figures["write0_low_vddl_ps"])
    for bit, schematic in ((1, schematic1), (0, schematic0)):
        found = figures[f"write{bit}_ratio_low_vddl"]
        assert found == pytest.approx(figures[f"write{bit}_low_vddl_ps"] / figures[f"write{bit}_schematic_low_vddl_ps"])
        assert (found > 1.3) == (least[("uc_lcfff_x1", "vddllow", bit)] / schematic > 1.3)
    assert len(list(tmp_path.glob("write*.sp"))) == write.STEPS + 2

    # the schematic takes the extracted generator's pulse at the low VDDL
    deck = (tmp_path / "write01.sp").read_text()
    assert corners(deck, "vp4") == corners(deck, "vp2") and corners(deck, "vp5") == corners(deck, "vp3")
    assert f".include {(tmp_path / 'schematic.spice').resolve()}" in deck.splitlines()


def test_measure_without_schematic(tmp_path):
    program = fake_simulator(tmp_path, EXTRACTED)
    with pytest.raises(BenchError, match="cannot read the schematic"):
        write.measure(tmp_path, "header.spice", "cells.spice", VDD, program, tmp_path / "uc_lcfff_x1.cdl")
    assert not (tmp_path / "pulses.sp").exists()


def test_main_without_schematic(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.08"}
    assert write.main(environment) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "lcfff_write failed: cannot read the schematic cells/uc_lcfff_x1.cdl" in captured.err


def test_main_without_signoff(capsys):
    assert write.main({"SIGNOFF_VDD": "1.08"}) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR not set" in captured.err


def test_main_garbled_vdd(tmp_path, capsys):
    environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.08V"}
    assert write.main(environment) == 1
    assert "SIGNOFF_VDD is '1.08V'" in capsys.readouterr().err


# The least widths come from the bench's bisection on the schematic at ss, -40 C and VDDL 0.62 V, with MN4
# at its former 1.0 um so that a 0 writes far slower than a 1. The cell as sized writes both in about the same
# time, where a swap could not show. A second simulation with its own pulse and data sources sweeps the width
# in 5 ps steps around each answer, so that a factor in the width or a swapped write1 and write0 shows as a
# transition away from the answer.
VDDL = 0.62
FORMER_MN4 = "w=1.00u"
SWEEP = list(range(-20, 25, 5))


def schematic(tmp_path, monkeypatch):
    init = tmp_path / ".spiceinit"
    osdi = ["psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi", "r3_cmc.osdi"]
    init.write_text("set num_threads=1\nset ng_nomodcheck\n"
                    + "".join(f"osdi {KIT_NGSPICE / 'osdi' / name}\n" for name in osdi))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text(f".lib {KIT_NGSPICE / 'models/cornerMOSlv.lib'} mos_ss\n.temp -40\n"
                      f".param vdd={VDD}\n.param vddl={VDDL}\n")
    netlist = tmp_path / "cells.spice"
    lines = (ROOT / "cells/uc_lcfff_x1.cdl").read_text().splitlines()
    lines = [re.sub(r"w=\S+", FORMER_MN4, line) if line.startswith("MN4 ") else line for line in lines]
    netlist.write_text("\n".join("X" + line if line.startswith("M") else line for line in lines) + "\n")
    return header, [KIT_CELLS, netlist]


def sweep_deck(header, netlists, least):
    full_rise = PULSE.rise / 0.8
    full_fall = PULSE.fall / 0.8
    stop = 500 + max(least.values()) + SWEEP[-1] + full_rise + full_fall + write.SETTLE_PS
    lines = ["width sweep", f".include {header}", *(f".include {netlist}" for netlist in netlists),
             f"vvdd vdd 0 {VDD}", f"vvddl vddl 0 {VDDL}"]
    names = []
    for bit in (1, 0):
        for offset in SWEEP:
            name = f"write{bit}_{offset + 20}"
            top = least[bit] + offset - (full_rise + full_fall) * (1 - VDD / 2 / PULSE.peak)
            ended = 500 + full_rise + top + full_fall
            stored_s, stored_qb = ("0", "1.08") if bit else ("1.08", "0")
            held, turned = (0, VDDL) if bit else (VDDL, 0)
            lines += [
                f"vp{name} p{name} 0 pulse(0 {PULSE.peak} 500p {full_rise}p {full_fall}p {top}p 100n)",
                f"vd{name} din{name} 0 pulse({held} {turned} {ended}p 50p 50p 100n 200n)",
                f"xd{name} d{name} din{name} vddl 0 sg13g2_inv_1",
                f"x{name} q{name} d{name} p{name} vdd vddl 0 uc_lcfff_x1",
                f"c{name} q{name} 0 50f",
                f".ic v(x{name}.s)={stored_s} v(x{name}.qb)={stored_qb} v(x{name}.x)=1.08",
                f".meas tran {name} find v(q{name}) at={stop}p",
            ]
            names.append((bit, offset, name))
    lines += [f".tran 1p {stop + 10}p 0 2p", ".end", ""]
    return "\n".join(lines), names


def test_least_width_against_sweep_on_schematic(tmp_path, monkeypatch):
    header, netlists = schematic(tmp_path, monkeypatch)
    trials = [Trial("write1", 1, "vddl", PULSE), Trial("write0", 0, "vddl", PULSE)]
    writes = write.Writes(tmp_path, header, netlists, VDD, trials)
    widths = write.least_widths(writes, ["write1", "write0"], [0.0, 0.0], [write.LONGEST_PS] * 2, write.STEPS)
    least = {1: widths[0], 0: widths[1]}
    assert abs(least[1] - least[0]) > 4 * SWEEP[-1], f"write1 {least[1]:.1f} ps and write0 {least[0]:.1f} ps are too close to tell apart"

    text, names = sweep_deck(header, netlists, least)
    deck = tmp_path / "sweep.sp"
    deck.write_text(text)
    values = write.measures(write.simulate(deck), [name for _, _, name in names])
    for bit, offset, name in names:
        wrote = values[name] > 0.9 * VDD if bit else values[name] < 0.1 * VDD
        if offset <= -5:
            assert not wrote, f"write{bit} wrote {-offset} ps below the bisection's {least[bit]:.1f} ps"
        if offset >= 5:
            assert wrote, f"write{bit} did not write {offset} ps above the bisection's {least[bit]:.1f} ps"
