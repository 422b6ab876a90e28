import os
import stat
import sys
from pathlib import Path

import pytest

from test_benches import SLOW_HOT, figures, schematic_cells, simulate
from uccelldecks import cli
from uccelldecks.sweep import config, pick, run
from uccelldecks.sweep.config import SweepError
from uccelldecks.sweep.pick import key

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = config.read("signoff/uccelldecks.toml", ROOT)
ROWS = CONFIGURATION.picked_rows()
CORNERS = CONFIGURATION.corners
BUILT = {"lcfff_capture", "lcfff_write", "lcfff_hold"}
EVERY = BUILT | {"lcfff", "lcsa_capture", "lcsa"}


def passing(candidates, benches=EVERY):
    table = {}
    for candidate in candidates:
        for row in ROWS:
            for corner, temp in row.points(CORNERS):
                if row.bench not in benches:
                    good = pick.NOT_RUN
                else:
                    good = 2 * row.least if row.least is not None else row.most / 2
                table[key(candidate, corner, temp, row.bench, row.figure)] = good
    return table


def chosen(table, rows=ROWS):
    return pick.pick(pick.judge(table, rows, CORNERS))


def test_rows_and_points_read_from_the_configuration():
    rows = {row.name: row for row in ROWS}
    assert rows["write_margin"].least == 1.25 and rows["write_margin"].most is None
    assert rows["lcfff_errors"].most == 0
    assert sorted(rows["pulse_hold"].points(CORNERS)) == [("slow", -40), ("slow", 25), ("slow", 125)]
    assert sorted(rows["lcfff_fmax"].points(CORNERS)) == [("slow", 125), ("typ", 25)]
    assert {corner.name: (corner.process, corner.vdd) for corner in CORNERS} == {"typ": ("tt", 1.2),
                                                                               "slow": ("ss", 1.08)}


# Review finding R19: uc_lcsa_x1 is judged at the corners' VDDL only, and no row of it at VDDL 50 mV low.
def test_picked_rows_are_the_rule_of_the_architecture():
    assert sorted(row.name for row in ROWS) == sorted([
        "lcfff_errors", "lcfff_errors_low_vddl", "pulse_hold", "write_margin", "write_margin_low_vddl",
        "lcfff_leak", "lcfff_fmax", "lcfff_dq", "lcsa_errors", "lcsa_leak", "lcsa_dq"])
    assert not [row for row in ROWS if row.bench.startswith("lcsa") and "low_vddl" in row.figure]


def test_lowest_passing_below_a_failing_one():
    table = passing([0.70, 0.75, 0.80])
    table[key(0.75, "slow", -40, "lcfff_capture", "errors")] = 2
    assert chosen(table)[0] == 0.70


def test_lowest_passing_above_a_failing_one():
    table = passing([0.70, 0.75, 0.80])
    table[key(0.70, "slow", -40, "lcfff_capture", "errors_low_vddl")] = 1
    assert chosen(table) == (0.75, "the lowest passing VDDL is 0.75 V")


# The same figures written to the table with the passing candidate first and last.
@pytest.mark.parametrize("descending", [False, True])
def test_pick_from_a_table_in_either_order(tmp_path, descending):
    table = passing([0.70, 0.75])
    table[key(0.70, "typ", 125, "lcfff_write", "write_margin_low_vddl")] = 1.1
    lines = [[f"{point[0]:.2f}", point[1], "0.7", str(point[2]), point[3], point[4],
              value if isinstance(value, str) else f"{value:g}"] for point, value in table.items()]
    lines.sort(key=lambda line: float(line[0]), reverse=descending)
    path = tmp_path / "table.csv"
    write_csv(path, [HEADER, *(",".join(line) for line in lines)])
    assert [line.split(",")[0] for line in path.read_text().splitlines()[1:3]] == (["0.75"] * 2 if descending else ["0.70"] * 2)
    assert chosen(pick.read_table(path))[0] == 0.75


