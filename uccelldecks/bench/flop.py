import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from uccelldecks.bench.write import BenchError, measures, read_waveform, settings, simulate

FLOPS = 4
CYCLES = 16
LOAD = "50f"
WIRE = "10f"
RAMP_PS = 50.0
RAIL = 0.1
SEARCH_EVALUATIONS = 8
NEIGHBOUR_PS = 20.0
FMAX_STEPS = 10
FMAX_RANGE_MHZ = (50.0, 3000.0)
PATTERN_STEP_PS = 10.0
FMAX_STEPS_PER_PERIOD = 200
DELAY_STEP_PS = 2.0
SETTLE_PS = 1000.0
LEAKAGE_WINDOW_PS = (50000.0, 100000.0)
GOLDEN = (math.sqrt(5) - 1) / 2
STATES = [(0, 0), (0, 1), (1, 0), (1, 1)]
CLOCK_DRIVER = "sg13g2_inv_4"
DATA_DRIVER = "sg13g2_inv_1"
GENERATOR = "uc_pgen2_x1"
ROLES = {"vddclock": "clock", "vddgenerator": "generator", "vdddata": "data"}


@dataclass(frozen=True)
class Flop:
    bench: str
    cell: str
    # the cell's nets in its pin order, with {q}, {d}, {clock} and {index} filled in for each flop
    pins: str
    # the cell's supply nets with the parameter of each, Q's supply first
    supplies: tuple
    # the storage nodes, each with whether it stands at Q's level
    storage: tuple
    double_edge: bool
    generator: bool
    clock_level: str
    data_level: str
    rate_mhz: float
    # D arrival times at the pin searched for the least D-to-Q, from the edge at the clock pin (ps)
    window_ps: tuple

    @property
    def edges(self):
        return ("rise", "fall") if self.double_edge else ("rise",)

    # the supply of the net at the flops' clock pins, the generator's where it has one
    @property
    def pin_supply(self):
        return ("vddgenerator", "vdd") if self.generator else ("vddclock", self.clock_level)

    @property
    def cases(self):
        return [f"{data}_on_{edge}" for edge in self.edges for data in ("rise", "fall")]


@dataclass(frozen=True)
class Setting:
    directory: Path
    header: str
    netlist: str
    vdd: float
    program: str = "ngspice"


# The supplies are split by role so that each part of the energy can be printed, and the shared clock
# driver and generator sit on supplies of their own as in the pgen2 bench.
def sources(flop, cells=None):
    found = [(f"v{net}", net, level) for net, level in (cells or flop.supplies)]
    found.append(("vddclock", "vddclock", flop.clock_level))
    if flop.generator:
        found.append(("vddgenerator", "vddgenerator", "vdd"))
    found.append(("vdddata", "vdddata", flop.data_level))
    return found


def head(setting, flop, title, cells=None):
    lines = [f"{flop.bench} {title}", f".include {setting.header}", f".include {setting.netlist}", ""]
    return lines + [f"{source} {net} 0 {{{level}}}" for source, net, level in sources(flop, cells)]


def clocking(flop, group):
    clock = f"clk{group}"
    lines = [f"xclk{group} {clock} clkin vddclock 0 {CLOCK_DRIVER}"]
    if flop.generator:
        lines.append(f"xpgen{group} p{group} {clock} vddgenerator 0 {GENERATOR}")
        clock = f"p{group}"

    # the wiring of the net that reaches the four flops' clock pins, as on P in the pgen2 bench
    lines.append(f"cwire{group} {clock} 0 {WIRE}")
    return lines, clock


def level(flop, data):
    # the data driver inverts, so its input stands at the complement of D
    return "0" if data else f"{{{flop.data_level}}}"


def flop_lines(flop, index, clock, source, stored, supplies=None, start=".ic"):
    nets = flop.pins.format(q=f"q{index}", d=f"d{index}", clock=clock, index=index).split()
    nets = [(supplies or {}).get(net, net) for net in nets]
    nodes = " ".join(f"v(xf{index}.{node})={'{vdd}' if follows == bool(stored) else '0'}" for node, follows in flop.storage)
    return [
        f"vd{index} din{index} 0 {source}",
        f"xd{index} d{index} din{index} vdddata 0 {DATA_DRIVER}",
        f"xf{index} {' '.join(nets)} {flop.cell}",
        f"cq{index} q{index} 0 {LOAD}",
        f"{start} {nodes}",
    ]


