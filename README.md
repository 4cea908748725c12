# luarin-mdll

luarin-mdll is a 3.5–4.5 GHz multiplying DLL (MDLL) with an output duty-cycle corrector, at transistor level
on the ASAP7 predictive FinFET kit at 0.7 V ±5 %, −40…105 °C. It is the sampling clock of a time-interleaved
ADC whose track and hold take both clock edges, so a duty error is a sampling skew. A 250 MHz reference and
N = 14…18 give 3.5–4.5 GHz. Every analog block is a hand-written SPICE subcircuit in `spice/`; the benches
in `benches/` run them in ngspice; `luarin/` holds the measurements, the loop design and the plots.

```
 ref ─► vco_ring: ref conditioner ─► NAND mux (sel, selb) ─► 3 starved inverters ─┬─ fb ──► divider ÷N
            │ refc                                ▲ band[3:0], vctrl, ibias          │ ck_ring     │ sel, selb
            └──────────────► divider: refg (replica gate)        fbg (N-th edge) ◄──┘             │
                                   │                                │                            │
                                   └──────► pfd ◄───────────────────┘                            │
                                             │ up/dn                                             │
                                             ▼                                                   │
                              cp (I_cp; I_cp/K, K ≈ 50, in PLL mode) ──► lpf (R bypassed in MDLL mode) ──vctrl──► wincmp ──► hi, lo
 bias (β-multiplier, trim[5:0]) ──► ibias (ring), ibcp, ibdcc, ibcmp
 ck_ring ──► dcc_cor (Inv1 starved, Inv2, Inv3 starved) ──► outbuf (5 stages) ──► ck_out (30 fF)
                    ▲ vcont ◄──────────── dcc_det (pump on C1) ◄────────────────────────┘
```

## Results

Figures from ngspice on the hand-written netlists (schematic); the model is not built yet, so no figure
here comes from it. Every figure below comes from one CI run of commit 3dc5075 (`.ci/run`, which runs
`signoff run signoff/mdll.toml`: every bench at every corner of the locked rows, 1030 s in all on this
host), except where a row names another run. One bench at one corner is
`signoff sim signoff/mdll.toml BENCH --corner CORNER`.

| row (limit) | tt_025c | ss_105c | ff_m40c | bench |
|---|---|---|---|---|
| loop locked at N = 14 / 18 (1) | 1 / 1 | 1 / 1 | 1 / 1 | loop |
| static phase error with mismatch, N = 14 / 18 (≤ 6 ps) | 2.12 / 2.56 ps | 4.02 / 4.90 ps | 3.30 / 3.35 ps | loop |
| reference spur with mismatch, N = 14 / 18 (≤ −35 dBc) | −42.5 / −39.0 dBc | −36.5 / **−32.8 dBc, unmet** | −37.1 / −35.3 dBc | loop |
| of which: phase error at mc = 0, N = 14 / 18 | 0.17 / 0.61 ps | 0.72 / 1.60 ps | 0.05 / 0.09 ps | loop |
| of which: spur at mc = 0, N = 14 / 18 | −63.3 / −52.3 dBc | −49.6 / −42.0 dBc | −51.6 / −51.9 dBc | loop |
| of which: worst PFD + pump mismatch shift, seeds 1..10 | 1.95 ps | 3.30 ps | 3.25 ps | loop |
| start error, N = 14 / 18 (≥ 10 ps) | 20.2 / 20.2 ps | 20.2 / 19.2 ps | 20.0 / 19.2 ps | loop |
| power, N = 14 / 18 (≤ 20 mW, tt) | 0.50 / 0.53 mW | — | — | loop |
| lowest output frequency, −40 / 105 °C (≤ 3.5 GHz) | 2.15 / 2.28 GHz | 1.78 / 1.69 GHz | 2.59 / 2.98 GHz | ring |
| highest output frequency, −40 / 105 °C (≥ 4.5 GHz) | 7.67 / 7.94 GHz | 6.10 / 6.19 GHz | 9.36 / 9.75 GHz | ring |
| least band overlap, −40 / 105 °C (≥ 20 %) | 54.9 / 24.9 % | 38.3 / **14.3 %, unmet** | 64.8 / 33.3 % | ring |
| largest trim step, −40 / 105 °C (≤ 0.25 %) | 0.213 / 0.141 % | 0.187 / 0.123 % | 0.224 / 0.153 % | ring |
| smallest trim step, −40 / 105 °C (≥ 0 %) | 0.162 / 0.096 % | 0.135 / 0.084 % | 0.173 / 0.104 % | ring |
| output duty error, 10 seeds, 40–60 % in (≤ 2 %; stretch ≤ 1 %, missed) | 1.14 % | 1.83 % | 1.24 % | dcc |
| divider count errors, N = 14…18 (0) | 0 | 0 | 0 | div |
| bias start-up, trim 0 and 63 (1) | 1 | 1 | 1 | bias |

