# luarin-mdll datasheet

3.5–4.5 GHz multiplying DLL with duty-cycle corrector, ASAP7, 0.7 V

## 1. Description

luarin-mdll multiplies a 250 MHz reference by N = 14 to 18 and delivers a 3.5–4.5 GHz clock whose duty cycle
is held at 50 %. It is the sampling clock of a time-interleaved ADC whose track and hold take both edges, so
its duty error is a sampling skew. The design is transistor level on the ASAP7 predictive FinFET kit at
0.7 V ±5 % and −40 to 105 °C, pre-layout, with ideal resistors and capacitors (±15 % over corners) and
0.15 fF on every local net.

A five-stage current-starved ring runs at N times the reference. In MDLL mode every reference edge replaces
the ring's N-th edge, so the ring's phase error is cleared once a reference cycle and its noise accumulates
over N cycles only. A tristate PFD compares the reference with the N-th ring edge through matched gates and
a current-steering pump corrects the ring's control voltage. A current-summing tuning stage feeds every
starver (vctrl through a degenerated pair against a local reference, plus a fixed share), and a 6-bit trim
scales the whole starving current for drift tracking. The ring's output passes a starved-inverter duty
corrector and a five-stage buffer into 30 fF, and a pump on 6 pF watches the buffered clock and steers the
corrector until high and low times are equal.

The block diagram is shown below.

```
 ref ─► vco_ring: ref conditioner ─► NAND mux (sel, selb) ─► 5 starved inverters ─┬─ fb ──► divider ÷N
            │ refc                                ▲ band[3:0], vctrl, ibias          │ ck_ring     │ sel, selb
            └──────────────► divider: refg (replica gate)        fbg (N-th edge) ◄──┘             │
                                   │                                │                            │
                                   └──────► pfd ◄───────────────────┘                            │
                                   pwin ◄────┤ (refg, fbg)  ──► pe_early, pe_late                │
                                             │ up/dn                                             │
                                             ▼                                                   │
                              cp (I_cp; I_cp/7.5 in PLL mode) ──► lpf (R bypassed in MDLL mode) ──vctrl──► wincmp ──► hi, lo
 bias (β-multiplier, trim[5:0]) ──► ibias (ring), ibcp, ibdcc, ibcmp
 ck_ring ──► dcc_cor (Inv1 starved, Inv2, Inv3 starved) ──► outbuf (5 stages) ──► ck_out (30 fF)
                    ▲ vcont ◄──────────── dcc_det (pump on C1) ◄────────────────────────┘
 fb ──► fcnt (÷4, cnt_en retimed, 9-bit ripple count, sticky ovf) ──► c[8:0], ovf (to the band search)
 mdll_ctrl (rtl/, clocked by ref) ◄── c[8:0], ovf, hi, lo ──► band, trim, ndiv, rstb, inj_en, cp_en, vc_hold, cnt_en
```

## 2. Ports

The analog macro's ports (`spice/mdll.sp`, subcircuit mdll) are listed in Table 1. Codes and controls come
from the logic at the reference rate.

| port | direction | description |
|---|---|---|
| ref | input | 250 MHz reference from its pad driver |
| n4…n0 | input | divide ratio N, 14 to 18 |
| b3…b0 | input | ring band, f rises with the code |
| t5…t0 | input | trim of the ring's starving current, f rises with the code |
| rstb | input | divider reset, released after a ref falling edge |
| inj_en | input | 1 for MDLL mode, 0 for PLL mode (the ring free-runs, I_cp divided by 7.5, R in the filter) |
| cp_en | input | 1 runs the PFD and pump, 0 parks the pump's sources in the dump branch |
| vc_hold | input | 1 holds vctrl at vmid through the filter's T-switch |
| cnt_en, cnt_rst | input | fcnt counts fb / 4 while cnt_en is high, cnt_rst clears the count and ovf |
| ck_out | output | corrected clock, 30 fF load |
| hi, lo | output | window comparator flags, vctrl above VH (0.60·vdd) or below VL (0.30·vdd) |
| pe_early, pe_late | output | phase-window flags: fb's N-th edge more than about 10 ps (7–15 ps over corners and mismatch) before or after ref's, set at each comparison and held to the next; both 0 while cp_en is 0 |
| c8…c0, ovf | output | fcnt's count, read while cnt_en is low, and its sticky overflow |
| vdd, vss | supply | 0.7 V ±5 % |

