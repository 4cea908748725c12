# ==============================================================================
# bench_times.py        Wall and CPU time of every bench
# ==============================================================================
"""python -m luarin.bench_times [RUN_FOLDER]   (default build/signoff/mdll)

A bench run whose command.log holds no wall_s and cpu_s is named, and the command exits 1.
"""
import re
import sys
from pathlib import Path

FIG = re.compile(r"^(wall_s|cpu_s)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def run_times(log_text):
    found = dict((k, float(v)) for k, v in FIG.findall(log_text))
    if set(found) != {"wall_s", "cpu_s"}:
        raise ValueError(f"no wall_s and cpu_s in the log (found {sorted(found) or 'none'})")
    return found["wall_s"], found["cpu_s"]


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else "build/signoff/mdll") / "spec"
    if not root.is_dir():
        print(f"bench_times: {root} does not exist", file=sys.stderr)
        return 1
    missing = []
    rows = []
    for bench in sorted(p for p in root.iterdir() if p.is_dir()):
        runs = sorted(p for p in bench.iterdir() if (p / "command.log").exists())
        walls, cpus = [], []
        for r in runs:
            try:
                w, c = run_times((r / "command.log").read_text(errors="replace"))
            except ValueError as exc:
                missing.append(f"{bench.name}/{r.name}: {exc}")
                continue
            walls.append(w)
            cpus.append(c)
        if walls:
            rows.append((bench.name, len(runs), max(walls), sum(cpus)))
    print("| bench | runs | longest run, wall s | all runs, CPU s |")
    print("|---|---|---|---|")
    for name, n, w, c in rows:
        print(f"| {name} | {n} | {w:.0f} | {c:.0f} |")
    print(f"| all | {sum(r[1] for r in rows)} | {max((r[2] for r in rows), default=0):.0f} | "
          f"{sum(r[3] for r in rows):.0f} |")
    for m in missing:
        print(f"bench_times: {m}", file=sys.stderr)
    return 1 if missing or not rows else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
