import argparse
import os
import shlex
import subprocess
import time
from pathlib import Path

from uccelldecks.sweep import config, pick, report, run

CONFIG = "signoff/uccelldecks.toml"
NETLISTS = "build/extracted"


def candidates(text):
    chosen = []
    for word in text.split(","):
        try:
            value = round(float(word), 2)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{word!r} is not a voltage") from None
        if value not in config.CANDIDATES or value in chosen:
            raise argparse.ArgumentTypeError(f"{word} is not one of the candidates "
                                             f"{', '.join(f'{v:.2f}' for v in config.CANDIDATES)}, or comes twice")
        chosen.append(value)
    return sorted(chosen)


def workers(text):
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of workers")
    return count


def add_arguments(parser):
    parser.add_argument("--candidates", type=candidates, default=list(config.CANDIDATES),
                        help="typical VDDL values in V separated by commas, default 0.60 to 1.15")
    parser.add_argument("--workers", type=workers, default=2, help="simulations at a time, default 2")
    parser.add_argument("--out", default="build/sweep", help="folder for the table and the runs")


def commit(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True)
    except OSError:
        return "unknown (no git)"
    if head.returncode != 0:
        return "unknown (not a git work tree)"
    return head.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


# A stale netlist would give a wrong table, and extraction takes seconds, so the sweep extracts every time.
def extract(cells, program="signoff"):
    try:
        done = subprocess.run([program, "extract", CONFIG, *cells], capture_output=True, text=True)
    except OSError as error:
        raise config.SweepError(f"{program} extract did not start: {error}") from error
    if done.returncode != 0:
        said = (done.stdout + done.stderr).strip().splitlines()
        raise config.SweepError(f"{program} extract exited with {done.returncode}: {said[-1] if said else 'no output'}")


def main(args, argv):
    root = Path(".")
    command = shlex.join(["uccelldecks", *argv])
    started = time.monotonic()

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise config.SweepError("PDK_ROOT is not set")
        configuration = config.read(CONFIG, root)
        rows = configuration.picked_rows()
        present = run.present(run.BENCHES, configuration, root)
        cells = [*configuration.cells, *run.kit_cells([bench for bench in run.BENCHES if bench.name in present],
                                                      configuration, root)]
        extract(cells)
        runner = run.Runner(root, configuration, NETLISTS, args.out, pdk_root, cells)
        table_path = runner.out / "table.csv"
        failures = run.sweep(runner, args.candidates, args.workers, table_path, present)
        table = pick.read_table(table_path)
    except config.SweepError as error:
        print(f"sweep cannot run: {error}")
        return 2

    verdicts = pick.judge(table, rows, configuration.corners)
    chosen, message = pick.pick(verdicts)
    subset = args.candidates != list(config.CANDIDATES)
    (runner.out / "table.rst").write_text(report.restructured(table, verdicts, configuration.corners, command,
                                                              commit(root), subset))
    for failure in failures:
        print(f"failed run {failure}")
    for verdict in verdicts:
        state = "passes" if verdict.passes else "fails" if verdict.failures else "cannot be judged"
        print(f"{verdict.candidate:.2f} V {state}")
        for reason in verdict.failures:
            print(f"  {reason}")
        if verdict.missing:
            print(f"  {len(verdict.missing)} points not judged, the first {verdict.missing[0]}")
    print(f"{len(failures)} of the runs failed; tables in {table_path} and {runner.out / 'table.rst'}")
    print(f"wall time {time.monotonic() - started:.0f} s on {args.workers} workers")

    # A bench not built yet leaves its rows unjudged and no VDDL picked, so the rows that did run are judged apart.
    absent = sorted({row.bench for row in rows if row.bench not in present})
    if chosen is None and absent:
        _, partial = pick.pick(pick.judge(table, [row for row in rows if row.bench in present], configuration.corners))
        print(f"without {', '.join(absent)}, which are not run, {partial}")
    print(("of the candidates run, " if subset else "") + message)
    return 0 if chosen is not None else 1
