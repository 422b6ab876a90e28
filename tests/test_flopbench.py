import math
import os
import re
import stat
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from uccelldecks.bench import flop
from uccelldecks.bench.dfrbp import DFRBP
from uccelldecks.bench.flop import BenchError, Least, Setting, Trial
from uccelldecks.bench.lcfff import LCFFF
from uccelldecks.bench.lcsa import LCSA

ROOT = Path(__file__).resolve().parent.parent
KIT_NGSPICE = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
KIT_CELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VDD = 1.2


def test_pins_follow_the_cells():
    kit = KIT_CELLS.read_text()
    ports = {
        "uc_lcfff_x1": re.search(r"^\.SUBCKT uc_lcfff_x1 (.*)$", (ROOT / "cells/uc_lcfff_x1.cdl").read_text(), re.M),
        "sg13g2_dfrbp_1": re.search(r"^\.subckt sg13g2_dfrbp_1 (.*)$", kit, re.M),
    }
    expected = {
        "uc_lcfff_x1": {"Q": "q0", "D": "d0", "P": "p0", "VDD": "vddcell", "VDDL": "vddlcell", "VSS": "0"},
        "sg13g2_dfrbp_1": {"Q": "q0", "Q_N": "qn0", "CLK": "clk0", "D": "d0", "RESET_B": "vddcell", "VDD": "vddcell",
                           "VSS": "0"},
    }
    for cell, clock in ((LCFFF, "p0"), (DFRBP, "clk0")):
        nets = cell.pins.format(q="q0", d="d0", clock=clock, index=0).split()
        assert dict(zip(ports[cell.cell].group(1).split(), nets)) == expected[cell.cell]


# The paper's workload: D changes at every other capture, half the flops before the rising edges
# and half before the falling edges of the double-edge flop, and flops 1 and 3 take the complement.
def test_pattern_bits():
    changes = {index: [capture for capture in range(32) if flop.bit(index, capture) != flop.bit(index, capture - 1)]
               for index in range(flop.FLOPS)}
    assert changes[0] == changes[1] == list(range(0, 32, 2))
    assert changes[2] == changes[3] == list(range(1, 32, 2))
    for capture in range(32):
        assert flop.bit(0, capture) != flop.bit(1, capture) and flop.bit(2, capture) != flop.bit(3, capture)
    assert all(flop.bit(index, -1) == flop.bit(index, 31) == flop.bit(index, 15) for index in range(flop.FLOPS))


def data_changes(cell, clock, index):
    return [clock.edge(capture) - clock.period_ps / 4 for capture in range(clock.captures)
            if flop.bit(index, capture) != flop.bit(index, capture - 1)]


# Over the window every flop's D changes eight times and every edge comes once, at 100 and 200 MHz.
@pytest.mark.parametrize("cell, rate", [(LCFFF, 100.0), (DFRBP, 200.0), (LCFFF, 387.3)])
def test_window_holds_the_pattern_once(cell, rate):
    clock = flop.timing(cell, rate)
    start, end = clock.window
    assert end - start == pytest.approx(flop.CYCLES * clock.period_ps)
    edges = [clock.edge(capture) for capture in range(clock.captures)]
    assert all(start < edge < end for edge in edges) and clock.edge(clock.captures) > end
    assert clock.edge(-1) < start
    for index in range(flop.FLOPS):
        inside = [time for time in data_changes(cell, clock, index) if start < time < end]
        assert len(inside) == 8 * len(cell.edges), f"flop {index} changes {len(inside)} times in the window"
        assert min(inside) - start > flop.RAMP_PS and clock.edge(clock.captures) - clock.period_ps / 4 > end


def test_timing_refuses_rate():
    with pytest.raises(BenchError, match="clock rate of 0"):
        flop.timing(LCFFF, 0)


def pattern_values(cell, clock, charges, flips=(), level=VDD):
    values = {}
    for source, _, parameter in flop.sources(cell):
        volts = 0.8 if parameter == "vddl" else level
        values[f"level_{source}"] = volts
        values[f"charge_{source}"] = -charges.get(source, 0.0)
        values[f"current_{source}"] = -charges.get(source, 0.0) / (flop.CYCLES * clock.period_ps * 1e-12)
    for index in range(flop.FLOPS):
        for capture in range(clock.captures):
            values[f"q{index}_{capture}"] = level * flop.bit(index, capture)
    for (index, capture), volts in dict(flips).items():
        values[f"q{index}_{capture}"] = volts
    values.update({name: 100e-12 for name in flop.delay_names(cell)})
    return values


