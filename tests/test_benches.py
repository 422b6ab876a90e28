import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_NGSPICE = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
KIT_CELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi", "r3_cmc.osdi"]
TYPICAL = {"library": "mos_tt", "temp": 25, "vdd": 1.20, "vddl": 0.80}
SLOW_HOT = {"library": "mos_ss", "temp": 125, "vdd": 1.08, "vddl": 0.72}
ADDED = 10e-15


def schematic_cells(path):
    lines = []
    for cell in ("uc_pgen2_x1", "uc_lcfff_x1", "uc_lcsa_x1"):
        text = (ROOT / f"cells/{cell}.cdl").read_text()
        lines += ["X" + line if line.startswith("M") else line for line in text.splitlines()]
    path.write_text("\n".join(lines) + "\n")
    return path


# The bench runs as signoff runs it, on the schematic: the kit's models, temperature and parameters
# after the title line, then the bench with each of its lines in edits replaced.
def simulate(folder, bench, corner, edits=()):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {KIT_NGSPICE / 'osdi' / name}\n" for name in OSDI))
    title, *body = (ROOT / f"benches/{bench}.sp").read_text().splitlines()
    for old, new in edits:
        assert body.count(old) == 1, f"benches/{bench}.sp has no single line {old!r}"
        body[body.index(old)] = new
    header = [title, f".lib {KIT_NGSPICE / 'models/cornerMOSlv.lib'} {corner['library']}", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}", f".param vddl={corner['vddl']}", f".include {KIT_CELLS}",
              f".include {schematic_cells(folder / 'cells.spice')}"]
    (folder / "run.sp").write_text("\n".join(header + body) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    return result.returncode, result.stdout


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", output, re.M)}


def printed(output, name):
    return [float(value) for value in re.findall(rf"^{name}\s+=\s+(\S+)", output, re.M)]


def simulate_all(tmp_path, bench, corner, variants):
    with ThreadPoolExecutor(3) as pool:
        runs = {name: pool.submit(simulate, tmp_path / name, bench, corner, edits) for name, edits in variants.items()}
        return {name: run.result() for name, run in runs.items()}


@pytest.fixture(scope="module")
def pgen2(tmp_path_factory):
    clock = "vclk clkin 0 pulse({vdd} 0 0.2n 50p 50p 1.95n 4n)"
    variants = {"base": [], "p": [("cwire p 0 10f", "cwire p 0 20f")],
                "clk": [("cwire p 0 10f", "cwire p 0 10f\ncadded clk 0 10f")],
                "slow_rise": [(clock, "vclk clkin 0 pulse({vdd} 0 0 3n 50p 0.1n 4n)")]}
    runs = simulate_all(tmp_path_factory.mktemp("pgen2"), "pgen2", TYPICAL, variants)
    for name, (status, output) in runs.items():
        assert status == 0, f"pgen2 {name} exited with {status}:\n{output[-2000:]}"
    found = {name: figures(output) for name, (_, output) in runs.items()}
    found["output"] = runs["base"][1]
    return found


# 10 fF more on P is charged from the generator's supply by each of the two pulses of a clock period,
# and 10 fF more on CLK from the driver's supply by the one rising edge. The driver's increment ran
# 7% above C V^2 on the schematic at typ and 25 C.
@pytest.mark.xfail(strict=True, reason="with 0.30 um middle channels the generator's increment is 27.16 fJ against 28.8 +- 3%, "
                   "because P with 20 fF peaks at 1.196 to 1.205 V where with 10 fF it overshoots to 1.221 to 1.225 V")
def test_pgen2_energy_per_added_capacitance(pgen2):
    base, p, clk = pgen2["base"], pgen2["p"], pgen2["clk"]
    volts = TYPICAL["vdd"]
    assert p["energy_generator_fj"] - base["energy_generator_fj"] == pytest.approx(2 * ADDED * volts ** 2 * 1e15, rel=0.03)
    assert p["energy_driver_fj"] == pytest.approx(base["energy_driver_fj"], rel=1e-3)
    assert clk["energy_driver_fj"] - base["energy_driver_fj"] == pytest.approx(ADDED * volts ** 2 * 1e15, rel=0.1)


@pytest.mark.parametrize("name", ["base", "p", "clk", "slow_rise"])
def test_pgen2_energy_is_generator_and_driver(pgen2, name):
    run = pgen2[name]
    assert run["energy_fj"] == pytest.approx(run["energy_generator_fj"] + run["energy_driver_fj"], rel=1e-4)
    assert run["energy_driver_fj"] > 0 and run["energy_generator_fj"] > run["energy_driver_fj"]


def ends(run):
    return run["rise_end"] - run["clk_rise"], run["fall_end"] - run["clk_fall"]


# The pulse after the falling edge ends later, unless a 3 ns ramp on the clock input delays the one
# after the rising edge.
@pytest.mark.parametrize("name, later", [("base", 1), ("slow_rise", 0)])
def test_pgen2_end_is_the_later_one(pgen2, name, later):
    run = pgen2[name]
    found = ends(run)
    assert found[later] > found[1 - later] + 10e-12
    assert run["end_ps"] == pytest.approx(found[later] * 1e12, abs=0.01)


# Each pulse figure is printed twice, for the generator driven by sg13g2_inv_4 and for the one on 100 ps
# ramps, whose slower edges end its pulses later.
def test_pgen2_prints_both_generators(pgen2):
    output, run = pgen2["output"], pgen2["base"]
    for name in ("width_ps", "width_max_ps", "height_pct"):
        assert len(printed(output, name)) == 2
    widths = sorted([run["ramp_rise_end"] - run["ramp_rise_start"], run["ramp_fall_end"] - run["ramp_fall_start"]])
    assert printed(output, "width_ps")[1] == pytest.approx(widths[0] * 1e12, abs=0.01)
    assert printed(output, "width_max_ps")[1] == pytest.approx(widths[1] * 1e12, abs=0.01)
    assert printed(output, "width_ps")[0] == pytest.approx(min(run["rise_end"] - run["rise_start"],
                                                               run["fall_end"] - run["fall_start"]) * 1e12, abs=0.01)
    assert run["ramp_end_ps"] > printed(output, "end_ps")[0] + 10


@pytest.fixture(scope="module")
def hold(tmp_path_factory):
    change = ".param data_change = 560p"
    variants = {"early": [(change, ".param data_change = 200p")], "late": [(change, ".param data_change = 700p")],
                "short": [(".tran 5p 41n", ".tran 5p 5n")]}
    return simulate_all(tmp_path_factory.mktemp("hold"), "lcfff_hold", SLOW_HOT, variants)


# D changing 200 ps after the edge reaches the flop while P is high, so the pulse writes the new bit.
def test_hold_counts_overwritten_captures(hold):
    status, output = hold["early"]
    assert status == 0, output[-2000:]
    assert figures(output)["errors"] > 0


# The schematic needs D held longer than the extracted cells. At slow and 125 C it missed 16 captures
# with D changing at 560 ps and none at 600 ps.
def test_hold_passes_once_d_changes_after_the_pulse(hold):
    status, output = hold["late"]
    assert status == 0, output[-2000:]
    assert figures(output)["errors"] == 0


# With the transient cut at 5 ns only the first edge's four captures can be read.
def test_hold_unread_capture_prints_no_count(hold):
    status, output = hold["short"]
    assert status == 1
    assert "errors" not in figures(output)
    assert "read 4 of 64 captures" in output


@pytest.fixture(scope="module")
def capture(tmp_path_factory):
    variants = {"base": [], "other_word": [("xf0 q0 d0 clk vdd vddl 0 uc_lcsa_x1", "xf0 q0 d1 clk vdd vddl 0 uc_lcsa_x1")],
                "short": [(".tran 5p 81n", ".tran 5p 6n")]}
    return simulate_all(tmp_path_factory.mktemp("capture"), "lcsa_capture", TYPICAL, variants)


def test_capture_counts_no_error_on_the_schematic(capture):
    status, output = capture["base"]
    assert status == 0, output[-2000:]
    assert figures(output)["errors"] == 0


# Flop 0 takes the complement of the word that the bench reads as its D, so each of its 16 captures is wrong
# and the other flops' are right.
def test_capture_counts_each_wrong_capture(capture):
    status, output = capture["other_word"]
    assert status == 0, output[-2000:]
    assert figures(output)["errors"] == 16


# With the transient cut at 6 ns only the first edge's four captures can be read.
def test_capture_unread_prints_no_count(capture):
    status, output = capture["short"]
    assert status == 1
    assert "errors" not in figures(output)
    assert "read 4 of 64 captures" in output


@pytest.fixture(scope="module")
def static(tmp_path_factory):
    added = "vhigh high 0 {vddl}"
    variants = {"base": [], "first": [(added, added + "\nradded vdd0 0 10.8meg")],
                "last": [(added, added + "\nradded vdd3 0 10.8meg")],
                "short": [(".tran 1n 2u", ".tran 1n 1u")]}
    return simulate_all(tmp_path_factory.mktemp("static"), "static_lcsa", SLOW_HOT, variants)


# Each flop holds its stated state. Left to its DC solution, a flop with CLK high kept its sense amplifier at
# the metastable point for the whole 2 us and drew 67 to 83 nA at slow and 125 C, against 1.25 to 1.60 nA held.
def test_static_largest_of_four(static):
    status, output = static["base"]
    assert status == 0, output[-2000:]
    run = figures(output)
    assert run["vddh_static_na"] == max(run[f"vddh_static{flop}_na"] for flop in range(4))
    assert all(0 < run[f"vddh_static{flop}_na"] < 5 for flop in range(4))


# 10.8 Mohm from a flop's VDDH to ground draws 100 nA at 1.08 V, which makes that flop's current the largest
# whether it is the first or the last one compared.
@pytest.mark.parametrize("name, flop", [("first", 0), ("last", 3)])
def test_static_added_current_is_picked(static, name, flop):
    base = figures(static["base"][1])
    status, output = static[name]
    assert status == 0, output[-2000:]
    run = figures(output)
    assert run[f"vddh_static{flop}_na"] - base[f"vddh_static{flop}_na"] == pytest.approx(100.0, rel=0.01)
    assert run["vddh_static_na"] == run[f"vddh_static{flop}_na"]
    for other in set(range(4)) - {flop}:
        assert run[f"vddh_static{other}_na"] == pytest.approx(base[f"vddh_static{other}_na"], rel=1e-3)


# A transient that ends before the reading leaves the measures without a value, and the deck fails.
def test_static_unread_current_fails(static):
    status, output = static["short"]
    assert status == 1
    assert "vddh_static_na" not in figures(output)
    assert "read 0 of 4 currents" in output
