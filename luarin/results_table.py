# ==============================================================================
# results_table.py      Results table from one signoff run's values.csv
# ==============================================================================
"""python -m luarin.results_table [--margins | --loop] [VALUES_CSV] [LIMITS_TOML ...]

Defaults: build/signoff/mdll/spec/values.csv, signoff/mdll.limits.toml and signoff/mdll.toml. A value
outside its limit is printed in bold with "unmet" ("missed" for a stretch row). --margins prints the
datasheet's form: the worst value of every corner, its margin to the limit and where it stands. --loop
prints the datasheet's loop table: the loop bench's rows a corner and N.
"""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt_025c", "ss_105c", "ff_m40c")


def limits(paths):
    out = {}
    for p in paths:
        for row in tomllib.loads(Path(p).read_text()).get("spec", []):
            out[row["name"]] = row
    return out


def fmt(v):
    return f"{v:.3g}" if abs(v) < 100 else f"{v:.0f}"


def margin(spec, v):
    """Distance of v inside its row's limits (negative past them)."""
    lo, hi = spec.get("min"), spec.get("max")
    return min(m for m in ((v - lo) if lo is not None else None, (hi - v) if hi is not None else None)
               if m is not None)


def bound_text(spec):
    """'≥ 5 MHz', '≤ 6 ps' or both, as a table prints a row's limit."""
    lo, hi = spec.get("min"), spec.get("max")
    text = " ".join(x for x in ((f"≥ {lo}" if lo is not None else ""), (f"≤ {hi}" if hi is not None else "")) if x)
    return f"{text} {spec.get('unit', '')}".rstrip()


def worst(spec, vals):
    """(margin, value, where) of the value nearest its limit, or the farthest past it."""
    return min(((margin(spec, v), v, where) for where, v in vals), key=lambda t: t[0])


def margins_table(rows, lim):
    print("| row | limit | worst figure | margin | at | source |")
    print("|---|---|---|---|---|---|")
    for name, by_corner in rows.items():
        spec = lim[name]
        vals = [(f"{c} {cond}".strip(), v) for c, items in by_corner.items() for cond, v, _ in items]
        m, v, where = worst(spec, vals)
        about = spec.get("about", "")
        source = about[about.rfind("(") + 1:-1] if about.endswith(")") else ""
        verdict = "" if m >= 0 else (", missed" if spec.get("stretch") else ", unmet")
        label = f"{name}, stretch" if spec.get("stretch") else name
        print(f"| {label} | {bound_text(spec)} | {fmt(v)} | {fmt(m)}{verdict} | {where} | {source} |")
    return 0


# the datasheet's loop table: column title and the row that carries it (a row of the loop bench, at ndiv)
LOOP_COLUMNS = (("g_c", "loop_gc_min"), ("g_p", "loop_gp_max"), ("bw_fit (MHz)", "loop_bw_fit_max"),
                ("phase error (ps)", "phase_error"), ("spur (dBc)", "spur"),
                ("model / transistors g_c", "model_gc_ratio_min"), ("phase step (%)", "model_phase_step"),
                ("frequency step (%)", "model_freq_step"))


def loop_table(rows):
    """One line a corner and N; a row that the run did not hold prints a dash."""
    conds = sorted({cond for _, row in LOOP_COLUMNS for items in rows.get(row, {}).values() for cond, _, _ in items
                    if cond.startswith("ndiv=")}, key=lambda c: int(float(c.split("=")[1])))
    if not conds:
        print("results_table: no loop bench row at ndiv in the run", file=sys.stderr)
        return 1
    print("| corner | N | " + " | ".join(title for title, _ in LOOP_COLUMNS) + " |")
    print("|---|---|" + "---|" * len(LOOP_COLUMNS))
    for c in CORNERS:
        for cond in conds:
            cells = []
            for _, row in LOOP_COLUMNS:
                v = [x for k, x, _ in rows.get(row, {}).get(c, []) if k == cond]
                cells.append(fmt(v[0]) if v else "–")
            print(f"| {c} | {int(float(cond.split('=')[1]))} | " + " | ".join(cells) + " |")
    return 0


def main(argv):
    argv = list(argv)
    margins = "--margins" in argv
    if margins:
        argv.remove("--margins")
    loop = "--loop" in argv
    if loop:
        argv.remove("--loop")
    values = Path(argv[1] if len(argv) > 1 else "build/signoff/mdll/spec/values.csv")
    lim = limits(argv[2:] or ["signoff/mdll.limits.toml", "signoff/mdll.toml"])
    if not values.exists():
        print(f"results_table: {values} does not exist", file=sys.stderr)
        return 1
    rows = {}
    with values.open() as fh:
        for r in csv.DictReader(fh):
            corner, _, cond = r["where"].partition(" ")
            rows.setdefault(r["row"], {}).setdefault(corner, []).append((cond, float(r["value"]), r["unit"]))
    missing = [name for name in rows if name not in lim]
    if missing:
        print(f"results_table: {', '.join(missing)} has no [[spec]] entry", file=sys.stderr)
        return 1
    if margins:
        return margins_table(rows, lim)
    if loop:
        return loop_table(rows)
    print("| row (limit) | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for name, by_corner in rows.items():
        spec = lim[name]
        cells = []
        for c in CORNERS:
            vals = sorted(by_corner.get(c, []))
            if not vals:
                cells.append("–")
                continue
            bad = [margin(spec, v) < 0 for _, v, _ in vals]
            text = " / ".join(f"**{fmt(v)}**" if b else fmt(v) for (_, v, _), b in zip(vals, bad))
            cells.append(text + ((", missed" if spec.get("stretch") else ", unmet") if any(bad) else ""))
        label = f"{name}, stretch" if spec.get("stretch") else name
        print(f"| {label} ({bound_text(spec)}) | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