@pytest.mark.parametrize("corner, temp, bench, figure, value, lowest", [
    ("typ", 25, "lcfff_capture", "errors", 1, 0.75),
    ("typ", 25, "lcfff_capture", "errors", 0, 0.70),
    ("typ", 25, "lcfff_capture", "errors", -1, 0.75),
    ("slow", -40, "lcfff_capture", "errors_low_vddl", 1, 0.75),
    ("slow", -40, "lcfff_capture", "errors_low_vddl", 0, 0.70),
    ("slow", 125, "lcfff_hold", "errors", 1, 0.75),
    ("slow", 125, "lcfff_hold", "errors", 0, 0.70),
    ("typ", -40, "lcfff_write", "write_margin", 1.249, 0.75),
    ("typ", -40, "lcfff_write", "write_margin", 1.25, 0.70),
    ("slow", 25, "lcfff_write", "write_margin_low_vddl", 1.249, 0.75),
    ("slow", 25, "lcfff_write", "write_margin_low_vddl", 1.251, 0.70),
    ("slow", 125, "lcfff", "fmax_mhz", 399.9, 0.75),
    ("slow", 125, "lcfff", "fmax_mhz", 400.0, 0.70),
    ("typ", 25, "lcfff", "leak_nw", 5.01, 0.75),
    ("typ", 25, "lcfff", "leak_nw", 4.99, 0.70),
    ("typ", 25, "lcfff", "leak_nw", -0.01, 0.75),
    ("slow", 125, "lcfff", "dq_ps", 800.1, 0.75),
    ("slow", 125, "lcfff", "dq_ps", 800.0, 0.70),
    ("slow", 125, "lcfff", "dq_ps", -1.0, 0.75),
    ("slow", -40, "lcsa_capture", "errors", 1, 0.75),
    ("slow", -40, "lcsa_capture", "errors", 0, 0.70),
    ("typ", 25, "lcsa", "leak_nw", 10.01, 0.75),
    ("typ", 25, "lcsa", "leak_nw", 9.99, 0.70),
    ("slow", 125, "lcsa", "dq_ps", 1200.1, 0.75),
    ("slow", 125, "lcsa", "dq_ps", 1199.9, 0.70),
])
def test_one_figure_each_side_of_its_limit(corner, temp, bench, figure, value, lowest):
    table = passing([0.70, 0.75])
    table[key(0.70, corner, temp, bench, figure)] = value
    assert chosen(table)[0] == lowest


@pytest.mark.parametrize("value, reason", [
    (1, "lcfff_errors at typ and 25 C: 1, not at most 0"),
    (-1, "lcfff_errors at typ and 25 C: -1, negative under a lone limit of at most 0"),
])
def test_failure_says_the_limit(value, reason):
    table = passing([0.70])
    table[key(0.70, "typ", 25, "lcfff_capture", "errors")] = value
    assert pick.judge(table, ROWS, CORNERS)[0].failures == [reason]


def test_fmax_judged_only_at_the_corners_own_temperature():
    table = passing([0.70, 0.75])
    table[key(0.70, "slow", -40, "lcfff", "fmax_mhz")] = 100.0
    assert chosen(table)[0] == 0.70


# Review finding R19: no row judges uc_lcsa_x1 below the corner's VDDL, so such a point never sets VDDL.
def test_lcsa_low_vddl_point_alone_fails():
    table = passing([0.70, 0.75])
    for temp in (-40, 25, 125):
        table[key(0.70, "slow", temp, "lcsa_capture", "errors_low_vddl")] = 3
        table[key(0.70, "typ", temp, "lcsa_capture", "errors_low_vddl")] = 3
    assert chosen(table)[0] == 0.70
    table[key(0.70, "slow", -40, "lcsa_capture", "errors")] = 1
    assert chosen(table)[0] == 0.75