# Charges in coulombs over the sixteen cycles, a quarter of each charged to each flop.
def test_pattern_power_and_energy():
    clock = flop.timing(LCFFF, 100.0)
    charges = {"vvddcell": 4e-12, "vvddlcell": 2e-12, "vddclock": 1e-12, "vddgenerator": 6e-12, "vdddata": 0.5e-12}
    figures = flop.pattern_figures(LCFFF, clock, pattern_values(LCFFF, clock, charges), VDD)
    assert figures["errors"] == 0
    assert figures["energy_cell_fj"] == pytest.approx((4 * 1.2 + 2 * 0.8) * 1e3 / 4 / 16)
    assert figures["energy_clock_fj"] == pytest.approx(1.2e3 / 4 / 16)
    assert figures["energy_generator_fj"] == pytest.approx(6 * 1.2e3 / 4 / 16)
    assert figures["energy_data_fj"] == pytest.approx(0.5 * 0.8e3 / 4 / 16)
    assert figures["energy_fj"] == pytest.approx(sum(figures[f"energy_{part}_fj"]
                                                     for part in ("cell", "clock", "generator", "data")))
    assert figures["power_uw"] == pytest.approx(figures["energy_fj"] * 100.0 * 1e-3)
    assert figures["clock_rise_delay_ps"] == pytest.approx(100.0)


@pytest.mark.parametrize("index, capture, volts, errors", [
    (0, 0, 0.119, 0), (0, 0, 0.121, 1),
    (1, 0, 1.081, 0), (1, 0, 1.079, 1),
    (2, 31, 0.121, 1), (3, 31, 1.079, 1),
])
def test_pattern_errors_at_ten_percent(index, capture, volts, errors):
    clock = flop.timing(LCFFF, 100.0)
    assert flop.bit(index, capture) == (volts > 0.6)
    values = pattern_values(LCFFF, clock, {}, [((index, capture), volts)])
    assert flop.pattern_figures(LCFFF, clock, values, VDD)["errors"] == errors


@pytest.mark.parametrize("delay", [0.0, -1e-12, 5e-9, 6e-9])
def test_pattern_refuses_delay(delay):
    clock = flop.timing(LCFFF, 100.0)
    values = pattern_values(LCFFF, clock, {})
    values["data_fall"] = delay
    with pytest.raises(BenchError, match="data_fall"):
        flop.pattern_figures(LCFFF, clock, values, VDD)


def leakage_values(cell, powers, states=None, generator=0.0):
    values = {}
    for index, power in enumerate(powers):
        for net, parameter in cell.supplies:
            volts = 0.8 if parameter == "vddl" else VDD
            share = power / len(cell.supplies)
            values[f"level_v{net}{index}"] = volts
            values[f"current_v{net}{index}"] = -share / volts
        stored = flop.STATES[index][1] if states is None else states[index]
        values[f"state_q{index}"] = VDD * stored
    values["level_vddgenerator"] = VDD
    values["current_vddgenerator"] = -generator / VDD
    return values


# the largest of the four states, wherever it stands
@pytest.mark.parametrize("powers", [(1e-9, 2e-9, 3e-9, 4e-9), (4e-9, 3e-9, 2e-9, 1e-9), (1e-9, 4e-9, 2e-9, 3e-9)])
def test_leakage_takes_the_largest_state(powers):
    figures = flop.leakage_figures(DFRBP, leakage_values(DFRBP, powers), VDD)
    assert figures["leak_nw"] == pytest.approx(4.0)
    for (data, stored), power in zip(flop.STATES, powers):
        assert figures[f"leak_d{data}q{stored}_nw"] == pytest.approx(power * 1e9)


def test_leakage_charges_a_quarter_of_the_generator():
    figures = flop.leakage_figures(LCFFF, leakage_values(LCFFF, (1e-9, 2e-9, 3e-9, 2.5e-9), generator=2e-9), VDD)
    assert figures["leak_generator_nw"] == pytest.approx(0.5)
    assert figures["leak_nw"] == pytest.approx(3.5)


@pytest.mark.parametrize("index, volts", [(0, 0.121), (1, 1.079), (3, 0.6)])
def test_leakage_refuses_a_lost_state(index, volts):
    values = leakage_values(LCFFF, (1e-9,) * 4)
    values[f"state_q{index}"] = volts
    with pytest.raises(BenchError, match="has Q at"):
        flop.leakage_figures(LCFFF, values, VDD)


