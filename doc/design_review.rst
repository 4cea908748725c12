=============================================================================
luarin-mdll design review table
=============================================================================

Every finding of the plan's design review (R1–R12), of the second review of the plan (S1–S5), of the
review of the first loop (L1–L7), of the review of the repaired loop (T1–T5) and of the review of the built
design (U1–U5 and its note on the jitter estimate, J), with its failing case,
severity, the fix or the reason for none, and the test or run that covers it. "Open" items stand in
``signoff/pending``. Runs are
``signoff sim signoff/mdll.toml BENCH --corner CORNER`` unless another command is named; figures from CI
come from the CI run named in the README. Severity: high (a row or the product fails), medium (a margin or
a budget fails), low (a hand-off or a record).

.. list-table::
   :header-rows: 1
   :widths: 5 20 22 7 24 22

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - The feedback path to the PFD had a gate that the ref path lacked
     - fb reaches the mux one gate before ref: every injected cycle long by 5–20 ps (−28.9 dBc, 8 ps)
     - high
     - refg through a replica of fbg's gate, fed from refc, the ring's conditioned ref; the divider's dummy
       loads keep ref, refn, fb and fbn at equal gate loads (dummy inverters since step 2)
     - div bench path_skew_ps at every corner (budget 1 ps); loop bench phase_err_mc0_ps
   * - R2
     - The MDLL gain left out R, and one filter served two modes
     - R adds a gain G_R of 0.6–0.85 in MDLL mode
     - high
     - R bypassed while inj_en = 1; PLL mode at I_cp/48 with R (lpf.sp, cp.sp); replaced by case S1
     - luarin/loopdesign.py, tests/test_loopdesign.py; the loop bench's g_c, g_p (L1)
   * - R3
     - The start-up sequence did not fit the lock-time row
     - 1024 reference cycles = 4.10 µs > 4 µs
     - high
     - fcnt and the logic built: 484 cycles from reset to lock (1.9 µs), 3.1 µs with both band retries; a
       lock timeout ends an attempt that never locks
     - model bench lock_us 2.0 µs at every corner (lock_time row, CI run named in the README); logic bench
       cases lock_n14, lock_n16, lock_n18, retry_two
   * - R4
     - Band search resolution coarser than a band's half-window
     - 3.1 % a count against a 2–4 % half-window
     - high
     - fcnt counts 8·N a window at target (0.8 % a count); the nearer of the last two bands wins
     - fcnt bench fcnt_count at every corner; logic bench cases band_edge, band_retry (logic_bench row, CI
       run named in the README)
   * - R5
     - A reference too slow for band 0 was never reported
     - search ends on band 0 with search_fail = 0
     - high
     - search_fail when band 0 still counts high or band 15 still low, both ends tested
     - logic bench cases ref_slow, ref_fast, end_band_n14, end_band_n18 (logic_bench row)
   * - R6
     - Trim reach did not cover the temperature drift
     - 6 % of drift against 4.65 % of trim
     - high
     - partly: trim rows met at every corner; the 0.17 % floor and the 4 % drift budget are not shown
     - ring bench trim_step, trim_monotonic; model ramp rows (pending)
   * - R7
     - The static phase error budget did not add up
     - 6.4 ps at ss_105c
     - high
     - leakage by operating points (pump bench, under 1 nA); T-switch for vc_hold; mismatch counted (S4, L4)
     - pump bench; loop bench phase_err_ps at every corner
   * - R8
     - The select mux glitched as the window closed
     - a runt or a late injected edge every cycle
     - high
     - overlapping sel and selb from the divider; no consensus term
     - loop bench mux_dip_mv and counts per cycle at every corner
   * - R9
     - The DCC loop's sign hung on the buffer's stage count
     - vcont runs to a rail with an even buffer
     - high
     - five buffer stages, odd inversion count stated in outbuf.sp
     - dcc bench converges from 40 % and 60 %; tests/faults/dcc_det_swap.patch by hand (pending:
       fault_dcc_swap)
   * - R10
     - CI time did not fit
     - loop and DCC benches over their time
     - medium
     - each bench timed; loop bench shortened (L1 notes, step 2); every bench prints wall_s and cpu_s
     - ``.ci/run`` prints each bench's time and the whole run's (README)
   * - R11
     - Worst of 10 seeds is a weak stand-in
     - σ = 1 % passes 10 seeds 63 % of the time
     - medium
     - the 50-seed run is a make target and recorded; its sigma is over the aim (pending: dcc_sigma)
     - ``make dcc-50``; dcc bench duty_err_sigma_pct
   * - R12
     - Hand-offs into the divider and logic
     - false counts, NDIV mid-count
     - low
     - divider side built (release at a ref edge, NDIV sampled once a count); the NDIV register refuses
       values outside 14–18 (a STATUS flag) and applies a new N at the next restart; rstb_div's window is held by two output delays in
       the flow's SDC
     - div bench; logic bench cases ndiv_write, reset_mid_search; flow bench (flow_setup, flow_hold)
   * - S1
     - The resistor adds no lasting correction in MDLL mode
     - MDLL bandwidth far below plan
     - high
     - R bypassed in MDLL mode. Step 1 closed this on the tt transient read as "0.8 a cycle, as G ≈ 0.2
       predicts"; that reading was wrong (L1): the loop alternated, g_p ≈ 0.6. Reopened with L1; the
       five-stage ring took g_p under 0.07; g_c spans 0.11–0.59 over the corners
     - loop bench g_c, g_p at every corner and N (rows loop_gc_*, loop_gp_*); model bench bw_mhz (loop_bw
       row); PLL mode's peaking pending (model_peaking)
   * - S2
     - Band search fails at legal frequencies only the end bands reach
     - search_fail at N = 14 or 18
     - high
     - both end bands tested before search_fail; the model bench locks at N = 14 and 18 at every corner
     - logic bench cases end_band_n14, end_band_n18; model bench lock_us at N = 14 and 18 (lock_time row)
   * - S3
     - A ten-cycle transistor run reads phase error before the static offset
     - phase error and spur read during settling
     - medium
     - the loop bench settles on transistors first: lock criterion over the last 16 of 24 cycles, phase
       error and spur over the last 8
     - loop bench locked, phase_err_ps, spur_dbc
   * - S4
     - Static phase error and spur signed off without mismatch
     - 5.3 ps sigma of offset from PFD and pump mismatch
     - high
     - PFD and pump resized; fixed-seed mismatch runs of pump and paths (L4) added to phase_err_ps and
       spur_dbc
     - loop bench pump_mc_shift_ps, paths_mc_shift_ps, phase_error and spur rows at every corner and N;
       the 50-seed record under U3
   * - S5
     - The 9-bit count wraps, so a slow reference passes band search
     - 50 MHz reference locks nowhere and reports nothing
     - high
     - fcnt built with a sticky overflow bit, cleared with the count; the logic reads ovf as too fast a
       band and ends in search_fail when no band fits
     - fcnt bench fcnt_overflow at every corner; logic bench case ref_50mhz (logic_bench row)
   * - L1
     - The transistor loop is not the G = 0.2 loop of the design
     - tt e_k +20, −12, +10, −4 ...: g_c ≈ 0.1–0.25, g_p ≈ 0.6; period-two state from 34 ps
     - high
     - g_p fixed; g_c open at ff. Runs L1-d0, -d1, -d3, -b16 (design notes): C2 plays no part; the pump
       kick through the 2 kΩ bypass gave about 0.18 of g_p, cut with a 0.5 kΩ bypass (lpf.sp); the ring's
       memory of the injected pulse gave the rest (m = 0.44, benches/ring_inj.py). A ring with restoring
       inverters and an AOI22 mux (m ≤ 0.014) made a −19 to −22 dBc spur and was not kept; the product ring
       has five starved stages and transmission-gate band switches (m 0.018–0.056): g_p 0.023–0.066 at
       every corner and N. g_c at ff_m40c was 0.58 / 0.59 on the five-stage ring's tuning starvers; with the
       current-summing stage (L2, T2) g_c reads 0.17–0.36 at every corner and N. The loop settles without
       alternating from 58.4 ps of start error;
       set for 70 ps a count slips (make capture-50, -60, -70)
     - loop bench g_c, g_p (luarin.measure.loop_gains, tests/test_loop_gains.py) at every corner and N,
       rows loop_gc_*, loop_gp_*; benches/ring_inj.py for m; ``make
       capture-range``
   * - L2
     - K_VCO of a band changes about 8× across the control window
     - G_C 0.04–0.26 from VL to VH at tt
     - high
     - a current-summing tuning stage (vctrl through a pmos_slvt pair with 20 kΩ between its sources
       against vrf = 0.45 vdd; every starver copies the pair's output): kvco_ratio 1.43–1.53 at every corner
       and both ends (15.2–57.8 cold on the five-stage ring's tuning starvers). Attempts recorded: slvt
       starvers; the pair with a fixed share in the ring (third attempt, not kept); this stage, with the
       fixed share moved into the bias block's ring current
     - ring bench kvco_ratio at every corner and temperature end (row kvco_window); ``make loop-edges``
   * - L3
     - The band plan spends range where none is needed
     - overlap 14.3 % at ss_105c, 105 °C
     - high
     - band capacitors with their wire load in binary steps, fixed load 0.6 fF, switched total a quarter
       lower: span about 2.8:1, overlap 43 % or more; steps even in Δf/f are not reachable with binary
       switched capacitors (design notes)
     - ring bench overlap_min_pct, fmin_ghz, fmax_ghz at every corner and temperature end
   * - L4
     - Path mismatch after the conditioned reference is in no mismatch run
     - about 2.5 ps worst of 10 seeds at ss
     - high
     - the mux's inputs, the divider's input stages and refg/fbg (with the conditioner and the ring's
       stages) are in the fixed-seed run (benches/paths.sp, pump.mismatch_shifts), added to the pump's shift
       seed by seed: 9.3–13.5 ps worst on the three-stage ring, 3.2–4.3 ps on the five-stage ring; upsizing
       the gates did not pay (slow starved edges). phase_error missed at ss_105c and ff_m40c, spur at every
       corner with it
     - loop bench paths_mc_shift_ps, mc_shift_ps, phase_error, spur (pending); tests/test_pump_paths.py
   * - L5
     - Pump match is lost at the window's edges at the slow corner
     - 6.55 % up/down mismatch at ss_105c near VL and VH
     - medium
     - up source and replica at 40 fins a device, still four high: match 0.28 / 0.15 / 0.65 % at VL / vmid /
       VH at ss_105c, 0.12 % or less at tt and ff; the mc = 0 balance moved −0.5 to −0.8 ps
     - pump bench cp_mismatch_vl_pct, cp_mismatch_vmid_pct, cp_mismatch_vh_pct at every corner
   * - L6
     - The duty detector's drivers are too weak, and its bench bias is ideal
     - mean duty error 1.31 % at ss; edges near 100 ps
     - high
     - the detector's clock drivers are tapered chains at fan-out 2–3 into the steering gates; the dcc bench
       takes ibdcc from the bias block (bias in its cells); the buffer's last stage is 110 fins (edge_ps
       under 20 ps, project row dcc_edge). A follower holds the dump node at vcont and two shared clock
       inverters feed the phases: 50-seed mean 0.18 / 0.33 %, sigma 0.38 / 0.41 % at tt / ss_105c; at
       ff_m40c 0.37 / 0.54 %, and seed 24 reads 2.96 % (the steering switches' edge charge against its low
       pump current; switch sizes that mend it raise ss's mean: pending dcc_sigma)
     - dcc bench duty_err_pct, duty_err_mean_pct, edge_ps at every corner; ``make dcc-50 CORNER=...``
   * - L7
     - Two measurement paths accept bad input
     - injected_edges keeps early reference edges; the dcc bench's own duty code accepts NaN
     - medium
     - injected_edges refuses a reference edge ahead of the record and two references on one output edge;
       the dcc bench measures duty with luarin.measure.duty and a stopped clock is an error
     - tests/test_measure.py (test_injected_edges_refuses_*), tests/test_dcc_measure.py
   * - T1
     - PLL mode got 64 cycles and could hand over outside the capture range
     - ss_105c, N = 18: 127 ps left after 64 cycles from a 1 % residual (253 ps from 2 %)
     - high
     - PLL mode sized for the worst band residual (5.2 %): R 50 kΩ, I_cp/6.5 (I_cp/7.5 on the scaled ring of
       step 4, residual 5.6 %), C_tot 0.84 pF; crossover
       10.7–13.2 MHz, margin 54–59 °, inside 40 ps after 19–32 of the plan's 96 cycles at every corner and N
       (luarin.loopdesign.pll_settle on measured K_VCO and I_cp; on the scaled ring 9.7–13.4 MHz, 52–59 °,
       24–34 cycles); the logic's rule carried in
       signoff/pending. Capture from about 50 ps settles at ss_105c and ff_m40c, N = 14 and 18
     - ``python3 -m luarin.loopdesign --settle doc/pll_corners.csv`` (tests/test_loopdesign.py);
       ``make pll-settle``; ``make capture-corners`` (design notes); model row lock_time (pending)
   * - T2
     - The MDLL bandwidth failed 25 MHz at ff_m40c
     - g_c 0.58 / 0.59 at ff_m40c: 36 MHz
     - high
     - current-summing tuning stage (spice/vco_ring.sp): K_VCO/f 0.55–0.92 /V over the corners and ends
       (0.75–1.84 before); C_tot 0.84 pF. g_c 0.17–0.26 and bw_fit_mhz 7.4–11.7 at every corner and N (CI run
       of commit 1eca6f5)
     - loop bench g_c, bw_fit_mhz (rows loop_gc_*, loop_bw_fit_*) at every corner and N; model bw_mhz
       (pending)
   * - T3
     - The trim step and the drift at fixed codes broke the ramp budget
     - band 0 at VL drifted +9 to +25 %; trim reached 3.3–4.2 % down
     - high
     - the ring current is a mix of I0 and a pmos held on that rises 2.7 % over temperature, and every
       starver copies the tuning stage's output; trim scales the whole starving current, its units rising
       17 % against the base hot: drift 2.4–3.5 %, trim steps 0.154–0.238 %, reach 5.46–6.68 % each way
     - ring bench drift_pct, trim_reach_pct, trim_step_*_pct at every corner and both ends (rows
       ring_drift, trim_reach, trim_step, trim_monotonic); model rows ramp_edges, ramp_phase (pending)
   * - T4
     - CI had no room for the next step's rows
     - longest loop run 1163 s, whole run 1659 s against 30 minutes
     - medium
     - fixed in part: the loop bench takes the specification's two-run form in CI (eleven cycles held in
       lock on transistors, then a phase step, a frequency step and the trim steps; the model settling from
       13 ps through the same steps), and the whole lock on transistors is ``make loop-whole``; the model
       bench runs its noise estimates beside its fits. The CI run of commit 5a26c78 took 4780 s, that of
       commit c043b9b 3148 s (spec check 2209 s, longest loop run 1472 s, faults 910 s), still over the
       30-minute aim; ci_time in signoff/pending
     - ``.ci/run`` bench times; loop bench cpu_*_s (README, design notes)
   * - T5
     - The duty row held on the CI's ten seeds only
     - make dcc-50 at ff_m40c: sigma 0.542 %, seed 24 at 2.96 %
     - high
     - open in part: the detector's clock phases matched and its mirrors resized (third pass); seed 24
       at 49.13 %; make dcc-50 mean / sigma / worst 0.209 / 0.311 / 1.03 % (tt_025c), 0.563 / 0.259 /
       1.16 % (ss_105c, mean over the plan's 0.5 %), 0.180 / 0.457 / 1.57 % (ff_m40c, sigma over 0.43 %);
       the duty row 0.55 / 0.79 / 0.91 % in the CI run of commit 1eca6f5; dcc_sigma in signoff/pending
     - ``make dcc-50 CORNER=ff_m40c``, ``tt_025c``, ``ss_105c``; dcc bench duty row
   * - U1
     - The top band had no room for layout at the slow corner
     - ss_105c, 105 °C, band 15 at VH: 4.68 GHz at 0.15 fF, 4.16 GHz at 0.30 fF; the loop at ss_105c, N = 18
       did not lock at doubled loads; band 0 at VL at ff, 105 °C 3.43 GHz
     - high
     - the ring scaled against its wire loads: stages, band switches, mux and conditioner twice the size,
       band unit 1.46 fF, tuning stage and starving current 1.84 times. Band 0 at VL at most 3.044 GHz and
       band 15 at VH at least 5.060 GHz at 0.15 fF (2.850 and 4.729 GHz at 0.30 fF), overlap 44.0 % or
       more, ring 0.40–0.42 mW at tt; the loop at ss_105c, N = 18 at 0.30 fF locks on band 15 (g_c 0.202,
       phase error 2.85 ps, spur −38.8 dBc), and every loop row is met at every corner and N at 0.30 fF
     - ring bench rows range_low_room, range_high_room, range_low_wire, range_high_wire and
       band_overlap_room at every corner and both ends (CI run of commit 1d571f8); ``make wireload`` on the
       tree of commit 53fd7e0 (doc/wire_loads.md)
   * - U2
     - The window comparator's low side was dead under mismatch at ss_105c, and no CI row ran it
     - wincmp bench at ss_105c, seed 1: lo never trips over vctrl 0.166–0.432 V
     - high
     - the lo pair at rvt (128 fins) over 32-fin slvt loads, the hi side's loads slvt, 8 µA tails: worst
       threshold error 5.56–7.94 mV, hysteresis 16.5–19.7 mV (lag included), no flag left untripped, 14.8–23.2 µW
       over the corners, both ends and the four crossings (signoff sim of the wincmp bench, tree of commit
       c975b19); the bench from a ramped start with gear at 0.05 ns. The logic's lock timeout: 2048 ref cycles
       after a restart, STATUS bit 7, a restart with auto_relock (logic bench, 21 cases, tree of commit 2bb81c2)
     - wincmp project rows at every corner, both ends and the cold slow crossing (the clean-clone CI run named in the README); logic bench
       cases lo_dead_slow, lo_dead_stop, hi_stuck, lo_stuck_mdll and retry_two
   * - U3
     - The spur at ff_m40c, N = 18 held only on the worst of ten seeds
     - −35.9 dBc with a 2.62 ps worst shift; about −35 to −32.5 dBc at 3 σ
     - medium
     - open after four recorded attempts: 50 seeds of the loop bench's mismatch decks read sigma 1.53 /
       1.80 / 1.64 ps at tt / ss / ff and the spur at mean + 3 σ −31.4 / −29.9 / −31.3 dBc (make loop-mc,
       tree of commit d29583e) against 0.75 ps and −35 dBc; the pump's bias mirrors spread I_cp over
       22–83 µA across seeds and the shift goes as 1/I_cp; stacked bias mirrors read 0.94 ps at ff_m40c but
       broke the 40 µA floor at ss_105c (reverted). The PFD's reset pulse now 16.7–27.6 ps (pump bench,
       tree of commit f7448fc; rows at every corner); pending finding_U3
     - ``make loop-mc`` (doc/pump_balance.md); the loop bench's mc_sigma_ps and spur_3sigma_dbc (ten seeds
       in CI); pump rows pump_mismatch, pump_leak, pump_reset_min, pump_reset_max at every corner and the
       cold slow crossing (the clean-clone CI run named in the README). Since the phase window flops: the spur
       at ss_105c, N = 18 misses at −34.58 dBc, the window's input load moving the worst seed's shift from
       2.69 to 2.96 ps (CI run of commit 8ba0ffd; pending mdll:spec:spur)
   * - U4
     - The corrector gave no clock at ss, −40 °C, 0.665 V
     - crossings report: seed 1, 4.5 GHz, 60 % input, no rising edge at ck_out
     - high
     - the corrector's starving pair at slvt: at ss, −40 °C, 0.665 V duty error 0.523 %, edge 10.1 ps,
       recovery from vcont at either rail in 78 ns at most (signoff sim of the dcc bench, tree of commit
       a53354c); its decks from a ramped start; the bias and pump decks straight to gmin stepping (noopiter):
       bias_start 1 and the pump's figures at the crossing (tree of commit 638dedb), the reset pulse 14.96 ps
       against 15 ps, 22.8 ps since the PFD's longer reset chain (CI run of commit 7e216fb)
     - dcc rows duty_ss_cold, dcc_edge_ss_cold, dcc_recover, dcc_recover_ss_cold; bias_start_ss_cold; pump
       rows at the crossing (the clean-clone CI run named in the README); ``make crossings`` (doc/crossings.md, with the tree it ran on)
   * - U5
     - The ramp row could not fail as run, the drift at the crossings was out of budget, and the
       agreement rows could not see a slow model
     - drift at fixed codes 8.1 % at ff, 105 °C, 0.665 V and 5.75 % at ss with R and C −15 %; model g_c 0.7
       of the transistors'
     - high
     - drift at the crossings open after three recorded attempts: 6.50 % and 6.26 % (CI run of commit
       1d571f8), in signoff/pending (the held-on pmos of the ring current mix has Vsg = vdd; a supply-independent
       CTAT reference is the fix, not built). The ramp starts from the worst band residual at 6.5 % of drift and
       steps trim 18–21 times, ramp_phase 7.25–7.81 ps; the loop bench's cycle model carries the pump's charge
       against skew, the bypass kick and injection's pull, gc_ratio 0.929–1.009 (CI run of commit 8ba0ffd). Open:
       g_p off by up to 0.032, and the event model of the model, logic and ramp benches without these terms
     - ring bench rows ring_drift_ff_low_supply and ring_drift_ss_low_rc (pending); model rows ramp_edges,
       ramp_phase, ramp_trim; loop rows model_gc_ratio_min, model_gc_ratio_max (the clean-clone CI run named in
       the README)
   * - J
     - The jitter estimate stood at 3.98 ps against 4 ps, the starving lines' noise about seven times a
       ring's thermal floor
     - ss_105c, N = 14: 3.98 ps, 3.6 ps of it the ring's white noise; tuning stage and bias 190–200 nV/√Hz
       at vctrl
     - high
     - the bias core at twelve times the current, the ring current mix at twice ibias with no multiplying
       step, the trim base at five times the density: 94–102 nV/√Hz at vctrl. rj 2.011 / 2.279 / 1.664 ps
       at tt / ss / ff (0.15 fF, N = 14) and 1.922 / 2.235 / 1.677 ps at 0.30 fF; the free-running ring
       14.6–17.9 dB over its thermal floor; figure of merit −232.8 dB at tt (−229.3 before)
     - model bench rows jitter, jitter_stretch and jitter_budget (2.5 ps); ``python3 -m luarin.noise``
       with and without ``--param cwire=0.3e-15`` (design notes, step 4)