# Benches still being built are 'not run' in the table, and a candidate they leave unjudged is not picked.
@pytest.mark.parametrize("benches, first", [
    (BUILT | {"lcfff"}, "lcsa_errors at typ and -40 C: not run"),
    (BUILT | {"lcsa_capture", "lcsa"}, "lcfff_leak at typ and 25 C: not run"),
    (BUILT, "lcsa_errors at typ and -40 C: not run"),
])
def test_not_run_bench_stops_the_pick(benches, first):
    table = passing([0.70, 0.75], benches)
    table[key(0.70, "slow", 25, "lcfff_hold", "errors")] = 2
    verdicts = pick.judge(table, ROWS, CORNERS)
    assert verdicts[0].failures and not verdicts[1].failures and not verdicts[1].passes
    value, message = pick.pick(verdicts)
    assert value is None
    assert message.startswith(f"0.75 V cannot be judged ({first}") and message.endswith("so no VDDL is picked")
    assert chosen(table, [row for row in ROWS if row.bench in benches])[0] == 0.75


def test_not_run_bench_stops_the_pick_at_every_candidate():
    table = passing([0.70, 0.75, 0.80], BUILT)
    assert chosen(table) == (None, "0.70 V cannot be judged (lcsa_errors at typ and -40 C: not run "
                                   "and 15 more), so no VDDL is picked")


@pytest.mark.parametrize("value", [pick.NOT_RUN, pick.FAILED, float("nan"), None])
def test_missing_or_unreadable_figure_cannot_be_picked(value):
    table = passing([0.70, 0.75])
    point = key(0.75, "typ", 125, "lcfff_write", "write_margin")
    if value is None:
        del table[point]
    else:
        table[point] = value
    table[key(0.70, "typ", 25, "lcfff_capture", "errors")] = 4
    verdicts = pick.judge(table, ROWS, CORNERS)
    assert not verdicts[1].passes and not verdicts[1].failures
    value, message = pick.pick(verdicts)
    assert value is None and "0.75 V cannot be judged (write_margin at typ and 125 C" in message


# A lower candidate that cannot be judged might pass, so a higher one is not known to be the lowest.
def test_unjudged_candidate_below_a_passing_one():
    table = passing([0.70, 0.75])
    del table[key(0.70, "slow", 25, "lcfff_hold", "errors")]
    value, message = chosen(table)
    assert value is None and message.startswith("0.70 V cannot be judged")


def test_failing_candidate_with_a_missing_figure_is_passed_over():
    table = passing([0.70, 0.75])
    del table[key(0.70, "slow", 25, "lcfff_hold", "errors")]
    table[key(0.70, "slow", 25, "lcfff_capture", "errors")] = 1
    assert chosen(table)[0] == 0.75


def test_no_candidate_passes():
    table = passing([0.70, 0.75])
    for candidate in (0.70, 0.75):
        table[key(candidate, "slow", -40, "lcfff_write", "write_margin_low_vddl")] = 1.0
    value, message = chosen(table)
    assert value is None and message == "no candidate VDDL passes every row"