def test_leakage_passes_a_state_just_inside_its_rail():
    values = leakage_values(LCFFF, (1e-9,) * 4)
    values["state_q0"], values["state_q1"] = 0.119, 1.081
    assert flop.leakage_figures(LCFFF, values, VDD)["leak_nw"] == pytest.approx(1.0)


def bathtub(bottoms, cliffs, slope=1.0):
    calls = []

    def evaluate(trials):
        calls.append(list(trials))
        found = []
        for trial in trials:
            bottom, cliff = bottoms[trial.case], cliffs[trial.case]
            if trial.offset_ps > cliff:
                found.append(None)
            elif trial.offset_ps < bottom:
                found.append(400.0 + slope * (bottom - trial.offset_ps))
            else:
                found.append(400.0 + 3.0 * (trial.offset_ps - bottom) / (cliff - bottom) + (trial.offset_ps - bottom) ** 2 / 1e3)
        return found

    return evaluate, calls


WINDOWS = {"rise_on_rise": (-200.0, 300.0), "fall_on_rise": (-150.0, 350.0)}


# Different minima for the two cases in both orders, with a failed capture past each cliff.
@pytest.mark.parametrize("bottoms", [(20.0, 140.0), (140.0, 20.0)])
def test_golden_section_finds_each_least(bottoms):
    cases = list(WINDOWS)
    evaluate, calls = bathtub(dict(zip(cases, bottoms)), dict(zip(cases, (200.0, 230.0))))
    least = flop.least_delays(evaluate, WINDOWS, flop.SEARCH_EVALUATIONS, flop.NEIGHBOUR_PS)
    assert len(calls) == flop.SEARCH_EVALUATIONS - 1 + 1
    assert [len(trials) for trials in calls] == [4] + [2] * (flop.SEARCH_EVALUATIONS - 2) + [4]
    for case, bottom in zip(cases, bottoms):
        found = least[case]
        assert abs(found.offset_ps - bottom) < 0.0344 * 500
        assert found.delay_ps < 400.0 + 0.0344 * 500
        assert found.delay_ps <= found.early_ps and found.delay_ps <= found.late_ps
    figures = flop.delay_figures(least, {Trial(case, least[case].offset_ps): 1.0 for case in cases})
    assert figures["dq_ps"] == max(found.delay_ps for found in least.values())


# The worst case is the larger of the least delays, in either order.
@pytest.mark.parametrize("delays", [(700.0, 690.0), (690.0, 700.0)])
def test_worst_case_of_least_delays(delays):
    least = {case: Least(10.0, delay, delay + 1, None) for case, delay in zip(WINDOWS, delays)}
    figures = flop.delay_figures(least, {Trial(case, 10.0): -5.0 for case in WINDOWS})
    assert figures["dq_ps"] == 700.0
    assert figures["arrival_rise_on_rise_ps"] == -5.0
    assert "dq_rise_on_rise_late_ps" not in figures and figures["dq_fall_on_rise_early_ps"] == delays[1] + 1


# With the least at the window's edge a neighbour outside the window is lower, and the search says so.
@pytest.mark.parametrize("bottom", [-215.0, 340.0])
def test_golden_section_least_outside_window(bottom):
    evaluate, _ = bathtub({"rise_on_rise": bottom}, {"rise_on_rise": 1000.0}, slope=1.0)
    with pytest.raises(BenchError, match="not the least"):
        flop.least_delays(evaluate, {"rise_on_rise": (-200.0, 300.0)}, flop.SEARCH_EVALUATIONS, flop.NEIGHBOUR_PS)


# An early neighbour 0.01 ps below the point found fails the search, and one equal to it passes.
@pytest.mark.parametrize("below, fails", [(0.01, True), (0.0, False)])
def test_golden_section_neighbour_just_below(below, fails):
    evaluate, calls = bathtub({"rise_on_rise": 60.0}, {"rise_on_rise": 250.0})
    seen = []

    def neighbours(trials):
        found = evaluate(trials)
        if len(calls) == flop.SEARCH_EVALUATIONS:
            found[0] = min(seen) - below
        seen.extend(value for value in found if value is not None)
        return found

    search = lambda: flop.least_delays(neighbours, {"rise_on_rise": (-200.0, 300.0)}, flop.SEARCH_EVALUATIONS,
                                       flop.NEIGHBOUR_PS)
    if fails:
        with pytest.raises(BenchError, match="not the least"):
            search()
    else:
        assert search()["rise_on_rise"].early_ps == search()["rise_on_rise"].delay_ps


