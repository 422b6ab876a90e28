import csv
import math
import os
import queue
import re
import shlex
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from uccelldecks.sweep.config import SHARES, TEMPERATURES, SweepError
from uccelldecks.sweep.pick import COLUMNS, FAILED, NOT_RUN, key

KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
KIT_OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
KIT_CELL = re.compile(r"\bsg13g2_\w+", re.IGNORECASE)

# the sections of the kit's corner libraries for each process, as signoff's corners give them
SECTIONS = {
    "tt": {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_tt"},
    "ss": {"MOSlv": "mos_ss", "MOShv": "mos_ss", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_ss"},
}

# A hung simulator fails its run. The longest run, lcfff_write's bisection, took under 2 minutes.
TIMEOUT_S = 1800


@dataclass(frozen=True)
class Bench:
    name: str
    figures: tuple
    deck: str | None = None


# A bench that signoff's configuration does not name is 'not run', and so is an own deck of the sweep's while it is absent.
BENCHES = (
    Bench("lcfff_capture", ("errors", "errors_low_vddl")),
    Bench("lcfff_write", ("write_margin", "write_margin_low_vddl")),
    Bench("lcfff_hold", ("errors",)),
    Bench("static_lcfff", ("vddh_static_na", "x_least_pct"), "benches/static_lcfff.sp"),
    Bench("lcfff", ("dq_ps", "energy_fj", "leak_nw", "fmax_mhz")),
    Bench("lcsa_capture", ("errors",)),
    Bench("lcsa", ("dq_ps", "energy_fj", "leak_nw")),
    Bench("static_lcsa", ("vddh_static_na",), "benches/static_lcsa.sp"),
)


@dataclass(frozen=True)
class Job:
    candidate: float
    corner: object
    temp: int
    bench: Bench

    @property
    def vddl(self):
        return round(self.candidate * SHARES[self.corner.name], 4)

    @property
    def name(self):
        return f"{self.bench.name}_{self.candidate:.2f}_{self.corner.name}_{self.temp}"


def present(benches, configuration, root):
    return {bench.name for bench in benches
            if bench.name in configuration.benches or (bench.deck and (root / bench.deck).is_file())}


# A bench runs where the rows judge its figures, and a bench that no row judges at every temperature.
def points(bench, configuration):
    found = set()
    for row in configuration.rows.values():
        if row.bench == bench.name:
            found.update(row.points(configuration.corners))
    if not found:
        found = {(corner.name, temp) for corner in configuration.corners for temp in TEMPERATURES}
    order = [corner.name for corner in configuration.corners]
    return sorted(found, key=lambda point: (order.index(point[0]), point[1]))


def header(job, pdk_root):
    sections = SECTIONS.get(job.corner.process)
    if sections is None:
        raise SweepError(f"corner {job.corner.name} has process {job.corner.process!r}, "
                         f"not one of {', '.join(SECTIONS)}")
    models = Path(pdk_root) / KIT_MODELS
    return "\n".join([
        f"* sweep at {job.corner.process}, VDDH {job.corner.vdd:.2f} V, VDDL {job.vddl:g} V, {job.temp} C",
        *(f".lib {models / f'corner{library}.lib'} {section}" for library, section in sections.items()),
        f".include {models / 'sg13g2_bondpad.lib'}",
        ".option seed=1",
        f".temp {job.temp}",
        f".param vdd={job.corner.vdd:g}",
        f".param vddl={job.vddl:g}",
        "",
    ])


# The kit cells that the benches instantiate are extracted from the kit's GDS, as signoff's runs take them.
def kit_cells(benches, configuration, root):
    found = set()
    for bench in benches:
        entry = configuration.benches.get(bench.name, {})
        if "command" in entry:
            listed = entry.get("cell", [])
            found.update(cell for cell in ([listed] if isinstance(listed, str) else listed) if KIT_CELL.fullmatch(cell))
            continue
        deck = root / entry.get("deck", bench.deck or "")
        try:
            text = deck.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise SweepError(f"cannot read the deck {deck}: {error}") from error
        found.update(match.lower() for match in KIT_CELL.findall(text))
    return sorted(found)


def cells_netlist(folder, netlists, cells):
    missing = [cell for cell in cells if not (netlists / f"{cell}.spice").is_file()]
    if missing:
        raise SweepError(f"no extracted netlist of {', '.join(missing)} in {netlists}; "
                         "run signoff extract signoff/uccelldecks.toml")
    path = folder / "cells.spice"
    path.write_text("".join(f".include {(netlists / f'{cell}.spice').resolve()}\n" for cell in cells))
    return path


def spice_init(folder, root, pdk_root):
    osdi = Path(pdk_root) / KIT_OSDI
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       + "".join(f"osdi {osdi / name}\n" for name in OSDI)
                                       + f"setcs sourcepath = ( $sourcepath '{root}' )\n")


def plain_deck(source, header_path, cells_path):
    try:
        title, *body = Path(source).read_text().splitlines()
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise SweepError(f"cannot read the deck {source}: {error}") from error
    own = [line for line in body if re.match(r"\s*\.(lib|include|inc)\b", line, re.IGNORECASE)]
    if own:
        raise SweepError(f"{source} brings its own models or cells: {own[0].strip()!r}")
    return "\n".join([title, f".include {header_path}", f".include {cells_path}", *body, ""])


def figures(output, names):
    printed = {}
    for line in output.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if match:
            printed.setdefault(match.group(1).lower(), []).append(match.group(2))

    values = {}
    for name, texts in printed.items():
        try:
            numbers = {float(text) for text in texts}
        except ValueError:
            continue
        if len(texts) == 1 and all(math.isfinite(value) for value in numbers):
            values[name] = numbers.pop()
    unread = [name for name in names if name not in values]
    if unread:
        raise SweepError(f"{', '.join(unread)} not printed once as a number")
    return values


def failure(output):
    found = re.search(r"^\s*error\b.*$|simulation interrupted|aborted|timestep too small", output,
                      re.IGNORECASE | re.MULTILINE)
    return found.group(0).strip() if found else None


class Runner:
    def __init__(self, root, configuration, netlists, out, pdk_root, cells, program="ngspice"):
        self.root = Path(root).resolve()
        self.configuration = configuration
        self.out = Path(out).resolve()
        self.pdk_root = pdk_root
        self.program = program
        self.out.mkdir(parents=True, exist_ok=True)
        spice_init(self.out, self.root, pdk_root)
        self.cells = cells_netlist(self.out, self.root / netlists, cells)

    def environment(self, job, folder, header_path):
        return {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(self.out),
                "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header_path), "SIGNOFF_NETLIST": str(self.cells),
                "SIGNOFF_CORNER": job.corner.name, "SIGNOFF_PROCESS": job.corner.process,
                "SIGNOFF_VDD": f"{job.corner.vdd:g}", "SIGNOFF_TEMP": str(job.temp), "SIGNOFF_SEED": "1",
                "SIGNOFF_VDDL": f"{job.vddl:g}"}

    def command(self, job, folder):
        header_path = folder / "header.spice"
        header_path.write_text(header(job, self.pdk_root))
        entry = self.configuration.benches.get(job.bench.name, {})
        if "command" in entry:
            return shlex.split(entry["command"]), self.root, self.environment(job, folder, header_path)
        deck = folder / "run.sp"
        deck.write_text(plain_deck(self.root / entry.get("deck", job.bench.deck or ""), header_path, self.cells))
        return [self.program, "-b", deck.name], folder, self.environment(job, folder, header_path)

    def run(self, job, folder):
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        log = folder / "run.log"
        try:
            arguments, where, environment = self.command(job, folder)
            done = subprocess.run(arguments, cwd=where, env=environment, capture_output=True, text=True,
                                  timeout=TIMEOUT_S)
            output = done.stdout + done.stderr
            log.write_text(output)
            if done.returncode != 0:
                raise SweepError(f"{arguments[0]} exited with {done.returncode}")
            found = failure(output)
            if found:
                raise SweepError(found)
            return figures(output, job.bench.figures), None
        except subprocess.TimeoutExpired:
            error = f"no result within {TIMEOUT_S} s"
        except (OSError, SweepError) as caught:
            error = str(caught)

        # the log of a failed run is kept, since its worker's folder is emptied for the next run
        kept = self.out / "failed" / f"{job.name}.log"
        kept.parent.mkdir(exist_ok=True)
        if log.is_file():
            shutil.copy(log, kept)
        else:
            kept.write_text(error + "\n")
        return {}, f"{error} (log {kept.relative_to(self.root) if kept.is_relative_to(self.root) else kept})"


def entries(job, values, error):
    lines = []
    for figure in job.bench.figures + tuple(sorted(set(values) - set(job.bench.figures))):
        value = FAILED if error else f"{values[figure]:.6g}"
        lines.append([f"{job.candidate:.2f}", job.corner.name, f"{job.vddl:g}", str(job.temp),
                      job.bench.name, figure, value])
    return lines


def not_run(todo):
    return [[f"{job.candidate:.2f}", job.corner.name, f"{job.vddl:g}", str(job.temp), job.bench.name, figure, NOT_RUN]
            for job in todo for figure in job.bench.figures]


def write_table(path, lines):
    order = {}
    for line in lines:
        order[key(float(line[0]), line[1], int(line[3]), line[4], line[5])] = line
    temporary = path.with_suffix(".tmp")
    with open(temporary, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(order[point] for point in sorted(order))
    temporary.replace(path)


def jobs(candidates, benches, configuration):
    found = []
    for candidate in candidates:
        for bench in benches:
            for corner_name, temp in points(bench, configuration):
                corner = next(corner for corner in configuration.corners if corner.name == corner_name)
                found.append(Job(candidate, corner, temp, bench))
    return found


def sweep(runner, candidates, workers, table_path, existing, report=lambda line: print(line, flush=True)):
    ran = [bench for bench in BENCHES if bench.name in existing]
    lines = not_run(jobs(candidates, [bench for bench in BENCHES if bench.name not in existing], runner.configuration))
    todo = jobs(candidates, ran, runner.configuration)
    folders = queue.Queue()
    for index in range(workers):
        folders.put(runner.out / f"worker{index}")
    failures = []

    def work(job):
        folder = folders.get()
        try:
            start = time.monotonic()
            values, error = runner.run(job, folder)
            return job, values, error, time.monotonic() - start
        finally:
            folders.put(folder)

    with ThreadPoolExecutor(workers) as pool:
        for done, future in enumerate(as_completed([pool.submit(work, job) for job in todo]), 1):
            job, values, error, seconds = future.result()
            lines += entries(job, values, error)
            write_table(table_path, lines)
            shown = error or ", ".join(f"{figure} = {values[figure]:.6g}" for figure in job.bench.figures)
            report(f"[{done}/{len(todo)}] {job.candidate:.2f} V {job.corner.name} {job.temp} C "
                   f"{job.bench.name} in {seconds:.0f} s: {shown}")
            if error:
                failures.append(f"{job.name}: {error}")
    write_table(table_path, lines)
    return failures
