from uccelldecks.sweep.config import SHARES
from uccelldecks.sweep.pick import NOT_RUN, key

# bench, figure and heading of each column, one table a cell
TABLES = {
    "uc_lcfff_x1": [
        ("lcfff_capture", "errors", "errors"),
        ("lcfff_capture", "errors_low_vddl", "errors, VDDL 50 mV low"),
        ("lcfff_write", "write_margin", "write_margin"),
        ("lcfff_write", "write_margin_low_vddl", "write_margin, VDDL 50 mV low"),
        ("lcfff_hold", "errors", "lcfff_hold errors"),
        ("static_lcfff", "vddh_static_na", "VDDH static (nA)"),
        ("static_lcfff", "x_least_pct", "least X (% of VDDH)"),
        ("lcfff", "dq_ps", "dq_ps"),
        ("lcfff", "energy_fj", "energy_fj"),
        ("lcfff", "fmax_mhz", "fmax_mhz"),
        ("lcfff", "leak_nw", "leak_nw"),
    ],
    "uc_lcsa_x1": [
        ("lcsa_capture", "errors", "errors"),
        ("static_lcsa", "vddh_static_na", "VDDH static (nA)"),
        ("lcsa", "dq_ps", "dq_ps"),
        ("lcsa", "energy_fj", "energy_fj"),
        ("lcsa", "leak_nw", "leak_nw"),
    ],
}


def cell_text(value):
    if value is None:
        return ""
    if isinstance(value, str):
        return value
    return f"{value:.4g}"


def list_table(caption, headings, lines):
    text = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for line in [headings, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {item}" if item else "     -" for item in line[1:]]
    return text + [""]


# one line a point keeps a table of every candidate, corner and temperature readable in the source
def csv_table(caption, headings, lines):
    text = [f".. csv-table:: {caption}", f"   :header: {', '.join(quoted(item) for item in headings)}", ""]
    return text + [f"   {', '.join(quoted(item) for item in line)}" for line in lines] + [""]


def quoted(item):
    return f'"{item}"' if "," in item or '"' in item or " " in item.strip() else item


def point_rows(table, columns, corners):
    candidates = sorted({point[0] for point in table})
    lines = []
    for candidate in candidates:
        for corner in corners:
            for temp in sorted({point[2] for point in table if point[:2] == (candidate, corner.name)}):
                values = [table.get(key(candidate, corner.name, temp, bench, figure)) for bench, figure, _ in columns]
                if any(value is not None for value in values):
                    vddl = candidate * SHARES[corner.name]
                    lines.append([f"{candidate:.2f}", corner.name, f"{vddl:.3f}", str(temp),
                                  *(cell_text(value) for value in values)])
    return lines


def verdict_rows(verdicts):
    lines = []
    for verdict in verdicts:
        if verdict.passes:
            lines.append([f"{verdict.candidate:.2f}", "passes", ""])
            continue
        reasons = verdict.failures or verdict.missing
        more = f", and {len(reasons) - 2} more" if len(reasons) > 2 else ""
        lines.append([f"{verdict.candidate:.2f}", "fails" if verdict.failures else "cannot be judged",
                      "; ".join(reasons[:2]) + more])
    return lines


def ran(table, bench, figure):
    return any(point[3:] == (bench, figure) and value != NOT_RUN for point, value in table.items())


def restructured(table, verdicts, corners, command, commit, subset):
    scope = "a subset of the candidates" if subset else "every candidate"
    text = [f"Run ``{command}`` at commit {commit}, on {scope}.", ""]
    for cell, columns in TABLES.items():
        shown = [column for column in columns if ran(table, *column[:2])]
        left = sorted({bench for bench, figure, _ in columns if not ran(table, bench, figure)})
        if left:
            text += [f"Not run for {cell}: {', '.join(left)}.", ""]
        if shown:
            text += csv_table(f"{cell}, extracted", ["v (V)", "corner", "VDDL (V)", "temp (C)",
                                                      *(heading for _, _, heading in shown)],
                              point_rows(table, shown, corners))
    text += list_table("Verdict of each candidate", ["v (V)", "verdict", "first reasons"], verdict_rows(verdicts))
    return "\n".join(text)