def test_golden_section_nothing_captured():
    evaluate, _ = bathtub({"rise_on_rise": -300.0}, {"rise_on_rise": -250.0})
    with pytest.raises(BenchError, match="no D offset between -200.0 and 300.0 ps was captured for rise_on_rise"):
        flop.least_delays(evaluate, {"rise_on_rise": (-200.0, 300.0)}, flop.SEARCH_EVALUATIONS, flop.NEIGHBOUR_PS)


@pytest.mark.parametrize("answer", [[400.0], [400.0, "400"], [400.0, math.nan], [400.0, math.inf], [400, 400.0]])
def test_golden_section_garbled_outcomes(answer):
    with pytest.raises(BenchError, match="a D-to-Q trial gave"):
        flop.least_delays(lambda trials: answer, {"rise_on_rise": (-200.0, 300.0)}, 8, 20.0)


@pytest.mark.parametrize("windows, evaluations, step", [({"rise_on_rise": (300.0, 300.0)}, 8, 20.0),
                                                         ({"rise_on_rise": (-200.0, 300.0)}, 2, 20.0),
                                                         ({"rise_on_rise": (-200.0, 300.0)}, 8, 0.0), ({}, 8, 20.0)])
def test_golden_section_bad_window(windows, evaluations, step):
    with pytest.raises(BenchError, match="golden-section search needs"):
        flop.least_delays(lambda trials: [400.0] * len(trials), windows, evaluations, step)


@pytest.mark.parametrize("clock_rise, data_rise", [(150.0, 60.0), (60.0, 150.0)])
def test_search_windows_follow_the_delays(clock_rise, data_rise):
    figures = {"clock_rise_delay_ps": clock_rise, "clock_fall_delay_ps": 170.0,
               "data_rise_delay_ps": data_rise, "data_fall_delay_ps": 50.0}
    windows = flop.search_windows(LCFFF, figures)
    low, high = LCFFF.window_ps
    assert windows["rise_on_rise"] == (low + clock_rise - data_rise, high + clock_rise - data_rise)
    assert windows["fall_on_rise"] == (low + clock_rise - 50.0, high + clock_rise - 50.0)
    assert windows["rise_on_fall"] == (low + 170.0 - data_rise, high + 170.0 - data_rise)
    assert list(flop.search_windows(DFRBP, figures)) == ["rise_on_rise", "fall_on_rise"]


def threshold(limit):
    calls = []

    def passes(rate):
        calls.append(rate)
        return rate <= limit

    return passes, calls


RESOLUTION = (flop.FMAX_RANGE_MHZ[1] - flop.FMAX_RANGE_MHZ[0]) / 2 ** flop.FMAX_STEPS


@pytest.mark.parametrize("limit", [50.0, 399.0, 401.0, 2999.0])
def test_bisection_finds_highest_rate(limit):
    passes, calls = threshold(limit)
    found = flop.highest_rate(passes, *flop.FMAX_RANGE_MHZ, flop.FMAX_STEPS)
    assert limit - RESOLUTION < found <= limit
    assert len(calls) == flop.FMAX_STEPS + 2


@pytest.mark.parametrize("limit, message", [(49.9, "fails at 50.0 MHz"), (3000.0, "passes at 3000.0 MHz")])
def test_bisection_outside_range(limit, message):
    passes, _ = threshold(limit)
    with pytest.raises(BenchError, match=message):
        flop.highest_rate(passes, *flop.FMAX_RANGE_MHZ, flop.FMAX_STEPS)


@pytest.mark.parametrize("answer", [1, None, "yes"])
def test_bisection_garbled_outcome(answer):
    with pytest.raises(BenchError, match="a capture run at 50.0 MHz gave"):
        flop.highest_rate(lambda rate: answer, *flop.FMAX_RANGE_MHZ, flop.FMAX_STEPS)


@pytest.mark.parametrize("low, high, steps", [(0.0, 3000.0, 10), (3000.0, 50.0, 10), (50.0, 3000.0, 0)])
def test_bisection_bad_range(low, high, steps):
    with pytest.raises(BenchError, match="needs at least one step"):
        flop.highest_rate(lambda rate: True, low, high, steps)