The logic (`rtl/mdll_ctrl.sv`) takes the counts and the four flags, each synchronised by two flops. The
phase-window flags come from two flops beside the PFD (`spice/pwin.sp`): each samples one input with the
other delayed by about 10 ps, so a locked loop reads both flags 0.

## 3. Registers

The register map is given in Table 2. Writes take effect at a ref rising edge, two edges after rst_n rises.

| addr | register | bits | access | reset | function |
|---|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 auto_relock, 2 band_ovr, 3 trim_ovr | rw | 0x03 | enable 0 parks the loop and 0 → 1 restarts it; auto_relock restarts after a loss of lock; the overrides take BAND and TRIM as written |
| 1 | NDIV | 4:0 | rw | 16 | divide ratio, applied at the next restart; a value outside 14–18 is refused and flagged |
| 2 | BAND | 3:0 | rw | 8 | band in use |
| 3 | TRIM | 5:0 | rw | 32 | trim in use |
| 4 | STATUS | 0 locked, 1 search_fail, 2 trim_sat, 3 lol, 4 ndiv_refused, 6:5 band retries, 7 lock_timeout | r, w1c | 0 | lol, ndiv_refused and lock_timeout hold until a one is written to them |
| 5 | LOLCNT | 7:0 | r, cleared by a write | 0 | losses of lock, saturating at 255 |
| 6 | DUTY | 7:0 | reserved | 0 | kept for the duty monitor |

## 4. Operation

After reset the logic waits 64 reference cycles for the bias, then searches the band with vctrl held at vmid.
Each of four binary steps and a fifth count at the chosen band settles for 16 cycles and counts fb / 4 for
32 cycles, so the target is 8·N counts, and the nearer of the last two bands wins. An overflow is read as a
count that is high. The loop then runs in PLL mode with the divider released until the phase-window flags
have read inside for 16 cycles in a row, or for at most 168 cycles; the worst band residual (5.6 % of f)
comes inside 40 ps of phase error within 24–34 cycles at every corner (Table 6). If the comparator flags, the
band moves by one and PLL mode runs again, at most twice. The longest sequence that locks, both retries with
PLL mode at its ceiling each time, is 933 cycles (lock_worst, model bench). Injection starts at a reference edge,
and lock is declared after two count windows within ±1 of 8·N with no flag and no phase-window flag over
the last 16 cycles. The sequence takes about 2 µs at tt (logic bench).

In lock, drift tracking steps trim by one code at a reference edge after a comparator flag has held for 16
cycles, then waits 256 cycles. Every trim bit changes at one edge and one code moves f by at most 0.25 %.
trim_sat is set at code 0 or 63 with the flag still up. search_fail is set when the end band, tried in PLL
mode, still leaves the comparator flagging outward, or when the retries run out. Loss of lock (counts
outside ±1, or a phase-window flag held, including the alternating flags of a period-two state) clears
locked and counts in LOLCNT.

An attempt that has not locked 2048 reference cycles (8.2 µs at 250 MHz) after its restart sets
lock_timeout, then restarts with auto_relock, or stops (divider held, pump off, vctrl held) until enable
goes 0 → 1. The longest attempt that locks, both retries included, takes 717 cycles (logic bench,
case retry_two), so a comparator flag that never comes ends in a reported failure, never in STATUS
reading unlocked with no failure.

## 5. Electrical characteristics

