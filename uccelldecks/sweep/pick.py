import csv
import math
from dataclasses import dataclass, field

from uccelldecks.sweep.config import SweepError

COLUMNS = ["candidate", "corner", "vddl", "temp", "bench", "figure", "value"]
NOT_RUN = "not run"
FAILED = "failed"


@dataclass
class Verdict:
    candidate: float
    failures: list = field(default_factory=list)
    missing: list = field(default_factory=list)

    @property
    def passes(self):
        return not self.failures and not self.missing


def key(candidate, corner, temp, bench, figure):
    return round(candidate, 3), corner, temp, bench, figure


def read_table(path):
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise SweepError(f"cannot read the sweep's table {path}: {error}") from error
    if not lines or lines[0] != COLUMNS:
        raise SweepError(f"{path} does not start with the columns {','.join(COLUMNS)}")

    table = {}
    for number, line in enumerate(lines[1:], 2):
        try:
            candidate, corner, vddl, temp, bench, figure, text = line
            point = key(float(candidate), corner, int(temp), bench, figure)
            float(vddl)
            value = text if text in (NOT_RUN, FAILED) else float(text)
        except ValueError:
            raise SweepError(f"{path}:{number}: unparsed line {','.join(line)!r}") from None
        if not all(point[1:]) or point in table:
            raise SweepError(f"{path}:{number}: an empty name or a second value for the same point")
        table[point] = value
    if not table:
        raise SweepError(f"{path} holds no figures")
    return table


def judge(table, rows, corners):
    candidates = sorted({point[0] for point in table})
    verdicts = []
    for candidate in candidates:
        verdict = Verdict(candidate)
        for row in rows:
            for corner, temp in row.points(corners):
                where = f"{row.name} at {corner} and {temp} C"
                value = table.get(key(candidate, corner, temp, row.bench, row.figure))
                if value is None:
                    verdict.missing.append(f"{where}: no figure")
                elif isinstance(value, str):
                    verdict.missing.append(f"{where}: {value}")
                elif not math.isfinite(value):
                    verdict.missing.append(f"{where}: {value}")
                elif row.negative(value):
                    verdict.failures.append(f"{where}: {value:g}, negative under a lone limit of {row.limit}")
                elif row.breaks(value):
                    verdict.failures.append(f"{where}: {value:g}, not {row.limit}")
        verdicts.append(verdict)
    return verdicts


# A candidate with a missing figure and no failure might pass, so no higher candidate can be the lowest.
def pick(verdicts):
    for verdict in sorted(verdicts, key=lambda verdict: verdict.candidate):
        if verdict.passes:
            return verdict.candidate, f"the lowest passing VDDL is {verdict.candidate:.2f} V"
        if not verdict.failures:
            return None, (f"{verdict.candidate:.2f} V cannot be judged ({verdict.missing[0]}"
                          f"{f' and {len(verdict.missing) - 1} more' if len(verdict.missing) > 1 else ''}),"
                          " so no VDDL is picked")
    return None, "no candidate VDDL passes every row"