def ramp(times, start, end, before, after):
    return [before if time <= start else after if time >= end else
            before + (after - before) * (time - start) / (end - start) for time in times]


TIMES = [float(time) for time in range(0, 6001)]
EDGES = {"rise": 2000.0, "fall": 4000.0}


def waveforms(data_at=1500.0, q_at=2400.0, q_to=1.2, clock_at=2100.0):
    clock = ramp(TIMES, clock_at - 20, clock_at + 20, 0.0, 1.2)
    data = ramp(TIMES, data_at - 25, data_at + 25, 0.0, 0.8)
    q = ramp(TIMES, q_at - 30, q_at + 30, 0.0, q_to)
    return clock, data, q


def test_delay_of_reads_delay_and_arrival():
    clock, data, q = waveforms()
    delay, arrival = flop.delay_of(Trial("rise_on_rise", -500.0), TIMES, clock, data, q, EDGES, 1000.0, VDD, 0.8, 1.2)
    assert delay == pytest.approx(900.0)
    assert arrival == pytest.approx(-600.0)


@pytest.mark.parametrize("q_to, captured", [(1.081, True), (1.079, False)])
def test_delay_of_capture_at_ten_percent(q_to, captured):
    clock, data, q = waveforms(q_to=q_to)
    delay, _ = flop.delay_of(Trial("rise_on_rise", -500.0), TIMES, clock, data, q, EDGES, 1000.0, VDD, 0.8, 1.2)
    assert (delay is not None) == captured


def test_delay_of_q_read_before_it_settles():
    clock, data, q = waveforms(q_at=3010.0)
    assert flop.delay_of(Trial("rise_on_rise", -500.0), TIMES, clock, data, q, EDGES, 1000.0, VDD, 0.8, 1.2) == (None, None)


@pytest.mark.parametrize("change, message", [
    ("glitch", "crosses half its supply 3 times"),
    ("held", "does not hold its stated bit 1"),
    ("early", "changes before D"),
    ("no clock", "has no edge after 2000.0 ps"),
])
def test_delay_of_refuses(change, message):
    clock, data, q = waveforms()
    case = "rise_on_rise"
    if change == "glitch":
        data = [volts if not 1700 < time < 1800 else 0.0 for time, volts in zip(TIMES, data)]
    elif change == "held":
        case = "fall_on_rise"
        data = [0.8 - volts for volts in data]
    elif change == "early":
        clock, data, q = waveforms(data_at=2500.0, q_at=2200.0)
    else:
        clock = [0.0] * len(TIMES)
    with pytest.raises(BenchError, match=message):
        flop.delay_of(Trial(case, -500.0), TIMES, clock, data, q, EDGES, 1000.0, VDD, 0.8, 1.2)


# ngspice-45 failed at the end of runs that stop on a whole number of maximum steps
@pytest.mark.parametrize("stop, maximum", [(6640.0, 2.0), (6639.0, 2.0), (6000.0, 2.0), (170000.0, 10.0), (85000.0, 100.0)])
def test_transient_ends_in_the_middle_of_a_step(stop, maximum):
    words = flop.transient(1, stop, maximum).split()
    end = float(words[2].rstrip("p"))
    assert words[0] == ".tran" and words[4] == f"{maximum:.0f}p"
    assert stop < end <= stop + 1.5 * maximum
    assert (end / maximum) % 1 == pytest.approx(0.5)


def pwl_points(deck, source):
    words = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    return [(float(time.rstrip("p")), level) for time, level in zip(words[0::2], words[1::2])]


def test_pattern_deck_changes_d_a_quarter_period_early():
    setting = Setting(Path("."), "header.spice", "cells.spice", VDD)
    deck = flop.pattern_deck(setting, LCFFF, 100.0)
    clock = flop.timing(LCFFF, 100.0)
    for index in range(flop.FLOPS):
        points = pwl_points(deck, f"vd{index}")
        middles = [(start + end) / 2 for (start, _), (end, _) in zip(points[1::2], points[2::2])]
        assert middles == pytest.approx(data_changes(LCFFF, clock, index))

        # the data driver inverts, so its input starts at the complement of the stored bit
        stored = flop.bit(index, -1)
        assert points[0][1] == ("0" if stored else "{vddl}")
        assert re.search(rf"^\.ic v\(xf{index}\.s\)={'{vdd}' if stored else '0'} v\(xf{index}\.qb\)={'0' if stored else '{vdd}'}$",
                         deck, re.M)
    assert "vclk clkin 0 pulse({vdd} 0 9975.000p 50p 50p 4950.000p 10000.000p)" in deck
    assert ".tran 10p 170015.000p 0 10p" in deck
    assert ".meas tran clock_fall trig v(clkin) val={vdd/2} rise=1 targ v(p0) val={vdd/2} cross=1 td=14975.000p" in deck
    assert "data_rise" not in flop.pattern_deck(setting, LCFFF, 100.0, workload=False)