Every row of the specification and the project's own rows are listed in Table 3 with the worst figure over
the corners (tt_025c at 0.7 V; ss_105c at 0.665 V with R and C +15 %; ff_m40c at 0.735 V with R and C
−15 %) and their conditions, the margin to the limit and the source of the figure. Table 3 is printed by `python -m luarin.results_table --margins`
from the CI run of commit 8ba0ffd (`.ci/run` on a clean clone with an empty HOME; SIGNOFF FAIL on the spur at
ss_105c, N = 18 and the pump bench's cold run, README). The source
is the schematic, the model fitted at the corner, the RTL or the flow, as each row names.

| row | limit | worst figure | margin | at | source |
|---|---|---|---|---|---|
| loop_lock_tt | ≥ 1 | 1 | 0 | tt_025c ndiv=14 | schematic |
| loop_lock | ≥ 1 | 1 | 0 | tt_025c ndiv=14 | schematic |
| loop_start | ≥ 10 ps | 13.6 | 3.59 | ss_105c ndiv=14 | schematic |
| phase_error | ≤ 6 ps | 4.08 | 1.92 | ss_105c ndiv=18 | schematic |
| spur | ≤ -35 dBc | -34.6 | -0.418, unmet | ss_105c ndiv=18 | schematic |
| power | ≤ 20 mW | 1.37 | 18.6 | tt_025c ndiv=18 | schematic |
| model_phase_step | ≤ 20 % | 5.21 | 14.8 | ff_m40c ndiv=18 | model and schematic |
| model_freq_step | ≤ 20 % | 4.44 | 15.6 | ff_m40c ndiv=14 | model and schematic |
| range_low | ≤ 3.5 GHz | 3.04 | 0.456 | ff_m40c temp=105 | schematic |
| range_high | ≥ 4.5 GHz | 5.06 | 0.56 | ss_105c temp=105 | schematic |
| band_overlap | ≥ 20 % | 44 | 24 | tt_025c temp=105 | schematic |
| trim_step | ≤ 0.25 % | 0.24 | 0.0103 | tt_025c temp=105 | schematic |
| trim_monotonic | ≥ 0 % | 0.161 | 0.161 | ss_105c temp=105 | schematic |
| duty | ≤ 2 % | 0.91 | 1.09 | ss_105c | schematic |
| duty_stretch, stretch | ≤ 1 % | 0.91 | 0.0902 | ss_105c | schematic |
| div_count | ≤ 0 | 0 | 0 | tt_025c | schematic |
| bias_start | ≥ 1 | 1 | 0 | tt_025c | schematic |
| jitter | ≤ 4 ps | 2.28 | 1.72 | ss_105c | model |
| jitter_stretch, stretch | ≤ 3 ps | 2.28 | 0.723 | ss_105c | model |
| lock_time | ≤ 4 us | 1.86 | 2.14 | ss_105c | model |
| ramp_edges | ≤ 0 | 0 | 0 | tt_025c | model |
| ramp_phase | ≤ 20 ps | 7.81 | 12.2 | tt_025c | model |
| loop_bw | ≤ 25 MHz | 21.8 | 3.19 | ss_105c | model |
| logic_bench | ≤ 0 | 0 | 0 | tt_025c | RTL |
| logic_cases | ≥ 8 | 23 | 15 | tt_025c | RTL |
| logic_reset | ≤ 0 | 0 | 0 | tt_025c | RTL |
| flow_setup | ≥ 0 ns | 0.62 | 0.62 | tt_025c | OpenROAD |
| flow_hold | ≥ 0 ns | 0.0193 | 0.0193 | tt_025c | OpenROAD |
| flow_route | ≤ 0 | 0 | 0 | tt_025c | OpenROAD |
| loop_pe_flags | ≤ 0 | 0 | 0 | tt_025c ndiv=14 | schematic |
| loop_gc_min | ≥ 0.1 | 0.189 | 0.089 | ss_105c ndiv=18 | schematic |
| loop_gc_max | ≤ 0.45 | 0.291 | 0.159 | ff_m40c ndiv=18 | schematic |
| loop_gp_max | ≤ 0.1 | 0.0732 | 0.0268 | ss_105c ndiv=18 | schematic |
| loop_gp_min | ≥ -0.1 | 0.0159 | 0.116 | ff_m40c ndiv=18 | schematic |
| model_gc_ratio_min | ≥ 0.8 | 0.929 | 0.129 | ff_m40c ndiv=18 | model and schematic |
| model_gc_ratio_max | ≤ 1.2 | 1.01 | 0.191 | ss_105c ndiv=14 | model and schematic |
| loop_bw_fit_max | ≤ 25 MHz | 13.6 | 11.4 | ff_m40c ndiv=18 | schematic |
| loop_bw_fit_min | ≥ 5 MHz | 7.79 | 2.79 | ss_105c ndiv=18 | schematic |
| trim_edges | ≤ 0 | 0 | 0 | tt_025c ndiv=14 | schematic |
| trim_peak | ≤ 20 ps | 10.8 | 9.18 | ss_105c ndiv=14 | schematic |
| model_peaking | ≤ 1 dB | 3.08 | -2.08, unmet | ff_m40c | model |
| model_bw_min | ≥ 5 MHz | 6.3 | 1.3 | ss_105c | model |
| ramp_trim | ≥ 1 | 18 | 17 | ss_105c | model |
| lock_worst | ≤ 4 us | 3.76 | 0.238 | tt_025c | model |
| jitter_budget | ≤ 2.5 ps | 2.28 | 0.223 | ss_105c | model |
| ring_drift | ≤ 4 % | 2.76 | 1.24 | ss_105c temp=-40 | schematic |
| trim_reach | ≥ 5 % | 5.6 | 0.604 | ff_m40c temp=-40 | schematic |
| kvco_window | ≤ 3 | 1.51 | 1.49 | tt_025c temp=105 | schematic |
| range_low_wire | ≤ 3.5 GHz | 2.85 | 0.65 | ff_m40c temp=105 | schematic |
| range_high_wire | ≥ 4.5 GHz | 4.73 | 0.229 | ss_105c temp=105 | schematic |
| range_low_room | ≤ 3.18 GHz | 3.04 | 0.136 | ff_m40c temp=105 | schematic |
| range_high_room | ≥ 4.95 GHz | 5.06 | 0.11 | ss_105c temp=105 | schematic |
| band_overlap_room | ≥ 25 % | 44 | 19 | tt_025c temp=105 | schematic |
| ring_drift_ff_low_supply | ≤ 4 % | 6.5 | -2.5, unmet | ff_m40c temp=105 vdd=0.665 | schematic |
| ring_drift_ss_low_rc | ≤ 4 % | 6.26 | -2.26, unmet | ss_105c c_spread=0.85 r_spread=0.85 temp=105 | schematic |
| trim_conversion | ≤ 0.005 % | 0.00158 | 0.00342 | tt_025c temp=-40 | schematic |
| dcc_edge | ≤ 20 ps | 12.7 | 7.28 | ss_105c | schematic |
| duty_ss_cold | ≤ 2 % | 0.523 | 1.48 | ss_105c temp=-40 vdd=0.665 | schematic |
| dcc_edge_ss_cold | ≤ 20 ps | 10.1 | 9.94 | ss_105c temp=-40 vdd=0.665 | schematic |
| dcc_recover | ≤ 500 ns | 93 | 407 | ff_m40c | schematic |
| dcc_recover_ss_cold | ≤ 500 ns | 77.5 | 423 | ss_105c temp=-40 vdd=0.665 | schematic |
| bias_start_ss_cold | ≥ 1 | 1 | 0 | ss_105c temp=-40 vdd=0.665 | schematic |
| pump_mismatch | ≤ 3 % | 0.651 | 2.35 | ss_105c | schematic |
| pump_leak | ≤ 10 nA | 0.0522 | 9.95 | ss_105c | schematic |
| pump_reset_min | ≥ 15 ps | 16.6 | 1.62 | ff_m40c | schematic |
| pump_reset_max | ≤ 30 ps | 27.5 | 2.47 | ss_105c | schematic |
| wincmp_err | ≤ 10 mV | 7.94 | 2.06 | ff_m40c temp=105 | schematic |
| wincmp_hyst_min | ≥ 10 mV | 17.4 | 7.42 | ss_105c temp=105 | schematic |
| wincmp_hyst_max | ≤ 20 mV | 18.7 | 1.26 | ff_m40c temp=105 | schematic |
| wincmp_trips | ≤ 0 | 0 | 0 | tt_025c temp=-40 | schematic |
| wincmp_power | ≤ 50 uW | 23.2 | 26.8 | ff_m40c temp=105 | schematic |
| wincmp_err_ss_cold | ≤ 10 mV | 5.56 | 4.44 | ss_105c temp=-40 vdd=0.665 | schematic |
| wincmp_hyst_min_ss_cold | ≥ 10 mV | 17.5 | 7.48 | ss_105c temp=-40 vdd=0.665 | schematic |
| wincmp_hyst_max_ss_cold | ≤ 20 mV | 18.4 | 1.58 | ss_105c temp=-40 vdd=0.665 | schematic |
| wincmp_trips_ss_cold | ≤ 0 | 0 | 0 | ss_105c temp=-40 vdd=0.665 | schematic |
| wincmp_power_ss_cold | ≤ 50 uW | 14.8 | 35.2 | ss_105c temp=-40 vdd=0.665 | schematic |
| fcnt_count | ≤ 0 | 0 | 0 | tt_025c | schematic |
| fcnt_overflow | ≥ 1 | 1 | 0 | tt_025c | schematic |
| pwin_early_min | ≥ 7 ps | 7.26 | 0.259 | ff_m40c temp=-40 | schematic |
| pwin_early_max | ≤ 15 ps | 13.7 | 1.26 | ss_105c temp=105 | schematic |
| pwin_late_min | ≥ 7 ps | 7.73 | 0.728 | ff_m40c temp=-40 | schematic |
| pwin_late_max | ≤ 15 ps | 14.3 | 0.729 | ss_105c temp=105 | schematic |
| pwin_errors | ≤ 0 | 0 | 0 | tt_025c temp=-40 | schematic |

Every row has a figure in that run. Three miss their limits and are listed in `signoff/pending`:
model_peaking (section 6) and the ring's drift at two crossings, ring_drift_ff_low_supply and
ring_drift_ss_low_rc (section 9), each with three recorded attempts. The PFD's reset pulse, 16.7–27.6 ps over
the corners and 22.8–23.8 ps at ss, −40 °C, 0.665 V, meets the plan's 15–30 ps since its reset chain gained
two inverters.

The spur misses at ss_105c, N = 18: −34.6 dBc against −35 (−35.2 dBc before the phase window's input load reached
the mismatch decks; pending). It holds the worst total shift of the ten fixed-seed mismatch decks (2.37 / 2.96 /
3.32 ps at tt / ss / ff) added to the static offset at mc = 0, a bound rather than a sample. Over 50 seeds the shift's sigma is 1.53 / 1.80 / 1.64 ps and the spur at mean + 3 sigma
−31.4 / −29.9 / −31.3 dBc at N = 18 (`doc/pump_balance.md`, make loop-mc on the tree of commit d29583e, before
the PFD's reset change), against the plan's 0.75 ps and −35 dBc. Added as the bench adds them, a shift of 2.6–3.5 ps
reaches the spur row at N = 18, 1.3–1.7 sigma above the mean (review U3, pending).

The random jitter is an estimate from device noise (section 8): 2.01 / 2.28 / 1.68 ps at tt_025c / ss_105c
/ ff_m40c with every local net at 0.15 fF and 1.92 / 2.24 / 1.68 ps at 0.30 fF (N = 14). Its figure of merit
at tt_025c, N = 14, 10·log10(σ²·P / 1 mW), is −232.7 dB (2.009 ps, 1.317 mW).

## 6. Loop design

The loop's figures at each corner are listed in Table 5, from the same CI run. In the loop bench the
transistors are held in lock for ten cycles, then the reference moves 4 ps later and, five cycles on, its
period grows by 4 ps. g_c and g_p are fitted by least squares to e_k over those cycles, and bw_fit is the
−3 dB point of the discrete response with them. The model, fitted at the corner from the bench's own
free-running runs of the locked band, the pump's charge against skew (the PFD and pump's transient deck), the
filter's bypass kick (a deck of the filter alone) and injection's pull (the whole top with the pump off and the
reference dithered), runs the same steps after settling from 13 ps; each agreement figure is the largest
difference of the two e_k series over the step's cycles, as a share of the transistors' peak, and the gain
ratio is the model's g_c, fitted the same way to its own e_k, over the transistors'. Table 5 is printed by `python -m luarin.results_table --loop` from that run.

| corner | N | g_c | g_p | bw_fit (MHz) | phase error (ps) | spur (dBc) | model / transistors g_c | phase step (%) | frequency step (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025c | 14 | 0.263 | 0.0279 | 11.9 | 3.48 | -38.7 | 0.933 | 1.58 | 3.73 |
| tt_025c | 18 | 0.234 | 0.0336 | 10.3 | 2.82 | -37.7 | 0.988 | 1.19 | 1.38 |
| ss_105c | 14 | 0.205 | 0.0619 | 8.63 | 3.63 | -37.6 | 1.01 | 3.23 | 0.533 |
| ss_105c | 18 | 0.189 | 0.0732 | 7.79 | 4.08 | -34.6 | 0.977 | 3.52 | 1.38 |
| ff_m40c | 14 | 0.261 | 0.0244 | 11.8 | 3.84 | -37.4 | 1.01 | 4.76 | 4.44 |
| ff_m40c | 18 | 0.291 | 0.0159 | 13.6 | 3.62 | -35.6 | 0.929 | 5.21 | 2.01 |

PLL mode is sized for the band search's worst residual with the measured K_VCO and I_cp at each corner, as
listed in Table 6 (`python3 -m luarin.loopdesign --settle doc/pll_corners.csv`). The filter is R = 50 kΩ in
series with C1 = 0.777 pF, and C2 = 63 fF, and the pump's PLL-mode current is I_cp / 7.5 (6.5 until the
scaled ring's K_VCO took the PLL mode's bandwidth to 25.15 MHz at ss_105c).

| corner | N | K_VCO (GHz/V) | I_cp (µA) | crossover (MHz) | phase margin (°) | cycles to 40 ps |
|---|---|---|---|---|---|---|
| tt_025c | 14 | 2.806 | 7.37 | 11.3 | 58.4 | 24 |
| tt_025c | 18 | 3.553 | 7.37 | 11.2 | 58.3 | 24 |
| ss_105c | 14 | 3.146 | 7.19 | 13.4 | 59.0 | 32 |
| ss_105c | 18 | 3.595 | 7.19 | 12.0 | 59.3 | 33 |
| ff_m40c | 14 | 2.670 | 7.65 | 10.3 | 53.4 | 31 |
| ff_m40c | 18 | 3.168 | 7.65 | 9.7 | 52.3 | 34 |

K_VCO is the ring bench's at vmid for the band nearest 3.5 and 4.5 GHz (tree of commit 53fd7e0) and I_cp the
pump bench's PLL-mode current with K = 7.5 (doc/pll_corners.csv names the runs); the settling starts from
the worst band residual, 5.6 % (half the 9.67 % step between bands 14 and 15 at ss, −40 °C, plus one count).
On transistors at ss_105c, N = 18, PLL mode from a 2 % offset came inside 40 ps after 29 cycles and handed
over at 1.7 ps (`make pll-settle`, tree of commit 9eb7c96, on the ring before its scaling; not run again).

The PLL mode's closed-loop response peaks 1.8 to 3.1 dB (model_peaking, against the project's 1 dB). With
C2 at 63 fF no choice of R or PLL-mode current brings it under 1.68 dB, and with a smaller C2 the choices
under 1 dB take 155 to 216 cycles to settle, against the logic's 96-cycle PLL-mode budget
(`python3 -m luarin.pll_peaking doc/pll_corners.csv` on commit c10a789, the ring before its scaling; the row
stands in `signoff/pending`). A filter of 220 kΩ, 820 fF and 20 fF with the PLL-mode pump at I_cp/31, for the
logic's 168-cycle ceiling, read 0.49–0.83 dB on the model at every corner but cost the MDLL mode's spur at
ss_105c, N = 18 (−34.95 dBc on transistors) and left the PLL-mode pump at 1.8 µA without a usable charge against
skew; it was not merged (design notes, step 7).

