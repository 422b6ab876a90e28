import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

STEPS = 11
LONGEST_PS = 4000.0
START_PS = 500.0
SETTLE_PS = 2000.0
LOW_VDDL = 0.05
EDGE = (0.1, 0.9)
RAIL = 0.1
DATA_EDGE_PS = 50.0
GENERATOR_VECTORS = ["v(p)", "v(plow)"]
CELL = "uc_lcfff_x1"
PINS = ["Q", "D", "P", "VDD", "VDDL", "VSS"]
SCHEMATIC = Path("cells/uc_lcfff_x1.cdl")
SCHEMATIC_CELL = "uc_lcfff_x1_schematic"
LEVELS = {"vddl": "{vddl}", "vddllow": f"{{vddl-{LOW_VDDL}}}"}

GENERATOR = """lcfff_write pulses of uc_pgen2_x1 with four uc_lcfff_x1 on P
.include {header}
.include {netlist}

vvdd vdd 0 {{vdd}}
vvddl vddl 0 {{vddl}}
vvddllow vddllow 0 {{vddl - {low}}}

* CLK rises at 0.2 ns and falls at 2.2 ns, driven as in the pgen2 and lcfff_capture benches
vclk clkin 0 pulse({{vdd}} 0 0.2n 50p 50p 1.95n 4n)

.subckt generator clkin p vdd vddl
xclk clk clkin vdd 0 sg13g2_inv_4
xd d vddl vddl 0 sg13g2_inv_1
xpgen p clk vdd 0 uc_pgen2_x1
cwire p 0 10f
xf0 q0 d p vdd vddl 0 uc_lcfff_x1
xf1 q1 d p vdd vddl 0 uc_lcfff_x1
xf2 q2 d p vdd vddl 0 uc_lcfff_x1
xf3 q3 d p vdd vddl 0 uc_lcfff_x1
cq0 q0 0 50f
cq1 q1 0 50f
cq2 q2 0 50f
cq3 q3 0 50f
.ends

* the same generator at the corner's VDDL and 50 mV below it
xnominal clkin p vdd vddl generator
xlow clkin plow vdd vddllow generator

.tran 2p 4.2n
.control
set wr_singlescale
set wr_vecnames
run
wrdata {waveform} {vectors}
.endc

.end
"""


class BenchError(RuntimeError):
    pass


@dataclass
class Pulse:
    start: float
    end: float
    peak: float
    rise: float
    fall: float

    @property
    def width(self):
        return self.end - self.start


@dataclass
class Trial:
    name: str
    bit: int
    supply: str
    pulse: Pulse
    cell: str = CELL


