# Review table

The project's review of the plan: every finding of the plan's design review (R1–R12) and every case of the
second review of the plan (S1–S5), each with the run or test that shows it closed at this step, or open with
its reason. "Open" items stand in signoff/pending where a row or a part carries them. Runs named here are
`signoff sim signoff/mdll.toml BENCH --corner CORNER` unless another command is given; their figures are
schematic (ngspice on the hand-written netlists).

## The plan's design review (R1–R12)

| id | finding (short) | state at step 1 | run or test that shows it |
|---|---|---|---|
| R1 | The feedback path to the PFD had a gate that the ref path lacked | closed at every corner | refg through a replica of fbg's gate, fed from refc, the ring's conditioned ref (a copy of a starved stage), so the conditioner's delay stands in both the injection and the PFD paths. div bench (CI run of commit 3dc5075): path_skew_ps 0.137 (tt_025c), 0.153 (ss_105c), 0.111 (ff_m40c), budget 1 ps. loop bench, same run, phase error at mc = 0: 0.17 / 0.61 ps (tt, N = 14 / 18), 0.72 / 1.60 (ss_105c), 0.05 / 0.09 (ff_m40c) |
| R2 | The MDLL gain left out R, and one filter was asked to serve two modes | replaced by case S1 (below); closed at tt for MDLL mode, PLL mode by design only | luarin/loopdesign.py and tests/test_loopdesign.py (known cases: 11.5 and 24.5 MHz at G = 0.25 and 0.45; a PLL case worked by hand). Filter from the measured ring gain (ring bench at tt: K_VCO 4.5–5.4 GHz/V at 25 °C): C_tot 1.34 pF, R 125 kΩ bypassed in MDLL mode, PLL mode at I_cp/48 for a 7 MHz crossover. loop bench at tt: e_k shrinks by about 0.8 a cycle, as G ≈ 0.2 predicts. PLL mode is not simulated in a loop yet; the model row loop_bw is pending |
| R3 | The start-up sequence did not fit the lock-time row | open: the logic and fcnt come in step 2 | listed in signoff/pending (logic, fcnt, lock_time) |
| R4 | Band search resolution was coarser than a band's half-window | open: the logic and fcnt come in step 2 | listed in signoff/pending (logic, fcnt) |
| R5 | A reference too slow for band 0 was never reported | open: the logic comes in step 2 | listed in signoff/pending (logic; its rules also carry cases S2 and S5) |
| R6 | Trim reach did not cover the temperature drift | partly: the locked trim rows are met at tt (ring bench, −40 and 105 °C: steps 0.096–0.213 %, monotonic); the budget's 0.17 % floor is not (0.096 % at 105 °C), nor the 4 % drift (scratch runs: +3.2 % at ss, +14.9 % at ff, band 8, vmid, code 32) | ring bench at tt; drift from scratch runs of the ring designer, not a bench; the model's ramp rows are pending |
| R7 | The static phase error budget did not add up | leakage closed by operating points; pump offset over its 0.8 ps share; mismatch now counted (case S4) | vctrl leakage, pump and filter (pump bench on the netlists of commit 3dc5075, `--corner tt_025c,ss_105c,ff_m40c`): 0.013, 0.044, 0.020 nA; ring gates 0.13 nA at ss_105c (ring designer's operating point, not a bench); comparator inputs about 0.02 nA (estimate, not simulated at ss): under 1 nA against 10 nA. vc_hold goes through a T-switch. cp_offset_ps at mc = 0 (same runs): 1.08 (tt), 0.96 (ss_105c), 0.31 (ff_m40c) against the 0.8 ps share; cp_mismatch_pct over the window 0.67, 6.55, 0.11 % (the stacked sources lose headroom at ss at the window's edges). With mismatch the loop's phase_error row is met at every corner (worst 4.90 ps, ss_105c, N = 18); the spur row is not (case S4) |
| R8 | The select mux glitched as the window closed | closed at every corner | the divider's sel and selb overlap at each change; the mux has no consensus term (it modulated the ring period, design notes). loop bench (CI run of commit 3dc5075): mux_dip_mv 40.1 / 43.8 (tt, N = 14 / 18), 42.0 / 35.8 (ss_105c), 41.7 / 40.5 (ff_m40c), the mux output's worst dip below vdd within −20…+40 ps of every window close; every reference cycle counts exactly N |
| R9 | The DCC loop's sign hung on the buffer's stage count | closed at tt | outbuf has 5 inverters: 5 inversions from Inv3 to the detector, odd, stated in outbuf.sp. dcc bench at tt converges from 40 % and from 60 % (duty_err_pct 1.14). tests/faults/dcc_det_swap.patch (I1 and I2 swapped) run by hand on a copy: duty_err_pct 50. Not a [[fault]] entry at this step (CI time): pending |
| R10 | CI time did not fit | closed for step 1: each bench timed at tt before wiring; the whole CI timed | CI run of commit 3dc5075 on this host: 1030 s in all (aim 30 min). Benches in it: loop 350–400 s for each N and corner (under 15 min: the whole loop runs on transistors, not the two-run form), ring 375–409 s a temperature (two workers), div 114–193 s, bias 1–3 s, dcc within the same 935 s of spec checks, the div fault 85 s. pump and wincmp are not run by `signoff run` (no locked row reads them); the pump bench takes 146–161 s a corner with its mismatch decks |
| R11 | Worst of 10 seeds is a weak stand-in | partly: the 50-seed run is recorded; its sigma is over the design's aim | dcc bench in CI (10 seeds): duty_err_sigma_pct 0.38 (tt), 0.37 (ss_105c), 0.37 (ff_m40c); mean 0.49, 1.31, 0.63 %. make dcc-50 (50 seeds, tt_025c): worst 1.26 %, mean 0.61 %, sigma 0.48 % against the plan's sigma ≤ 0.43 % (pending: dcc_sigma) |
| R12 | Hand-offs into the divider and logic | partly: the divider side is built | divider released on a ref edge: the count is held until the first ref rising edge after rstb rises (div bench, three release times each case); NDIV is sampled once a count, three cycles after restart (a change mid-count takes effect at the next restart: divider designer's run). The logic's side is open (step 2) |

## Second review of the plan (cases S1–S5)

Found by reading the plan and the specification; each was checked here with the shortest run or reading that
shows it.

| id | case (short) | verdict | run, test or where it stands |
|---|---|---|---|
| S1 | The resistor adds no lasting correction in MDLL mode, so the bandwidth is far below plan | held; fixed | Injection clears the phase every cycle, so only capacitor charge corrects the period for good. The filter bypasses R while inj_en = 1 (lpf.sp) and MDLL gain is G_C alone ≈ 0.2; PLL mode switches R in and runs the pump at I_cp/48 (cp.sp). Shown by luarin/loopdesign.py (the recursion with G_R, tests/test_loopdesign.py) and the tt loop settling at about 0.8 a cycle. A lower bound on bw_mhz goes with the model (pending) |
| S2 | Band search fails at legal frequencies that only the end bands reach | held for the plan; not built yet | The rule (end band: go on to PLL mode, raise search_fail only if the comparator still flags outward there) and the model bench at N = 14 and 18 are written into the logic's and model's pending rows |
| S3 | The ten-cycle transistor run reads phase error and spur before the static offset | already handled at this step | The transistor loop runs whole (382 and 389 s for each N at tt in the CI run named in the README, under the 15 minutes that would call for the two-run form): from a start error of about 20 ps (a probe run trims the preset) to lock and on, 48 compared cycles, phase error and spur over the last 16. The lock criterion guards the case: with 30 cycles the ss_105c, N = 18 run had not settled (vctrl still moving 2.8 mV over the last 16) and read locked = 0 |
| S4 | Static phase error and spur are signed off without mismatch | held; partly fixed, still open and listed | Shown by the pump bench's new fixed-seed runs (seeds 1..10, mc = 1 in pfd and cp): the static offset's shift had 5.3 ps sigma at tt (worst 12.0 ps at ss_105c) with the first-cut PFD and pump, against a 0.8 ps share. The loop bench now reruns those seeds at its corner and adds the worst shift to phase_err_ps and spur_dbc (magnitudes added). Three sizings followed (design notes): pump mirrors as stacks of four with a full-scale replica, PFD at 8 times its fins: sigma 1.14 ps at tt, worst shift 1.95 (tt), 3.30 (ss_105c), 3.25 ps (ff_m40c). phase_error is met at every corner and N (worst 4.90 ps, ss_105c, N = 18, CI run of commit 3dc5075); spur is met except at ss_105c, N = 18 (−32.8 dBc, pending). Not yet in a mismatch run: the ref conditioner and the divider's gates (pending: case_S4_mismatch) |
| S5 | The 9-bit frequency count wraps, so a slow reference passes band search | held for the plan; not built yet | fcnt and the logic come in step 2; their pending rows carry the sticky overflow bit and the failure exit after the retries, and the 50 MHz case for the logic bench |