## 7. Power

The power by block at tt_025c is listed in Table 7, each from its own bench in the CI run of commit 2fc3e3b.
The loop bench's figure is the whole macro locked, and the blocks' figures are taken under each bench's own
drive, so they do not add up exactly. The ring and the bias block grew with the ring's scaling for layout
and noise (0.258 / 0.271 and 0.138 / 0.155 mW before; the macro 0.871 / 0.921 mW).

| block | power (mW) | bench and condition |
|---|---|---|
| whole macro, locked | 1.313 / 1.366 | loop, N = 14 / 18 |
| ring with tuning stage | 0.404 / 0.419 | ring, −40 / 105 °C |
| duty corrector, buffer and detector | 0.392 | dcc, 30 fF load |
| bias | 0.419 / 0.428 | bias, trim 0 / 63 |
| divider | 0.058 | div |
| fcnt | 0.005 | fcnt |
| window comparator | 0.017 / 0.021 | wincmp, −40 / 105 °C, ladder and ibcmp included |

## 8. Plots

The ring's bands and trim at tt_025c and 105 °C are drawn in `doc/plots/tuning_tt.png`, from the CI run
named in Section 5. The lock transient at tt_025c, N = 14 and 18, from 13 ps of start error on transistors
and followed by the two steps and the trim steps, is drawn in `doc/plots/lock_tt.png` (signoff sim of the
loop bench in the sequence of `make loop-tt`, a fresh clone of commit 53fd7e0).
The phase noise by source at tt_025c (`doc/plots/phase_noise.png`, `python3 -m luarin.noise --corner
tt_025c` on the tree of commit c6b44e9) is an estimate from .noise at the ring's bias points and its impulse
sensitivity function, with the reference taken noiseless. The tuning stage's and bias's noise on the
starving lines still sets most of it (1.87 of 2.01 ps at N = 14), now at 100 nV/√Hz referred to vctrl. The routed logic is drawn in
`doc/plots/logic_layout.png` (`make flow-plot`).

