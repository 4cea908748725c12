# ==============================================================================
# plot_tuning.py        Tuning curves of the ring from its bench
# ==============================================================================
import csv
import sys
from pathlib import Path


def _read(path):
    with open(path) as fh:
        rows = [r for r in csv.DictReader(ln for ln in fh if not ln.startswith("#"))]
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def plot(bands_csv, trim_csv, out_png, title="ring tuning"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = _read(bands_csv)
    trim = _read(trim_csv)
    fig, (a, b) = plt.subplots(1, 2, figsize=(8, 3.6), dpi=90)

    # f(vctrl) of every band
    for band in sorted({int(r["band"]) for r in rows}):
        pts = sorted((float(r["vctrl_v"]), float(r["f_ghz"])) for r in rows if int(r["band"]) == band)
        a.plot([p[0] for p in pts], [p[1] for p in pts], marker=".", lw=1)
    a.axhspan(3.5, 4.5, color="0.9", zorder=0)
    a.set_xlabel("vctrl (V)")
    a.set_ylabel("f (GHz)")
    a.set_title("bands 0..15, trim 32")

    # trim: every code through f(I), and the codes run directly
    b.plot([int(r["trim"]) for r in trim], [float(r["f_ghz"]) for r in trim], lw=1, label="from ibias")
    direct = [(int(r["trim"]), float(r["direct_f_ghz"])) for r in trim if r.get("direct_f_ghz")]
    if direct:
        b.plot([d[0] for d in direct], [d[1] for d in direct], "o", ms=3, label="transient")
        b.legend(fontsize=7)
    b.set_xlabel("trim code")
    b.set_ylabel("f (GHz)")
    b.set_title("trim, band nearest 4 GHz, vmid")
    fig.suptitle(f"{title} (luarin/plot_tuning.py from the ring bench)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out_png)
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: plot_tuning.py ring_bands.csv ring_trim.csv out.png title")
    plot(Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]), title=sys.argv[4])