# The falling edge comes after every trial of the rising edge is read, and its earliest D changes after that.
@pytest.mark.parametrize("windows", [{"rise_on_rise": (-300.0, 200.0), "fall_on_fall": (-100.0, 400.0)},
                                     {"rise_on_rise": (-100.0, 400.0), "fall_on_fall": (-300.0, 200.0)}])
def test_delay_deck_places_each_trial(windows):
    setting = Setting(Path("."), "header.spice", "cells.spice", VDD)
    trials = [Trial("rise_on_rise", -280.0), Trial("fall_on_fall", -280.0), Trial("rise_on_rise", 390.0)]
    text, vectors, edges, read = flop.delay_deck(setting, LCFFF, windows, trials, "delay.txt")
    assert read == 2500.0
    assert edges["rise"] == flop.SETTLE_PS + flop.NEIGHBOUR_PS + 300.0
    assert edges["fall"] - flop.NEIGHBOUR_PS - 300.0 == edges["rise"] + read
    for index, trial in enumerate(trials):
        data, edge = trial.case.split("_on_")
        points = pwl_points(text, f"vd{index}")
        assert (points[1][0] + points[2][0]) / 2 == pytest.approx(edges[edge] + trial.offset_ps)
        assert points[0][1] == ("0" if data == "fall" else "{vddl}")
    assert "vd3 din3 0 {vddl}" in text
    assert vectors[:3] == ["v(vddgenerator)", "v(vdddata)", "v(p0)"]
    assert sum(line.startswith("xpgen") for line in text.splitlines()) == 1


def fake_ngspice(tmp_path, output, status=0):
    program = tmp_path / "fake-ngspice"
    program.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {status}\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return str(program)


def environment(tmp_path):
    return {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}


