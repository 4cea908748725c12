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
                              cp (I_cp; I_cp/48 in PLL mode) ──► lpf (R bypassed in MDLL mode) ──vctrl──► wincmp ──► hi, lo
 bias (β-multiplier, trim[5:0]) ──► ibias (ring), ibcp, ibdcc, ibcmp
 ck_ring ──► dcc_cor (Inv1 starved, Inv2, Inv3 starved) ──► outbuf (5 stages) ──► ck_out (30 fF)
                    ▲ vcont ◄──────────── dcc_det (pump on C1) ◄────────────────────────┘
```

## Results

Figures from ngspice on the hand-written netlists (schematic); the model is not built yet, so no figure
here comes from it. Each names its run: `signoff sim signoff/mdll.toml BENCH --corner CORNER`, the same
benches that `signoff run` (CI) runs at every corner.

| row (limit) | tt_025c | ss_105c | ff_m40c | run |
|---|---|---|---|---|
| loop locked at N = 14 / 18 (1) | 1 / 1 | 1 / 1 | 1 / 1 | loop |
| static phase error, N = 14 / 18 (≤ 6 ps) | 0.16 / 0.51 ps | 2.45 / __SS18PE__ ps | 0.59 / 1.02 ps | loop |
| reference spur, N = 14 / 18 (≤ −35 dBc) | −64.3 / −53.9 dBc | −37.8 / __SS18SP__ dBc | −46.1 / −41.0 dBc | loop |
| start error, N = 14 / 18 (≥ 10 ps) | 29.8 / 22.9 ps | __SS14ST__ / __SS18ST__ ps | 21.5 / 23.3 ps | loop |
| power, N = 14 / 18 (≤ 20 mW, tt) | 0.47 / 0.50 mW | — | — | loop |
| lowest output frequency, −40 / 105 °C (≤ 3.5 GHz) | 2.15 / 2.28 GHz | __RING_SS__ | __RING_FF__ | ring |
| highest output frequency, −40 / 105 °C (≥ 4.5 GHz) | 7.67 / 7.94 GHz | | | ring |
| least band overlap, −40 / 105 °C (≥ 20 %) | 54.9 / 24.9 % | | | ring |
| trim step, largest / smallest (≤ 0.25 %, ≥ 0 %) | 0.213 / 0.096 % | | | ring |
| output duty error, 10 seeds, 40–60 % in (≤ 2 %; stretch ≤ 1 %) | 1.14 % | __DCC_SS__ | __DCC_FF__ | dcc |
| divider count errors, N = 14…18 (0) | 0 | 0 | 0 | div |
| bias start-up, trim 0 and 63 (1) | 1 | 1 | 1 | bias |

The loop runs on transistors throughout, from preset band, trim and N codes and a vctrl offset, until locked
and 16 reference cycles more (30 compared cycles, 513 s for each N at tt). Rows that the model, the logic
and the flow carry (jitter, lock time, temperature ramp, bandwidth, model agreement, logic bench, slack)
are not built yet and stand in `signoff/pending`.

Only `signoff`'s last line SIGNOFF PASS signs a design off. This step ends SIGNOFF OPEN: what is not met
or not built yet stands in `signoff/pending`, each row with its reason, and CI prints that list.

## Commands

The main job, the typical loop at N = 14 and 18, drawing the lock transient (docs/plots/lock_tt.png):

    make loop-tt

The tests (pytest on the measurements, then `signoff run` on every configuration in signoff/):

    make test

CI runs `.ci/run`, which installs what the project uses, runs `make test` and prints signoff/pending and its
wall time.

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
- `luarin/`: measurements (`measure.py`), ngspice plumbing (`spice.py`), loop design (`loopdesign.py`), plot
  generators (`plot_lock.py`, `plot_tuning.py`).
- `tests/`: pytest on the measurements and the loop design; `tests/faults/`: planted bugs for `[[fault]]`.
- `signoff/`: `mdll.toml`, the locked `mdll.limits.toml`, and `pending`.
- `docs/`: `design-notes.md` (each design failure, cause and fix), `review.md` (the review findings and how
  each stands), `plots/`.