The phase error and spur rows carry mismatch: the loop bench runs its loop at mc = 0 and then the pump
bench's fixed-seed mismatch decks of the PFD and pump (seeds 1..10, mc = 1) at the same corner, and adds the
worst shift of the static offset to both (magnitudes added, a bound). The ref conditioner's and divider's
gates are not in that run yet. The loop runs on transistors throughout, from preset band, trim and N codes
and a vctrl preset that a short probe run trims to about 20 ps of start error, until locked and on to 48
compared reference cycles (350–400 s for each N and corner in the CI run above). The 50-seed duty run
(`make dcc-50`, tt_025c): worst 1.26 %, mean 0.61 %, sigma 0.48 %. Rows that the model, the logic and the
flow carry (jitter, lock time, temperature ramp, bandwidth, model agreement, logic bench, slack) are not
built yet and stand in `signoff/pending`, as do the two unmet rows above.

Plots (generated, each by the script named in it): `doc/plots/lock_tt.png`, vctrl and e_k of the loop bench
at tt_025c, N = 14 and 18, from the CI run above; `doc/plots/tuning_tt.png`, the ring's bands and trim at
tt_025c and 25 °C, from `signoff sim signoff/mdll.toml ring --corner tt_025c --at temp=25`.

Only `signoff`'s last line SIGNOFF PASS signs a design off. This step ends SIGNOFF OPEN: what is not met
or not built yet stands in `signoff/pending`, each row with its reason, and CI prints that list.

## Commands

The main job, the typical loop at N = 14 and 18, drawing the lock transient (doc/plots/lock_tt.png):

    make loop-tt

The tests (pytest on the measurements, then `signoff run` on every configuration in signoff/):

    make test

Each works as the first command in a fresh clone: the Makefile makes its Python environment (build/venv,
from requirements.txt) before anything that needs it. CI runs `.ci/run`, which installs the system packages
it uses, runs `make test`, and prints each bench's wall and CPU time (`python -m luarin.bench_times`),
signoff/pending and its own wall time.

## Tools this project needs

- `signoff` (on PATH): the project's sign-off. It runs the benches at the corners of the locked rows in
  `signoff/mdll.limits.toml` (an equal copy of the specification's lock, included by `signoff/mdll.toml`)
  and judges each figure. Its last line is the verdict; only SIGNOFF PASS is signed off.
- ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG models).
- Python 3 with numpy, matplotlib and pytest (`requirements.txt`).

## Layout of the repository

- `spice/`: one block a file (vco_ring, bias, divider, pfd, cp, lpf, wincmp, dcc_cor, outbuf, dcc_det) and
  `mdll.sp`, the top that wires them (included by the loop bench, not a listed cell).
- `benches/`: the command benches that signoff runs (ring, bias, div, dcc, loop, pump, wincmp).
- `luarin/`: measurements (`measure.py`, with the loop's g_c and g_p fit), ngspice plumbing (`spice.py`), loop
  design (`loopdesign.py`), bench times (`bench_times.py`), plot generators (`plot_lock.py`, `plot_tuning.py`).
- `tests/`: pytest on the measurements, the loop design and the ngspice log check; `tests/faults/`: planted bugs for `[[fault]]`.
- `signoff/`: `mdll.toml`, the locked `mdll.limits.toml`, and `pending`.
- `doc/`: `design-notes.md` (each design failure, cause and fix), `design_review.rst` (the review findings and how
  each stands), `plots/`.