def interpolate(times, volts, index, level):
    t0, t1 = times[index], times[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(times, volts, vdd):
    if len(times) != len(volts) or len(times) < 2:
        raise BenchError("the pulse waveform is empty or its columns differ in length")
    half = vdd / 2
    if volts[0] >= half or volts[-1] >= half:
        raise BenchError("P is high at the start or the end of the generator run")
    found = []
    last = len(volts) - 1
    index = 0
    while index < last:
        if not volts[index] < half <= volts[index + 1]:
            index += 1
            continue
        rise = index
        fall = rise + 1
        while volts[fall + 1] >= half:
            fall += 1
        peak = max(volts[rise + 1:fall + 1])
        low, high = EDGE[0] * peak, EDGE[1] * peak

        # rising edge, 10% and 90% of the peak
        below = rise
        while volts[below] >= low:
            below -= 1
            if below < 0:
                raise BenchError("a pulse starts before P has fallen below 10% of its peak")
        above = rise + 1
        while volts[above] < high:
            above += 1

        # falling edge, 90% and 10% of the peak
        top = fall
        while volts[top] < high:
            top -= 1
        bottom = fall + 1
        while volts[bottom] > low:
            bottom += 1
            if bottom > last:
                raise BenchError("a pulse ends before P has fallen below 10% of its peak")

        found.append(Pulse(
            start=interpolate(times, volts, rise, half),
            end=interpolate(times, volts, fall, half),
            peak=peak,
            rise=interpolate(times, volts, above - 1, high) - interpolate(times, volts, below, low),
            fall=interpolate(times, volts, bottom - 1, low) - interpolate(times, volts, top, high),
        ))
        index = fall + 1
    return found


def narrower(found):
    if len(found) != 2:
        raise BenchError(f"the generator gave {len(found)} pulses where its two clock edges give two")
    return min(found, key=lambda pulse: pulse.width)


def trapezoid(pulse, width, start, vdd):
    half = vdd / 2
    if pulse.peak <= half:
        raise BenchError(f"the pulse peaks at {pulse.peak:.3f} V, below half of VDDH")
    if width < 0:
        raise BenchError(f"a pulse width of {width} ps")

    # A linear edge that spans 10% to 90% of the peak in the measured time spans the whole peak in 1.25 times it.
    up = pulse.rise / (EDGE[1] - EDGE[0])
    down = pulse.fall / (EDGE[1] - EDGE[0])
    crest = 1 - half / pulse.peak
    if width >= (up + down) * crest:
        falling = start + up * (1 - crest) + width - down * crest
        return [(start, 0.0), (start + up, pulse.peak), (falling, pulse.peak), (falling + down, 0.0)]

    # below the shortest full trapezoid, a triangle with the same slopes peaks just high enough
    apex = half + width * pulse.peak / (up + down)
    middle = start + up * apex / pulse.peak
    return [(start, 0.0), (middle, apex), (middle + down * apex / pulse.peak, 0.0)]


def trial_deck(header, netlists, trials, widths, vdd):
    if len(widths) != len(trials):
        raise BenchError(f"{len(widths)} widths for {len(trials)} write trials")
    shapes = [trapezoid(trial.pulse, width, START_PS, vdd) for trial, width in zip(trials, widths)]

    # Q is judged 2 ns after the last pulse ends, so a latch left near its metastable point counts as not written.
    stop = max(shape[-1][0] for shape in shapes) + SETTLE_PS
    lines = [
        "lcfff_write writes of uc_lcfff_x1 on trapezoid pulses",
        f".include {header}",
        *(f".include {netlist}" for netlist in netlists),
        "",
        "vvdd vdd 0 {vdd}",
        "vvddl vddl 0 {vddl}",
        f"vvddllow vddllow 0 {LEVELS['vddllow']}",
    ]
    for index, (trial, shape) in enumerate(zip(trials, shapes)):
        corners = " ".join(f"{time:.3f}p {volts:.6f}" for time, volts in shape)

        # D holds its bit until the pulse is back at 0 V and then turns to the opposite bit, as the next bit
        # may at the earliest, so that a write left unfinished when P falls shows as no write.
        ended = shape[-1][0]
        held, turned = ("0", LEVELS[trial.supply]) if trial.bit else (LEVELS[trial.supply], "0")
        stored = ("0", "{vdd}") if trial.bit else ("{vdd}", "0")
        lines += [
            "",
            f"* {trial.name} on {trial.cell}, from the opposite stored state",
            f"vp{index} p{index} 0 pwl(0 0 {corners})",
            f"vd{index} din{index} 0 pwl(0 {held} {ended:.3f}p {held} {ended + DATA_EDGE_PS:.3f}p {turned})",
            f"xd{index} d{index} din{index} {trial.supply} 0 sg13g2_inv_1",
            f"xtrial{index} q{index} d{index} p{index} vdd {trial.supply} 0 {trial.cell}",
            f"cq{index} q{index} 0 50f",
            f".ic v(xtrial{index}.s)={stored[0]} v(xtrial{index}.qb)={stored[1]} v(xtrial{index}.x)={{vdd}}",
        ]
    lines += ["", f".tran 1p {stop + 10:.3f}p 0 2p"]
    for index in range(len(trials)):
        lines.append(f".meas tran start{index} find v(q{index}) at={START_PS:.3f}p")
        lines.append(f".meas tran end{index} find v(q{index}) at={stop:.3f}p")
    lines += ["", ".end", ""]
    return "\n".join(lines)


def schematic_netlist(path, name):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the schematic {path}: {error}") from error

    # continuation lines join the line above
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    # one subcircuit of MOS devices, which the kit's models take as subcircuits
    pins = None
    devices = []
    ended = False
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and pins is None and words[1:2] == [CELL]:
            if [pin.upper() for pin in words[2:]] != PINS:
                raise BenchError(f"{path}:{number}: {CELL} has pins {' '.join(words[2:])}, not {' '.join(PINS)}")
            pins = words[2:]
        elif keyword == ".ends" and pins is not None and not ended:
            ended = True
        elif keyword.startswith("m") and pins is not None and not ended and len(words) >= 6:
            devices.append("X" + " ".join(words))
        else:
            raise BenchError(f"{path}:{number}: unparsed line {line.strip()!r}")
    if pins is None or not ended or not devices:
        raise BenchError(f"{path} holds no complete subcircuit {CELL} with devices")
    return "\n".join([f".subckt {name} {' '.join(pins)}", *devices, f".ends {name}", ""])


def judge(trial, start, end, vdd):
    low, high = RAIL * vdd, (1 - RAIL) * vdd
    if not (start < low if trial.bit else start > high):
        raise BenchError(f"{trial.name} found Q at {start:.3f} V before the pulse, not the stored {1 - trial.bit}")
    return end > high if trial.bit else end < low


def simulate(deck, program="ngspice"):
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run([program, "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    except OSError as error:
        raise BenchError(f"{program} did not start: {error}") from error
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{program} exited with {done.returncode} on {deck}, see {log}")
    failure = re.search(r"^\s*error\b.*$|simulation interrupted|aborted", output, re.IGNORECASE | re.MULTILINE)
    if failure:
        raise BenchError(f"{program} failed on {deck}: {failure.group(0).strip()}")
    return output


def measures(output, names):
    found = {}
    for line in output.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"measure {name} is missing from the simulation's output")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BenchError(f"measure {name} gave {found[name]!r}") from None
    return values


def read_waveform(path, vectors):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no pulse waveform: {error}") from error
    if not lines or lines[0].split() != ["time", *vectors]:
        raise BenchError(f"{path} does not start with the columns time {' '.join(vectors)}")
    times = []
    columns = [[] for _ in vectors]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(vectors) + 1:
            raise BenchError(f"{path}:{number}: unparsed line {line.strip()!r}")
        times.append(values[0] * 1e12)
        for column, value in zip(columns, values[1:]):
            column.append(value)
    return times, columns


class Writes:
    def __init__(self, directory, header, netlists, vdd, trials, program="ngspice"):
        self.directory = Path(directory)
        self.header = header
        self.netlists = netlists
        self.vdd = vdd
        self.trials = trials
        self.program = program
        self.runs = 0

    def __call__(self, widths):
        self.runs += 1
        deck = self.directory / f"write{self.runs:02d}.sp"
        deck.write_text(trial_deck(self.header, self.netlists, self.trials, widths, self.vdd))
        names = [f"{kind}{index}" for index in range(len(self.trials)) for kind in ("start", "end")]
        values = measures(simulate(deck, self.program), names)
        return [judge(trial, values[f"start{index}"], values[f"end{index}"], self.vdd)
                for index, trial in enumerate(self.trials)]


def outcomes(writes, widths):
    found = list(writes(widths))
    if len(found) != len(widths) or not all(isinstance(wrote, bool) for wrote in found):
        raise BenchError(f"a write trial gave {found!r} for {len(widths)} widths")
    return found


# Each name has its own bracket, and one call of writes judges a width for every name.
def least_widths(writes, names, lows, highs, steps):
    lows, highs = list(lows), list(highs)
    if steps < 1 or not len(names) == len(lows) == len(highs) or not all(l < h for l, h in zip(lows, highs)):
        raise BenchError("a bisection needs at least one step and a bracket of low below high for each name")
    wrote = outcomes(writes, lows)
    if any(wrote):
        raise BenchError(f"{', '.join(n for n, w in zip(names, wrote) if w)} already wrote at the bracket's low end")
    wrote = outcomes(writes, highs)
    if not all(wrote):
        raise BenchError(f"{', '.join(n for n, w in zip(names, wrote) if not w)} did not write at the bracket's high end")
    for _ in range(steps):
        middles = [(low + high) / 2 for low, high in zip(lows, highs)]
        for index, wrote in enumerate(outcomes(writes, middles)):
            if wrote:
                highs[index] = middles[index]
            else:
                lows[index] = middles[index]
    return highs


def margin(pulse_width, write1, write0):
    return pulse_width / max(write1, write0)


def ratio(extracted, schematic):
    if extracted <= 0 or schematic <= 0:
        raise BenchError(f"a least width of {min(extracted, schematic)} ps")
    return extracted / schematic


def settings(environment):
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {environment['SIGNOFF_VDD']!r}") from None
    return Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], vdd


def measure(directory, header, netlist, vdd, program="ngspice", schematic=SCHEMATIC):
    reference = directory / "schematic.spice"
    reference.write_text(schematic_netlist(schematic, SCHEMATIC_CELL))

    waveform = directory / "pulses.txt"
    deck = directory / "pulses.sp"
    deck.write_text(GENERATOR.format(header=header, netlist=netlist, low=LOW_VDDL, waveform=waveform.name,
                                     vectors=" ".join(GENERATOR_VECTORS)))
    simulate(deck, program)
    times, columns = read_waveform(waveform, GENERATOR_VECTORS)
    nominal, low = (narrower(pulses(times, volts, vdd)) for volts in columns)

    # The schematic takes the extracted generator's pulse, so that the ratio is the layout's share alone.
    trials = [
        Trial("write1", 1, "vddl", nominal),
        Trial("write0", 0, "vddl", nominal),
        Trial("write1_low_vddl", 1, "vddllow", low),
        Trial("write0_low_vddl", 0, "vddllow", low),
        Trial("write1_low_vddl_schematic", 1, "vddllow", low, SCHEMATIC_CELL),
        Trial("write0_low_vddl_schematic", 0, "vddllow", low, SCHEMATIC_CELL),
    ]
    writes = Writes(directory, header, [netlist, reference.resolve()], vdd, trials, program)
    widths = least_widths(writes, [trial.name for trial in trials], [0.0] * len(trials),
                          [LONGEST_PS] * len(trials), STEPS)
    least = dict(zip((trial.name for trial in trials), widths))

    figures = {}
    for suffix, pulse in (("", nominal), ("_low_vddl", low)):
        figures[f"pulse{suffix}_ps"] = pulse.width
        figures[f"pulse_rise{suffix}_ps"] = pulse.rise
        figures[f"pulse_fall{suffix}_ps"] = pulse.fall
        figures[f"pulse_peak{suffix}_pct"] = pulse.peak / vdd * 100
        figures[f"write1{suffix}_ps"] = least[f"write1{suffix}"]
        figures[f"write0{suffix}_ps"] = least[f"write0{suffix}"]
        figures[f"write_margin{suffix}"] = margin(pulse.width, least[f"write1{suffix}"], least[f"write0{suffix}"])
    for bit in (1, 0):
        figures[f"write{bit}_schematic_low_vddl_ps"] = least[f"write{bit}_low_vddl_schematic"]
        figures[f"write{bit}_ratio_low_vddl"] = ratio(least[f"write{bit}_low_vddl"],
                                                      least[f"write{bit}_low_vddl_schematic"])
    return figures


def main(environment=None, program="ngspice"):
    try:
        figures = measure(*settings(os.environ if environment is None else environment), program)
    except BenchError as error:
        print(f"lcfff_write failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