def write_csv(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


HEADER = "candidate,corner,vddl,temp,bench,figure,value"


def test_table_round_trip(tmp_path):
    lines = [["0.80", "slow", "0.72", "-40", "lcfff_capture", "errors", "0"],
             ["0.75", "typ", "0.75", "25", "lcfff", "dq_ps", "not run"],
             ["0.75", "typ", "0.75", "25", "lcfff_write", "write_margin", "failed"]]
    run.write_table(tmp_path / "table.csv", lines)
    table = pick.read_table(tmp_path / "table.csv")
    assert table == {key(0.80, "slow", -40, "lcfff_capture", "errors"): 0.0,
                     key(0.75, "typ", 25, "lcfff", "dq_ps"): "not run",
                     key(0.75, "typ", 25, "lcfff_write", "write_margin"): "failed"}


@pytest.mark.parametrize("lines, message", [
    ([], "does not start with the columns"),
    (["candidate,corner,temp,bench,figure,value"], "does not start with the columns"),
    ([HEADER], "holds no figures"),
    ([HEADER, "0.80,slow,0.72,-40,lcfff_capture,errors,zero"], "unparsed line"),
    ([HEADER, "0.80,slow,0.72,-40,lcfff_capture,errors"], "unparsed line"),
    ([HEADER, "0.80,slow,0.72,cold,lcfff_capture,errors,0"], "unparsed line"),
    ([HEADER, "0.80,slow,0.72,-40,lcfff_capture,,0"], "empty name"),
    ([HEADER, "0.80,slow,0.72,-40,lcfff_capture,errors,0", "0.8,slow,0.72,-40,lcfff_capture,errors,1"],
     "second value"),
])
def test_garbled_table_fails(tmp_path, lines, message):
    with pytest.raises(SweepError, match=message):
        pick.read_table(write_csv(tmp_path / "table.csv", lines))


def test_missing_table_fails(tmp_path):
    with pytest.raises(SweepError, match="cannot read the sweep's table"):
        pick.read_table(tmp_path / "table.csv")


def test_figures_printed_once_as_numbers():
    output = "errors = 0\nd_at_edge = 1\nd_at_edge = 2\nx_least = 1.19 at= 1e-09\nNo. of Data Rows : 3\n"
    assert run.figures(output, ["errors"]) == {"errors": 0.0, "x_least": 1.19}


@pytest.mark.parametrize("output", ["errors = 0\nerrors = 0\n", "errors = nan\n", "errors = failed\n", "error = 0\n"])
def test_figures_missing_twice_or_garbled(output):
    with pytest.raises(SweepError, match="errors not printed once as a number"):
        run.figures(output, ["errors"])


# a project in miniature, whose simulator counts 3 errors below a VDDL of 0.60 V
FAKE_NGSPICE = """\
import re, sys
from pathlib import Path
deck = Path(sys.argv[2]).read_text()
header = Path(re.search(r"^\\.include (\\S*header.spice)$", deck, re.M).group(1)).read_text()
vddl = float(re.search(r"^\\.param vddl=(\\S+)$", header, re.M).group(1))
temp = int(re.search(r"^\\.temp (\\S+)$", header, re.M).group(1))
if "fail here" in deck and temp == 125:
    print("Error: no convergence")
    sys.exit(1)
print("errors = %d" % (0 if vddl >= 0.60 else 3))
print("errors_low_vddl = %d" % (0 if vddl - 0.05 >= 0.60 and not deck.startswith("lcsa") else 3))
"""

FAKE_WRITE = """\
import os, re
from pathlib import Path
header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
assert Path(os.environ["SIGNOFF_NETLIST"]).is_file() and Path(os.environ["SIGNOFF_DIR"]).is_dir()
vddl = float(re.search(r"^\\.param vddl=(\\S+)$", header, re.M).group(1))
assert abs(vddl - float(os.environ["SIGNOFF_VDDL"])) < 1e-9
print("write_margin = %.3f" % (2 * vddl))
print("write_margin_low_vddl = %.3f" % (2 * vddl - 0.05))
"""

FAKE_FLOP = """\
print("dq_ps = 700")
print("energy_fj = 90")
print("leak_nw = 1")
print("fmax_mhz = 500")
"""

# signoff extract writes a netlist for each cell it is given, and refuses a cell named nokit_cell
FAKE_SIGNOFF = """\
import sys
from pathlib import Path
assert sys.argv[1:3] == ["extract", "signoff/uccelldecks.toml"]
Path("build/extracted").mkdir(parents=True, exist_ok=True)
Path("build/extract.args").write_text(" ".join(sys.argv[3:]))
for cell in sys.argv[3:]:
    if cell == "nokit_cell":
        print("FAIL  nokit_cell: nokit_cell is not in library.cells")
        sys.exit(1)
    Path("build/extracted/%s.spice" % cell).write_text(".subckt %s A B\\n.ends\\n" % cell)
"""

FAKE_CONFIG = """\
include = ["signoff/limits.toml"]

[[corner]]
name = "typ"
process = "tt"
vdd = 1.20
temp = 25
params = {vddl = 0.80}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125
params = {vddl = 0.72}

[library]
cells = ["uc_lcfff_x1"]

[[bench]]
name = "lcfff_capture"
deck = "benches/capture.sp"

[[bench]]
name = "lcfff_hold"
deck = "benches/hold.sp"

[[bench]]
name = "lcfff_write"
command = "PYTHON benches/write.py"
cell = ["sg13g2_inv_4", "uc_lcfff_x1"]

[[bench]]
name = "lcfff"
command = "PYTHON benches/flop.py"

[[bench]]
name = "lcsa_capture"
deck = "benches/lcsa_capture.sp"

[[bench]]
name = "lcsa"
command = "PYTHON benches/flop.py"
"""

FAKE_LIMITS = "".join(f"""
[[spec]]
name = "{name}"
figure = "{figure}"
{bound}
{extra}
""" for name, figure, bound, extra in [
    ("lcfff_errors", "lcfff_capture.errors", "max = 0", "at = {temp = [-40, 25, 125]}"),
    ("lcfff_errors_low_vddl", "lcfff_capture.errors_low_vddl", "max = 0", "at = {temp = [-40, 25, 125]}"),
    ("pulse_hold", "lcfff_hold.errors", "max = 0", 'corners = ["slow"]\nat = {temp = [-40, 25, 125]}'),
    ("lcsa_errors", "lcsa_capture.errors", "max = 0", "at = {temp = [-40, 25, 125]}"),
    ("write_margin", "lcfff_write.write_margin", "min = 1.25", "at = {temp = [-40, 25, 125]}"),
    ("write_margin_low_vddl", "lcfff_write.write_margin_low_vddl", "min = 1.25", "at = {temp = [-40, 25, 125]}"),
    ("lcfff_leak", "lcfff.leak_nw", "max = 5", ""),
    ("lcsa_leak", "lcsa.leak_nw", "max = 10", ""),
    ("lcfff_fmax", "lcfff.fmax_mhz", "min = 400", ""),
    ("lcfff_dq", "lcfff.dq_ps", "max = 800", ""),
    ("lcsa_dq", "lcsa.dq_ps", "max = 1200", ""),
])


def executable(path, text):
    path.write_text(f"#!{sys.executable}\n" + text)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.fixture
def project(tmp_path, monkeypatch):
    folder = tmp_path / "project"
    for name in ("signoff", "benches", "bin"):
        (folder / name).mkdir(parents=True)
    (folder / "signoff/uccelldecks.toml").write_text(FAKE_CONFIG.replace("PYTHON", sys.executable))
    (folder / "signoff/limits.toml").write_text(FAKE_LIMITS)
    (folder / "benches/capture.sp").write_text("capture\nxd d din vddl 0 sg13g2_inv_1\n.tran 1p 1n\n.end\n")
    (folder / "benches/hold.sp").write_text("hold\n.tran 1p 1n\n.end\n")
    (folder / "benches/lcsa_capture.sp").write_text("lcsa capture\n.tran 1p 1n\n.end\n")
    (folder / "benches/write.py").write_text(FAKE_WRITE)
    (folder / "benches/flop.py").write_text(FAKE_FLOP)
    executable(folder / "bin/ngspice", FAKE_NGSPICE)
    executable(folder / "bin/signoff", FAKE_SIGNOFF)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{folder / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.chdir(folder)
    return folder


def test_sweep_runs_every_point_and_picks(project, capsys):
    status = cli.main(["sweep", "--candidates", "0.70,0.75,0.80", "--workers", "2"])
    output = capsys.readouterr().out
    assert status == 0, output
    assert output.endswith("of the candidates run, the lowest passing VDDL is 0.75 V\n")
    assert (project / "build/extract.args").read_text() == "uc_lcfff_x1 sg13g2_inv_1 sg13g2_inv_4"
    table = pick.read_table(project / "build/sweep/table.csv")
    assert table[key(0.70, "slow", -40, "lcfff_capture", "errors_low_vddl")] == 3
    assert table[key(0.75, "slow", -40, "lcfff_capture", "errors")] == 0
    assert table[key(0.80, "slow", 125, "lcfff_write", "write_margin")] == pytest.approx(2 * 0.72)
    assert table[key(0.75, "typ", 25, "lcfff", "dq_ps")] == 700
    assert key(0.75, "typ", -40, "lcfff", "dq_ps") not in table
    assert key(0.75, "typ", 25, "lcfff_hold", "errors") not in table
    assert table[key(0.80, "typ", -40, "static_lcfff", "vddh_static_na")] == "not run"
    assert table[key(0.80, "typ", -40, "lcsa_capture", "errors_low_vddl")] == 3
    header = (project / "build/sweep/worker0/header.spice").read_text()
    assert ".lib " in header and "cornerMOSlv.lib mos_" in header and ".option seed=1" in header
    assert "set num_threads=1" in (project / "build/sweep/.spiceinit").read_text()
    rst = (project / "build/sweep/table.rst").read_text()
    assert "``uccelldecks sweep --candidates 0.70,0.75,0.80 --workers 2``" in rst and "a subset" in rst


def test_sweep_with_a_bench_not_built_cannot_pick(project, capsys):
    (project / "benches/lcsa_capture.sp").unlink()
    text = (project / "signoff/uccelldecks.toml").read_text()
    (project / "signoff/uccelldecks.toml").write_text(text.replace(
        '[[bench]]\nname = "lcsa_capture"\ndeck = "benches/lcsa_capture.sp"\n', ""))
    status = cli.main(["sweep", "--candidates", "0.70,0.75,0.80"])
    output = capsys.readouterr().out
    assert status == 1
    table = pick.read_table(project / "build/sweep/table.csv")
    assert table[key(0.75, "slow", -40, "lcsa_capture", "errors")] == "not run"
    assert "without lcsa_capture, which are not run, the lowest passing VDDL is 0.75 V\n" in output
    rst = (project / "build/sweep/table.rst").read_text()
    assert "Not run for uc_lcfff_x1: static_lcfff." in rst and "Not run for uc_lcsa_x1: lcsa_capture, static_lcsa." in rst
    assert "least X (% of VDDH)" not in rst and "lcfff_hold errors" in rst
    assert output.endswith("of the candidates run, 0.75 V cannot be judged (lcsa_errors at typ and -40 C: not run "
                           "and 5 more), so no VDDL is picked\n")


def test_sweep_with_a_failed_run_cannot_pick(project, capsys):
    (project / "benches/hold.sp").write_text("hold\n* fail here\n.tran 1p 1n\n.end\n")
    status = cli.main(["sweep", "--candidates", "0.75"])
    output = capsys.readouterr().out
    assert status == 1
    assert "failed run lcfff_hold_0.75_slow_125: ngspice exited with 1" in output
    assert output.endswith("0.75 V cannot be judged (pulse_hold at slow and 125 C: failed), so no VDDL is picked\n")
    assert (project / "build/sweep/failed/lcfff_hold_0.75_slow_125.log").read_text().startswith("Error")


def test_sweep_where_no_candidate_passes(project, capsys):
    status = cli.main(["sweep", "--candidates", "0.60,0.65"])
    assert status == 1
    assert capsys.readouterr().out.endswith("no candidate VDDL passes every row\n")


def test_sweep_where_extraction_fails(project, capsys):
    text = (project / "signoff/uccelldecks.toml").read_text()
    (project / "signoff/uccelldecks.toml").write_text(text.replace('cells = ["uc_lcfff_x1"]',
                                                                   'cells = ["uc_lcfff_x1", "nokit_cell"]'))
    assert cli.main(["sweep", "--candidates", "0.75"]) == 2
    assert "signoff extract exited with 1: FAIL  nokit_cell" in capsys.readouterr().out
    assert not (project / "build/sweep/table.csv").exists()


def test_sweep_without_the_kit(project, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    assert cli.main(["sweep", "--candidates", "0.75"]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().out


@pytest.mark.parametrize("argument", ["0.77", "0.75,0.75", "0.55", "low"])
def test_sweep_refuses_other_candidates(project, argument):
    with pytest.raises(SystemExit) as stop:
        cli.main(["sweep", "--candidates", argument])
    assert stop.value.code == 2


@pytest.mark.parametrize("process", ["ff", "nokit"])
def test_header_for_a_process_without_sections_fails(process, tmp_path):
    corner = config.Corner("typ", process, 1.2, 25)
    with pytest.raises(SweepError, match="not one of tt, ss"):
        run.header(run.Job(0.80, corner, 25, run.BENCHES[0]), tmp_path)


# The one ngspice run of the run path, static_lcfff on the schematic at typ, 0.80 V and 25 C.
def test_runner_on_the_schematic(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    schematic_cells(netlists / "uc_lcfff_x1.spice")
    runner = run.Runner(ROOT, CONFIGURATION, netlists, tmp_path / "out", os.environ["PDK_ROOT"], ["uc_lcfff_x1"])
    typical = next(corner for corner in CORNERS if corner.name == "typ")
    bench = next(bench for bench in run.BENCHES if bench.name == "static_lcfff")
    values, error = runner.run(run.Job(0.80, typical, 25, bench), tmp_path / "out/worker0")
    assert error is None
    assert 0 < values["vddh_static_na"] < 100 and values["x_least_pct"] > 99
    assert "cornerMOSlv.lib mos_tt" in (tmp_path / "out/worker0/header.spice").read_text()


def test_deck_with_its_own_models_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.lib models.lib mos_tt\n.end\n")
    with pytest.raises(SweepError, match="brings its own models or cells"):
        run.plain_deck(deck, "header.spice", "cells.spice")


# One flop's VDDH current gains exactly 1 nA through 1.08 Gohm at 1.08 V.
def test_static_deck_current_and_least_x(tmp_path):
    edits = {"base": [],
             "resistor": [("vvdd1 vdd1 0 {vdd}", "vvdd1 vdd1 0 {vdd}\nradded vdd1 0 1.08g")],
             "x_low": [(".ic v(xf0.s)=0 v(xf0.qb)={vdd} v(xf0.x)={vdd} v(xf1.s)={vdd} v(xf1.qb)=0 v(xf1.x)={vdd}",
                        ".ic v(xf0.s)=0 v(xf0.qb)={vdd} v(xf0.x)=0.54 v(xf1.s)={vdd} v(xf1.qb)=0 v(xf1.x)={vdd}")]}
    found = {}
    for name, changes in edits.items():
        status, output = simulate(tmp_path / name, "static_lcfff", SLOW_HOT, changes)
        assert status == 0, output[-2000:]
        found[name] = figures(output)
    base, resistor, x_low = found["base"], found["resistor"], found["x_low"]
    assert resistor["vddh_static1_na"] - base["vddh_static1_na"] == pytest.approx(1.0, rel=0.01)
    assert resistor["vddh_static0_na"] == pytest.approx(base["vddh_static0_na"], rel=1e-3)
    assert base["vddh_static_na"] == max(base["vddh_static0_na"], base["vddh_static1_na"])
    assert resistor["vddh_static_na"] == max(resistor["vddh_static0_na"], resistor["vddh_static1_na"])
    assert base["x_least_pct"] > 99
    assert x_low["x_least_pct"] == pytest.approx(50.0, abs=0.5)