@pytest.mark.parametrize("output, status, message", [
    ("", 0, "measure level_vvddcell0 is missing"),
    ("level_vvddcell0 = 1.2\nstate_q0 = failed", 0, "measure current_vvddcell0 is missing"),
    ("Error: measure  current_vvddcell0  : out of interval", 0, "failed on .*leakage.sp: Error: measure"),
    ("level_vvddcell0 = 1.2", 1, "exited with 1"),
])
def test_main_fails_on_missing_or_garbled_output(tmp_path, capsys, output, status, message):
    assert flop.main(LCFFF, environment(tmp_path), fake_ngspice(tmp_path, output, status)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(f"^lcfff failed: .*{message}", captured.err)


def test_main_without_signoff(capsys):
    assert flop.main(DFRBP, {"SIGNOFF_VDD": "1.2"}) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "dfrbp failed: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR not set" in captured.err


def test_main_without_simulator(tmp_path, capsys):
    assert flop.main(DFRBP, environment(tmp_path), str(tmp_path / "no-such-ngspice")) == 1
    assert "did not start" in capsys.readouterr().err


TYPICAL = {"library": "mos_tt", "temp": 25, "vdd": 1.20, "vddl": 0.80}
SLOW_HOT = {"library": "mos_ss", "temp": 125, "vdd": 1.08, "vddl": 0.72}
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi", "r3_cmc.osdi"]


# The bench's decks run on the schematics with the kit's models, as signoff's --schematic runs them.
def schematic(folder, corner, monkeypatch):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {KIT_NGSPICE / 'osdi' / name}\n" for name in OSDI))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    header = folder / "header.spice"
    header.write_text(f".lib {KIT_NGSPICE / 'models/cornerMOSlv.lib'} {corner['library']}\n.temp {corner['temp']}\n"
                      f".param vdd={corner['vdd']}\n.param vddl={corner['vddl']}\n")
    lines = [f".include {KIT_CELLS}"]
    for cell in ("uc_pgen2_x1", "uc_lcfff_x1", "uc_lcsa_x1"):
        text = (ROOT / f"cells/{cell}.cdl").read_text()
        lines += ["X" + line if line.startswith("M") else line for line in text.splitlines()]
    cells = folder / "cells.spice"
    cells.write_text("\n".join(lines) + "\n")
    return Setting(folder, str(header), str(cells), corner["vdd"])


def pattern_run(setting, name, cell=LCFFF):
    deck = setting.directory / f"{name}.sp"
    deck.write_text(flop.pattern_deck(setting, cell, cell.rate_mhz))
    clock = flop.timing(cell, cell.rate_mhz)
    names = [f"{kind}_{source}" for source, _, _ in flop.sources(cell) for kind in ("level", "current", "charge")]
    names += [f"q{index}_{capture}" for index in range(flop.FLOPS) for capture in range(clock.captures)]
    names += flop.delay_names(cell)
    return lambda: flop.pattern_figures(cell, clock, flop.measures(flop.simulate(deck), names), setting.vdd)


# 50 fF more on each Q is charged from the flop's supplies once for each rise of Q, which comes every
# other clock cycle in the workload, so each flop's energy a cycle grows by C V^2 / 2 and no other part
# grows. The increment came within 0.3% of C V^2 / 2 on the schematic at typ. energy_fj at 100 MHz is
# power_uw within 1% (review finding R10). Eight cycles hold the pattern four times and keep the test short.
def test_energy_per_added_load(tmp_path, monkeypatch):
    setting = schematic(tmp_path, TYPICAL, monkeypatch)
    monkeypatch.setattr(flop, "CYCLES", 8)
    runs = {"base": pattern_run(setting, "base")}
    monkeypatch.setattr(flop, "LOAD", "100f")
    runs["load"] = pattern_run(setting, "load")
    with ThreadPoolExecutor(2) as pool:
        started = {name: pool.submit(run) for name, run in runs.items()}
        base, load = (started[name].result() for name in ("base", "load"))
    assert base["errors"] == load["errors"] == 0
    added = 50e-15 * TYPICAL["vdd"] ** 2 / 2 * 1e15
    assert load["energy_cell_fj"] - base["energy_cell_fj"] == pytest.approx(added, rel=0.01)
    for part in ("clock", "generator", "data"):
        assert load[f"energy_{part}_fj"] == pytest.approx(base[f"energy_{part}_fj"], rel=0.02)
    for run in (base, load):
        assert run["power_uw"] == pytest.approx(run["energy_fj"] * LCFFF.rate_mhz * 1e-3, rel=0.01)


OPERATING_POINT = """leakage of uc_lcfff_x1 at its operating point
.include {header}
.include {cells}
{flops}
.control
op
print {vectors}
.endc
.end
"""


# A DC operating point of one flop in each D/Q state, P held at 0 V and the state given by .nodeset,
# against the leakage that the bench reads after its idle transient. The two closest states differ by 1%
# at slow and 125 C, and the two runs agreed to 0.001% there.
def test_leakage_against_operating_point(tmp_path, monkeypatch):
    setting = schematic(tmp_path, SLOW_HOT, monkeypatch)
    figures = flop.leakage(setting, LCFFF)

    flops = []
    vectors = []
    for index, (data, stored) in enumerate(flop.STATES):
        high, low = ("{vdd}", "0") if stored else ("0", "{vdd}")
        flops += [f"vvdd{index} vdd{index} 0 {{vdd}}", f"vvddl{index} vddl{index} 0 {{vddl}}",
                  f"vd{index} d{index} 0 {'{vddl}' if data else 0}",
                  f"x{index} q{index} d{index} 0 vdd{index} vddl{index} 0 uc_lcfff_x1",
                  f".nodeset v(x{index}.s)={high} v(x{index}.qb)={low}"]
        vectors += [f"v(q{index})", f"i(vvdd{index})", f"i(vvddl{index})"]
    deck = tmp_path / "op.sp"
    deck.write_text(OPERATING_POINT.format(header=setting.header, cells=setting.netlist, flops="\n".join(flops),
                                           vectors=" ".join(vectors)))
    printed = dict(re.findall(r"^(\S+)\s+=\s+(\S+)$", flop.simulate(deck), re.M))
    for index, (data, stored) in enumerate(flop.STATES):
        assert float(printed[f"v(q{index})"]) == pytest.approx(SLOW_HOT["vdd"] * stored, abs=0.01)
        power = -(float(printed[f"i(vvdd{index})"]) * SLOW_HOT["vdd"] + float(printed[f"i(vvddl{index})"]) * SLOW_HOT["vddl"])
        assert figures[f"leak_d{data}q{stored}_nw"] == pytest.approx(power * 1e9, rel=0.002)


PLAIN = """one falling D before the rising edge of uc_lcfff_x1
.include {header}
.include {cells}
vvdd vdd 0 {{vdd}}
vvddl vddl 0 {{vddl}}
vclk clkin 0 pulse({{vdd}} 0 {edge_start}p 50p 50p 3n 20n)
xclk clk clkin vdd 0 sg13g2_inv_4
xpgen p clk vdd 0 uc_pgen2_x1
cwire p 0 10f
vd0 din0 0 pwl(0 0 {data_start}p 0 {data_end}p {{vddl}})
xd0 d0 din0 vddl 0 sg13g2_inv_1
xf0 q0 d0 p vdd vddl 0 uc_lcfff_x1
.ic v(xf0.s)={{vdd}} v(xf0.qb)=0
{idle}
cq0 q0 0 50f
.tran 1p {stop}p 0 2p
.meas tran dq trig v(d0) val={{vddl/2}} fall=1 targ v(q0) val={{vdd/2}} fall=1
.meas tran arrival trig v(p) val={{vdd/2}} rise=1 targ v(d0) val={{vddl/2}} fall=1
.end
"""


# The search for a falling D on the rising edge at typ, against a deck of its own with D falling at the
# offset found. On the schematic the least delays of the other sense and edge lie 11 ps and more away.
def test_least_delay_against_plain_transient(tmp_path, monkeypatch):
    setting = schematic(tmp_path, TYPICAL, monkeypatch)
    windows = {"fall_on_rise": (-150.0, 350.0)}
    delays = flop.Delays(setting, LCFFF, windows)
    found = flop.least_delays(delays, windows, flop.SEARCH_EVALUATIONS, flop.NEIGHBOUR_PS)["fall_on_rise"]

    edges, _, _ = flop.delay_timing(LCFFF, windows)
    change = edges["rise"] + found.offset_ps
    idle = "\n".join(f"vd{index} din{index} 0 {{vddl}}\nxd{index} d{index} din{index} vddl 0 sg13g2_inv_1\n"
                     f"xf{index} q{index} d{index} p vdd vddl 0 uc_lcfff_x1\ncq{index} q{index} 0 50f\n"
                     f".ic v(xf{index}.s)=0 v(xf{index}.qb)={{vdd}}" for index in range(1, 4))
    deck = tmp_path / "plain.sp"
    deck.write_text(PLAIN.format(header=setting.header, cells=setting.netlist, edge_start=edges["rise"] - 25,
                                 data_start=change - 25, data_end=change + 25, idle=idle, stop=edges["rise"] + 2501))
    values = flop.measures(flop.simulate(deck), ["dq", "arrival"])
    assert found.delay_ps == pytest.approx(values["dq"] * 1e12, abs=0.5)
    assert delays.arrivals[Trial("fall_on_rise", found.offset_ps)] == pytest.approx(values["arrival"] * 1e12, abs=0.5)


# signoff does not judge the row dfrbp_errors, because its bench holds only kit cells, so this test stands
# in for it on the kit's netlist of sg13g2_dfrbp_1 at both corners.
@pytest.mark.parametrize("corner", [TYPICAL, SLOW_HOT], ids=["typ", "slow"])
def test_dfrbp_captures_the_workload(tmp_path, monkeypatch, corner):
    setting = schematic(tmp_path, corner, monkeypatch)
    monkeypatch.setattr(flop, "CYCLES", 8)
    assert pattern_run(setting, "dfrbp", DFRBP)()["errors"] == 0


# uc_lcsa_x1 takes its clock and D at VDDL from drivers on VDDL, and captures on the rising edge only.
def test_lcsa_clocking():
    assert LCSA.cases == ["rise_on_rise", "fall_on_rise"]
    assert ("vddclock", "vddclock", "vddl") in flop.sources(LCSA)
    assert ("vdddata", "vdddata", "vddl") in flop.sources(LCSA)


@pytest.mark.parametrize("corner", [TYPICAL, SLOW_HOT], ids=["typ", "slow"])
def test_lcsa_captures_the_workload(tmp_path, monkeypatch, corner):
    setting = schematic(tmp_path, corner, monkeypatch)
    monkeypatch.setattr(flop, "CYCLES", 8)
    assert pattern_run(setting, "lcsa", LCSA)()["errors"] == 0

