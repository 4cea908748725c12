# ==============================================================================
# test_dcc_seeds.py     Seeds by setseed and mc_source match separate runs
# ==============================================================================
import importlib.util
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("dcc_bench", ROOT / "benches" / "dcc.py")
dcc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dcc)

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models"
SEEDS = (3, 4, 7)
CELLS = ("bias", "dcc_cor", "outbuf", "dcc_det")

BODY = """.param mc=1
.param ramp=0 tramp=2e-09
{includes}
vdut vdut 0 {{vdd}}
{bias}Xcor ck_ring vcont ck3 vdut 0 dcc_cor
Xbuf ck3 ck_out vdut 0 outbuf
Xdet ck_out ibdcc vcont vdut 0 dcc_det
vck ck_ring 0 0
vvc vcont 0 0.35
"""


def ngspice(workdir, name, text):
    (workdir / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {PDK / 'osdi/bsimcmg.osdi'}\n")
    (workdir / name).write_text(text)
    proc = subprocess.run(["ngspice", "-b", name], cwd=workdir, capture_output=True, text=True, timeout=300)
    return proc.stdout + proc.stderr


def shifts(listing):
    """delvtrand of every device in an expanded listing, by instance name."""
    out = {}
    for m in re.finditer(r":\s*(n\.\S+)\s.*?delvtrand=\s*([-+0-9.eE]+)", listing):
        out[m.group(1)] = float(m.group(2))
    return out


def test_setseed_and_mc_source_reproduce_separate_runs(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt_025c\n.include {PDK / 'ngspice/7nm_TT.pm'}\n.option seed=1 \n.temp 25\n"
                      ".param vdd=0.7\n.param r_spread=1.0\n.param c_spread=1.0\n.param cwire=1.5e-16\n"
                      ".param vt_sigma=0.02\n.param mc=0\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    includes = "\n".join(f".include {ROOT / 'spice' / (c + '.sp')}" for c in CELLS)
    body = BODY.format(includes=includes, bias=dcc.bias_block())

    separate = {}
    for s in SEEDS:
        log = ngspice(tmp_path, f"sep{s}.sp", f"* seed {s}\n.option seed={s}\n.include {header}\n{body}"
                      ".control\nlisting e\n.endc\n.end\n")
        separate[s] = shifts(log)

    passes = "\n".join(f"remcirc\nsetseed {s}\nmc_source\necho pass {s}\nlisting e" for s in SEEDS)
    log = ngspice(tmp_path, "one.sp", f"* one process\n.include {dcc.header_without_seed(tmp_path)}\n{body}"
                  f".control\n{passes}\n.endc\n.end\n")
    parts = re.split(r"^pass (\d+)$", log, flags=re.MULTILINE)
    together = {int(k): shifts(v) for k, v in zip(parts[1::2], parts[2::2])}

    n_dev = len(separate[SEEDS[0]])
    assert n_dev > 150                                   # bias, corrector, buffer and detector devices
    assert separate[SEEDS[0]] != separate[SEEDS[1]]      # the seed matters
    for s in SEEDS:
        assert together[s] == separate[s]