def pwl(flop, first, changes):
    points = [f"0 {level(flop, first)}"]
    data = first
    for time, new in changes:
        points.append(f"{time - RAMP_PS / 2:.3f}p {level(flop, data)}")
        points.append(f"{time + RAMP_PS / 2:.3f}p {level(flop, new)}")
        data = new
    return f"pwl({' '.join(points)})"


# CLK at the flops rises at first_ps, where the clock source falls through its middle, and falls high_ps later
def clock_source(flop, first_ps, period_ps, high_ps=None):
    high = period_ps / 2 if high_ps is None else high_ps
    return (f"vclk clkin 0 pulse({{{flop.clock_level}}} 0 {first_ps - RAMP_PS / 2:.3f}p {RAMP_PS:.0f}p {RAMP_PS:.0f}p "
            f"{high - RAMP_PS:.3f}p {period_ps:.3f}p)")


# The paper's workload: D toggles every other capture. Flops 0 and 1 change before the rising edges,
# flops 2 and 3 before the falling edges of a double-edge flop, and flops 1 and 3 take the complement.
def bit(index, capture):
    return ((capture + index // 2) // 2) % 2 ^ index % 2


@dataclass(frozen=True)
class Timing:
    period_ps: float
    captures: int

    @property
    def spacing_ps(self):
        return self.period_ps * CYCLES / self.captures

    def edge(self, capture):
        return self.period_ps + capture * self.spacing_ps

    @property
    def stop_ps(self):
        return self.edge(self.captures)

    # Sixteen whole periods that hold every change of D and every edge once. They start midway between
    # the edge before the first and the first change of D, a quarter period before the first edge.
    @property
    def window(self):
        start = self.edge(0) - self.period_ps / 4 - (self.spacing_ps - self.period_ps / 4) / 2
        return start, start + CYCLES * self.period_ps


def timing(flop, rate_mhz):
    if not rate_mhz > 0:
        raise BenchError(f"a clock rate of {rate_mhz} MHz")
    return Timing(1e6 / rate_mhz, CYCLES * len(flop.edges))


def pattern_deck(setting, flop, rate_mhz, workload=True):
    clock = timing(flop, rate_mhz)
    lines = head(setting, flop, f"captures sixteen cycles of the paper's workload at {rate_mhz:.4f} MHz")
    lines.append(clock_source(flop, clock.period_ps, clock.period_ps))
    group, net = clocking(flop, 0)
    lines += group

    # each flop starts holding the pattern's last bit, so that the sixteen cycles repeat exactly
    for index in range(FLOPS):
        changes = [(clock.edge(capture) - clock.period_ps / 4, bit(index, capture)) for capture in range(clock.captures)
                   if bit(index, capture) != bit(index, capture - 1)]
        first = bit(index, -1)
        lines += ["", *flop_lines(flop, index, net, pwl(flop, first, changes), first)]

    # Runs of the fmax search judge captures alone, and take longer steps where nothing switches. At
    # 50 MHz and slow, steps of up to 100 ps ran five to six times faster than 10 ps steps and read every
    # capture within 1 uV of them.
    maximum = PATTERN_STEP_PS if workload else max(PATTERN_STEP_PS, clock.period_ps / FMAX_STEPS_PER_PERIOD)
    start, end = clock.window
    lines += ["", transient(PATTERN_STEP_PS, clock.stop_ps, maximum)]
    for source, supply, _ in sources(flop):
        lines.append(f".meas tran level_{source} find v({supply}) at={start:.3f}p")
        lines.append(f".meas tran current_{source} avg i({source}) from={start:.3f}p to={end:.3f}p")
        lines.append(f".meas tran charge_{source} integ i({source}) from={start:.3f}p to={end:.3f}p")

    # Q of each capture is read as the next edge leaves the clock source
    for index in range(FLOPS):
        for capture in range(clock.captures):
            lines.append(f".meas tran q{index}_{capture} find v(q{index}) at={clock.edge(capture + 1):.3f}p")
    if workload:
        lines += delay_measures(flop, clock, net)
    lines += [".end", ""]
    return "\n".join(lines)


# Delays from the sources to the pins place the D-to-Q search. Before the first edge D falls at
# flop 0 and rises at flop 1, and the clock pin's first crossing after each source edge is its edge.
def delay_measures(flop, clock, net):
    lines = []
    for capture, edge in enumerate(flop.edges):
        sense = "fall" if edge == "rise" else "rise"
        lines.append(f".meas tran clock_{edge} trig v(clkin) val={{{flop.clock_level}/2}} {sense}=1 "
                     f"targ v({net}) val={{{flop.pin_supply[1]}/2}} cross=1 td={clock.edge(capture) - RAMP_PS / 2:.3f}p")
    for index, sense in ((0, "fall"), (1, "rise")):
        source = "rise" if sense == "fall" else "fall"
        lines.append(f".meas tran data_{sense} trig v(din{index}) val={{{flop.data_level}/2}} {source}=1 "
                     f"targ v(d{index}) val={{{flop.data_level}/2}} {sense}=1")
    return lines


def delay_names(flop):
    return [f"clock_{edge}" for edge in flop.edges] + ["data_rise", "data_fall"]


# ngspice-45 stopped with "timestep too small" at the very end of runs whose stop time was a whole
# number of maximum steps (6000 and 6640 ps in 2 ps steps), so each run ends in the middle of a step.
def transient(step_ps, stop_ps, maximum_ps):
    end = (math.floor(stop_ps / maximum_ps) + 1.5) * maximum_ps
    return f".tran {step_ps:.0f}p {end:.3f}p 0 {maximum_ps:.0f}p"


def at_rail(volts, data, vdd):
    return volts > (1 - RAIL) * vdd if data else volts < RAIL * vdd


def pattern_figures(flop, clock, values, vdd, workload=True):
    errors = sum(not at_rail(values[f"q{index}_{capture}"], bit(index, capture), vdd)
                 for index in range(FLOPS) for capture in range(clock.captures))

    # each flop bears a quarter of every supply, the shared clock driver and generator included
    figures = {"errors": errors}
    power = energy = 0.0
    parts = {}
    for source, _, _ in sources(flop):
        volts = values[f"level_{source}"]
        power -= values[f"current_{source}"] * volts / FLOPS
        share = -values[f"charge_{source}"] * volts / FLOPS / CYCLES
        energy += share
        role = ROLES.get(source, "cell")
        parts[role] = parts.get(role, 0.0) + share
    figures["power_uw"] = power * 1e6
    figures["energy_fj"] = energy * 1e15
    for role, share in parts.items():
        figures[f"energy_{role}_fj"] = share * 1e15
    for name in delay_names(flop) if workload else []:
        if not 0 < values[name] < clock.spacing_ps * 1e-12:
            raise BenchError(f"the delay {name} from source to pin is {values[name]:.4g} s")
        figures[f"{name}_delay_ps"] = values[name] * 1e12
    return figures


class Pattern:
    def __init__(self, setting, flop):
        self.setting = setting
        self.flop = flop
        self.runs = 0

    def __call__(self, rate_mhz, workload=True):
        self.runs += 1
        deck = self.setting.directory / f"pattern{self.runs:02d}.sp"
        deck.write_text(pattern_deck(self.setting, self.flop, rate_mhz, workload))
        clock = timing(self.flop, rate_mhz)
        names = [f"{kind}_{source}" for source, _, _ in sources(self.flop) for kind in ("level", "current", "charge")]
        names += [f"q{index}_{capture}" for index in range(FLOPS) for capture in range(clock.captures)]
        names += delay_names(self.flop) if workload else []
        values = measures(simulate(deck, self.setting.program), names)
        return pattern_figures(self.flop, clock, values, self.setting.vdd, workload)


def leakage_supplies(flop):
    return [(f"{net}{index}", parameter) for index in range(len(STATES)) for net, parameter in flop.supplies]


def leakage_deck(setting, flop):
    lines = head(setting, flop, "leakage in the four D/Q states with the clock idle low", leakage_supplies(flop))

    # the clock source stands high, so that CLK is low at the flops or at the generator
    lines.append(f"vclk clkin 0 {{{flop.clock_level}}}")
    group, net = clocking(flop, 0)
    lines += group
    for index, (data, stored) in enumerate(STATES):
        supplies = {supply: f"{supply}{index}" for supply, _ in flop.supplies}
        lines += ["", *flop_lines(flop, index, net, level(flop, data), stored, supplies)]

    # The operating point's gmin stepping lost the stored states that .nodeset gave it, so the
    # currents are read after an idle transient from the states that .ic sets.
    start, end = LEAKAGE_WINDOW_PS
    lines += ["", transient(end / 100, end, end / 100)]
    for name, vector in leakage_vectors(flop):
        kind = "avg" if name.startswith("current") else "find"
        span = f"from={start:.0f}p to={end:.0f}p" if kind == "avg" else f"at={end:.0f}p"
        lines.append(f".meas tran {name} {kind} {vector} {span}")
    lines += [".end", ""]
    return "\n".join(lines)


def leakage_vectors(flop):
    vectors = []
    for source, net, _ in sources(flop, leakage_supplies(flop)):
        if source not in ("vddclock", "vdddata"):
            vectors += [(f"level_{source}", f"v({net})"), (f"current_{source}", f"i({source})")]
    return vectors + [(f"state_q{index}", f"v(q{index})") for index in range(len(STATES))]


def leakage_figures(flop, values, vdd):
    figures = {}
    worst = None
    for index, (data, stored) in enumerate(STATES):
        if not at_rail(values[f"state_q{index}"], stored, vdd):
            raise BenchError(f"the operating point of D = {data}, Q = {stored} has Q at {values[f'state_q{index}']:.3f} V")
        power = -sum(values[f"current_v{net}{index}"] * values[f"level_v{net}{index}"] for net, _ in flop.supplies)
        figures[f"leak_d{data}q{stored}_nw"] = power * 1e9
        worst = power if worst is None else max(worst, power)

    # a quarter of the generator's leakage is charged to each flop as its energy is
    if flop.generator:
        share = -values["current_vddgenerator"] * values["level_vddgenerator"] / FLOPS
        figures["leak_generator_nw"] = share * 1e9
        worst += share
    figures["leak_nw"] = worst * 1e9
    return figures


def leakage(setting, flop):
    deck = setting.directory / "leakage.sp"
    deck.write_text(leakage_deck(setting, flop))
    values = measures(simulate(deck, setting.program), [name for name, _ in leakage_vectors(flop)])
    return leakage_figures(flop, values, setting.vdd)


@dataclass(frozen=True)
class Trial:
    case: str
    offset_ps: float


# Q is read half a capture spacing after its CLK edge, where the workload's D may change again. The
# falling edge follows the rising one as soon as every trial of the rising edge has been read and the
# earliest D of the falling edge may change, which keeps each window short.
def delay_timing(flop, windows):
    read = timing(flop, flop.rate_mhz).spacing_ps / 2
    early = NEIGHBOUR_PS - min(0.0, *(low for low, _ in windows.values()))
    rise = SETTLE_PS + early
    edges = {"rise": rise, "fall": rise + read + early}
    return edges, read, max(edges[case.split("_on_")[1]] for case in windows) + read


# One flop a trial on four flops a clock driver (and generator), as in the workload. D holds the
# opposite bit until it changes at the trial's offset from the trial's CLK edge at the clock source.
def delay_deck(setting, flop, windows, trials, waveform):
    edges, read, stop = delay_timing(flop, windows)
    lines = head(setting, flop, "least D-to-Q over the D arrival time")
    lines.append(clock_source(flop, edges["rise"], 2 * stop, edges["fall"] - edges["rise"]))
    vectors = [f"v({flop.pin_supply[0]})", "v(vdddata)"]
    groups = -(-len(trials) // FLOPS)
    for group in range(groups):
        group_lines, net = clocking(flop, group)
        lines += ["", *group_lines]
        vectors.append(f"v({net})")
        for index in range(group * FLOPS, (group + 1) * FLOPS):
            if index < len(trials):
                trial = trials[index]
                data, edge = trial.case.split("_on_")
                old = int(data == "fall")
                source = pwl(flop, old, [(edges[edge] + trial.offset_ps, 1 - old)])
                vectors += [f"v(d{index})", f"v(q{index})"]
            else:
                # an idle flop keeps the clock net's load
                old = 0
                source = level(flop, 0)
            lines += flop_lines(flop, index, net, source, old)
    lines += ["", transient(1, stop, DELAY_STEP_PS), ".control", "set wr_singlescale", "set wr_vecnames",
              "run", f"wrdata {waveform} {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines), vectors, edges, read


def crossings(times, volts, threshold):
    found = []
    for index in range(len(times) - 1):
        v0, v1 = volts[index], volts[index + 1]
        if (v0 - threshold) * (v1 - threshold) < 0 or (v1 == threshold and v0 != threshold):
            found.append((times[index] + (threshold - v0) * (times[index + 1] - times[index]) / (v1 - v0), v1 > v0))
    return found


def sample(times, volts, at):
    for index in range(len(times) - 1):
        if times[index] <= at <= times[index + 1]:
            t0, t1 = times[index], times[index + 1]
            return volts[index] + (volts[index + 1] - volts[index]) * (at - t0) / (t1 - t0) if t1 > t0 else volts[index]
    raise BenchError(f"no sample at {at:.1f} ps")


def delay_of(trial, times, clock, data, q, edges, read_ps, vdd, data_high, clock_high):
    name = f"{trial.case} at {trial.offset_ps:.1f} ps"
    old = int(trial.case.startswith("fall"))
    edge = edges[trial.case.split("_on_")[1]]
    changes = crossings(times, data, data_high / 2)
    if len(changes) != 1:
        raise BenchError(f"D of {name} crosses half its supply {len(changes)} times where it changes once")
    data_time = changes[0][0]
    if not at_rail(sample(times, q, min(data_time, edge)), old, vdd):
        raise BenchError(f"{name} does not hold its stated bit {old} before D changes")

    # a capture passes when Q stands within 10% of the new rail when it is read
    read = edge + read_ps
    if not at_rail(sample(times, q, read), 1 - old, vdd):
        return None, None
    settled = [time for time, _ in crossings(times, q, vdd / 2) if time <= read]
    if not settled or settled[-1] < data_time:
        raise BenchError(f"Q of {name} changes before D")
    clock_edges = [time for time, _ in crossings(times, clock, clock_high / 2)
                   if edge - RAMP_PS / 2 <= time < edge + read_ps / 2]
    if not clock_edges:
        raise BenchError(f"the clock pin of {name} has no edge after {edge:.1f} ps")
    return settled[-1] - data_time, data_time - clock_edges[0]


class Delays:
    def __init__(self, setting, flop, windows):
        self.setting = setting
        self.flop = flop
        self.windows = windows
        self.runs = 0
        self.arrivals = {}

    def __call__(self, trials):
        self.runs += 1
        deck = self.setting.directory / f"delay{self.runs:02d}.sp"
        waveform = f"delay{self.runs:02d}.txt"
        text, vectors, edges, read = delay_deck(self.setting, self.flop, self.windows, trials, waveform)
        deck.write_text(text)
        simulate(deck, self.setting.program)
        times, columns = read_waveform(self.setting.directory / waveform, vectors)
        column = dict(zip(vectors, columns))
        clock_high, data_high = column[f"v({self.flop.pin_supply[0]})"][0], column["v(vdddata)"][0]
        delays = []
        for index, trial in enumerate(trials):
            _, net = clocking(self.flop, index // FLOPS)
            delay, arrival = delay_of(trial, times, column[f"v({net})"], column[f"v(d{index})"],
                                      column[f"v(q{index})"], edges, read, self.setting.vdd, data_high, clock_high)
            self.arrivals[trial] = arrival
            delays.append(delay)
        return delays


def outcomes(evaluate, trials):
    found = list(evaluate(trials))
    if len(found) != len(trials) or not all(
            value is None or (isinstance(value, float) and math.isfinite(value)) for value in found):
        raise BenchError(f"a D-to-Q trial gave {found!r} for {len(trials)} trials")
    return found


@dataclass(frozen=True)
class Least:
    offset_ps: float
    delay_ps: float
    early_ps: float
    late_ps: float


def infinite(value):
    return math.inf if value is None else value


# A golden-section search for each case over its own window of offsets, where a failed capture counts
# as an infinite delay. One call of evaluate takes a trial of every case. The least evaluated point must
# also be no greater than its neighbours a step either side, of which a failed capture is the greatest.
def least_delays(evaluate, windows, evaluations, step):
    cases = list(windows)
    if evaluations < 3 or step <= 0 or not cases or not all(low < high for low, high in windows.values()):
        raise BenchError("a golden-section search needs three evaluations and a window of low below high")

    brackets = {case: list(windows[case]) for case in cases}
    inner = {case: [high - GOLDEN * (high - low), low + GOLDEN * (high - low)] for case, (low, high) in windows.items()}
    tried = {case: [] for case in cases}
    values = {}

    def run(trials):
        for trial, value in zip(trials, outcomes(evaluate, trials)):
            values[trial] = infinite(value)
            tried[trial.case].append((trial.offset_ps, value))

    run([Trial(case, offset) for case in cases for offset in inner[case]])
    for _ in range(evaluations - 2):
        trials = []
        for case in cases:
            a, b = brackets[case]
            c, d = inner[case]
            if values[Trial(case, c)] <= values[Trial(case, d)]:
                b, d = d, c
                c = b - GOLDEN * (b - a)
                trials.append(Trial(case, c))
            else:
                a, c = c, d
                d = a + GOLDEN * (b - a)
                trials.append(Trial(case, d))
            brackets[case] = [a, b]
            inner[case] = [c, d]
        run(trials)

    best = {}
    for case in cases:
        passed = [(value, offset) for offset, value in tried[case] if value is not None]
        if not passed:
            low, high = windows[case]
            raise BenchError(f"no D offset between {low:.1f} and {high:.1f} ps was captured for {case}")
        best[case] = min(passed)[::-1]

    trials = [Trial(case, best[case][0] + side) for case in cases for side in (-step, step)]
    found = outcomes(evaluate, trials)
    least = {}
    for number, case in enumerate(cases):
        offset, delay = best[case]
        early, late = found[2 * number], found[2 * number + 1]
        if delay > infinite(early) or delay > infinite(late):
            raise BenchError(f"D-to-Q of {case} at {offset:.1f} ps is {delay:.2f} ps, not the least against "
                             f"{early} and {late} ps {step:.0f} ps either side")
        least[case] = Least(offset, delay, early, late)
    return least


# The window of each case moves with the delays from the sources to the pins, which the workload's
# run measured, so that it stands about the clock pin's edge at every corner and VDDL.
def search_windows(flop, figures):
    windows = {}
    for case in flop.cases:
        data, edge = case.split("_on_")
        shift = figures[f"clock_{edge}_delay_ps"] - figures[f"data_{data}_delay_ps"]
        windows[case] = (flop.window_ps[0] + shift, flop.window_ps[1] + shift)
    return windows


def delay_figures(least, arrivals):
    figures = {}
    for case, found in least.items():
        figures[f"dq_{case}_ps"] = found.delay_ps
        figures[f"arrival_{case}_ps"] = arrivals[Trial(case, found.offset_ps)]

        # a neighbour that failed to capture has no delay to print
        for side, value in (("early", found.early_ps), ("late", found.late_ps)):
            if value is not None:
                figures[f"dq_{case}_{side}_ps"] = value
    figures["dq_ps"] = max(found.delay_ps for found in least.values())
    return figures


def highest_rate(passes, low, high, steps):
    if steps < 1 or not 0 < low < high:
        raise BenchError("a bisection needs at least one step and a range of low below high")

    def judged(rate):
        found = passes(rate)
        if not isinstance(found, bool):
            raise BenchError(f"a capture run at {rate} MHz gave {found!r}")
        return found

    if not judged(low):
        raise BenchError(f"a capture fails at {low:.1f} MHz, the low end of the range")
    if judged(high):
        raise BenchError(f"every capture passes at {high:.1f} MHz, the high end of the range")
    for _ in range(steps):
        middle = (low + high) / 2
        if judged(middle):
            low = middle
        else:
            high = middle
    return low


def measure(setting, flop):
    figures = leakage(setting, flop)

    pattern = Pattern(setting, flop)
    figures.update(pattern(flop.rate_mhz))

    windows = search_windows(flop, figures)
    delays = Delays(setting, flop, windows)
    least = least_delays(delays, windows, SEARCH_EVALUATIONS, NEIGHBOUR_PS)
    figures.update(delay_figures(least, delays.arrivals))

    figures["fmax_mhz"] = highest_rate(lambda rate: pattern(rate, workload=False)["errors"] == 0, *FMAX_RANGE_MHZ,
                                       FMAX_STEPS)
    return figures


def main(flop, environment=None, program="ngspice"):
    try:
        directory, header, netlist, vdd = settings(os.environ if environment is None else environment)
        figures = measure(Setting(directory, header, netlist, vdd, program), flop)
    except BenchError as error:
        print(f"{flop.bench} failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.5g}")
    return 0