## 9. Wire loads and crossings

No analog block is drawn on this kit, so every local net at 0.30 fF in place of 0.15 fF stands in for layout
(`doc/wire_loads.md`, make wireload on the tree of commit 53fd7e0). There the loop locks and meets every row
at every corner and N (g_c 0.202–0.319, phase error 2.21–3.94 ps, spur −35.2 to −42.0 dBc), band 0 at VL
is 2.85 GHz at most and band 15 at VH 4.73 GHz at least, the band overlap stays at 41.4 % or more, the trim
step within 0.234 % and its reach at 5.25 % or more. The divider's top-frequency test at ss_105c (N = 14,
6.5 GHz, over the 5.22 GHz that the ring reaches there) lost edges at 0.30 fF on that tree; the divider
resized since counts right there with a window margin of 19.6 ps (design notes, step 5). At the crossings of the ranges the ring's drift at fixed codes reaches 6.50 % at ff, 105 °C
and 0.665 V and 6.26 % at ss with R and C −15 % (rows ring_drift_ff_low_supply and ring_drift_ss_low_rc,
against 4 %), over the trim's reach from code 32 at both (5.56 and 5.54 %). Both stand in
`signoff/pending` with three recorded attempts; the cause is the ring current mix's held-on pmos, whose
Vsg is the supply. The other blocks at the crossings are in `doc/crossings.md`.

