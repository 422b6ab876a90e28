import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).with_name("access.tcl")
PLATFORM = "platforms/ihp-sg13g2"
ROW_UM = 3.78
SITE_UM = 0.48
NEIGHBOUR = "sg13g2_inv_1"
NEIGHBOUR_UM = 1.44
# each cell in both rows and in both mirror images of each row
ORIENTATIONS = (("R0", 0), ("MY", 0), ("MX", 1), ("R180", 1))
TRACKS = ("platform", "rail")
TIMEOUT_S = 600


class AccessError(RuntimeError):
    pass


def macros(paths):
    found = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise AccessError(f"cannot read {path}: {error}") from error
        for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1\s*$", text, re.M | re.S):
            size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", body, re.M)
            pins = re.findall(r"^\s*PIN (\S+)\n\s*DIRECTION (\w+) ;\n\s*USE (\w+) ;", body, re.M)
            if not size or not pins:
                raise AccessError(f"{path}: macro {name} has no SIZE or no PIN with DIRECTION and USE")
            signals = {pin: direction for pin, direction, use in pins if use == "SIGNAL"}
            found[name] = (float(size.group(1)), signals)
    if not found:
        raise AccessError(f"no MACRO in {', '.join(str(path) for path in paths)}")
    return found


# Every signal pin gets a net of its own with a kit inverter at its other end, so that the router must reach it.
def design(cells):
    lines, places = ["module access();"], []
    ends = [0.0, 0.0]
    for cell, (width, signals) in sorted(cells.items()):
        for orientation, row in ORIENTATIONS:
            instance = f"{cell}_{orientation}"
            nets = {pin: f"{instance}_{pin}" for pin in signals}
            lines.append(f"  wire {', '.join(nets.values())};")
            lines.append(f"  {cell} {instance} ({', '.join(f'.{pin}({net})' for pin, net in nets.items())});")
            places.append((instance, ends[row], row * ROW_UM, orientation))
            ends[row] += width
            for pin, net in nets.items():
                neighbour = f"{instance}_{pin}_end"
                driven = "Y" if signals[pin] == "INPUT" else "A"
                other = "A" if driven == "Y" else "Y"
                lines.append(f"  wire {neighbour}_other;")
                lines.append(f"  {NEIGHBOUR} {neighbour} (.{driven}({net}), .{other}({neighbour}_other));")
                places.append((neighbour, ends[row], row * ROW_UM, orientation if orientation in ("R0", "MX") else
                               {"MY": "R0", "R180": "MX"}[orientation]))
                ends[row] += NEIGHBOUR_UM
    lines.append("endmodule")
    width = SITE_UM * (int(max(ends) / SITE_UM) + 2)
    return "\n".join(lines) + "\n", places, (width, 2 * ROW_UM)


def judge(log, drc):
    problems = []
    if "access complete" not in log:
        problems.append("pin access did not complete")
    problems += [line for line in log.splitlines() if line.startswith("[ERROR")]
    if "route complete" not in log:
        problems.append("detailed routing did not complete")
    else:
        counts = re.findall(r"Number of violations = (\d+)\.", log)
        if not counts:
            problems.append("the router printed no violation count")
        elif int(counts[-1]) or drc.strip():
            problems.append(f"{counts[-1]} routing violations remain")
    return problems


def probe(lefs, tracks, folder):
    openroad = shutil.which("openroad")
    if openroad is None:
        raise AccessError("openroad is not on the path")
    if not os.environ.get("FLOW_HOME"):
        raise AccessError("FLOW_HOME is not set")
    platform = Path(os.environ["FLOW_HOME"]) / PLATFORM
    text, places, (width, height) = design(macros(lefs))
    folder = Path(folder).resolve()
    (folder / "access.v").write_text(text)
    drc = folder / f"access_{tracks}.drc"
    drc.write_text("")
    environment = dict(os.environ, ACCESS_PLATFORM=str(platform), ACCESS_NETLIST=str(folder / "access.v"),
                       ACCESS_LEFS=" ".join(str(Path(lef).resolve()) for lef in lefs), ACCESS_TRACKS=tracks,
                       ACCESS_DIE=f"0 0 {width:.2f} {height:.2f}", ACCESS_DRC=str(drc),
                       ACCESS_PLACES=" ".join(f"{name} {x:.2f} {y:.2f} {orientation}"
                                              for name, x, y, orientation in places))
    try:
        run = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)],
                             cwd=folder, env=environment, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise AccessError(f"openroad did not finish in {TIMEOUT_S} s") from error
    log = run.stdout + run.stderr
    (folder / f"access_{tracks}.log").write_text(log)
    problems = judge(log, drc.read_text())
    if run.returncode and not problems:
        problems.append(f"openroad exited with {run.returncode}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="uccelldecks check access")
    parser.add_argument("lefs", nargs="+", help="the cells' LEF files")
    parser.add_argument("--out", default="build/access", help="folder for the design, logs and reports")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = False
    for tracks in TRACKS:
        try:
            problems = probe(args.lefs, tracks, out)
        except AccessError as error:
            problems = [str(error)]
        for problem in problems:
            print(f"access with {tracks} tracks: {problem}")
        print(f"access with {tracks} tracks: {'FAIL' if problems else 'pass'}")
        failed = failed or bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
