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
        runner = run.Runner(root, configuration, NETLISTS, args.out, pdk_root)
        table_path = runner.out / "table.csv"
        present, failures = run.sweep(runner, args.candidates, args.workers, table_path)
        table = pick.read_table(table_path)
    except config.SweepError as error:
        print(f"sweep cannot run: {error}")
        return 2

    verdicts = pick.judge(table, rows, configuration.corners, present)
    chosen, message = pick.pick(verdicts)
    subset = args.candidates != list(config.CANDIDATES)
    (runner.out / "table.rst").write_text(report.restructured(table, verdicts, configuration.corners, command,
                                                              commit(root), subset))
    for failure in failures:
        print(f"failed run {failure}")
    for verdict in verdicts:
        state = "passes" if verdict.passes else "fails" if verdict.failures else "cannot be judged"
        print(f"{verdict.candidate:.2f} V {state}" + "".join(f"\n  {reason}" for reason in
                                                             verdict.failures + verdict.missing))
    print(f"{len(failures)} of the runs failed; tables in {table_path} and {runner.out / 'table.rst'}")
    print(f"wall time {time.monotonic() - started:.0f} s on {args.workers} workers")
    print(("of the candidates run, " if subset else "") + message)
    return 0 if chosen is not None else 1