## 10. Comparison with the 28 nm original

The duty corrector follows the starved-inverter corrector and pump detector of Razavi, "Fifty Applications
of the CMOS Inverter, Part 5" (IEEE Solid-State Circuits Magazine, Summer 2025), carried from 28 nm at
0.95 V to 0.7 V low-threshold FinFETs. The two are compared in Table 8. The 28 nm figures are that column's,
at slow-slow, 75 °C and 0.95 V.

| item | 28 nm original | luarin-mdll |
|---|---|---|
| supply | 0.95 V | 0.7 V ±5 % |
| corrector | Inv1 and Inv3 starved, Inv2 plain | the same |
| keep-alive | M5 and M6, one device each | two one-fin devices in series across each starving device |
| starving devices | – | pmos 6 fins, nmos 4 fins; signal devices 4 fins; Inv2 2 fins |
| range load | – | 2 fF on Inv1's and Inv3's outputs |
| output buffer | – | five stages, taper 3.3 from one fin to 110 fins, 30 fF |
| detector pump | I1 = I2 = 50 µA | I1 and I2 from mirror stacks (18-high nmos, 12-high pmos), steered by matched clock phases, dump node held at vcont by a follower |
| C1 | 0.5 pF | 6 pF |
| frequency | 10 GHz | 3.5–4.5 GHz |
| accuracy | 40 % input leaves at about 51 % | 40–60 % input leaves within 0.91 % of 50 %, worst of 10 mismatch seeds at every corner |
| settling | – | 131–169 ns |
| power | 1.2 mW | 0.33–0.56 mW (corrector, buffer and detector) |

Headroom sets most of the changes. At 0.7 V both starving gates sit near threshold when vcont is at
mid-rail, so the starving pmos is wider than the nmos and the keep-alive pairs carry the baseline current
that lets ss at 105 °C switch at 4.5 GHz. The pump's mirrors are long stacks, because single devices at
this supply ran in weak inversion at ff_m40c, where their threshold mismatch sets the duty error directly
(the pump rests where ΔT = T0·I2/(I1 + I2)). C1 is twelve times larger to hold the ripple near 2 mV with the
larger pump current at 3.5 GHz. The buffer has five stages, not an even count, so the path from Inv3 to the
detector inverts five times and the loop stays negative with the detector as drawn. The detector watches the
buffered clock, so the buffer's own duty error is inside the loop.
