# Design notes

One short note for each design failure met while building luarin-mdll: what failed, its cause, and the fix.
Newest step last. Each names the run or test that showed it.

## Step 1: first loop on transistors

### Measurements and loop design (luarin/, tests/)
- **Picosecond checks that checked nothing.** A test of worst |e_k| passed with the abs() removed. Cause:
  pytest.approx keeps a default absolute tolerance of 1e-12, which is 1 ps for values in seconds. Fix: every
  comparison in tests/ gives its own abs= tolerance (tests/test_measure.py).
- **Spur read slightly off by the line fit.** The least-squares fit of the edge times tilts a little with the
  modulation and leaks into the reference bin (up to about 0.06 dB over 10–12 cycles). Fix: kept the method,
  stated the bias (< 0.1 dB) in spur_dbc's docstring, sized the tests' tolerances to it.
- **Injected edge picked past the end of a record.** With a long ref-to-output delay the last reference edge
  took an edge that is not in the record. Fix: reference edges more than half an output period past the last
  output edge are dropped (injected_edges).
- **The injected output edge is not always the first one after the ref edge.** The path from ref to ck_out
  (conditioner, mux, ring stages, corrector, buffer) can be longer than an output period. Fix: the loop bench
  measures that path's delay and polarity during reset, when the mux passes ref, and names the injected edge
  with it (benches/loop.py).
- **Filter resistor in MDLL mode.** With R left in, the MDLL recursion e[k+1] = (1 − G_C − G_R)·e[k] +
  G_R·e[k−1] has G_R ≈ 3.9 and a root of 4.1 for the worked example (3 GHz/V, 4 GHz, N = 16, G_C = 0.2): the
  loop is unstable, and R adds no lasting correction anyway because injection clears the phase every cycle.
  Fix: the filter bypasses R while inj_en = 1 and the MDLL gain is G_C alone; in PLL mode R is in and the pump
  runs at I_cp/K (luarin/loopdesign.py, tests/test_loopdesign.py).

### Divider (spice/divider.sp, benches/div.py)
- **Count one short after reset.** In reset, flop 2's first stage kept following flop 1's output, so the
  reset state was not one that a normal shift produces; released with fb high, flop 2 flipped at once and the
  first count was one short. Fix: flop 2's first stage is held low during reset (two devices).
- **Singular matrix.** n2 and n3 (not needed to tell 14…18 apart) were first left floating inside the block;
  later the bench's operating point at N = 18 needed gmin stepping, whose "singular matrix" lines void a run.
  Fix: a gate load on n2 and n3; the bench ramps its supplies from 0 V with uic instead of an operating point.
- **Window too slow.** sel opened 52 ps and closed 49 ps after the fb edges at tt, which would leave under
  15 ps of margin at ss_105c at the 6.5 GHz test top. Fix: the enable latch is clocked by fb and its inverse
  directly (dummy gates on the ref side keep the loads equal), the window gates resized with the clocked device
  at the rail, larger input and clock inverters: open 34 ps, close 42 ps after the edges.
- **Path skew 0.37–0.57 ps.** The fb-side clock inverter drives nine flops; its copy on the ref side drove
  nothing, so the input inverters saw unequal loads. Fix: an equal dummy load on the ref-side copy; skew
  0.11–0.15 ps over the three corners (div bench).
- **Release racing an fb edge into the count.** While the divider is held, fb follows ref through the ring
  and rises about 0.2 ns after each ref falling edge; a release of rstb just before that rise counted it, so
  the first window landed one edge early, fbg carried fb's 13th edge at N = 14 and the pump drove vctrl the
  wrong way (loop run at tt with rstb released 0.2 ns after the ref falling edge). Fix: the hold signal M,
  set while rstb = 0 and cleared by the first ref rising edge after release, now also holds the count
  (through a buffer pair, so M's own edge that closes the start window is not slowed): the start edge is
  always edge 0. The div bench now starts every case as the loop does (fb high and static through reset)
  and releases rstb at three times, one of them racing fb's rise.

### Ring and bias (spice/vco_ring.sp, spice/bias.sp, benches/ring.py, benches/bias.py)
- **Bias operating point did not converge,** or at ff −40 °C code 63 fell back to the zero-current state.
  Cause: stacks with two adjacent floating internal nodes (series nmos switch chains, then a NOR3 and NAND3
  in the decoder). Fix: one pmos switch per trim source, driven by static gates of at most two inputs.
- **Trim steps dipped at codes 3→4 mod 8 and turned negative from code 50.** Cause: nmos switches with their
  gate at vdd starved as ibias rose. Fix: pmos switches on every source.
- **Band 8 ran slower than band 7.** Cause: band switches capped at 4 fins while the capacitors went up to 8
  units. Fix: switch fins binary with the capacitors (1/2/4/8).
- **Ring bench: "device already exists", then operating points failing after alterparam.** Causes: a stage
  named d gave a device the diode's name; the operating point after alterparam. Fixes: renamed; every run
  starts with uic and selb held low for 100 ps so the ring starts from a known state.
- **Reference spur of −32.6 dBc from the mux's consensus term.** In the first closed loop (tt, N = 14) the
  ring's period took two values, 284.8 ps and 286.2 ps, each for seven cycles of the fourteen: the consensus
  NAND refc·fb toggles with fb only while refc is high, half of every reference period, and changes the
  mux's loading and pull-down. A buffer between the ring and the divider (an experiment) left the spur at
  −33.1 dBc; removing the consensus term gave −53.0 dBc. Fix: the mux is refc·sel + fb·selb, kept
  hazard-free by the divider's overlapping sel and selb (R8); fb and refc each keep an equal dummy NAND
  input. The tt loop bench then read −64.3 dBc (N = 14) and −53.9 dBc (N = 18), and the mux output dips at
  most 44 mV below vdd as each window closes.

### Duty-cycle corrector (spice/dcc_cor.sp, spice/outbuf.sp, spice/dcc_det.sp, benches/dcc.py)
- **Corrector range ±7.6 ps at tt** with unloaded 2-fin stages. Fix: 2 fF on each starved output.
- **Inv1 stopped switching at ss, 4.5 GHz, with 3 fF loads.** Fix: 2 fF with wider devices.
- **1-fin keep-alive devices halved the range at ff.** Fix: stacks of two 1-fin devices.
- **Pump ratio I1/I2 of 1.21** (26-fin stacks at Vgs 0.5 V, unequal drain voltages). Fix: lower overdrive,
  more fins, pmos twice as wide; I1/I2 within 0.991–1.023 over vcont 0.25–0.45 V at tt.
- **Steering switches of 8 fins limited the current** at Vgs = vdd − vcont. Fix: 40 fins.
- **A follower on the dump node latched high** (its nmos starved I1). Fix: back to a resistive divider.
- **First full tt run missed at 3.02 %:** under uic the dump node started at 0 V with a 50 ns time constant,
  so the 40 % step never settled. Fix: .ic on the dump node.
- **Seeds had no effect.** ngspice keeps the first `.option seed` it reads and the corner header sets seed 1.
  Fix: every mismatch deck writes its seed before the header's include.

### PFD, pump, filter, comparator (spice/pfd.sp, spice/cp.sp, spice/lpf.sp, spice/wincmp.sp)
- **Pump offset of −18.8 ps:** up and upb were one gate apart, so both p switches were off and both n on
  during each transition. Fix: up and upb from one node, an inverter against an always-on transmission gate;
  offset about 1 ps (pump bench).
- **Reset pulse of 55–62 ps and runt outputs** from that transmission gate loading the flip-flop's q. Fix:
  outputs taken from qb through a buffer.
- **PFD gain of 1.2–1.6 near zero skew:** the 1-fin output chain shortened the lagging side's pulse. Fix:
  2-fin qb NAND, buffer and matched stages.
- **Reset pulse near both ends of 15–30 ps** (ss/ff delay ratio 1.77). Fix: delay chain sized (2-fin plain
  stage, 4/2-fin second stage): 15.9 ps at ff_m40c, 28.0 ps at ss_105c.
- **Comparator offsets of 15–29 mV, one seed not switching:** 1-fin current sources below threshold. Fix:
  every bias mirror degenerated with 50–100 kΩ: 2.8–11.0 mV over 10 seeds (still one seed over 10 mV).
- **"timestep too small" as a comparator output flipped.** Cause not found. Workaround in the bench only:
  0.02 ns maximum step, slow threshold crossings, gminsteps = 20.
- **A PFD left in reset kept a stale up into the first compared cycle.** With the divider held, refg still
  reaches the PFD and fbg does not, so up latches high; once the pump is enabled it would pump for the rest
  of that reference cycle. Fix: an enable input on the PFD (the first reset-delay stage is a NAND with en,
  tied to cp_en at the top): en = 0 holds both flip-flops cleared.

### The closed loop (spice/mdll.sp, benches/loop.py)
- **vctrl started at 0.17 V instead of vmid:** vc_hold's T-switch charges 1.3 pF through the ladder in tens
  of ns, longer than the reset. Fix: the bench presets the filter's capacitors (.ic), as the plan's preset
  start allows.
- **Capture range of the first injection.** Started from vctrl = vmid at band 4 (about 1 % slow, 81 ps
  of error at N = 14), refc reached the mux as the window opened, before fb's N-th rise: the mux output's low
  pulse was cut to about 55 ps, the starved stages swallowed it, fb never rose, the window stayed open until
  ref fell, and the loop locked to ref's falling edges with vctrl at the rail. The window opens about 40 ps
  after fb's (N−1)-th fall, so ref may arrive early by well under half a ring period less that margin. Fix in
  the bench: the preset band comes from a band search on the whole top in PLL mode, and the preset vctrl from
  two points of that band's curve, so the first compared cycle carries about 25 ps of error (the loop_start
  row asks ≥ 10 ps). The design keeps the plan's sequence (PLL mode first, injection on only after it has
  settled); this case is why.
- **Filter sized for the measured ring gain.** K_VCO measured 4.5–5.4 GHz/V at tt (ring bench), not the
  3 GHz/V of the first worked example: C_tot = 1.34 pF for G_C = 0.2 at 52 µA and N = 16; R = 125 kΩ,
  C2 = 40 fF for a 7 MHz PLL-mode crossover at I_cp/48 (luarin.loopdesign). The tt loop settles with a
  factor of about 0.8 a cycle (e_k envelope 29.8 → 20.1 → 12.9 → 7.8 ps at N = 14), as G ≈ 0.2 predicts.
- **Two `signoff sim` runs of one bench at once emptied each other's run folder** (every run empties it
  first). Fix: side-by-side corner runs while designing go in separate copies of the project.
- **Start error of 5.6 ps at ss_105c, N = 18** (loop_start asks ≥ 10 ps; the first corner loop runs). The
  preset vctrl came from one slope measured 30 mV above vmid and extrapolated 27 mV below it, along a bent
  curve. Fix: the preset takes two secant steps toward the wanted frequency (a point 30 mV toward it, then
  one at the first estimate), and aims at 30 ps of start error.
- **Ring bench failed at ss_105c: "19 cycles after settling, need 20".** Band 0 at VL runs at about 1.6 GHz
  at ss, slower than the 1.8 GHz the band runs were sized for. Fix: band runs of 15 ns.
- **dcc and ring benches hit their 30-minute limit at ss_105c and ff_m40c** when run side by side with other
  corner runs on the eight cores. Fix: minutes = 60 for both, and two ngspice workers each in CI, since
  signoff already runs its benches side by side.
- **Ring bench failed at ss_105c, −40 °C: "19 cycles after settling, need 20" in a K_VCO run.** The band
  nearest 3.5 GHz sits near 3.2 GHz there with vctrl 20 mV low, and the 7 ns trim-length run held only 19
  cycles. Fix: K_VCO runs of 9 ns. The dcc bench printed range_down_ps = nan at ss for the same reason one
  level up: open-loop points where ck_out stopped switching read NaN; the range is now interpolated over
  the finite points only.

### Mismatch in the PFD and pump (second review, case S4)
- **Static offset of 5.3 ps sigma from pfd and cp mismatch** (pump bench at tt, seeds 1..10, mc = 1: balance
  skew −11.1…+7.0 ps against −0.88 ps at mc = 0). The loop bench had run with mc = 0 only. Cause, from the
  pump bench's mismatch decks rerun with mismatch left in one group of devices at a time (tt, seeds 1..10;
  the draws differ from the full run's, so each group gives a sigma, not a split of one seed): the pump's
  sources, whose 20-fin main devices copied 4-fin replica and reference devices at 2.5 µA a fin, 2.7 ps; the
  PFD's 1-fin flip-flop gates 2.0 ps and its 2-fin output stages 1.2 ps, whose up/dn delay differences reach
  the pump one for one; switches, steering gates, amplifiers and reset chain 0.1–0.4 ps each. The loop bench
  now reruns these seeds at its corner and adds the worst shift to phase_err_ps and spur_dbc. Three sizings
  were run through the loop bench at tt, ss_105c and ff_m40c (worst shift over the seeds; spur at ss_105c,
  N = 18, the worst case):
  1. Pump mirror devices as stacks of four, replica leg at full scale, PFD at 4 times its fins: shift 2.2
     (tt), 3.6 (ss), 2.0 ps (ff); phase error ≤ 4.7 ps everywhere; spur −33.3 dBc.
  2. PFD at 8 times, pump switches and steering gates at twice their fins: shift 2.4 / 2.5 ps (tt / ss);
     spur −34.6 dBc; the loop at ff_m40c stopped on "timestep too small" (refg and fbg then carried 32 fins
     of gate).
  3. As 2, with the PFD's clock-input devices at 4 fins (16 fins on refg and fbg): shift 2.0 / 3.3 / 3.3 ps;
     phase error ≤ 4.8 ps; spur −33.0 dBc. Kept: its sigma is the lowest at tt and ss (1.14 and 1.46 ps).
  (PFD at 4 times with sizing 2's pump read 3.7 / 3.9 ps at ss / ff, within the ten seeds' scatter.) The
  spur row stays missed at ss_105c, N = 18 (pending); the ref conditioner's and divider's gates are not in a
  mismatch run yet.
- **The mismatch decks' operating point failed for some seeds** ("trouble with node ibcp", seed 3 at tt,
  with or without a 1 TΩ shunt on every node). Fix: the mismatch decks, and the mc = 0 deck they are compared
  with, start from uic and give the first two reference cycles to start-up.
- **A "singular matrix" warning during gmin stepping voided a pump run at ff_m40c** although the stepping
  completed. Fix: luarin.spice.log_failures lets that warning pass only when the next stepping message says
  completed (tests/test_spice_log.py); anywhere else it still voids the run.
- **Loop decks at ff_m40c stopped on "timestep too small" at the bench driver's inner node** once the PFD
  was larger (sizings 2 and 3). The bench driver's nodes carried no wire load. Fix: cwire on both, as on every local
  net; the same deck then ran through. In the next CI run the deck at N = 18 stopped the same way, 100 ps after a
  ref edge, after "singular matrix" warnings at the internal node of a divider dummy load (a device with its
  drain, source and bulk tied). With KLU or without, a 1 TΩ shunt, gmin 1e-15, trtol 1 or xmu 0.4 it still
  stopped; with a 1 ps maximum step (the kit notes allow ASAP7 to need it) it ran through. Fix: the loop bench's
  maximum step is 1 ps.

### Second corner pass (a faster host; every bench run again)
- **Bias bench read start_ok = 0 at ff_m40c, code 63.** The operating point found no solution by gmin or
  source stepping; ngspice's fallback transient op then returned every node at 0 V, the supply node too,
  and the bench read that as the zero-current state (the ramp run itself started the core normally). The same
  netlist had converged on the earlier host. Fix: a 1 TΩ shunt on every node in the bias bench (0.7 pA at
  most), and the bench fails outright when the operating point's supply node is not at vdd.
- **A period-two state from 34 ps of start error (tt, N = 18; ss, N = 14 from 44 ps).** e_k settled to
  +32/−33 ps in alternate cycles with vctrl still: the pump's charge averages to zero, so nothing corrects it.
  The mux injects only ck_ring's rising edge; ck_ring's falling edge before it comes from the ring, and with
  fb that late the low pulse before the injected edge was 79 ps in one cycle and 124 ps in the next, so the
  starved stages started the following half period from different states (the next fall came 28 ps apart).
  From 21–35 ps of start error the same alternation decays (by about 0.6 a cycle at tt, N = 14). Fix at this
  step: the bench's preset aims at 20 ps (start errors 18–35 ps, the row asks ≥ 10 ps) and runs 48 compared
  cycles, since at ss the loop needed more than the 30 it had (vctrl still moving 2.8 mV over the last 16).
  In the next corner pass the start error ranged 9.4–34 ps for the same 20 ps aim (ff_m40c, N = 18 under
  the row's 10 ps): releasing the hold and the pump moved vctrl by about 1.4 mV, which at ff's 10.6 GHz/V
  took most of the preset's offset away. Fix: a probe run of the same deck (two compared cycles) measures the
  first error, and one secant step corrects the preset; start errors then read 19–20 ps at ff and ss.
  The capture limit itself stays open: the logic's PLL-mode pre-lock must leave the phase error well inside it
  before inj_en, and its lock detector must see the alternation as out of lock (pending: capture_range).

## Step 2: the loop's dynamics, CI time

Every figure in this step is schematic (ngspice on the hand-written netlists); none comes from the model,
which is not built. Each names its run: a bench run, a CI run by commit, or a scratch run of a bench's deck.

### CI time (issue section 9)
- **CI did not finish within 120 minutes.** The loop bench ran a 205 ns main transient at a 1 ps step after
  a 23 ns probe and six 6 ns free-running decks, with every node kept in memory; the ring bench ran 118
  transients a temperature; the dcc bench ten long seeds at two frequencies. Fix, loop bench: a 2 ps step
  (a deck that stops at 2 ps runs again at 1 ps, below), `.save` of the written vectors only, two reset cycles instead of
  three (e_k matched to 0.01 ps at tt), free-running presets of 4.5 ns, a probe of one compared cycle, and a
  main run of 26 compared cycles with a reference phase step at the third (the lock criterion's 16 cycles, the
  fit's two events; at 20 cycles ss_105c, N = 18 read its phase error 1.2 ps high, still settling at
  g_c ≈ 0.12 over the last 8: 6.01 ps with mismatch against the row's 6). The pump's mismatch decks run at a 2 ns period with one zero-skew cycle: at tt, seeds
  1..3, their shifts moved 0.03–0.12 ps against the 4 ns decks with two (0.52, 1.47, 1.50 ps against 0.41,
  1.37, 1.48 ps; scratch runs of benches/pump.py's mismatch_balances, not a bench). Every bench prints its own
  wall_s and cpu_s, and `.ci/run` prints them a bench a row (luarin/bench_times.py). The CI run of commit
  37aa1c5 took 2365 s on this host, over the 30-minute aim: 9994 CPU-s of benches, 6073 of them the loop's
  six runs, which signoff starts last (it follows the locked rows' order), and 555 s for the div [[fault]]
  rerun (pending: ci_time).
- **Loop decks stopped on "timestep too small" at any step over 1 ps** (tt at 3 ps; ff_m40c, N = 14 at
  2 ps, 17 ns into the run, and with gear or a 1 TΩ shunt on every node at 21 ns and 17 ns), each after
  "singular matrix" warnings at the internal drain node of one of the divider's dummy loads (devices with
  drain, source and bulk tied: ndr_p, ndr_n, ndk_p). With those six devices left out the same ff deck ran
  through. Fix: no dummy load in the divider has drain, source and bulk tied. The rclk and fbn dummies are
  inverters with a wire-loaded output; the ref and refn dummies stay single devices (the gate loads do not
  change) with their drain on a node of its own that an always-on 1-fin device holds at the other rail; the
  code inputs' gate loads likewise. A first version balanced all four inputs with added inverters (ref p3 n1
  against fb's en_p2 plus a p1 n1 dummy): the extra load on fb and fbn cut the div bench's select margin at
  ss_105c, 6.5 GHz, N = 14 to 14.2 ps against its 15 ps check (count_errors 2, CI run of commit 5b2be37). The ff_m40c, N = 14 deck then ran through at 2 ps; the
  N = 18 deck still stopped, now with no singular-matrix warning, 13–65 ns into the run (trap, gear,
  reltol 2e-3 and itl4 = 100 alike), each time as the PFD's up and dn rose together for the reset: the
  16-fin output inverters drive 4-fin gates and overshoot vdd by 43 mV at ff, −40 °C. Fix in the bench: a
  loop deck that stops on "timestep too small" runs again at 1 ps, and so do the rest of that run; the bench
  prints the step it used (tstep_ps). The PFD's drive is set by matching (case S4) and was not changed;
  its four outputs now carry the route to the pump, 1 fF each, as a net between blocks does, and the same
  ff, N = 18 deck then ran through 70 ns at 2 ps (scratch run of the bench's deck with pfd.sp so changed).
- **The step size moves e_k by picoseconds.** At tt, N = 14, the first five e_k read 20.2, −16.0, 10.4,
  −6.5, 5.3 ps at a 1 ps step (trap), 22.0, −16.1, 12.1, −6.2, 6.4 at 2 ps, and 21.5/24.9 ps first errors
  with gear at 1/2 ps: the simulated ring's frequency carries a step-dependent error of about 0.05 %, which
  the loop removes like any frequency error. The dynamics read alike (alternation of the same size). The
  loop bench runs at 2 ps; the 1 ps figures are from scratch runs of its deck (five compared cycles).

### Loop dynamics (finding L1)
- **The loop is not the G = 0.2 loop of the design.** The step-1 note above read the tt settling as "a
  factor of about 0.8 a cycle, as G ≈ 0.2 predicts"; that reading took the envelope of an alternating
  series for a single decay. A least-squares fit of e[k+1] = (1 − g_c − g_p)·e[k] + g_p·e[k−1]
  (luarin.measure.loop_gains, tests/test_loop_gains.py) gives g_c ≈ 0.15–0.25 and g_p ≈ 0.6 on the tt series
  (run L1-d0 below): a one-cycle correction, taken back the next cycle, three times the lasting one. Runs
  that separate its causes (tt, N = 14, band 6, trim 32, vctrl preset 319.86 mV, 2 ps step, 14 compared
  cycles; scratch decks made from benches/loop.py's deck with one block changed; fits from e_1 on):
  | run | change | e_k (ps) | g_c | g_p |
  |---|---|---|---|---|
  | L1-d0 | none | 22.0, −16.2, 12.1, −6.2, 6.4, −2.5, 3.3, −1.3, 1.7, −0.7 | 0.15 | 0.61 |
  | L1-d1 | the ring's vctrl from an ideal copy of C1's node (no pump kick reaches it) | 22.1, −13.1, 8.6, −2.3, 3.3, −0.3, 1.3, 0.1, 0.5, 0.2 | 0.22 | 0.43 |
  | L1-d3 | C2 folded into C1 (1.34 pF, C2 0.1 fF) | 22.0, −16.8, 12.3, −6.8, 6.8, −3.0, 3.6, −1.5, 2.0, −0.8 | 0.14 | 0.62 |
  | L1-b16 | R-bypass gate at 16 fins a side (0.5 kΩ) | 21.9, −14.0, 9.4, −3.5, 3.9, −0.7, 1.6, −0.1, 0.6, 0.1 | 0.18 | 0.49 |
  C2 does not matter (d3): the kick is the pump's charge through the bypass gate's resistance, whose
  ∫Δv·dt = Q·R does not depend on C2. It accounts for about 0.18 of g_p (d0 against d1); a 4× wider bypass
  (b16) removes two thirds of it, and lpf.sp now has it. The rest, about 0.43, is the ring itself: the
  injected edge cuts or stretches the mux output's pulse, and the starved stages carry part of that into the
  next edges (the step-1 note on the period-two state measured 28 ps of next-fall shift for a 45 ps pulse
  difference); the next note takes it apart.
- **The ring remembered the injected cycle (finding L1).** A ring-only test (benches/ring_inj.py: the time
  P from an injected refc edge to fb's N-th rise after it, against the injection's offset e, from four
  single-injection runs) gave m = −dP/de = 0.44 at tt, 0.40 at ss_105c and 0.41 at ff_m40c (N = 14),
  steepest for early reference edges (shortened low pulses). Runs at tt, N = 14, each one change:
  | change | m |
  |---|---|
  | none | 0.44 |
  | vpb and ibias on ideal sources | unchanged |
  | band capacitors straight to ground, no switch | 0.15 |
  | band capacitors switched at their bottom plate, old stages | 0.17 |
  | a restoring inverter after each starved stage, AOI22 mux, top-plate switches | 0.08 |
  | NAND mux and two restoring inverters, bottom-plate switches | 0.10 |
  | restoring inverters, AOI22 mux, bottom-plate switches, 2-fin parts | 0.00 (band 15 at VH, ss_105c: 4.45 GHz) |
  Cause: the pmos switch in series with each band capacitor's top plate passed the stage's low level only
  down to its threshold, and the plate crept on below threshold for the rest of the low phase, so its level
  at the next edge depended on how long the stage had been low (two thirds of m); the three starved stages,
  each driven by the previous one's slow ramp, swung for nearly the whole half period (fb peaked at 0.66 V),
  so every node was still moving when an early or late edge came. Fix (spice/vco_ring.sp): a plain 3-fin
  inverter after each starved stage, the mux as one AOI22 gate (seven inversions), the conditioner as
  copies of the last stage and its inverter, the band capacitors switched at the bottom plate (pmos to vdd,
  cap in while b = 0); 3-fin inverters, AOI and switches keep band 15 at VH at 4.77 GHz at ss_105c (2-fin:
  4.36). m is now 0.014, 0.009 and 0.006 at tt, ss_105c and ff_m40c (0.028 at tt, N = 18). In the loop (tt,
  N = 14, band 8, scratch run of the bench's deck) e_k = 19.4, 15.5, 14.1, 12.3, 10.6, 8.9, 7.4, 6.0 ... ps:
  no alternation. K_VCO/f is about 20 % lower (the restoring inverters and the AOI, 30 % of the half
  period, do not tune), and the band map moved (band caps now count at full value): the band plan (L3) has
  to be made on this ring.
- **The restoring-inverter ring made a −20 dBc reference spur, so it was not kept.** In a CI run of the
  whole project with that ring (commit dcf5b5a, a clean clone, every corner; not the CI run of the README)
  the loop bench read g_p 0.030 / 0.060 / 0.032 and g_c 0.17 / 0.45 / 0.48 (tt N = 14; ff_m40c N = 14, 18):
  no alternation, as the ring-only test promised; but spur_dbc −20.0, −22.2 and −18.7 dBc against the
  row's −35 (the old ring: −38 to −42 at those runs), with phase errors of 2.9–3.8 ps. The output edges
  move by several ps in a pattern that repeats every reference cycle, though the injected cycle's own error
  is small: a period that depends on the select window, as the step-1 consensus term did (1.4 ps gave
  −32.6 dBc). Not analysed further at this step. Its band map also failed overlap at ss_105c, 105 °C
  (7.5 %): a band capacitor switched out still loads its stage through its floating bottom plate (about
  0.16 fF fitted to the band tables), so a bit is worth C²/(C + p); caps of 0.31 / 0.56 / 1.06 / 2.10 fF
  brought it to 20.8 % with 5 % range margins (ring bench on a branch), and that ring bench then stopped in
  kvco_ratio at ss −40 °C, ss 105 °C and tt −40 °C, where K_VCO at VL read between −100 and +300 MHz/V. The product kept the starved-stage ring with the re-planned band capacitors (next note; replaced by the five-stage ring of the third attempt, below); the
  restoring-inverter ring stays an attempt on the record (g_p rows pending), and benches/ring_inj.py stays
  as the test of the ring's memory: on the product ring with its re-planned band capacitors it reads
  m = 0.43 (m_early 0.50, m_late 0.34; tt_025c, N = 14, band 6, `python benches/ring_inj.py --corner tt_025c
  --band 6`).

### Ring bench and band plan (finding L3)
- **Ring bench over CI time.** Each code was its own transient from zero (48 × 15 ns at 2 ps, 64 × 7 ns at
  1 ps and 6 K_VCO runs, about 43 CPU-minutes a run). Fix: one transient a sweep walks through the codes,
  each change on the time grid and settled before it is measured; trim steps come from the bias current
  through the ring's measured f(I), and three steps a run (31 → 32, the largest and the smallest by current)
  are run as transients k, k+1, k and used in the figures; row trim_conversion holds the two within 5e-5 of
  f. Now 150–190 CPU-s a run. Against the old bench at tt, 105 °C (same ring): band frequencies within
  8e-5, trim steps within 0.0014 % of f.
- **Period noise from linear crossings.** At a fixed 1 ps step, linear interpolation gave 2e-5 of
  cycle-to-cycle period noise. Fix: each crossing solved on a cubic through four samples (1e-6).
- **Trim current sweep.** A `.dc` over the code needed gmin stepping and failed at code 47; an operating point
  a code failed at 8 of 64 codes at ff −40 °C; at ff −40 °C the bias's decode outputs couple 20 mV over vdd
  as a bit rises, and a transient failed whenever its step grew past about 4 ps. Fix: the bias alone into a
  copy of the ring's diode, codes in Gray order, breakpoints every 4 ps for 60 ps after each change.
- **Breakpoints between grid points** made ngspice shorten a step and collapse the next to 1e-24 s (ff −40 °C
  band 1 → 2; ss −40 °C a vctrl step). Fix: every change starts on the grid of the maximum step.
- **Held-ring operating point.** With the ring held, band capacitors behind off switches float and the
  operating point failed at ss −40 °C. Fix: a 1 TΩ shunt on every net (subtracted from the vctrl leakage); a
  walk whose operating point still fails (tt −40 °C) starts from zero.
- **Frequency drift.** The ring creeps up by 3e-5 over its first 3 ns; at ss 105 °C step 31 → 32 read
  0.0906 % going up and 0.0937 % going down. Fix: a 1.5 ns warm-up, checked steps run k, k+1, k.
- **Band plan (L3).** The 0.15 fF wire load on each capacitor net made bit 3 worth only 6.1 units of bit 0,
  so step 7 → 8 was a fifth of its neighbours; the span was 3.6:1 over the corners and the least overlap
  14.3 % (ss_105c, 105 °C). Fix: each capacitor with its wire load steps 1:2:4:8 in 0.219 fF units, the
  fixed load is 0.6 fF and the switched total about a quarter lower: overlap 43 % or more, band 0 at VL
  8.6 % under 3.5 GHz (ff 105 °C), band 15 at VH 11.6 % over 4.5 GHz (ss −40 °C), span about 2.8:1 (ring
  bench, branch runs at every corner and temperature; the README's CI run gives the figures).
- **Even Δf/f steps are not reachable** with switched capacitors on a binary code: capacitors add, so the
  period change from b to b+8 is the same for every b below 8, where even steps need it to grow with the
  period. Steps now rise smoothly from about 4 % to 8 %. Remedies for a later step: a 4 → 15 decode with
  tapered units, or starver slices switched with the capacitors.
- **K_VCO across the window (L2).** At −40 °C, K_VCO at VL is 1/16 to 1/61 of K_VCO at vmid: the 1-fin tuning
  transistor is below threshold at 0.3·vdd (kvco_ratio 15.9–61.4 at −40 °C, 3.4–5.5 at 105 °C). The loop
  gain cannot hold its rows over VL..VH with this tuning stage; it needs a decision on the stage (pending:
  kvco_window).

### Ring memory, third attempt: five starved stages (finding L1)
- **The starved-stage ring still remembered the injected cycle (m = 0.43).** Two carriers, found with
  benches/ring_inj.py (tt, N = 14): the pmos-only band switch let each capacitor's top plate creep below the
  switch's threshold through the low phase; and with three starved stages each ramp filled most of the half
  period, so s2 and fb turned as soon as they reached the rail and a pulse cut short by an injected edge
  moved the next fb fall by about a fifth of the offset (s1's fall 1.6 ps, s2's rise 1.7 ps more, fb's fall
  3.7 ps more for a 40 ps shift). Tries, m at tt, N = 14: transmission-gate band switches with the old
  capacitors 0.17 (vctrl at 624 mV, outside the window); the same with capacitors re-fitted for three stages
  0.19; stage switches at 8 fins 0.22; starvers at twice the fins, same current, 0.16; five starved stages
  0.019 (0.006 with the doubled starvers). Fix (spice/vco_ring.sp): five starved stages behind the NAND
  mux, every band switch a transmission gate with local bit inverters, the band capacitors adding up over
  the ring to 1:2:4:8 units of 0.46 fF with their wire load (bit 0 on s2, bit 1 on s3 and s4, bit 2 on s1–s4,
  bit 3 on s1–s4 and fb; 0.1 fF fixed a node). A capacitor behind a transmission gate counts fully at every
  band, so the top step has to stay under about 9 % of f for 25 % overlap at ss 105 °C. m = 0.024 (tt),
  0.056 (tt, N = 18), 0.030 (ss_105c), 0.018 (ff_m40c) (ring_inj runs on the helper branch wt-ring3).
  Loop on that branch (before the path mismatch and the loads below): g_p 0.055–0.083 and g_c 0.10–0.40 at
  every corner and N; spur −34.7 dBc at ff_m40c, N = 18 (−38.5 before; at mc = 0 −41.8, against about −56 back-calculated for the three-stage ring).
- **The five-stage ring's spur.** At fb every reference cycle repeats the same pattern (ff_m40c, N = 18,
  shortened decks on wt-ring3): the injected cycle 1.08 ps long, periods drifting smoothly to −0.08 ps while
  ref is high, a −0.23 ps blip at ref's falling edge, recovery while ref is low. Ruled out: vctrl ripple
  (under 0.07 mV), the off capacitors' plates (static), the floating mux node. The blip is the ref
  conditioner kicking the shared vpb and ibias lines (−0.31 / −0.18 mV; 50 fF on both removed most of it);
  the drift fits the divider's state-dependent load on fb (matched buffers to the divider's inputs removed
  it in a run that had not settled: not confirmed). Not yet tried in the product: buffered divider inputs
  with equal delay, a bias copy of its own for the conditioner.
- **Kept.** The three-stage ring met the spur row at ff_m40c, N = 18 with the pump's mismatch only; with the
  paths in the mismatch run (next note) its worst shift is 8–11 ps and the phase error and spur rows fail at
  every corner, where the five-stage ring's paths shift 3.2–4.3 ps worst (sharper edges into the first
  gates). The five-stage ring is the product. In the CI run of commit 97691e3 (with the loads and mismatch
  run below): g_p 0.023–0.066 at every corner and N (rows loop_gp_* met), g_c 0.27 / 0.22 (tt), 0.13 / 0.11
  (ss_105c), 0.58 / 0.59 (ff_m40c, over its 0.45: K_VCO 9.2 GHz/V at band 10), every loop locked, spur at
  mc = 0 −45.8 to −55.4 dBc.

### Path mismatch and pump headroom (findings L4, L5)
- **The paths after the conditioned reference were in no mismatch run (L4).** benches/paths.sp (ring and
  divider, mc = 1 in every device, N = 14, band 8, vctrl at vmid, ibias from the bias block) runs the start
  of MDLL mode: the start edge is an injected edge (refc → mx with sel = 1), a second ref edge with M cleared
  gives refc → refg, the ring's own edges fb → mx, fb's 14th rise fb → fbg. The paths' shift is
  ((refc → refg) − (fb → fbg)) − ((refc → mx) − (fb → mx)), seed less mc = 0; pump.mismatch_shifts adds it to
  the pump's balance shift seed by seed, and the loop bench adds the worst total to phase_err_ps and
  spur_dbc. refc → refg at the start edge carries M's switching (0.7–3.8 ps a seed), hence the second edge.
  On the three-stage ring the paths read 10.9 / 13.5 / 9.3 ps worst (tt / ss_105c / ff_m40c; scratch runs of
  mismatch_shifts on wt-paths), by group σ at tt: mux 3.3 ps, divider inputs and gates 2.1, ring stages 1.0,
  conditioner 0.5; the shift goes as ΔVt over the slope of the starved fb and refc edges, and four times the
  fins on the mux and divider inputs gave only 4.0 → 3.4 ps σ while slowing the ring from 262 to 298 ps.
  With the five-stage ring the paths' worst shift is 4.3 ps at ss_105c (loop bench, CI run below).
- **Pump match at the window's edges (L5).** With 20-fin up sources the replica amplifier's output pb sat at
  the bottom of its range (0.16 V) at VH, ss_105c: match 6.55 % there, 1.5 % at VL. Fix (spice/cp.sp): up
  source and replica at 40 fins a device, still four high: pb at 0.28 V, match 0.28 / 0.15 / 0.65 % at VL /
  vmid / VH at ss_105c, 0.12 % or less at tt and ff (pump bench on wt-paths); currents and K unchanged. Cost:
  the zero-skew charge rose from about 21 to 50 aC, the mc = 0 balance moved −0.5 ps at tt and −0.8 ps at ss.
  Tried, not kept: two-high stacks with twice the fins, worst balance shift 4.9 ps at tt.
- **The pump's mismatch decks had not settled.** From 0 V, nb carries the PLL-mode diode's 944 fins of gate
  on 10 µA, about 3 ns: seed 2 at tt read 37 and 22 aC in its two zero-skew cycles (0.15 ps of balance). Fix:
  pb, dmp and nb start at the pump's own operating point for the same seed; a warm-up and one zero-skew cycle
  at 2 ns, the ±20 ps cycles at 1 ns; 7 ns instead of 11, within 0.003 ps of a settled 2 ns reference at tt
  and ss. A 2 ps step moved the balance 0.75 ps (mc = 0, tt), so the pump decks stay at 1 ps; the paths deck
  runs at 2 ps (within 0.13 ps of 1 ps).

### Trim steps in lock (issue section 6)
- The loop bench presets trim 31 and, after its lock figures' cycles, steps it to 32 at a reference edge
  (every bit changes at one edge, 60 ps after it, 20 ps edges) and back three cycles later; rows trim_edges
  (output edges per reference cycle other than N from the step on) and trim_peak (largest |e_k| after it,
  at most 20 ps). First run (tt, three-stage ring, bench run before fcnt): e_k −6.14, −2.12, −2.65, −1.92 ps
  after +1, 2.76, 0.90, 1.18 after −1 (N = 18), no missing or extra edge; the plan's bound is 10 ps.

### fcnt (issue section 7)
- **No operating point.** ngspice found no DC solution (gmin and source stepping, transient op): the TSPC
  prescaler's dynamic nodes. Fix: the bench deck starts from a full, consistent .ic state with uic; the same
  lines load a starting count, which is how short windows reach the carries and the wrap.
- **Retimer.** With a TSPC second stage the retimed enable sagged below vdd/2 in every fb/4-high phase at
  ss_105c, when the clock gate uses it (a TSPC output floats while it holds). Fix: both retimer flops static
  master-slave (+14 devices).
- **Bench step.** At a 7 or 10 ps maximum step ngspice stopped on "timestep too small" at the fb driver's
  first inverter (cause not found). Fix: maximum step min(5 ps, T_fb/40).
- **Reset.** A direct reset in every slave latch took 263 devices; the higher slaves need none (once the bit
  below is cleared its clock is high and the slave copies the cleared master): 243 devices, and rst must stay
  high 0.5 ns (clearing 511 ripples through nine stages in 210 ps at ss); the logic holds it a reference cycle.
- **fcnt in the loop deck.** fcnt's 243 devices cost the loop deck a third more CPU a time point whether or
  not they switch (12 ns of the loop deck: 68.7 CPU-s; with fcnt on fb 93.6 s; with fcnt's input tied low
  90.3 s: the device count, not the activity). fcnt is stopped through a lock run, so the loop bench carries
  only its input stage (fcnt_in, the same devices as in spice/fcnt.sp) on fb. That stage's 4 fins, with the
  divider's whole input stage (8 fins, where the ring bench had modelled 4), slow the ring by about 2 % at a
  band: the ring bench now loads fb and refc as the top does.

- **Counts under band 0, and a fault.** The band search runs fb down to band 0 at VL: 1.71 GHz at ss
  −40 °C (ring bench, CI run of commit 97691e3). The fcnt bench adds a 1.6 GHz run over an 8 ns window; below
  2.4 GHz the read waits 1.6 fb/4 periods instead of 2.5 ns (the retimer drains within 1.5). It reads 3
  passed edges and the exact count at tt_025c, ss_105c and ff_m40c (signoff sim runs before commit
  b972205). fcnt's [[fault]] (tests/faults/fcnt_retimer_phase.patch: the second retimer flop on the first
  one's q4 phase, so en_r changes while q4 is high) reads fcnt_errors 7 and fcnt_overflow 0 at tt: an
  extra gated-clock pulse in every window (signoff sim on a patched copy).

### CI time, second pass (issue section 9)
- **div bench.** 15 transients of about 40 s a corner, and the whole bench again in signoff's fault rerun.
  Now: the two ends of what the divider must count, 3.5 GHz and the test top (4.5 GHz lies between on both
  counts: the dynamic nodes hold longest at 3.5 GHz, the select margins are smallest at the top), one gated
  edge in PLL mode instead of two, 2 ps at every frequency (ss_105c, 6.5 GHz, N = 18, race release: 1 ps read
  the same count, a sel margin 0.11 ps wider and a path skew 0.007 ps larger at twice the CPU; scratch runs of
  the deck), three transients side by side (signoff's fault rerun otherwise leaves five cores idle).
- **Loop bench.** A larger step: at 3 ps the CPU fell only 18 % (the step control already works below 2 ps at
  edges), the fit residual doubled and the static error moved 0.1 ps (tt N = 14; ss N = 18 read g_c 0.140,
  phase error 5.23 ps, spur −32.8 dBc against 0.130, 5.18, −32.9 at 2 ps; scratch signoff sim runs with
  LOOP_TSTEP=3p): not kept. A 3 ps phase step put the moved ref edges between grid points and the ss_105c,
  N = 18 deck stopped on "timestep too small" at that edge (it reran at 1 ps): the step is 4 ps, a whole number
  of both steps. 23 compared cycles left vctrl moving 2.1 mV over the lock window at ss_105c, N = 18 (locked =
  0; fcnt's load had moved the preset to band 15, g_c 0.096): 26 kept. The mismatch decks run beside the loop
  run (one ngspice process more), free-running presets are 3.5 ns.
- **Trim steps in CI.** CI run of commit 97691e3: no missing or extra edge at any corner or N; trim_peak
  6.16 / 6.54 (tt), 4.88 / 4.36 (ss_105c), 7.57 / 6.72 ps (ff_m40c).
- **The whole run.** CI run of commit 97691e3: 1871 s on this host (2365 s at commit 37aa1c5; 2022 s at
  commit 86eda25, the same benches, with a scratch loop run beside it at its start), 11293 CPU-s of benches, 7948 of them
  the loop's six runs (1268–1384 s each, with fcnt's input stage, the five-stage ring, the paths' mismatch
  decks and the trim steps added); still over the 30-minute aim (pending: ci_time). CI run of commit 75d69ee
  (the same benches, fcnt's 1.6 GHz run and its [[fault]] added): 1748 s, 10953 CPU-s of benches, the two
  fault reruns 115 s; inside the aim by under a minute, with equal figures in every row. CI run of commit e481aa5 (text changes only): 1659 s, 10128 CPU-s, the same figures.

### Duty-cycle corrector, second pass (finding L6)
- **Systematic duty error followed vcont: mean 1.16 % at ss_105c over 50 seeds, worst 2.11 %** (make dcc-50
  on the helper branch wt-dcc50 before its fix). Cause, from detector-only runs with vcont held (scratch
  decks): the pump's switch-side nodes x1 and y2 swing between vcont and the dump node each cycle and carry
  C·(vdmp − vcont) into C1, 1.2–1.8 % of duty per 100 mV of vcont − vdd/2; the single shared clock
  inverter's pull-up/pull-down difference, −0.38 % at ss_105c. Fix (spice/dcc_det.sp): a 5-transistor
  follower holds the dump node at vcont in place of the 2 × 5 kΩ divider (its tail on ibdcc's gate, 26–46 µA
  against the divider's 70 µA; input pair 48 fins, mirror 24: at 24 + 8 fins its 1/gm left 5–13 mV, now
  3–9 mV); two shared clock inverters, ckt through two more and ckb through the gate and one inverter.
- **With the ckb gate at 4 + 5 fins the error moved −0.6 % per 100 mV of vcont**: ckb led ckt, so each switch
  pair changed over off-centre by an amount that depends on vcont. Fix: 2 + 3 fins; tt and ff became flat
  over vcont 0.29–0.41 V. make dcc-50: mean / sigma / worst 0.175 / 0.384 / 1.55 % at tt_025c, 0.331 / 0.411 /
  1.15 % at ss_105c (0.541 / 0.421 / 1.64 and 1.157 / 0.475 / 2.11 before; runs on wt-dcc50 at commit
  09170a7). Ten seeds at ff_m40c read sigma 0.44 % (0.34 before; adding devices reshuffles every later
  device's draw, so the seeds are not paired with the old design). Left: I1/I2 moves −0.9 % per 100 mV of
  vcont at ss_105c (the pmos diode's gate at 0.28 V against vcont's 0.30–0.37 V).
- **50 seeds at ff_m40c (make dcc-50 CORNER=ff_m40c, commit 37f6242).** Mean / sigma / worst 0.367 / 0.542 /
  2.96 %: sigma over the plan's 0.43 %, and seed 24 settles at 47.04 % with 60 % input at 4.5 GHz (47.18 %
  at 3.5 GHz; tau 42–85 ns against 10–40 ns for most seeds), over the duty row's 2 %; seed 25 reads about
  −1.2 %. The CI's seeds 1..10 pass the rows; with seed 24 they would not (pending: dcc_sigma).
- **Seed 24's cause (helper branch wt-dcc3, not on main).** The bias block's mismatch spreads the
  detector's pump current over 50–170 µA at ff_m40c; seed 24 has 53 µA, the lowest of the 50. The steering
  switches move a fixed charge at each edge that depends on vcont (the nmos switches pull the duty down,
  the pmos push it up), and against 53 µA the 40 + 40-fin switches put −1.6 to +0.3 % on a static
  I2/(I1 + I2) of 49.2 % (detector runs with vcont held; with the bias block's mismatch off, 173 µA, the
  curve is flat). Tried: 10 + 20 fins (seed 24 1.22 %; I2 lost headroom at ss_105c, −10 % over vcont
  0.28–0.44 V); 20 + 40 fins (seed 24 1.30 %, ten seeds at ff 0.230 / 0.438 %, but ss_105c's mean rose from
  0.26 to 0.63 %, over the plan's 0.5 %: the old nmos charge had hidden ss's I1/I2 headroom slope). Not
  kept; the next step needs I1/I2 headroom at ss (a replica holding the pmos diode's drain at vcont) before
  the switch size can be set. The bench presets the dump node, so it does not see the follower's offset at
  low current (−13.9 mV on seed 24, about −0.5 % of duty).
- **dcc bench voided at ss_105c by "singular matrix".** One seed's operating point came from ngspice's
  transient op after source stepping failed. Fix (benches/dcc.py): that pattern stands when ngspice reports
  the transient op finished (tests/test_dcc_measure.py: a failed transient op and a singular matrix in the
  transient still fail the run); each seed starts from the mc = 0 state as .nodeset (tt: seeds without an
  operating point 3 → 1), the dump node preset with vcont.

### Capture range and the window's ends (findings L1, S1, L2)
- **Capture from 40 ps (make capture-40, tt_025c, N = 18, commit 041d0fa, five-stage ring).** e_k 39.8, 27.8,
  22.7, 22.9, 18.6, 15.3, 12.4, 10.0 ... −0.99 ps: no alternation, locked; g_c 0.176, g_p 0.046 over the
  large-signal settling (residual 0.11 ps). On the three-stage ring the same run settled through an
  alternating start (40.2, −2.2, 22.7, 12.9, 16.0 ...), and from 60 ps its probe cycle produced no gated fb
  edge (not analysed, not repeated).
- **Capture bracketed (make capture-50, capture-60, capture-70 at commit 37f6242, tt_025c, N = 18).** From
  49.6 ps: e_k 49.6, 24.9, 31.3, 28.6, 23.8, 20.2 ... −0.93 ps; from 58.4 ps: 58.4, 39.1, 33.4, 33.5, 27.6,
  24.0 ... −0.87 ps (the dip at the second edge is the bench's 4 ps reference step at edge 2). Both settle
  without alternating, though neither meets the lock criterion within the 26 compared cycles (worst e_k over
  the window 6.8 and 8.6 ps; g_c 0.155, g_p 0.135 over the large-signal series from 58.4 ps). Set for 70 ps
  (its probe read 58.9 ps before the preset moved), the first compared cycles held 17, 9 and 19 output edges
  and vctrl ran to the rail (698 mV): the injected edge fell outside the divider's select window and a count
  slipped, so the loop was not captured. The largest start error that settles lies between 58.4 and about
  70 ps; the logic's hand-over from PLL mode is to stay well inside 58 ps (the plan's 40 ps). The loop bench
  now prints the output edges per reference cycle when a count slips (capture-70 stopped in the fit).
- **make loop-edges (commit 041d0fa, N = 18, band search at 0.32 and 0.58 of vdd).** Near VH both corners lock:
  ss_105c band 14 at 386 mV, g_c 0.128, g_p 0.070; ff_m40c band 6 at 465 mV, g_c 0.313, g_p 0.025. Near VL
  neither does within the run: at ss_105c band 15 is the top band and reaches only 4.32 GHz at VL, so the
  loop climbs from 290 to 302 mV from 31.9 ps of start error (g_c 0.085 over it, locked = 0); at ff_m40c,
  band 13 from 195 mV, e_k stays near −13 ps and vctrl runs down 0.5 mV a cycle to 177 mV (g_c 0.018): below
  about 0.27·vdd the cold tuning starver no longer tunes, which is the kvco_ratio of 15–58 at −40 °C seen as
  a loop that cannot lock there. The logic's window comparator would flag lo and step the band; the tuning
  stage is the open item (pending: kvco_window).


### K_VCO over the window and the corners (findings L1, L2)
- **g_c follows K_VCO/f, which followed the tuning starvers' threshold.** g_c = N·I_cp·K_T/C_tot with
  K_T = K_VCO/f²; in the CI run of commit 97691e3, g_c/(N·K_T) is within a factor 2 over the corners
  (C_tot and I_cp), while K_VCO/f at vmid reads 1.84 /V at ff −40 °C and 0.75 /V at ss 105 °C (ring bench),
  so g_c spans 0.11 (ss_105c) to 0.59 (ff_m40c), wider than the row's 0.1–0.45 allows. Each starved stage
  had a 1-fin lvt nmos on vctrl beside its 2-fin bias starver: cold, that device is below threshold at VL
  and steep near vmid (kvco_ratio 15–58 at −40 °C).
- **Attempt 1: slvt tuning starvers (scratch branch wt-slvt at commit 37f6242, the seven vctrl devices as
  nmos_slvt).** Ring bench: kvco_ratio 15.2 → 2.67 (ff −40 °C), 3.38 → 1.75 (ff 105 °C), 57.8 → 5.03 (ss
  −40 °C), 5.51 → 1.99 (ss 105 °C); K_VCO/f at vmid 1.97 / 0.92 /V (ff −40 / 105 °C) and 1.59 / 0.88 (ss):
  the window evens out, the corners do not (ss_105c against ff_m40c 2.2×, 2.45× before). Loop at ff_m40c,
  N = 18 (band 8, K_VCO 8.5 GHz/V): g_c 0.567, g_p 0.061, phase error 5.68 ps, spur −31.2 dBc. Not kept:
  g_c stays over 0.45.
- **Attempts 2 and 3: current-summing tuning (helper branch wt-tune, commits f5084f0 and d462cee; not on
  main).** The vctrl starvers go; vctrl drives a degenerated pmos_slvt pair (96 fins a side, R_s 2.2 kΩ,
  6-fin tails) against vrf = 0.45·vdd from a local ladder, and the pair's vrf-side drain feeds a 32-fin
  summing diode that also takes half of ibias and a fixed share from a 2-fin pmos with its gate at vss;
  every starver carries a share of the sum. Attempt 2 (the pair and ibias copy alone, R_s 4 kΩ, wider
  starvers and switches): K/f 1.39 / 0.79 /V (ff −40 / 105 °C), 1.41 / 0.83 (ss), kvco_ratio 1.37–1.58,
  but range_low missed at ff 105 °C (4.43 GHz) and, with band units doubled, trim_conversion 0.0052 % at ff
  −40 °C; loop at ff_m40c, N = 14 (R_s 4.6 kΩ): g_c 0.224, g_p 0.004. The sum rose 40–45 % from −40 to
  105 °C, so K/f fell 1.6× hot. Attempt 3 adds the fixed share, which falls hot: ring bench at every corner
  and both ends, every ring row met, K/f 1.07–1.46 /V (1.36× over the six ends, the budget 1.3×),
  kvco_ratio 1.48–2.88, drift at fixed codes 1–8 % end to end (6–21 % before); loop at ff_m40c: g_c 0.319 /
  0.268, g_p −0.067 / 0.027, phase error 4.09 / 3.61 ps, spur −38.7 / −36.2 dBc (N = 14 / 18), all loop rows
  met; ring memory m under 0.02 at every corner. Not kept at this step: (a) at ss_105c (both N) and tt_025c,
  N = 18 the loop bench stopped in its probe cycle ("fb_edges is empty"): the tuning reference vrf, a
  25 kΩ / 20 fF ladder, took about 1 ns from zero (a 10 ns scratch run of the ss_105c preset deck: 170, 231, 281, 294 mV at 0.5, 1, 2, 3 ns), so the free-running preset decks (measured 1.5–3.5 ns
  after a start from zero) read the ring 3–4 % fast, the first compared edge came about 190 ps late, the
  divider's select window opened after ref rose and the ring stopped; a 22k / 18k ladder with no capacitor
  (commit f6aa08c on that branch, 0.15 ns) is not yet run; (b) the trim step fell to 0.036–0.047 % and the
  trim reach to 2.3–2.6 % end to end (the architecture's 0.17–0.25 % step and 4 % drift budget), because
  trim now acts on half of ibias inside a larger sum; (c) ring power 0.16–0.42 mW (0.04–0.09 before). The
  next step takes attempt 3 with the ladder fix and a trim share re-planned against the sum.

## Step 3: the tuning stage and PLL mode (findings T1–T5)

Every figure in this step is schematic (ngspice on the hand-written netlists). Scratch decks ran the ring and
the bias block alone under build/ (not committed); bench runs are `signoff sim` runs named by the commit
whose tree they ran on.

### The tuning stage (findings T2, T3, L2)
- **The third attempt's branch was not recoverable**, so the stage was designed again from its notes.
  Ring-only scratch sweeps (band, vctrl, ibias, both temperature ends, every corner) found three causes of
  drift at fixed codes and of the spread of K_VCO/f:
  1. The pair's tail, a single pmos copying a diode, followed its own drain: the pair's source node moves
     about 80 mV with temperature (vrf + Vsg), and the tail gave 15 % more current hot with ibias held
     ideal. Fix: the ibias diode, its copy and the tail reference are stacks of four.
  2. The pair's transconductance came half from 2/gm, which grows with temperature, so vctrl near VL gained
     current hot and near VH lost it (drift +6 % at VL, −6 % at VH at fixed ibias). Fix: one tail a side with
     Rdeg (20 kΩ) between the sources, which also saves the 60 mV of tail headroom that a resistor in each
     leg took at ss −40 °C; the window now spans only 0.4–0.6 of the tail. The starvers take all of their
     current from the pair's output diode, so trim (through ibias) scales the whole starving current.
  3. The ring itself slows 1–8 % hot at fixed current, more where it is less starved (ss, VH). Switches at
     6 fins and pmos starvers at 8 (4 and 3 before) made it more current-limited: sensitivity d ln f/d ln I
     0.53–0.79 at vmid for the bands in use (0.24–0.6 at band 15 before).
  With those, a ring current that rises about 2.7 % from −40 to 105 °C at every corner holds the drift
  inside the budget: one fin of the core's I0 (+40–56 %) and a 2-stack pmos held on (−6 %) into a mix
  diode, whose copy feeds the base of ibias (bias.sp). The mix's temperature coefficient came out within
  0.4 % over the three corners in every proportion tried (DC scratch runs), and a trim-unit line with 40 %
  of its current from I0 makes the units rise 17 % against the base, which brought the reach up from code 32
  at ss 105 °C from 4.68 % to 5.46 %. Ring bench at every corner, both ends (runs on the tree of commit
  955d3b8): drift_pct 2.4–3.5 %, kvco_ratio 1.43–1.53 (15–58 cold and 3.4–5.5 hot on the five-stage
  ring), K_VCO/f at vmid 0.55–0.92 /V, trim steps 0.154–0.238 %, trim reach 5.46–6.68 % each way, fmin
  3.43 GHz (ff, 105 °C), fmax 4.68 GHz (ss, 105 °C), overlap ≥ 52 %, vctrl leakage under 6 pA, ring
  power 0.18–0.38 mW, bias 0.10–0.22 mW. The pair is pmos_slvt: its sources sit at vrf + Vsg, and an lvt
  pair left its tails under 0.1 V at ss −40 °C.
- **The tuning reference.** vrf comes from a 3.3 k / 2.7 k ladder with no capacitor (1.5 kΩ source,
  5 nV/√Hz, settled within picoseconds of the supply); the ladder of the third attempt took about 1 ns and
  stopped the loop bench in its probe. The loop bench's free-running presets now read the same band
  frequencies as its locked runs (the probe's first errors 1.9–2.4 ps off the aim at tt, ss and ff).
- **Bias bench on the new bias block.** The supply-ramp transient stopped on "timestep too small" at vdd near
  0.4 V at tt (code 0), and the operating point at ff −40 °C, code 63 came back with the supply at 0 V. Fixes
  in benches/bias.py: a 0.05 ns maximum step (0.2 ns before) and itl1 = 1000.

### Loop gain, bandwidth and PLL mode (findings T1, T2)
- **g_c read 1.48 times the hand estimate.** With C_tot = 0.6 pF (from g_c = I_cp·(K_VCO/f)/(f_ref·C_tot) at
  0.73 /V) the tt loop fitted g_c 0.360 / 0.334 (N = 14 / 18; signoff sim before commit 9eb7c96), against
  0.24 expected; the PFD's gain is 1.10 (pump bench cp_gain_ratio) and the rest was not taken apart. Fix:
  C_tot = 0.84 pF (C1 0.777 pF, C2 63 fF). ss_105c g_c 0.204 / 0.174 and ff_m40c 0.245 / 0.228 with it,
  bw_fit_mhz 7.4–11.8, g_p −0.037 to 0.034 (same runs); the five-stage ring's 0.11–0.59 spanned 5.3:1.
- **PLL mode.** With I_cp/60 the PLL mode crossed near 2 MHz (finding T1). Sized with
  luarin.loopdesign (design() and pll_settle()) for the worst band residual, half the largest band step of
  any corner (8.8 %, ss −40 °C, bands 7 → 8) plus one count, 5.2 % in all: R 50 kΩ, K = I_cp(MDLL)/I_cp(PLL)
  6.5 nominal (Ndx 22 fins; 5.95 measured at tt, pump bench). `python3 -m luarin.loopdesign --settle
  doc/pll_corners.csv`: crossover 10.7–13.2 MHz, phase margin 54–59 °, peak 539–591 ps, inside 40 ps after
  19–32 cycles of the plan's 96 at every corner and N, both signs of the residual. With the loop's gain 1.48
  times the estimate (as MDLL mode read) the same design settles in 16–32 cycles at 15–19 MHz.
- **The mux output's dip read 696 mV at tt.** On the current-summing ring the injected edge passes the mux
  output 13–27 ps before the select window closes, and the measure started 20 ps before the close, so it
  read the edge itself. The measure now starts 5 ps before the close, and the loop bench prints the time
  from that edge to the close (mux_close_margin_ps): 18.7 ps at tt, 25.7–27.4 at ss_105c, 13.1–13.6 ps at
  ff_m40c; the dip 38–53 mV.
- **Spur at ff_m40c, N = 18: −34.9 dBc** (row −35; mc = 0 −44.1 dBc plus the worst shift of 2.62 ps),
  every other corner and N −37.8 to −42.2 dBc, phase error 1.8–3.1 ps (signoff sim runs before commit
  9eb7c96). The mc = 0 part: the ref conditioner's starvers share vpb and the starvers' line and kick
  both at each ref edge (the five-stage ring's note above found 50 fF on vpb and ibias removed most of that
  blip). With 50 fF on vpb and vtn (commit 9eb7c96) the same case read −35.49 dBc (mc = 0 −47.3), but the
  lines then took about a nanosecond to settle from a cold start: the ring ran 1.5 % slow over 1.5–3.5 ns
  of a start from zero at ss 105 °C (ring-only scratch run; settled within 0.35 % of the uncapacitated
  ring after 3.5 ns), so the loop bench's free-running presets misread the ring (probe −63 ps against an
  aim of 13, start error 7.6 ps at ss_105c, N = 18), the paths deck's start edge met an unsettled ring
  (paths shift 10.4 ps at ss_105c) and the ring bench's K_VCO walk, which measures the cycle after a vctrl
  step, read K_VCO −270 MHz/V (CI run of commit fd9b7bb, SIGNOFF FAIL). Not kept. With the compared cycles
  at 24 + 4 the same case reads −35.01 dBc (mc = 0 −44.5 dBc, worst shift 2.62 ps; signoff sim on the tree
  after the revert): met by 0.01 dB, the least margin of any row. Next for margin: a bias copy of its own for
  the conditioner, or the pump's mismatch at ff (its worst shift 3.78 ps).
- **CI run of commit fd9b7bb (clean clone, empty HOME): 2488 s, SIGNOFF FAIL** on the three faults above.
  Where the loop bench's CPU went, run by run (ngspice CPU s, presets / probe / main deck / mismatch decks;
  main deck 24 compared cycles and 6 after the trim step): tt 140 / 90 / 1009 / 309 (N = 14) and 143 / 95 /
  1066 / 308 (N = 18); ss_105c 131 / 93 / 1012 / 339 and 135 / 96 / 1071 / 338; ff_m40c 177 / 95 / 1098 /
  321 and 158 / 100 / 1116 / 321: 1548–1695 s a run, 9761 s for the six, of 13563 s of benches; the six
  runs' mismatch decks are the same two sets at each corner (the pump's seeds do not depend on N, and the
  paths deck runs at N = 14), 1900 s of the six. The loop's six runs took 1479–1684 s of wall time each,
  the dcc bench 1593 CPU-s (979 before the detector's third pass), the div bench 922. Cuts for the next run:
  the 50 fF reverted (the paths decks start at 0.3 ns again), 4 compared cycles after the trim step (trim
  back at the second edge), about 100 CPU-s a loop run.
- **CI run of commit 1eca6f5 (clean clone, empty HOME): 3421 s, SIGNOFF OPEN**, every built row met (the
  spur at ff_m40c, N = 18 −35.01 dBc, by 0.01 dB), faults 2 of 2 in 204 s. For part of the run a helper's
  Icarus runs (two processes at most) shared the machine, so signoff's eight runs met ten processes on
  eight cores. Loop runs, CPU s (presets / probe / main deck / mismatch decks; 24 compared cycles and 4
  after the trim step): tt 167 / 126 / 1237 / 360 (N = 14) and 177 / 130 / 1354 / 359 (N = 18); ss_105c
  166 / 129 / 1217 / 399 and 171 / 130 / 1345 / 398; ff_m40c 229 / 135 / 1438 / 335 and 190 / 135 / 1462 /
  339: 1890–2136 CPU-s and 1910–2531 s of wall a run, 12127 CPU-s for the six of 18859 for all benches. The
  main deck is two thirds of a run; the mismatch decks, the same at N = 14 and 18, a sixth. Against the
  run of fd9b7bb every bench's CPU rose by a fifth or more on the same or shorter decks (the main deck 1009 → 1237
  at tt, N = 14), so the machine's sharing shows in CPU as well as wall time. The bias bench's 82 CPU-s
  (14 at e481aa5) are its 0.05 ns step; the div bench's 1716 CPU-s (922 at fd9b7bb) came with no change
  to the divider or its bench. What the next step can cut: the loop's settling and steps on the model fitted at the corner and
  ten cycles on transistors started in lock (the specification's two-run form) leave the probe, one preset
  and about a third of the main deck, with the mismatch decks (ci_time in signoff/pending).
- **make loop-tt as the first command of a fresh clone (commit b802138, empty HOME).** It made build/venv,
  ran both loops at tt_025c, printed every row's verdict (the two model-agreement rows not measured, as the
  model comparison is not built), drew doc/plots/lock_tt.png and ended with status 0 after 26 minutes; every
  figure equal to the CI run of commit 1eca6f5.
- **An output edge at the reference edge counted twice.** Capture from 50 ps at ff_m40c, N = 18 read one
  period with 19 output edges and none with 17 (count_errors 1): ck_out's rising edge sits within 15 ps
  of each ref edge (the injection path arrives at ck_out as a falling edge 129 ps after ref at tt), and as
  the phase settled it moved from 2 ps after one ref edge to 1.3 ps before the next, so the period
  [ref_k, ref_k+1) held both. Fix (luarin.measure.counts_per_ref, tests/test_measure.py): the count
  boundaries sit half an output period from the rising edges, from the injection path's delay and
  polarity; the same run and the tt runs then read N in every period.
- **Capture from about 50 ps (make cap-ss_105c-14-50, -18-50, cap-ff_m40c-14-50, -18-50 on the tree of
  commit 9eb7c96, no mismatch decks).** e_k from 54.1 / 47.4 ps (ss, N = 14 / 18) and 50.1 / 50.5 ps
  (ff): 54.1, 38.7, 32.9, 31.9, 26.4 ... 0.08, −0.24 (ss, 14); 50.5, 32.7, 28.9, 27.6, 22.2 ... 0.02, −0.10
  (ff, 18): every run settled without alternating and without a slipped count, though none reached the
  lock criterion in 22 cycles (worst |e_k| over the window 11–20 ps); g_c 0.13–0.23 over the large-signal
  series.
- **Capture from about 70 ps (make cap-*-70, same tree).** N = 14 captures at both corners: from 74.2 ps at
  ss_105c (74.2, 49.0, 46.9, 43.6, 37.1 ... −0.9 ps) and 70.1 ps at ff_m40c (70.1, 40.2, 40.5, 35.0 ... −1.2
  ps), no slipped count. N = 18 does not: at ff_m40c (probe 61.9 ps) the first injected edge was lost and
  the loop settled onto ref's falling edge (e_k −1901 ps throughout, the step-1 failure of a late fb); at
  ss_105c the preset's two free-running points missed (probe −12.3 ps against an aim of 70) and the secant
  step moved vctrl 30 mV, so the run started about 2 ns out and never locked. The capture range is
  therefore at least 50 ps at ss_105c and ff_m40c, N = 14 and 18, and under about 62 ps at ff_m40c, N = 18;
  the hand-over at 40 ps keeps 10 ps of that.
- **The loop bench crashed in its fit on the ff run** ("e_k cannot separate g_c from g_p": a constant
  series, the half-period lock) before it had printed e_k. It now writes e_k.csv and prints e_k, vctrl and
  the counts before the fit.
- **make pll-settle (ss_105c, N = 18, on the tree of commit 9eb7c96).** Band 15, vctrl preset for the ring
  2.0 % fast; PLL mode for 96 cycles, then inj_en at a ref edge. e_k (ps) by cycle: −273.8, −386.1, −457.8,
  −495.9, −507.7 (the peak, cycle 5), −500.7, −480.4, −451.3, −418.0, −382.6 (10), −346.8, −312.4, −279.9,
  −249.6, −221.7, −196.6, −173.8, −153.3, −135.1, −118.8 (20), −104.3, −91.5, −80.1, −70.0, −61.3, −53.4,
  −46.5, −40.5, −35.1 (cycle 29, the first inside 40 ps for good), −30.2, −26.1, −22.3, −19.0, −16.2, −13.7,
  −11.5, −9.6, −8.1, −6.7, −5.5 (40), then −4.6 to +1.8 ps through cycle 96; at the hand-over 1.7 ps, and
  in MDLL mode 1.82, 1.00, −2.71, −2.36, −2.18 ... −1.51 ps over the next 12 cycles, every period N edges
  after it. luarin.loopdesign.pll_settle had given 32 cycles and a 591 ps peak for this corner from the
  larger 5.2 % residual; the run took 28 and peaked at 508 ps from 2 %. The hand-over at 96 cycles leaves
  the error two orders under the capture range.
- **make loop-edges on the current-summing ring (tree of commit 9eb7c96 with the edge-count fix, no
  mismatch decks, N = 18).** Band search at 0.32 vdd: ff_m40c band 8 at 211 mV, K_VCO 3.50 GHz/V, g_c
  0.250, g_p −0.032, locked; ss_105c reached band 15 (4.10 GHz at 0.32 vdd), so vctrl sits at 335 mV
  (start error 4.1 ps), g_c 0.176, locked. At 0.58 vdd: ff_m40c band 4 at 465 mV, K_VCO 2.32 GHz/V, g_c
  0.186, locked; ss_105c band 14 at 442 mV, g_c 0.139, g_p 0.040, not locked within 24 cycles (vctrl
  still moving 2.3 mV over the window, e_k 0.03 to −0.20 ps). The five-stage ring's tuning starvers did
  not lock near VL at all (ff_m40c g_c 0.018).

### Duty detector, third pass (finding T5)
Scratch decks (build/, not committed): the detector alone at 4.5 GHz, ibdcc ideal, vcont held by a source, the
rest duty from the mean vcont current at 48 and 52 % input; the static I1/I2 with ck held high and low and the
dump node held; 30 fixed seeds for mismatch.
- **Seed 24's −1.6 % came from the clock phases, not the switches' size.** On the design of commit 66056c7 at
  ff_m40c with 53 µA and vcont 0.26 V the rest duty reads −0.77 %: the static I1/I2 gives +0.30 % and the edges
  −1.07 %, which goes as 1/I (−0.63 % at 92 µA, −0.34 % at 166 µA). With ideal complementary ckt/ckb the edge
  part is +0.11 %; 3 ps of ckb lag makes it −0.25 %. ckb (a gate and one inverter) lagged ckt (two inverters)
  by 3.0 / 3.8 / 5.0 ps at ff / tt / ss with slower edges (10–90 % 5.3 against 3.5 ps at ff), so each switch
  pair overlapped on one edge and left a gap on the other, and the channel charge reaching vcont differed at
  the two edges by an amount that follows the switches' overdrive, hence vcont. Fix (spice/dcc_det.sp): ckt
  through the gate and two inverters, ckb through three, the last two alike (16 + 12, 48 + 36 fins); gate
  8 + 12 fins against an 18 + 12-fin inverter: skew within 0.5 ps at 10, 50 and 90 % of the swing at every
  corner, edge part −0.09 % at the old worst point. Switches stay 40 + 40 fins.
- **I1/I2 against vcont at ss_105c (the pmos diode's headroom).** Commit 66056c7, 96 µA: I1/I2 1.009 / 1.024
  / 1.038 / 1.057 at vcont 0.29 / 0.32 / 0.35 / 0.38 V (diode gate 0.28 V; I2 falls 2.8 %). Tried first: a
  replica branch (copies of I1, I2 and an on switch of each kind) whose drain an nmos pair held at vcont by
  steering part of the diode's current. The pair's tail starved below vcont ≈ 0.3 V, the replica node sat
  27–120 mV under vcont at ss and ff with 92–175 µA (I1/I2 still 1.01–1.07), and the loop has to move vbp,
  whose gate area puts its pole near 0.8–1 GHz, so it cannot settle in the bench's one-cycle hold after each
  preset. Not kept. Fix: a lower pmos Vsg (W/L up), which puts the diode's gate among vcont's rest points.
- **Mismatch.** With the new clock and the old stacks the detector alone reads sigma 0.39 % at tt and 0.39–
  0.45 % at ff_m40c: stacks 0.35, input inverter 0.15–0.22, the rest of the clock 0.11–0.16. At ff_m40c the
  mirrors sit near weak inversion, where more fins hardly help (12 × 736-fin nmos: no change); longer stacks
  do. Fix: nmos stacks 18 × 138 fins (diode 18 × 15, the old W/L), clock stages twice as wide, input 8 + 6 fins.
- **Attempt 1 (commit 364c36b): pmos stacks 18 × 552.** Detector alone sigma 0.23–0.31 %, but
  `signoff sim signoff/mdll.toml dcc --corner tt_025c` at 364c36b read duty_err_pct 1.38 % (seed 2, 51.38 %),
  mean 0.27, sigma 0.48 %. Cause: seed 2 has no operating point and starts from the mc = 0 state with 24
  warm-up cycles; vbp carried 4.5 times the old gate area (a 92 → 46 µA step: I2 still 9 % off after 6 ns,
  against 0.7 % before). A scratch copy of the bench with 120 warm-up cycles reads seed 2 at 0.51 %; at
  ff_m40c every seed starts that way. Fix: pmos 12 × 368 (twice the old area on vbp): seed 2 0.59 % with 24
  cycles; 18 × 368 (three times) still 1.14 %.
- **Attempt 2 (commit 1163bf7): pmos 12 × 368.** dcc bench at tt_025c, seeds 1..10: duty_err_pct 1.08 %
  (seed 7), mean 0.33, sigma 0.38 % (1.10 / 0.09 / 0.46 on commit 66056c7, same session). make dcc-50
  (mean / sigma / worst): ff_m40c 0.292 / 0.402 / 1.26 % (seed 7, 60 % input at 4.5 GHz; seed 24 now 49.13 %);
  tt_025c 0.273 / 0.308 / 1.08 % (seed 7); ss_105c 0.672 / 0.247 / 1.23 % (seed 7): the mean is over the
  plan's 0.5 %, largest at 60 % input (vcont near 0.30 V, mean +0.67 % at 4.5 GHz, +0.55 % at 3.5 GHz). Cause:
  the diode's gate at 0.35 V sat above most of ss's rest points (0.29–0.37 V), so I2 ran strong there (I1/I2
  0.985 at 0.29 V with 96 µA), and the input stage switches 6 mV above vdd/2 at ss. Fix: attempt 3.
- **Attempt 3 (commit 440fbc3): pmos 12 × 276**, the diode's gate at 0.33 V at ss: I1/I2 0.992–1.013 over
  0.29–0.38 V with 80 µA; detector alone −0.11 % at ss, −0.06 % at tt and ff against attempt 2.
  make dcc-50 CORNER=ss_105c at 440fbc3: 0.563 / 0.259 / 1.16 %, the mean still over 0.5 % (60 % input at 4.5 GHz,
  seed 7 worst). make dcc-50 CORNER=tt_025c on the same design (run at commit dceb012, notes only after
  440fbc3): 0.209 / 0.311 / 1.03 % (seed 7); dcc bench at tt_025c, seeds 1..10: duty_err_pct 1.03 %, mean 0.29,
  sigma 0.39 %. Not run on 440fbc3: make dcc-50 CORNER=ff_m40c. Three attempts made; ss_105c's mean is not met.
  Next: I1's own headroom at ss's lowest rest points (x1 = vcont less the nmos switch's drop; I1 rises 1.7 %
  over 0.29–0.38 V), the rest of ss's offset.
- Left: benches/dcc.py models the detector's input as 4 + 3 fins in its open-loop deck (edge_ps, range,
  presets); the input is now 8 + 6 fins, 7 fins more on ck_out beside its 30 fF. The detector has 116 devices
  for 82; the dcc bench at tt took 175 s wall (200 s at 66056c7). The input stage's pmos/nmos ratio moves the
  duty strongly (8 + 7 fins: −0.3 % at ss, −0.5 % at ff): it is not used to centre the mean.
- **ff_m40c on the merged design (make dcc-50 CORNER=ff_m40c after the merge of wt-dcc5, with the dcc
  bench's model of the detector's input stage at its new 8 + 6 fins).** Mean / sigma / worst 0.180 / 0.457 /
  1.57 % (seed 21 at 4.5 GHz, 60 % input; seed 24 1.08 %): sigma over the plan's 0.43 % with the pmos
  mirrors at 276 fins, where 368 fins read 0.402 %; ss_105c's mean needs the smaller pmos. Both stand in
  signoff/pending (dcc_sigma); the duty row's 2 % holds on every seed of the three 50-seed runs.

### Logic and its bench around the first model (rtl/, model/, tb/, benches/logic.py)
- **The period-two case relocked within a microsecond.** With G_C + 2·g_p set to 2 the alternation of e_k
  shrank by about 13 % a cycle (40 → 10 ps in 21 cycles, `make logic-case LOGIC_CASE=period_two TRACE=1`).
  Cause: the model's ring took each half period from vctrl as the filter had left it at the previous edge,
  so a correction reached the ring one or two of its 2N half periods late.
  Fix: the ring rescales what is left of a half period at every change of vctrl or a code
  (model/ring.sv, run_half).
- **The period-two state still decayed at G_C + 2·g_p = 2**, from 63 ps to under 10 ps in 1.3 µs after a
  60 ps phase step, faster at larger |e_k|. Cause: when fb is late the pump runs after the injected edge, so
  part of that charge lands in the cycle it corrects, a loss that grows with |e_k| (a real loop has it too).
  Fix: the case sets G_C + 2·g_p = 2.015, and e_k then holds at ±31 ps with exactly 16 edges a period.
- **A missing reset passed the reset test.** With cp_en's reset removed from rtl/seq.sv the test still read
  0 unknown outputs. Cause: the first ref edge found the synchronised reset still unknown, the sequencer's
  case statement sent the unknown state to IDLE, and every output decoded a known value (Icarus's X
  optimism). Fix: tb/reset_tb.sv drops rst_n before the first clock edge. The same copy then reads
  unknown=1 (cp_en).
- **Register writes right after reset were lost in the bench** (lock_n14 and lock_n18 locked at N = 16).
  Cause: the reset synchroniser holds the registers for two ref edges after rst_n rises. Fix: the bench waits
  two edges, and the README's register section states it.
- **The search_fail cases read cmp_lo low at the fail.** At search_fail the logic holds vctrl at vmid, so the
  comparator had dropped by the time the bench looked. Fix: the cases check the synchronised flag that the
  sequencer decided on.
- **Icarus 13 quirks met in the model and the bench.** A case statement on a string compared wrongly (vvp
  "%cmp/u operand width mismatch"), sized casts inside automatic tasks gave wrong values, $isunknown of a
  concatenation read 1 for known operands (the ring never started), and a wait on a queue's size in an
  automatic task raised "recv_object not implemented". Fix: an if-else chain on the case name, no casts in
  automatic tasks, one $isunknown per signal, and polling on ref edges.

### The logic's flow (flow/, benches/flow.py)
flow/flow.sh runs the stock OpenROAD-flow-scripts flow for asap7 on rtl/ (mdll_ctrl, yosys's read_slang,
synthesis at the slow corner, CORNERS slow and fast for the repairs, hold and setup margins of 20 ps, the
5 % derate in the SDC), then OpenSTA in openroad on the routed ODB, its SDC and its SPEF with the asap7 slow
and fast Liberty of the flow's lists and the 5 % derate (late ×1.05, early ×0.95), both corners in one
session, each reported on its own (flow/sta_corners.tcl; the block has no generated clock). The figures below come from `signoff sim signoff/mdll.toml flow --corner tt_025c
--out build/signoff/flow_tt` on commit b200bf8 (run.txt: 2026-12-24 01:17 UTC; the bench's wall_s 249 s and
cpu_s 364 s, two threads, on this host shared with three other helpers; detailed routing 112 s of it). The
worst slack of each check over every path group (clk_ref, and the reset's recovery and removal checks) is
given in the table below, in ns.

| check | slow (SS, 0.63 V, 100 C) | fast (FF, 0.77 V, 25 C) |
|---|---|---|
| setup, every path | 0.626 | 1.074 |
| hold, every path | 0.064 | 0.019 |
| rstb_div, late bound (0.5 ns before ref's rise) | 0.626 | 1.074 |
| rstb_div, early bound (0.3 ns after ref's fall) | 0.404 | 0.030 |

The routed block has 1307 cells besides fill and tap (162 flops, 106 repair buffers, 163 ties, 20 clock
buffers), 164 µm² of cell area at 46 % utilisation of the core (CORE_UTILIZATION 40 at the floorplan), and no
violation left by the detailed router (doc/plots/logic_layout.png, drawn by flow/plot_layout.py from that
run). Setup's worst path is the divider's start window's late bound at the slow corner; hold's is lol into
the status register's lol flop at the fast corner (19 ps), beside the window's early bound (30 ps), for which the
flow's hold repair put 21 BUFx2 after the rstb_div flop, 0.26 ns from its output to the port. The window is
an SDC constraint on the port (two output delays from ref's falling edge, flow/constraint.sdc), which the
stock flow repairs and times like any other; rtl/seq.sv's comment stands as its reason.

The layout [[fault]] (tests/faults/flow_period_ns.patch: the period written as 4.0, ns, in the SDC that
asap7 counts in ps) was applied with patch -p1 to a copy of commit b200bf8 (git archive) and the same
signoff sim run there (2026-12-24 01:22 UTC): setup_slack_ns −0.8409 (slow) and hold_slack_ns −0.2049 (fast),
so flow_setup and flow_hold missed and the bench exited 1; route_violations 0, 1708 cells at 60 %, 390 s of
wall time, which signoff's [[fault]] check adds to a run.

- **The window's late bound sat after ref's rise.** The first run gave the rstb_div path 1.686 ns of setup
  slack at the slow corner, the block's worst. Cause: the output delay was written as period/2 − 500 ps
  against the fall at 6.0 ns, a required time of 4.5 ns, 0.5 ns after the next rising edge. Fix: period/2 +
  500 ps (required 3.5 ns); the slack read 0.687 ns (commit 2399377), 0.626 ns in the run above.
- **Hold at the fast corner held by 5 ps.** The run of commit 2399377 (signoff sim, 2026-12-24 00:57 UTC)
  met every row, with 0.0054 ns of hold slack on the window's early bound at the fast corner. Cause: the
  flow repaired hold to its 20 ps margin without the derate, and the check's 0.95 on the early path (the
  launching clock and 0.25 ns of buffers) took about 15 ps of it. Fix: the derate in the SDC, so that the
  flow repairs against it; the worst hold slack read 0.019 ns (13 more repair buffers).
- **The corner report stopped on its first check** ("no setup path at the slow corner"). Cause:
  find_timing_paths gives one path for each path group, clk_ref and asynchronous, and the script expected
  one. Fix: the worst slack over every group, so the reset's recovery and removal checks count as well.
- **The script found no Liberty lists** and stopped ("no slow or fast Liberty"). Cause: ORFS's print-VAR
  writes `VAR: value`, not `VAR = value`. Fix: the pattern; the script still stops on an empty list.
- **A looser floorplan did not shorten the flow.** CORE_UTILIZATION 30 with PLACE_DENSITY 0.45 (ORFS's
  make route with those two set on the command line, the first run's inputs, a heavier load on the host)
  left 236 violations after the router's first pass against 170 at 40 and 0.60, and took 107 s to route
  against 132 s, but 284 s to the routed design against 263 s. Kept 40 and 0.60. Detailed routing is about
  40 % of the flow's time, and each stage loads both corners' Liberty (6 to 8 s).
- **STA-1111 at the fast corner (stock lists, left as they are).** The fast SIMPLE file
  (asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz, whose library is named ..._250407) gives XOR2, XNOR2 and HA
  cells a third, non-unate arc beside the positive and negative unate arcs of the slow file, and OpenSTA
  warns in every stage (28 lines) that it has no match in the slow cells, the corner it links first. The
  two unate arcs that both files have time those cells at both corners; the non-unate arc is left out.

### Random jitter estimate
ngspice has no periodic noise analysis, so `luarin/noise.py` estimates the random jitter from simulated
sensitivities and device noise, and says so. The ring (band and vctrl set by two short free-running runs to
N × 250 MHz, which also give K_VCO) runs free in one transient with 28 charge kicks of 0.1 fC
(`benches/noise_ring.sp`): 20 on s2 at evenly spread phases, then 0.2 fC kicks at four of those phases for
linearity, four on s4 for the stages' symmetry and four on the mux output. Each kick's lasting shift, read
against an unkicked run of the same deck, gives the ISF as ω0·Δt/Δq. Stage b's four devices, frozen at ten
points of one cycle with s1, s2, vtn and vpb held at the transient's values (`benches/noise_stage.sp`), give
the white and flicker current noise of the pull-up and pull-down halves. The five starved stages are taken as
stage b's ISF and noise shifted. The tuning stage and bias are a separate .noise on vtn and vpb with the ring
held (`benches/noise_tune.sp`), referred to vctrl and applied through K_VCO. The pump with both sources on
(for an assumed 30 ps reset pulse a reference cycle) and the filter in MDLL mode come from
`benches/noise_cp.sp`. The corrector and buffer into 30 fF get their own kicks and a frozen .noise at twelve
instants around each edge (`benches/noise_dcc.sp`, `benches/noise_chain.sp`, vcont held at 0.5·vdd). The
ring's noise, as per-cycle timing increments, drives the MDLL time series: every reference edge replaces
the N-th edge and the loop moves the period by G_C·e_k/N (G_C from `luarin.loopdesign` with the corner's
spreads and the measured K_VCO). The output spectrum, integrated over 10 kHz–125 MHz, gives rj_ps by source.
The reference is taken noiseless. The kit's model cards carry no noise parameters, so flicker noise comes
from the BSIM-CMG defaults.

The table below gives the figures at N = 14 / 18 (rms ps over 10 kHz–125 MHz; CPU s of ngspice for both N).
tt_025c is `make phase-noise` on commit c8a34ce, which drew `doc/plots/phase_noise.png`, ss_105c is
`python3 -m luarin.noise --corner ss_105c` on commit 74c6adc, and ff_m40c is the same command, one N a
process, on commit ae0e474. The commits between change none of their figures (the outlier cap of commit
ae0e474 caps no value in the stage runs of tt_025c and ss_105c).

| corner | ring_white | ring_flicker | vctrl | dcc_buffer | rj_ps | σ1 of the stages alone | CPU s |
|---|---|---|---|---|---|---|---|
| tt_025c | 3.64 / 3.47 | 0.42 / 0.40 | 0.067 / 0.066 | 0.089 / 0.078 | 3.67 / 3.50 | 0.70 / 0.56 | 292 |
| ss_105c | 3.95 / 3.15 | 0.41 / 0.34 | 0.078 / 0.065 | 0.143 / 0.137 | 3.98 / 3.18 | 0.90 / 0.62 | 264 |
| ff_m40c | 3.26 / 3.06 | 0.38 / 0.36 | 0.065 / 0.064 | 0.055 / 0.048 | 3.28 / 3.08 | 0.53 / 0.45 | 483 |

At ff_m40c the held ring has no operating point, so every ring run starts from zero and runs 2.5 ns longer,
and the calibration walked two bands down at N = 14. Its 483 CPU s are over the aim of about 300 a corner.

The worst, 3.98 ps at ss_105c, N = 14, is inside the specification's 4 ps by 0.02 ps and far over the
plan's 1.3 ps. Stage b's ISF reads Γ_rms/q_max = 1.9–4.1·10^14 rad/C. A run with 0.05 fC kicks
(`--kick-fc 0.05`, tt_025c, N = 18) read it within 0.9 % and σ1 within 1.5 % of the 0.1 fC run. The 0.2 fC
kicks inside each run read 0.75–0.93 of the 0.1 fC ISF at its two largest phases, partly because the earlier
kicks moved them along the steep ISF. s4 reads from 0.4 to 1.4 times s2's at its four phases (the two
nodes carry different band switches). The estimate leaves out the mux's two gates, whose ISF on mx reads 0.07–0.5 of
s2's at s2's two largest phases. It is an estimate, not a measurement, and every step from
frozen bias points to the MDLL series is an approximation of the cyclostationary problem.

- **The tuning stage and bias set the jitter, far over the plan's budget.** Referred to vctrl, their noise
  is 190–200 nV/√Hz white, still 165–180 nV/√Hz at 1 GHz (vtn and vpb carry no filter since the capacitors
  were reverted at commit 1eca6f5), and K_VCO is 2.6–3.2 GHz/V. The largest sources are the bias's ring
  current mix and trim line (Nnmm, Nnmd, Nptd), the ring's vtn diode, and the β-multiplier's resistor.
  Its white part alone is 2.8–3.5 ps of the 3.1–4.0 ps totals, against a ring budget of 1.0 ps, and σ1 of
  the starved stages alone (0.45–0.90 ps) is over the plan's 0.32 ps as well. Not fixed
  here. A filter on vtn and vpb with its corner well below f_ref (its settling after a trim step must stay
  inside the trim row), less fractional noise in the bias, or a smaller K_VCO are the ways to try.
- **The frozen ring's operating point failed at mid-transition points.** A .noise of the whole ring and
  bias with s1 and s2 held needed gmin stepping at every point (3.5 s each) and failed outright at s1
  0.497 V, s2 0.563 V (tt_025c, N = 18). Fix: stage b's four devices are copied into their own deck with
  their gates held at the transient's vtn and vpb (0.2 s a point), and the tuning stage and bias get one
  .noise with the ring held, as the ring bench solves its operating point.
- **The tuning noise referred through the stage's current depended on the point.** Referred through the
  held stage's current at s1 = s2 = 0.35 V it read 252 nV/√Hz, because the gain from vctrl into that current
  (1.8 µA/V) was not the starvers'. Fix: the noise on vtn over vtn's gain from vctrl (everything before vtn
  moves both halves as vctrl does), plus half the replica's noise on vpb over vpb's gain, both gains at 1 MHz.
- **The sensing resistors were the largest noise sources.** A 1 MΩ load on each current-sensing node added
  its own 130 nV/√Hz to an output in amps per volt. Fix: the sensing nodes carry only their controlled
  sources.
- **Calibration and kick plan ran short.** At 3.5 GHz the 1.3 ns calibration run held two edges after its
  0.5 ns start (now 1.7 ns), and each kick took three cycles instead of two, so the plan outran its run.
- **No operating point cold.** At ff_m40c the ring held at band 2 had no operating point (as in the ring
  bench's walks), and the pump deck's read NaN with 1 TΩ to ground. Fix: the ring runs start from zero
  (uic) and 2.5 ns later, and the pump and tuning decks retry at 100 and 10 GΩ.
- **One frozen point read an off device at 3.6 nA/√Hz.** At ff_m40c, N = 18, nnb with its gate at 1 mV and
  s2 at 0.731 V read a thousand times its noise while conducting, and σ1 of the stages came out 21.8 ps.
  Cause: the model's noise in deep cut-off. Fix: a device's noise at one point is capped at its largest at
  the other points where it exceeds that tenfold (the log counts the capped values).
- **The plan's accumulation formula counts the replaced edge.** σ1·√((N+1)/2) averages the walk over
  edges 1 to N, but the N-th edge is the reference's. The model's reset alone gives σ1·√((N−1)/2), and the
  loop's feedback of each measured error adds to it (tests/test_noise.py, both closed forms).

### Crossings (make crossings, commit f6b557b)
Each block's bench ran once at the four crossings (doc/crossings.md, by luarin.crossings; JOBS=2 in a clone of
commit f6b557b, 00:51–01:48 UTC, the host shared with three helpers). Found, not yet mended:
- **The ring's drift at fixed codes leaves the budget at two crossings.** ff devices at 105 °C and 0.665 V:
  +8.10 % at band 3, VL (+5.59 % at vmid, +3.57 % at VH), against 3.42 % at ff_m40c's own 0.735 V. ss devices
  with R and C −15 %: −5.75 % at band 15, VH, against 2.45 % with +15 %. The tuning stage's temperature
  balance is set by its resistors and its headroom, so it moves with the supply and the resistor spread. At
  the first crossing the drift is over the trim's reach from code 32 (5.54 %).
- **At ss and −40 °C the dcc bench stopped.** Its first seed at 4.5 GHz with a 60 % input left no rising
  edge at ck_out over the measured period (cause not yet found: the corrector, or the bench's vcont preset). The bias bench's operating point at code 63, the pump's transient operating
  point and the window comparator's nominal run failed there as well (ngspice's operating point, with
  gmin and source stepping failing).
- **The window comparator's bench stops at a mismatch seed** (measure out of interval at seed 5 or 1) at the
  other three crossings; it has no row in CI.

### Wire loads doubled, first part (commit 94d4c84)
doc/wire_loads.md (luarin.wire_loads) compares the CI run of commit 1eca6f5 with `signoff sim -j 4` of the ring,
dcc, div, bias and fcnt benches at 0.30 fF on every local net (01:50–02:08 UTC); the loop bench was not run at
0.30 fF. Found, not yet mended:
- **The top band falls short at ss_105c.** range_high reads 4.16 GHz at 105 °C and 4.29 GHz at −40 °C (4.68 and
  4.80 at 0.15 fF): the ring loses 11 % at the top, and trim_reach at 105 °C falls to 4.82 %.
- **The divider loses edges at its top test frequency at ss_105c.** At N = 14 and 6.5 GHz the release left no fbg
  edge (errors 5), div_count 23 in all; every run at 3.5 GHz counted right.
- K_VCO falls 4–16 % (most at ss, 4.5 GHz), the band overlap stays at 49.8 % or more and the trim step within
  0.137–0.226 %; the duty row moves by less than 0.2 %.

### The model bench
The model bench (benches/model.py) fits every block afresh at the corner from its own ngspice runs through
the corner's header and netlist, writes the parameter file model_params.txt into its run folder, and runs
rtl/mdll_ctrl around the model in Icarus. The fits of the runs `signoff sim signoff/mdll.toml model --corner
CORNER --out build/signoff/model_CORNER`, with the bench and model as of commit 4960887 (ff_m40c on that
commit, tt_025c on dd402d4 and ss_105c on 643b30a, which change only signoff/ and tests/faults/), are listed
in Table 1. A run at tt_025c on commit d56cdb5 (the noise hook and lint fixes) printed the same figures. The ring's bands are at trim 32 and the corner's own temperature; the trim ratios
are f(0)/f(32) and f(63)/f(32) on the band nearest 4 GHz.

| corner  | band 0 at VL / band 15 at VH (GHz) | trim 0 / 63   | I_cp MDLL / PLL (uA) | R, C1, C2             | VL / VH (V)     | DCC duty slope, I1 / I2, C1       |
|---------|------------------------------------|---------------|----------------------|-----------------------|-----------------|-----------------------------------|
| tt_025c | 2.547 / 5.871                      | 0.934 / 1.058 | 50.21 / 8.43         | 50.0 k, 777 f, 63.2 f | 0.2099 / 0.4199 | 2.37 /V, 87.47 / 87.19 uA, 6.0 pF |
| ss_105c | 1.906 / 4.680                      | 0.936 / 1.053 | 47.05 / 8.26         | 57.5 k, 894 f, 72.6 f | 0.1962 / 0.3991 | 3.39 /V, 79.26 / 78.71 uA, 6.9 pF |
| ff_m40c | 3.321 / 7.095                      | 0.937 / 1.057 | 52.72 / 8.80         | 42.5 k, 660 f, 53.7 f | 0.2205 / 0.4408 | 1.68 /V, 85.79 / 85.71 uA, 5.1 pF |

The model's figures from the same runs are listed in Table 2. Lock is the worst of N = 14 and 18 with the DCC
from 40 and 60 % input (the DCC settled within 0.16 us in every case); the bandwidths are at the lock point
of each N at the corner's temperature, from luarin.modelfit's discrete responses.

| corner  | lock_us | ramp edges / phase (ps) / trim steps | MDLL bw (MHz) | PLL bw (MHz) | PLL peaking (dB) | CPU-s (fit) | wall (s) |
|---------|---------|--------------------------------------|---------------|--------------|------------------|-------------|----------|
| tt_025c | 2.002   | 0 / 0.001 / 0                        | 7.44–7.77     | 18.72–19.46  | 2.10–2.14        | 656 (512)   | 341      |
| ss_105c | 2.002   | 0 / 0.001 / 0                        | 5.34–6.51     | 18.56–22.39  | 1.62–1.79        | 492 (384)   | 265      |
| ff_m40c | 2.002   | 0 / 0.001 / 0                        | 9.25–9.87     | 17.41–18.33  | 2.76–2.85        | 621 (457)   | 341      |

- **The PLL mode peaks 1.6 to 2.9 dB, over the project's 1 dB (model_peaking).** Cause: PLL mode is a type-II
  loop with 58-59 deg of phase margin at tt (luarin.loopdesign: continuous-time 2.05 dB at N = 14, against
  2.10 dB from the discrete response). Not fixed: more margin needs a larger C1/C2 or R against the
  PLL-mode current, which moves the MDLL mode's filter too. The row stands in signoff/pending.
- **The ramp needs a faster model than the edge-by-edge one.** The logic bench's drift case ran 61 us of
  model time in 37 s in Icarus 13 and 66 us in 54 s in Verilator 5.046 (--timing), so the 2.9 ms ramp would
  take about 30 minutes. Fix: model/mdll_cycle.sv steps the same surface, pump, filter, comparator and
  counter once a reference cycle, and tb/ramp_tb.sv runs the whole ramp in 59-73 s. Both models lock at
  2.002 us at tt (tb/model_tb.sv against tb/ramp_tb.sv, N = 14 and 18).
- **The surface's keys were misread.** A key f_0_12_vl loaded into band 12 of temperature 0 as key f_12.
  Cause: Icarus's $sscanf %d reads through underscores, as a Verilog number does. Fix: keys f<i>_<vl|vm|vh>_<band>,
  parsed by hand in mdll_params::surface_index. Icarus 13 also refused output arguments of a function and a
  method called on a substr() result.
- **The first fit took 748 CPU-s at tt.** The pump bench's held-state deck with all three vctrl points took
  148 of them. Fix: the same deck pieces with the vmid instances alone (29-37 CPU-s). The three ring walks
  still take 380-400 CPU-s at tt, so the whole bench takes about 660 CPU-s there.
- **The detector's currents had no operating point at ff_m40c** ("trouble with node xbias.p1_x0", gmin and
  source stepping both), as in the dcc bench. A ck edge 40 ns into a transient from zero stopped on
  "timestep too small" in the bias block as well. Fix: one transient from zero a ck level, 40 ns, each
  current taken over its last 5 ns and required to agree within 0.5 % with the 5 ns before.
- **The fault's run ended with no figures.** With the pump's PLL-mode switch on inj_en the PLL mode's |H|
  stayed above -3 dB up to f_ref/2, and the bench stopped. Fix: such a response prints bw_mhz = f_ref/2 as a
  lower bound. On a patched copy of commit dd402d4 at tt_025c (tests/faults/cp_pll_switch.patch) the run read bw_mhz 125,
  bw_min_mhz 1.15 and peaking_db 5.6.
- **Not exercised by the ramp: trim steps.** At every corner the ring's drift at the lock points keeps vctrl
  inside the comparator window from -40 to 105 C, so drift tracking made no step and ramp_phase_ps holds
  none. The model's g_p is 0, since the ring's one-cycle memory is fitted only from the transistor loop.

### CI run of commit 5a26c78 (clean clone, empty HOME): 4780 s, SIGNOFF OPEN
Every row met but those in signoff/pending (the model's agreement rows, not built, and model_peaking); faults
5 of 5 (div, fcnt, logic, flow, and the pump's PLL-switch fault at every corner). Every row that the run of
commit 1eca6f5 measured reads the same. The new rows: jitter 3.67 / 3.98 / 3.28 ps (tt / ss_105c / ff_m40c,
the estimate, met by 0.02 ps at ss_105c), lock_time 2.002 µs, ramp_edges 0, ramp_phase 0.001 ps (no trim step
in the ramp), loop_bw 19.5 / 22.4 / 18.3 MHz, model_bw_min 7.44 / 5.34 / 9.25 MHz, model_peaking 2.14 / 1.79 /
2.85 dB (PLL mode), logic 0 failures in 16 cases with no unknown output after reset, flow setup 0.626 ns, hold
0.019 ns, no route violation. Time: the spec check 2713 s, the fault reruns 2047 s; the model bench's
fault reran the whole bench at each corner, noise estimate included.

### Benches as plain decks, ring, bias, divider and fcnt (issue of the wire loads and crossings, section 3)
The ring, bias and divider benches' circuits, sources and analyses moved from Python strings into
benches/ring.sp, ring_hold.sp, ring_leak.sp, bias.sp and div.sp; fcnt.sp was already one. Each figure was
compared between signoff sim at tt_025c on commit 19a2116 and after the move: ring 42 of 42 equal (both
temperature runs), bias 19 of 19, divider 4 of 4, fcnt 3 of 3.
- **A parameter is not the literal it replaces.** The leakage deck's code sources became {vdd} expressions
  in place of the 0.7 that the driver wrote, and ngspice's parameter parser reads 0.7 one ulp from its
  number parser. The current into vctrl moved by up to 3.1e-7 of itself (4.6 pA, -40 C at VH), which the
  printed figures do not show at six digits. The divider deck's stop time, now a .param, moved its last
  time point alike in five runs of ten. Kept: both decks run by hand at any corner. The walks' and the hold
  sweep's PWL levels are still written by the driver as literals (ring_stim.inc, ring_hold_stim.inc): the
  hold sweep's waveform and the walks' band, trim and K_VCO tables are byte-identical.

### The loop bench against the model, and its two-run form (issue of the logic and the model, sections 2 and 4)
The loop bench's deck is benches/loop.sp (with benches/loop_free.sp for the free-running presets and
benches/loop_top.inc for the top they share). After the transistor run the bench runs model/mdll_cycle.sv in
Icarus (tb/loop_tb.sv) through the same reference edges, with the ring a line through the run's own two
free-running points of the locked band, the pump's currents from the model bench's held-state deck at the
corner, and the filter from the netlist at the corner's spreads.
- **The whole lock with the steps after it (signoff sim of the loop bench at tt_025c on commit 36a8d24, in
  LOOP_FORM=whole's sequence: 24 cycles of lock from 13 ps, a 4 ps phase step for 5 cycles, the period
  4 ps longer for 7, the trim steps for 4).** Every row met: agree_phase_pct 10.5 / 9.2 % and agree_freq_pct
  9.0 / 5.7 % (N = 14 / 18), g_c 0.257 / 0.235 and g_p 0.049 / 0.033 (the fit now spans the settling and both
  steps), phase error 2.22 / 1.97 ps and spur −42.4 / −39.0 dBc as before. The model's g_c is 0.180 / 0.172,
  0.70 to 0.73 of the transistors': the model carries the pump's held-state current and g_p = 0, while the
  PFD and pump give 1.10 times that charge per error (pump bench cp_gain_ratio) and the rest of the gap is
  not taken apart. The agreement rows read that gap. The run took 2087-2137 s of wall time a run (CPU of the
  main deck 1554-1577 s, 40 compared cycles) on a host shared with three more processes.
- **A deck that included itself.** The bench wrote its run folder's cells.spice as one .include of signoff's
  netlist, and for the main run that folder is signoff's own, where the netlist already sits under that name:
  the file became an include of itself, and ngspice stopped with a segmentation fault and an empty log (exit
  -11, both N, after the probe had run). Fix: an include file is written only where it is not the file it
  names.
- **Two-run form in CI (finding T4).** The whole lock on transistors takes 24 of the 40 compared cycles.
  CI now takes the specification's two-run form: the transistors start at the pump's balance (the probe aims
  the first error at the pump bench's mc = 0 balance skew) and hold lock for ten whole cycles (counts, |e_k|
  and vctrl's span over them, phase error, spur and power over the last 8), then the same steps and trim
  steps (26 compared cycles); the model settles from 13 ps (loop_start, and the lock criterion over its last
  16 cycles) and runs the same steps. locked is the model's lock, the held cycles' and the correction's
  sign after each step (vctrl falls at the edge after each). `make loop-whole` keeps the whole lock on
  transistors at every corner, outside CI.

### Benches as plain decks: dcc, pump and wincmp (issue of the wire loads and crossings, section 3)
The dcc, pump and wincmp benches' circuits, stimuli and measurements are decks under benches/ (dcc_cal,
dcc_release, dcc_loop, pump_dc, pump_tran, pump_mc, pump_op, pump_bias, wincmp); the Python writes
corner.spice, cells.spice and the PWL points or instance lines a run needs (clock.inc, presets.inc, state.inc,
vcont.inc, stim.inc, points.inc), sets .param values and reads the output.

- **The dcc release passes stopped short.** After the move every seed's pass stored 4 points fewer than
  before (4138 against 4142 at 3.5 GHz, signoff sim at tt_025c), and one seed's printed time constant read
  16.2 against 16.1 ns, though the eight figures were equal. Cause: `set tstop = 7.428571428571e-09` in the
  control block keeps a real, and `$tstop` prints it with six digits (7.42857E-09), so each pass ended 0.0014 ps
  early. Fix: the value in quotes, a string that `$tstop` passes unchanged. The rerun matched the stored points
  of every pass and every line of the bench's output.
- **The wincmp bench ran past its 10 minutes.** Under signoff sim at tt_025c, on the host shared with three
  other sessions' runs, the untouched bench (commit 19a2116) was stopped after five of its eleven runs. The
  before and after runs of the comparison used a copy of the configuration with patience = 3, under which the
  untouched bench took 922 s of wall time. The bench's minutes in signoff/mdll.toml are unchanged here.
- **Not mended: the wincmp bench stops at ss_105c.** signoff sim of the wincmp bench at ss_105c after the move
  read the nominal run (VL 0.19624 V, VH 0.39906 V, error 3.26 mV) and then stopped at seed 1: the measures
  vlf and vlr found no lo crossing ("out of interval"). The untouched bench's seed-1 deck (commit 19a2116),
  run at the same corner, stops on the same measures, so the move did not cause it; the crossings report
  saw the bench stop the same way at a mismatch seed. A rerun of that deck with lo written out shows lo held
  low (under 0.1 mV) over the whole sweep, vctrl 0.166 to 0.432 V (0.25 to 0.65 vdd): seed 1's low comparator
  does not trip above 0.25 vdd, or does not trip at all. The cause is not yet found.

### PLL-mode peaking, attempts 2 and 3 (model_peaking; findings S1, T1)
`python3 -m luarin.pll_peaking doc/pll_corners.csv` (commit c10a789) takes the model's discrete PLL-mode
response with each corner's K_VCO, PLL-mode current and spreads from doc/pll_corners.csv, holds C1 + C2 at
0.84 pF (the MDLL mode's g_c), and scans C2, R (50-300 kOhm) and the PLL-mode current (x0.15 to x1.5), with
the bandwidth at most 25 MHz; `luarin.loopdesign.pll_settle` gives the cycles to settle inside 40 ps from
the worst band residual (5.2 %). As built (attempt 1): 2.86 dB, 17.3-22.4 MHz, 32 cycles.

| C2 (fF) | least peaking (dB) | its R, current, cycles to settle | least within 96 cycles (dB) |
|---------|--------------------|----------------------------------|-----------------------------|
| 63      | 1.68               | 200 kOhm, x0.15, 161             | 1.76                        |
| 40      | 1.17               | 200 kOhm, x0.2, 155              | 1.22                        |
| 27      | 0.86               | 275 kOhm, x0.15, 216             | 1.27                        |
| 20      | 0.67               | 262.5 kOhm, x0.2, 193            | not reached: the run stopped at its 1800 s limit |

- **The ripple capacitor sets the floor.** With C1/C2 at 12 the zero and the C2 pole leave no more than about
  60 deg of margin, less the reference cycle's delay, so no R or current gets the peaking under 1.68 dB.
- **Low peaking settles slowly.** The choices under 1 dB put the zero near 0.7 MHz, and the slow pole-zero
  pair takes 155-216 cycles to bring a 5.2 % residual inside 40 ps, against the logic's 96-cycle PLL-mode
  budget. Not built: C2 near 20-27 fF, R near 260-275 kOhm, the PLL-mode current near I_cp/30-I_cp/40
  (Ndx about five times its fins) and a PLL-mode budget near 220 cycles, which adds about 0.5 us to lock.

### The testbenches' shared code and the column layout (the Style pass)
- **Icarus does not look beside the including file.** tb/mdll_harness.svh, tb/mdll_ctrl_pins.svh and
  tb/mdll_model_wiring.svh hold the wiring that logic_tb, model_tb, ramp_tb and reset_tb shared; iverilog 13
  searches only the working folder and -I folders, so the logic and model benches and the Makefile pass
  `-I tb`. Logic bench after (signoff sim at tt_025c on the merge): failures 0, cases 16, reset_x_outputs 0.
- **The SPICE column layout broke four fault patches.** Aligning spice/*.sp changed the context lines of
  cp_pll_switch, dcc_det_swap, div_decode_off_by_one and fcnt_retimer_phase; they were written again, each
  patched netlist compared equal to the old patched netlist, and every patch applies with `patch -p1`.

### The loop at doubled wire loads (issue of the wire loads and crossings, section 1)
signoff sim -j 6 of the loop bench with --at cwire=0.3e-15 at every corner (the tree of commit 5084812, the
two-run form), beside the block benches' run at 0.30 fF of commit 94d4c84, in doc/wire_loads.md.
- **ss_105c, N = 18 does not lock at 0.30 fF.** Band 15 tops out at 4.16 GHz at VH there (range_high), so
  the preset's line through the band's two free-running points put vctrl at 0.55 V, over VH, and the held
  cycles fell out of lock: g_c 0.030, phase error 31.7 ps, spur −18.3 dBc, agreement 28 / 46 %. Not mended:
  the top band needs more range (sizes, band plan) before the loop can hold there.
- **Every other corner and N locks and meets its rows at 0.30 fF:** g_c 0.183–0.283, g_p 0.014–0.054,
  bw_fit 7.6–13.2 MHz, phase error 2.68–3.18 ps, spur −37.3 to −42.0 dBc, agreement 6.2–11.0 % (phase) and
  6.1–10.1 % (frequency), trim peak 9.1–10.6 ps.

### CI run of commit c043b9b (clean clone, shared/ beside it, empty HOME): 3148 s, SIGNOFF OPEN
Spec 43 of 44 (model_peaking, in signoff/pending), faults 5 of 5 in 910 s, exit 0. The loop bench in its
two-run form met every row at every corner and N: agree_phase_pct 6.6–13.6 %, agree_freq_pct 5.7–10.0 %,
g_c 0.186–0.300, g_p 0.017–0.061, phase error 2.18–2.81 ps, spur −35.9 to −42.9 dBc (ff_m40c, N = 18 now
meets its row by 0.9 dB, against 0.01 dB in the whole form), loop_start 13.0 ps (the model's settling). The
ring, dcc, div, bias, fcnt, model, logic and flow rows read as in the CI run of commit 5a26c78, after their
benches' move to plain decks, and doc/plots/tuning_tt.png came out byte-identical. The phase error reads
0.1–0.4 ps above the whole form's at tt_025c: the held cycles start at the pump's balance, 0.1–0.4 ps from
the loop's own static error, and drift toward it over the ten cycles.

## Step 4: the ring for layout and noise (issue of the ring for layout and noise; review U1 and its jitter note)

Every figure here is schematic. Bench runs are `signoff sim` runs named by the commit whose tree they ran
on; `make wireload` is `signoff sim -j 6` of the loop, ring, dcc, div, bias and fcnt benches at 0.15 fF and
again with `--at cwire=0.3e-15` (tree of commit 53fd7e0, doc/wire_loads.md). The noise figures are
`python3 -m luarin.noise --corner C` (0.15 fF) and the same with `--param cwire=0.3e-15`, on the trees of
commits c6b44e9 (tt_025c at 0.15 fF, which drew doc/plots/phase_noise.png) and 53fd7e0 (the others).

### Scaling the ring against its wire loads (U1)
- **The choice.** The ring before lost 11–12 % of f at the ends of its range to 0.15 fF more wire on each
  local net (doc/wire_loads.md of commit 94d4c84). The stages, band switches, mux and ref conditioner are twice their old size,
  the band capacitors grow to a unit of 1.46 fF (1.31 fF drawn plus its net's wire), and the tuning stage
  and starving current grow 1.84 times: tails 64 → 118 fins, pair 192 → 353 fins of slvt, Rdeg 20 → 10.87 kΩ,
  the tail diode 128 → 236 fins and its copy of ibias 16 → 29 fins. Doubled wire loads now cost 6–7 % of f at
  the ends. Bit 3 carries 1.41 units a node, so that with the lower bits' off switches it steps as eight.
- **Range, ring bench (make wireload, tree of commit 53fd7e0).** Band 0 at VL and band 15 at VH:

  | corner, temperature | 0.15 fF (GHz) | 0.30 fF (GHz) | overlap (%) |
  |---|---|---|---|
  | tt_025c, −40 / 105 °C | 2.174–6.442 / 2.243–6.252 | 2.039–6.086 / 2.100–5.882 | 50.1 / 44.0 |
  | ss_105c, −40 / 105 °C | 1.539–5.223 / 1.585–5.060 | 1.444–4.899 / 1.485–4.729 | 51.8 / 45.9 |
  | ff_m40c, −40 / 105 °C | 2.969–7.649 / 3.044–7.422 | 2.785–7.280 / 2.850–7.032 | 51.5 / 45.7 |

  The hard ends: band 0 at VL at ff, 105 °C is 3.044 GHz (4.4 % inside the 3.18 GHz of room, 18.6 % under
  3.5 GHz at 0.30 fF); band 15 at VH at ss, 105 °C is 5.060 GHz (2.2 % over 4.95 GHz, 5.1 % over 4.5 GHz at
  0.30 fF). The overlap (44.0 % at least) was spent on neither end. K_VCO/f, the mean over the bands in use,
  is 0.63–1.02 /V.
- **Power.** The ring with its tuning stage draws 0.404 / 0.419 mW at tt_025c (−40 / 105 °C; 0.258 / 0.271
  before), the bias block 0.416–0.456 mW in the ring bench (the 12-times core below), and the whole macro
  locked 1.302 / 1.354 mW (loop bench, N = 14 / 18, 0.873 / 0.923 mW before), inside the plan's 3 mW.

### The starving lines' noise (the review's jitter note)
- **Where it came from.** The estimate put 2.8–3.5 ps of the 3.1–4.0 ps in the tuning stage and bias, referred
  to vctrl 190–200 nV/√Hz: the β-multiplier's core at one fin a branch (its noise on pg reaches every copy),
  the ring current mix multiplied 3.5 times on its way to pt, and the base of the trim line at weak-inversion
  density.
- **The fix.** The core runs twelve times the current (every device ×12, Rb 13.5 kΩ → 1125 Ω, a fin of pg
  still carries the unit I0): its noise on pg falls 3.5 times. The mix is eight fins of I0 and eight of the
  held-on pmos (Nnmd and Nnmm 32 fins), running at twice ibias into pt, so no step multiplies its noise. The
  trim line's diode is 122 fins and the base 57 fins at five times a unit's density (moderate inversion cuts
  its noise 20 %; 29 fins lost 7 % of ibias at ss 105 °C). Referred to vctrl the tuning stage and bias now
  read 94–102 nV/√Hz white at every corner. The bias's ibias rises 0.4 % from −40 to 105 °C at tt (4 % before).
- **Trim units.** With the new base, 48 fins on ptu made the largest step 0.276 % at tt, 105 °C (row
  0.25 %); 55 fins give 0.240 % (commit 287883c) and the reach stays 5.60–5.83 % at every corner.
- **Jitter (rms ps over 10 kHz–125 MHz, N = 14 / 18).** By source at 0.15 fF, and the total at 0.30 fF:

  | corner | ring stages white | tuning and bias white | flicker | vctrl | dcc_buffer | rj at 0.15 fF | rj at 0.30 fF |
  |---|---|---|---|---|---|---|---|
  | tt_025c | 0.69 / – | 1.87 / – | 0.23 / 0.23 | 0.071 / 0.071 | 0.089 / 0.078 | 2.011 / 2.005 | 1.922 / 1.958 |
  | ss_105c | 0.93 / 1.01 | 2.06 / 1.78 | 0.23 / 0.21 | 0.084 / 0.074 | 0.143 / 0.137 | 2.279 / 2.062 | 2.235 / 1.895 |
  | ff_m40c | 0.56 / 0.56 | 1.55 / 1.57 | 0.20 / 0.20 | 0.064 / 0.065 | 0.055 / 0.048 | 1.664 / 1.683 | 1.677 / 1.609 |

  The tt_025c figures at N = 18 by part were not kept (its run folder was lost with the host's restart); its
  ring_white is 1.990 ps (the plot). Against the last step: the ring's white part at tt, N = 14 fell from
  3.64 to 2.00 ps (tuning and bias 1.87 ps, stages 0.69 ps) and the total from 3.67 to 2.01 ps; the worst
  corner from 3.98 to 2.28 ps (ss_105c). Every corner is inside the 2.5 ps budget at 0.15 fF and the 3 ps
  stretch at 0.30 fF. At 0.30 fF the totals lie within −0.17 to +0.01 ps of those at 0.15 fF (each run sets
  its own band and K_VCO at its load).
- **Against physics.** For the ring free-running, the estimate's white FM at 1 MHz lies above the thermal
  limit of a ring at its power, L ≥ 7.33·kT/P·(f0/Δf)² (a figure of merit of 165 dB): +16.9 / +16.8 dB at
  tt_025c (0.400 mW, −73.5 against −90.3 dBc/Hz at 3.5 GHz), +15.5 / +14.6 dB at ss_105c (0.286 mW), +17.8 /
  +17.8 dB at ff_m40c (0.573 mW). The stages alone lie 8–9 dB above it (ff_m40c: −84.2 against −93.0 dBc/Hz).
- **Figure of merit.** 10·log10(σ²·P / 1 mW) at tt, N = 14: 2.011 ps at 1.302 mW gives −232.8 dB, against
  −229.3 dB (3.67 ps at 0.873 mW). The README prints the figure from its CI run.

### Drift at the crossings (T3, U5): three attempts, both rows open
The project rows ring_drift_ff_low_supply (the ff_m40c corner at 105 °C and 0.665 V) and ring_drift_ss_low_rc
(ss_105c with R and C ×0.85) run in CI. At the corners the drift at fixed codes is 2.12–2.76 % (make
wireload: tt 2.13, ss 2.76, ff 2.29 %).
- **Attempt 1, a first mix on the scaled ring** (sizes not kept): +9.6 % at ff, 105 °C, 0.665 V.
- **Attempt 2, the mix as built** (above): +6.50 % at ff, 105 °C, 0.665 V (band 5 at VL) and 6.26 % at ss
  with R and C ×0.85 (make wireload), against 8.10 and 5.75 % on the ring before.
- **Attempt 3, the bias core's pmos at slvt** (a helper's tree on commit 7d5ca08, not merged): the core, its
  copies and the mix's I0 branch on pmos_slvt at half the density lift pg 60–80 mV, so Nn2 keeps 0.13 V
  across it at ss 105 °C with R ×0.85 (at lvt it has 78 mV there, and I0 rises 18 % instead of 42 %). The ss
  low-RC crossing then reads 3.43 % (met), but ff, 105 °C, 0.665 V reads +7.7 %, the largest trim step
  0.273 % (row 0.25 %), and I0 moves 13–22 %, and with it every block fed from pg. Two variants in scratch
  DC runs (ibias from −40 to 105 °C, the ring held): the held-on device at slvt, 3–4 fins, gate at vss, moved
  ibias's rise at ff on 0.665 V by about +3.8 points (the wrong way; +3.1 % as built); an slvt mirror on pg in its place (k = 32) gave
  +10.8 % at ff and −3.6 % at ss.
- **Cause.** The held-on pmos has Vsg = vdd, so the mix's temperature balance moves with the supply, and the
  core's nmos loses its headroom hot with low R. A mix that holds needs a supply-independent CTAT reference
  (a Vgs/R self-biased source with start-up) in place of the held-on device. Not built at this step: both
  rows stand in signoff/pending with these figures.

### Every bench at doubled wire loads (doc/wire_loads.md)
make wireload on the tree of commit 53fd7e0 (23:14–23:21 UTC for the last runs), the bias bench run again on
the check of commit f84c5b5. At 0.30 fF every row is met but these:
- **div_count 23 at ss_105c**, as on the ring before: the divider's top-frequency test at N = 14, 6.5 GHz,
  loses its fbg edges; every run at 3.5 GHz counts right, and the ring at ss_105c reaches at most 5.22 GHz
  (band 15 at VH, −40 °C, 0.15 fF). Not mended at this step (the divider is the next step's, every block at
  every allowed condition).
- **range_high_room** reads 4.73 GHz at ss_105c, 105 °C: that row asks for 10 % of room at 0.15 fF only, and
  at 0.30 fF range_high_wire (4.5 GHz) is met by 5.1 %.
- **The two drift crossings**: 6.05 % and 6.58 % (above).
K_VCO at the bands nearest 3.5, 4.0 and 4.5 GHz moves by −8 to +6 % (the nearest band changes with the load),
the overlap stays 41.4 % or more, the largest trim step 0.234 %, the trim's reach 5.25 % or more, the drift
at the corners 3.47 % at most, and the duty 0.87 % at most.

### Crossings on the scaled ring (doc/crossings.md)
make crossings JOBS=3 on the tree of commit 53fd7e0 with the bias bench's check of commit f84c5b5
(22:44–23:31 UTC). The ring's range, trim and K_VCO rows are met at all four crossings. Found:
- **Drift**: 6.50 % at ff, 105 °C, 0.665 V and 6.25–6.26 % at ss with R and C −15 %, as in make wireload.
- **Overlap at ff with R and C +15 %** reads 22.4 % at 105 °C (27.3 % at −40 °C): the 20 % of band_overlap
  holds, the project's 25 % of room (asked at the corners) does not. Cause not yet taken apart; not mended
  at this step.
- **At ss and −40 °C** the dcc bench still gives no clock (seed 1, 4.5 GHz, 60 % input; review U4), the bias
  bench's operating point at code 63 comes back with the supply at 0 V, and the pump's transient and the
  wincmp bench's nominal deck stop; the wincmp bench stops at a mismatch seed at the other three crossings
  (review U2). These blocks are the next step's.

### The loop on the new ring
make wireload at 0.15 fF (tree of commit 53fd7e0): every loop row met at every corner and N. g_c 0.222–0.314,
g_p 0.007–0.079, bw_fit 9.3–15.0 MHz, phase error 2.19–4.21 ps (ff_m40c, N = 18 the worst), spur −35.7 to
−42.9 dBc (ff_m40c, N = 18 meets its row by 0.7 dB), agreement 8.9–14.8 % (phase) and 5.4–10.0 % (frequency),
trim peak 8.7–10.5 ps. K_VCO at the bands in use is 2.27–4.27 GHz/V at vmid, and doc/pll_corners.csv
carries it with the pump's I_cp in PLL mode (8.43 / 8.26 / 8.80 µA at tt / ss / ff, pump bench, tree of
commit 53fd7e0) and the new worst band residual (9.67 % between bands 14 and 15 at ss, −40 °C: 5.6 %). PLL
mode reaches 40 ps in 19–32 cycles with 54–59° of margin (datasheet, section 6).
- **At 0.30 fF** (make wireload, the same tree) every loop row is met at every corner and N: ss_105c, N = 18
  locks on band 15 (g_c 0.202, phase error 2.85 ps, spur −38.8 dBc; it did not lock on the ring before);
  over all six runs g_c 0.202–0.319, g_p 0.005–0.067, bw_fit 8.4–15.4 MHz, phase error 2.21–3.94 ps, spur
  −35.2 to −42.0 dBc (ff_m40c, N = 18 meets its row by 0.2 dB: the pump's balance under mismatch, review U3,
  is a later step), agreement 8.5–12.9 % and 5.0–9.5 %.
- **make loop-tt in a fresh clone** of commit 53fd7e0 with an empty HOME (the whole lock on transistors at
  tt_025c, 22:15–23:07 UTC, niced beside make wireload): status 0 and doc/plots/lock_tt.png drawn; locked from
  13.7 / 13.3 ps (N = 14 / 18), g_c 0.269 / 0.252, phase error 2.35 / 2.66 ps, spur −40.9 / −39.0 dBc, trim
  peak 10.4 / 9.4 ps, 1451 / 1512 CPU-s a run.

### Found on the way
- **A singular matrix before a completed stepping voided good runs.** On the scaled ring, ngspice warned of a
  singular matrix, then logged gmin stepping failing and source stepping completing; the log check took
  only the next line and voided the run. Fix (commit 287883c): the lines after such a warning are stepping
  notes that end in a completed stepping (tests/test_spice_log.py).
- **The PLL mode's bandwidth went over 25 MHz at ss_105c.** In the clean-clone CI run of commit bea6a25 the
  model bench read loop_bw 25.15 MHz at ss_105c, N = 14 (PLL mode, K_VCO 3.03 GHz/V from its own fit, 16 %
  over the ring before; peaking 1.53 dB), against the specification's 25 MHz. Fix: the pump's PLL-mode diode
  Ndx at 26 fins for 22, K = 1 + 26/4 = 7.5 for 6.5 (spice/cp.sp; the fault patch's context follows). From
  doc/pll_corners.csv, luarin.pll_peaking's evaluate gave the largest bandwidth 26.1 → 22.1 MHz with the
  peaking 2.84 → 3.12 dB and the settling 32 → 34 cycles; a smaller R instead cost more peaking for the
  same bandwidth (45 kΩ: 23.7 MHz at 3.22 dB). signoff sim of the model bench and the pump bench at the
  three corners with K = 7.5 (00:12–00:22 UTC): loop_bw 18.5 / 21.8 / 16.5 MHz at tt / ss / ff, peaking
  2.19 / 1.77 / 3.08 dB, I_cp in PLL mode 7.37 / 7.19 / 7.65 µA (cp_k_ratio 6.81 / 6.55 / 6.90), PLL mode
  inside 40 ps in 24–34 cycles. model_peaking stays open (signoff/pending).
- **The bias bench's supply check failed at ff_m40c.** The twelve-times core draws 0.78 mA there, 7.8 mV across
  the bench's 10 Ω supply resistor, over the check's 1 % of vdd, so the bias_start row read not measured in
  make wireload. Fix (commit f84c5b5): the check compares the node with vdd less that drop.
- **The host restarted twice in this step** and lost every untracked file, the first make wireload, the
  noise runs' folders and a helper's notes among them. The figures above come from runs made again after
  the restarts (22:14 to 00:22 UTC) unless another commit is named.
- **The pump bench timed out under load.** Three corners at once beside make wireload on 8 cores stopped at
  its 15-minute limit at ff_m40c after its pump figures; tt_025c and ss_105c ran again with -j 1.

### CI runs of commits bea6a25 and 1d571f8 (clean clone, shared/ beside it, empty HOME)
- **bea6a25: 2547 s, SIGNOFF FAIL.** Spec 48 of 52: loop_bw 25.15 MHz at ss_105c (PLL mode, N = 14) beside the
  three pending rows, and the pump's PLL-switch [[fault]] refused because loop_bw failed without it (faults
  4 of 5). Mended by the PLL-mode current at I_cp / 7.5 (above).
- **1d571f8: 2557 s, SIGNOFF OPEN, exit 0.** Spec 49 of 52 (model_peaking, ring_drift_ff_low_supply and
  ring_drift_ss_low_rc, all in signoff/pending), faults 5 of 5 in 742 s, spec check 1796 s, pytest 342
  passed. Benches 12,850 CPU-s (loop 6536, model 2186, ring 1858, dcc 1080), against 15,980 in the run of
  commit c043b9b. Every loop row met at every corner and N (g_c 0.222–0.314, g_p 0.007–0.079, phase error
  2.20–4.18 ps, spur −35.8 to −42.9 dBc); range 1.54–7.65 GHz at 0.15 fF and 1.44–7.28 GHz at 0.30 fF; trim
  step 0.240 % at most; drift 2.76 % at most at the corners; loop_bw 16.5–21.8 MHz; jitter 2.01 / 2.28 / 1.68
  ps; duty 0.77 % at most. The README and the datasheet carry its tables, and doc/plots/tuning_tt.png is its
  ring bench's plot at tt_025c, 105 °C (the one committed before was still the ring's before its scaling).

## Step 5: every block at every allowed condition (issue of every block at every allowed condition; review U2, U4)

Every figure here is schematic; each run is named by the commit of the tree it ran on.

### Lock timeout (review U2, the logic's half)
An attempt that has not locked 2048 ref cycles (8.2 µs at 250 MHz) after its restart sets STATUS bit 7
(lock_timeout, held until a one is written to it) and restarts with auto_relock, or stops (state TIMEOUT:
divider held, pump off, vctrl held) until enable goes 0 → 1. The timer stops at the attempt's first lock, at
search_fail or at enable 0; after a lock, lol reports. The bound: the longest attempt that locks is
425 + 3·P cycles, 713 at P = 96 (717 in the logic bench's retry_two), 935 at P = 170 and 1157 at P = 220 with
retries of 52 + P (the PLL mode that the peaking fix in signoff/pending would need); 2048 keeps 1.8 times the
worst. Bit 7 is not cleared at the next attempt: auto_relock starts that attempt in the same cycle, so the bit
would never be read.

| run (tree of commit 2bb81c2 unless named) | figures |
|---|---|
| signoff sim signoff/mdll.toml logic | failures 0, cases 21, reset_x_outputs 0; lo_dead_slow times out at 2048 cycles (14.83 µs at 138 MHz), relocks in 1.968 µs; retry_two 717 cycles |
| signoff sim signoff/mdll.toml flow | setup 0.6304 ns, hold 0.0197 ns, route violations 0, 1456 cells |
| logic bench on a copy with tests/faults/logic_retry_bound.patch | failures 8 (retry_exhausted 4, hi_stuck 2, lo_stuck_mdll 2) |
| signoff sim signoff/mdll.toml model --corner tt_025c (commit 990ee50) | lock_us 2.002, ramp_edge_errors 0, model_failures 0; model_peaking 2.19 dB unmet (pending) |

The new cases: lo_dead_slow (cmp_lo held at 0 with the reference 10 % below band 0's reach: timeout, bit 7,
restart, a second timeout, then lock once the reference comes back, and bit 7 cleared by a written one),
lo_dead_stop (the same with auto_relock 0: no restart over a further 2112 cycles, every output stopped, a new
attempt on enable 0 → 1), hi_stuck (cmp_hi held at 1: two retries up, then search_fail, no timeout),
lo_stuck_mdll (cmp_lo held at 1 from the first hand-over: a timeout, a restart, two retries down, search_fail)
and retry_two (both retries, then lock, within half the bound). With the timeout removed by hand in a scratch
copy (the expiry tied to 0), lo_dead_slow, lo_dead_stop and lo_stuck_mdll failed 10, 6 and 7 checks: STATUS
read unlocked with no failure, the review's symptom.
- **Icarus refused the enum ternary** (`state_next = auto_relock ? SETTLE : TIMEOUT`, "requires an explicit
  cast"). Fix: if/else.
- **Icarus refused `force` on the bench's cmp_lo**, which the model's output port drives. Fix: the bench forces
  mdll_ctrl's input port (u_ctrl.cmp_lo), so the model's own flag stays visible to the checks.
- **The bench counted 6 restarts in retry_two.** Cause: `restart` is combinational and reads 1 while the
  sequencer is held in reset (enable resets to 1), harmless in the RTL, whose flops are all in reset. Fix: the
  bench's observer counts restarts only after rst_sync_n rises.

### Window comparator at every condition (review U2; spice/wincmp.sp, benches/wincmp.*)
- **The lo comparator was dead at ss, 105 °C.** The lvt p pair over 8-fin lvt loads with 0.1 V of
  degeneration had no Vds left near VL − δ (0.19 V). Fix: an rvt pair (128 fins, a higher Vsg) over 32-fin slvt
  loads, the 0.1 V of degeneration kept for the offset; the hi side has 32-fin slvt loads as well, and the
  tails run 8 µA. Operating points at VL ± δ and VH ± δ, ss / tt / ff, −40 and 105 °C, 0.665–0.735 V: lo pair
  Vsd 0.12–0.25 V, hi pair Vds 0.145–0.235 V, tails 0.13 V or more.
- **"Timestep too small" as a flag switched, at every corner.** Once one Newton solve failed, no smaller step
  recovered (the step fell to 1e-22 s, and the node named was the first free node of the netlist). Solver
  options (KLU, itl4, rshunt, nodedamping, tolerances) did not help. The cause is not taken apart; reading
  ngspice's OSDI loader suggests it evaluates at the last Newton iterate rather than predicting from the last
  accepted step (not shown by a run). Fix: gear with 0.05 ns steps; 20 fF on each second-stage output and
  50 fF on the flag nodes, so that the hysteresis snap takes 1–5 ns; supply, ibcmp and vctrl ramped from 0 V;
  the sweep rises first, so that a flag switches only on a slow, measured stretch (a 2 mV/ns crossing stopped
  ff, −40 °C, seed 3). At 0.1 ns steps tt, −40 °C still stopped at seeds 8 and 4.
- **No DC operating point past a trip point** with a switch closed onto a tap that carries no current. Fix: one
  switch a comparator (16 fins) against 200 kΩ to the other tap; 1 MΩ let the pair's gate capacitance drag the
  tap behind vctrl (4 mV late at 0.075 mV/ns).
- **The hysteresis reads high.** The comparators lag a 0.075 mV/ns ramp by 15–25 ns, so the bench reads 2–5 mV
  over the ladder's 14.3–15.8 mV; the figure is an upper bound that holds the lag in it. 8 µA tails instead of
  2 µA took ss, −40 °C from 21.3 to 19.8 mV. Tightest now at ff with R and C +15 % (19.68 mV against 20 mV).
- **The bench.** The nominal and ten fixed seeds (mc = 1), trips read from the waveform. A flag that never
  switches counts in wincmp_no_trip and fails its row; a stopped ngspice run fails the bench. Rows at every
  corner at both temperature ends and at the cold slow crossing (signoff/mdll.toml).

| condition (signoff sim of the wincmp bench, tree of commit c975b19) | error, worst (mV) | hysteresis min / max (mV) | power (µW) | wall / CPU (s) |
|---|---|---|---|---|
| ss_105c, −40 °C, 0.665 V | 5.56 | 17.48 / 18.42 | 14.8 | 67 / 122 |
| ss_105c, 105 °C | 6.67 | 17.42 / 18.55 | 18.2 | 71 / 134 |
| tt_025c, −40 °C | 5.60 | 17.90 / 18.55 | 17.3 | 75 / 140 |
| tt_025c, 105 °C | 7.20 | 17.77 / 18.67 | 20.6 | 75 / 149 |
| ff_m40c, −40 °C | 5.62 | 18.21 / 18.67 | 20.3 | 74 / 143 |
| ff_m40c, 105 °C | 7.94 | 18.02 / 18.74 | 23.2 | 85 / 154 |
| ff_m40c, 105 °C, 0.665 V | 7.81 | 16.47 / 17.28 | 20.2 | 77 / 142 |
| ss_105c, R and C ×0.85 | 6.74 | 16.61 / 17.48 | 19.4 | 72 / 134 |
| ff_m40c, R and C ×1.15 | 5.74 | 19.08 / 19.68 | 18.7 | 93 / 175 |

No flag failed to trip and none switched twice; seed 9 (hi) is the worst everywhere. The wall times are with
two seeds at a time. A run costs 122–175 CPU-s, over the 60 s aimed at, for the 0.05 ns steps (the CI-time
issue's). The model bench's comparator step alone at tt_025c read VL 0.2996·vdd, VH 0.6007·vdd and hysteresis
18.19 / 18.11 mV (one ngspice run); the model bench whole and the loop deck were not run on this block by the
helper that built it.

### Divider: fbg edges and select window lost at 6.5 GHz, ss_105c, 0.30 fF (doubled wire loads)
- **Found.** `signoff sim signoff/mdll.toml div --corner ss_105c --at cwire=0.3e-15` on the tree of commit
  375c413: count_errors 23, smallest select-window margin −12.7 ps, path skew 23.1 ps; every 6.5 GHz run
  failed, every 3.5 GHz run passed.
- **Cause.** The last-state decode was too slow for fb's low phase (77 ps): fb rise → clk → o7 → q7 → d0 → dl
  took 130 ps (N = 14 the slowest, q7 at the rail end of the AOI pull-up), so en rose too late or not at all
  (no fbg, fbg following enb, the window opening 12 ps after fb's N-th rise). The window's close (fb → clk → o1
  → xb/selb → sel, 61 ps) and the release's close (ref → M → sel) each left 13 ps before fb falls, against the
  bench's 15 ps. The TSPC flops counted right.
- **Fix** (sizes and stack order, no change of logic; spice/divider.sp): flops 7–9 stages 2–3 and the q7 / q9
  taps at 2 fins; the AOI pull-up at 4 fins; the dl NAND at 2 fins with d0 next to its output; the en latch
  with fb at the rail (2 fins, fb's load still 8 fins) and dl next to en (4 fins); en next to xb in its
  pull-down; the en-gated window pmos at 1 fin (off the timed path); flop 1's stage 3 at 4 fins with its clock
  device next to o1; the window's close pmos at 5 fins, the sel NAND's pull-down at 5, its pull-up at 3; the
  clock inverter 8 / 4 fins with ref's replica and dummy alike (fb and ref see 8 fins each, fbn and refn 24);
  Mb and M at 4 fins.
- **Result** (div bench, tree of commit 8d6678b): count_errors 0 at tt_025c, ss_105c and ff_m40c at 0.15 and
  0.30 fF and at ss_105c −40 °C 0.665 V and ff_m40c 105 °C 0.665 V (each at both loads). Smallest window
  margin 19.6 ps (ss_105c, 0.30 fF, the close before fb's fall); 21.0 ps at ff_m40c, 0.15 fF (the opening after
  fb's fall), 26.6 ps at tt (33.7 before: the window now opens earlier, which centres it at ss). R1 path skew
  0.21 ps at most. Power 0.0541 → 0.0578 mW at tt_025c, 0.15 fF (+7 %). The [[fault]] div_decode_off_by_one,
  applied to a copy, read 44 count errors at tt_025c (not run at ss and ff by hand; CI runs it at every
  corner). The loop bench was not run on the new divider by the helper that sized it.

### The duty-cycle corrector cold (review U4)
- **No clock at ss, −40 °C, 0.665 V** (signoff sim of the dcc bench, ss_105c --at temp=-40 --at vdd=0.665, tree
  of commit 000a2c6: seed 1, 4.5 GHz, 60 % input, preset 0.3417 V, no rising edge). Cause: both lvt starving
  gates sat under threshold at mid-rail; the duty moved 1.3 %/mV at 4.5 GHz and ck_out ran only within 50 mV of
  the rest point. Fix (spice/dcc_cor.sp): an slvt starving pair, 0.43 %/mV; a 40 % input has a clock over
  0.30–0.43 V there. Keep-alive sizes tried in open-loop sweeps, none kept: 3-fin stacks kept a clock at every
  vcont cold but held a 40 % input under 45 % at ff, −40 °C, 3.5 GHz; one fin unstacked reached 49.3 %; gates
  on a mid-rail divider, and lvt nmos with slvt pmos, were worse cold. At 4.5 GHz cold, ck_out stops under about
  0.28 V (held low) and over about 0.43 V (held high), each the level that pumps vcont back.
- **Its cost.** The lower gain widens vcont's span: at ff, 105 °C, 0.665 V the duty error rose from 0.72 to
  1.49 % (mean 1.01 %), at ss with R and C ×0.85 from 0.75 to 1.17 % (inside the 2 % row, over the 1 %
  stretch); ss_105c's mean reads 0.64 %; range_up at ff_m40c over 0.25–0.45 V is 20.2 ps against the plan's
  32 ps (about 39 ps with the lvt pair, open-loop sweep; no row reads it). The 60 % input rests at 0.26 V at
  ff, 105 °C, 0.665 V, where I1 loses headroom: the detector's I1 headroom (pending dcc_sigma) is the next fix.
- **Decks that stopped.** "Timestep too small" at xbias.p1_x0 from a uic start at ff_m40c; at an ideal switch's
  step beside a clock breakpoint at ss_105c; the last time written twice with different values where a PWL
  point sat a rounding away from tstop. Fix (benches/dcc.py, dcc_release.sp, dcc_loop.sp): each seed from its
  operating point with the mc = 0 state as its guess, else from 0 V with every supply and bias ramped over 2 ns
  (0.5 ns stopped the bias block at ff_m40c) and the detector's bias gates held until the clock starts; the
  mc = 0 state from a 20 ns ramped start-up at a 2 ps step (10 ps stopped at ss, −40 °C); presets as 1 S
  conductances ramped over 10 ps in the input's quiet phase; no PWL point at tstop.
- **Recovery from either rail** (row dcc_recover, 500 ns: the clock reaches the corrector when band search
  starts, and lock comes 420 reference cycles, 1.68 µs, later at the earliest). Seed 1 at 4.5 GHz, 40 % input
  from vcont = 0 and 60 % input from vdd: the loop runs free from a ladder of presets from the rail to past
  the rest point, and dcc_recover_ns integrates the distance over the drift along it, to within 1 % of the rest
  duty; dcc_recover_fail counts cases with no way back. Against whole transients (DCC_RECOVER_TRAN=1, outside
  CI, tree of commit a064b3e): tt 72 against 86 ns; ss, −40 °C 67 / 78 against 94 / 85 ns: the ladder reads
  low, as the dump node's follower lags vcont on the way back, well inside the 500 ns.

| run (signoff sim of the dcc bench, one worker) | tree | duty error / mean / σ (%) | edge (ps) | power (mW) | settle (ns) | recover (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt_025c | a53354c | 0.612 / 0.215 / 0.250 | 8.90 | 0.392 | 141.7 | 80.3 | 405 |
| ss_105c | a53354c | 0.910 / 0.644 / 0.236 | 12.72 | 0.322 | 122.8 | 81.1 | 371 |
| ff_m40c | a064b3e | 0.903 / 0.316 / 0.500 | 6.59 | 0.461 | 177.1 | 93.0 | 435 |
| ss_105c, −40 °C, 0.665 V | a53354c | 0.523 / 0.101 / 0.307 | 10.06 | 0.297 | 137.3 | 77.5 | 398 |
| ff_m40c, 105 °C, 0.665 V | a53354c | 1.493 / 1.008 / 0.318 | 8.69 | 0.420 | 93.8 | 70.2 | 423 |
| ss_105c, R and C ×0.85 | a064b3e | 1.167 / 0.778 / 0.292 | 12.72 | 0.338 | 84.4 | 59.5 | 358 |

Every dcc row is met in every run above, the new duty_ss_cold, dcc_edge_ss_cold, dcc_recover and
dcc_recover_ss_cold among them. A corner run costs 358–435 CPU-s (the recovery ladder 33–43, the ramped
start-up 27–34 where the mc = 0 operating point fails), so the dcc bench's CI share rises from about 1080 to
about 1610 CPU-s with the cold crossing's run. Not run: 50 seeds, ff at −40 °C and 0.665 V, DCC_LOOP_CHECK.
`signoff sim` of a bench at one corner runs every `at` of the bench's rows (the cold crossing too), where
`signoff run` keeps to each row's corners, so `make dcc-50 CORNER=…` now runs the crossing as well.

### The bias and pump benches at the cold slow crossing (review U4)
- **No operating point at ss, −40 °C, 0.665 V.** The bias deck at trim code 63: the plain Newton iterations
  failed, gmin and source stepping from where they left off failed, and ngspice's fallback transient op came
  back with every node at 0 V, the supply too. pump_tran.sp (spice/cp.sp of commit 53fd7e0): "trouble with node
  ibcp", ngspice exit 1; on commit 000a2c6 it passed only through dynamic gmin stepping. Fix: `.options
  noopiter` in bias.sp, pump_tran.sp and pump_dc.sp (pump_op.sp and pump_bias.sp had it), so gmin stepping
  starts fresh: code 63 gives 64.30 µA, the ramp's end 64.299 µA. Tried on the bias operating point and not
  kept: rshunt=1e10, itl1=5000, gminsteps=100 (failed), srcsteps=100 (no result), gmin=1e-10 (converged, a
  looser tolerance). The circuit starts; spice/bias.sp is unchanged. The ramp keeps uic: every source is 0 V
  at t = 0, so every node at 0 V is a consistent start.
- **The pump bench's widths sat on a 0.1 ps grid** (edge times 41 ns into the run printed with six digits: the
  reset pulse at the crossing read 15.0 ps and is 14.96 ps). Fix (commit 638dedb): the up and dn widths and the
  skew as trig/targ measures.
- **Rows at the crossing**: bias_start_ss_cold, and from the pump bench pump_mismatch_ss_cold (3 %),
  pump_leak_ss_cold (10 nA), pump_reset_max_ss_cold and pump_reset_min_ss_cold (the plan's 15–30 ps). The
  last misses by 0.04 ps (pending), and the reset pulse is under 15 ps at tt and ff as well.
- **The paths deck's start** (benches/paths.sp, which the loop bench's mismatch decks and the pump bench share):
  from a uic start with the supply already up, seed 2's fbg rose at 0.12 ns at tt_025c on the new divider,
  before the reset had reached it, and the loop bench stopped ("refc rises 0 at the start edge"; signoff sim of
  the loop bench at tt_025c on the tree of commit 078dbc2). Fix (commit 91717e8): the supply ramps from 0 V over
  0.2 ns before the reset and start edges, the stop is armed after the start edge and fbg's rises are read after
  it; seeds 0 and 5 at tt gave delays within 0.013 ps of the old start.

| condition (signoff sim, tree of commit 638dedb; bias on 5f9e713) | start_ok | reset min / max (ps) | mismatch MDLL / PLL (%) | leak MDLL / PLL (nA) | pump CPU (s) |
|---|---|---|---|---|---|
| tt_025c | 1 | 13.44 / 15.09 | 0.12 / 0.93 | 0.020 / 0.83 | 522 |
| ss_105c | 1 | 17.17 / 19.64 | 0.65 / 1.47 | 0.052 / 0.88 | 601 |
| ff_m40c | 1 | 10.82 / 11.98 | 0.08 / 1.50 | 0.025 / 1.66 | 554 |
| ss, −40 °C, 0.665 V | 1 | 14.96 / 16.59 | 0.18 / 0.81 | 0.011 / 1.21 | 550 |
| ff, 105 °C, 0.665 V | 1 | 13.15 / 15.09 | 1.05 / 2.30 | 0.046 / 0.93 | 502 |
| ss, R and C ×0.85 | 1 | 17.24 / 19.68 | 0.65 / 1.46 | 0.053 / 1.17 | 507 |
| ff, R and C ×1.15 | 1 | 10.79 / 11.97 | 0.08 / 0.90 | 0.024 / 1.58 | 509 |
| tt, −40 / 105 °C | 1 / 1 | 12.54 / 13.87, 14.17 / 16.29 | 0.04 / 1.56, 1.06 / 2.17 | 0.016 / 1.49, 0.030 / 0.75 | 524, 530 |
| ff, 105 °C (tree of 5f9e713) | 1 | 12.0 / 14.0 | 1.67 / 3.19 | 0.020 / 1.15 | 455 |

Every bias and pump run above finished; the bias bench takes 21–31 s. Open (signoff/pending): the reset
pulse's lower bound; the PLL-mode mismatch 3.19 % at ff, 105 °C (no row reads it); a pump run costs 500–600
CPU-s (held states 123, transient 88, the pump's mismatch decks 150, the paths' 189 s at the crossing), and the
crossing rows add one such run to CI; the paths deck of seed 3 at ff_m40c stops at a 2 ps step and runs on the
bench's 1 ps retry (pending paths_ff_retry); the bias block's ibcp spans 6.3–14.7 µA where the pump decks feed
an ideal 10 µA (pending pump_icp_bias).

### Crossings on the step's tree (doc/crossings.md)
make crossings JOBS=8 on the tree of commit 8fd2c3d (08:40–09:23 UTC, with one loop bench run and a helper's two
runs beside it): every run of the ring, dcc, div, bias, fcnt, pump and wincmp benches finished at all four
crossings, 2186–3595 CPU-s a crossing. The window comparator, the corrector, the bias and the pump meet every row
they print at every crossing. Missed, all known and pending: the drift at fixed codes (6.25–6.50 %; the two
drift crossing rows), the reset pulse's lower bound (14.96 ps at ss, −40 °C, 0.665 V; 13.1 ps at ff, 105 °C,
0.665 V; 11.7 ps at ff with R and C +15 %; mended in step 6, the crossings not rerun on it), and the project's 25 % of band overlap at ff with R and C +15 %
(22.4 % at 105 °C; the 20 % of band_overlap holds).

### CI run of commit 2fc3e3b
`.ci/run` on a clean clone with an empty HOME (CI=true, shared/ beside it): the spec check 67 of 71 in 2780 s,
every miss in signoff/pending (model_peaking, the two drift crossings, pump_reset_min_ss_cold). The benches took
19,391 CPU-s against 12,850 in the CI run of commit 1d571f8: the new rows' runs (wincmp 873 in seven runs, a
dcc, bias and pump run at the cold slow crossing) and the loop's six runs, 6536 → 9819 CPU-s, longest
1180 → 2675 s wall. The loop's rise is not taken apart: the paths deck's new start (a ramp and a ref pulse in
reset) lengthens each of its 22 mismatch decks a run by about a quarter, and the divider, comparator and
corrector changed in the same step; the loop bench at tt_025c alone on the tree of commit 87eb67d took
1500 / 1570 CPU-s a run. The [[fault]] reruns took 745 s (5 of 5 caught), 3552 s in all, SIGNOFF OPEN, exit 0: over the 3000 s
that this step allows (pending ci_time). An earlier run of commit 775f10b stopped in the model bench (the detector deck lacked the
shared bias block's new ramp parameter; mended in commit 2fc3e3b) and was ended in its faults phase.

## Step 6: pump balance and CI time (issue of pump balance at three sigma and CI within 30 minutes; review U3)

Every figure here is schematic; each run is named by the commit of the tree it ran on.

### The static offset over 50 seeds (U3; doc/pump_balance.md)
make loop-mc on the tree of commit d29583e: the loop bench at N = 18 at each corner with LUARIN_MC_SEEDS=50 (the
pump and PFD deck and the paths deck a seed, mc = 1 in pfd, cp, vco_ring and divider), beside its transistor run.

| corner | mean / sigma of the shift (ps) | pump's sigma / paths' sigma (ps) | worst of 50 (ps) | spur at mean + 3 sigma (dBc) |
|---|---|---|---|---|
| tt_025c | 0.38 / 1.53 | 1.32 / 0.82 | 3.61 | −31.4 |
| ss_105c | 0.37 / 1.80 | 1.50 / 1.11 | 4.89 | −29.9 |
| ff_m40c | 0.65 / 1.64 | 1.49 / 0.64 | 5.00 | −31.3 |

The budget is sigma ≤ 0.75 ps at ff_m40c, so that mean + 3 sigma meets −35 dBc: missed by a factor of 2.2.
With 50 seeds the worst seed misses the spur row at every corner (−31.1 to −33.6 dBc) and the phase_error row
at ss_105c (6.15 ps); the CI's ten seeds hold both. Halving sigma by size alone asks four times the area of
every matched device in the PFD, the pump and the paths (Pelgrom), on refg's and fbg's load and the divider's.
A calibration of the static offset (a phase window on transistors measures it; the calibrating half's step) is
the other way.

### The PFD's reset pulse and the pump's balance (U3; spice/pfd.sp, spice/cp.sp)
- **Reset pulse under 15 ps**: 10.8 ps at ff_m40c, 13.4 ps at tt, 14.96 ps at ss, −40 °C, 0.665 V against the
  plan's 15–30 ps. Cause: two delay stages (an 8-fin NAND and the 48-fin clrb driver). Fix (commit 4e77009): two
  inverters of 4 and 12 fins before the clrb driver, and q's pull-up from n2 at 16 fins. Pump bench (signoff
  sim, trees of commits 4e77009 and f7448fc, the same circuit):

| condition | reset min–max (ps) | gain error (ps) | I_cp MDLL (µA) | K | mismatch (%) | leak (nA) | balance / paths / total sigma, 10 seeds (ps) |
|---|---|---|---|---|---|---|---|
| tt_025c | 20.46–21.50 | 0.84 | 50.2 | 6.81 | 0.116 | 0.020 | 1.54 / 0.56 / 1.39 |
| ff_m40c | 16.67–17.42 | 0.74 | 52.7 | 6.90 | 0.080 | 0.025 | 1.64 / 0.42 / 1.59 |
| ss_105c | 26.03–27.55 | 1.02 | 47.1 | 6.55 | 0.651 | 0.052 | 1.77 / 0.75 / 1.38 |
| ss, −40 °C, 0.665 V | 22.77–23.84 | 0.76 | 45.6 | 6.89 | 0.183 | 0.011 | 1.63 / 0.93 / 1.36 |
| ff, 105 °C, 0.665 V | 20.24–21.39 | 1.02 | 52.6 | 6.68 | 1.052 | 0.046 | 1.57 / 0.55 / 1.42 |

  The added delay is about 1.55 times larger at ss than at ff, so ss_105c's 30 ps caps the ff minimum near
  16.5–17 ps (inverters of 2 and 6 fins: 31.2 ps at ss; of 6 and 16 fins: 15.5 ps at ff). The PFD's gain error
  fell (1.85 → 0.74 ps at ff, 2.74 → 1.02 ps at ss), and the PFD and pump draw about 1 µW more. The loop bench at
  tt_025c on the tree of commit f7448fc met all 16 rows: phase error 3.52 / 3.11 ps, spur −38.68 / −37.01 dBc,
  g_c 0.257 / 0.213, agreement 6.92 / 5.28 % (phase) and 7.14 / 4.87 % (frequency) at N = 14 / 18.
- **What carries the balance's sigma** (each device's threshold moved by 3 sigma alone, ff_m40c, all 178
  devices of PFD and pump; linear sum 1.48 ps): the source stacks, main against replica, 1.06 ps (the top device
  of each stack about half); the 4-fin bias mirrors 0.34 ps at 1 sigma, 0.83 ps at 3 (not linear); the
  reference and feedback flip-flops 0.37 and 0.31; the dump buffer 0.24; the rest under 0.2 each. Across seeds
  the bias mirrors spread I_cp over 22–83 µA at ff_m40c (the architecture holds I_cp within ±15 %), and the shift
  goes as 1/I_cp (shift = −1.75 + 105/I_cp ps, I_cp in µA, correlation 0.81): a fixed charge of about −0.1 fC a
  cycle divided by the current.
- **Attempts at the sigma** (pump and PFD balance, ten seeds each, scratch runs of the pump bench's decks; ten
  seeds give sigma within about ±25 %), at tt / ff_m40c: the design before 1.36 / 1.55 ps; with the longer reset
  1.54 / 1.64; (1) stacks of eight (40 n and 80 p fins), the dump buffer doubled and 16-fin bias mirrors 1.75 /
  4.49 (seed 9 shifted 12.7 ps); (2) the same without the bias change 3.65 / 6.07; (3) sources at twice the fins
  1.87 / 2.84 (larger sources carry a larger fixed charge, which the low-I_cp seeds divide); (4) bias mirrors
  and amplifier tails as stacks of four (commit 8c4711f): 0.94 ps at ff_m40c (total with the paths 0.99 ps, I_cp
  38–65 µA over ten seeds), but I_cp at ss_105c fell to 38.3 µA at VL, under the 40 µA budget (the stacked Nb1
  short of headroom at 0.665 V, 105 °C); reverted (commit 020af91), no loop run on it. Next: stacked bias mirrors
  with headroom at ss, the fixed charge found and cancelled (the switches' charge split), and the paths' own
  0.42–0.93 ps, which alone sit near the 0.75 ps budget.

### CI time
- **The loop deck at ff_m40c, N = 18 runs at 1 ps.** In the CI run of commit 2fc3e3b it stopped at 2 ps at
  9.05 ns ("timestep too small", node xrd.m, the bench driver's first inverter, as the PFD resets) and ran again
  at 1 ps: 1626 CPU-s and 2675 s of wall for that run, the critical path of the whole CI. Attempts (scratch runs
  of that deck, and make loop-mc on the tree of commit d29583e):
  1 fF on the driver's nodes ran past 9.05 ns but stopped at 109 ns, the same node, so the retry wasted nearly
  a whole run (reverted); trap with xmu = 0.45 ran through at 2 ps with 1 fF (not with cwire: stopped at
  17 ns), and so did gear, but both moved the free-running ring's numerical frequency: from the same preset
  the first compared error read −16.35 ps (xmu) and +7.82 ps (gear) against −3.80 ps at 1 ps with trap (trap
  at 2 ps, whose probe set that preset, aimed at −0.49 ps), while the step responses agreed within 0.3 ps.
  Not applied: trap at 2 ps stays the step, with the 1 ps retry.
- **The pump bench's own mismatch decks** (340 of its 502 CPU-s in the CI run of commit 2fc3e3b, read by no
  row; the loop bench runs the same decks) run only with PUMP_MC=1 (make pump-mc). A pump run at tt_025c on the
  tree of commit 51058c4: 258–263 CPU-s on a loaded host (438 before, lighter load).
- **The ISF's checks** (twice the charge at four phases, and kicks on s4 and mx) only print, and cost a third of
  the two ISF runs a noise estimate: the model bench leaves them to make phase-noise. rj_ps at tt_025c 2.0085 ps
  (tree of commit 51058c4) against 2.0105 with them.
- **Pump rows at every corner**: pump_mismatch, pump_leak, pump_reset_min and pump_reset_max, the plan's
  budgets, so the pump bench runs at each corner (three runs more, about 200 CPU-s each).

### Where a loop deck's time goes, and the floor of the loop bench as specified
Scratch runs of the loop bench's main deck at tt_025c, N = 18: the netlist and preset of the loop bench's run
folder of 08:24 UTC on 25 December (the working tree between commits 8fd2c3d and 51058c4, the PFD before its
longer reset) with the top of commit c10f7be; `rusage all`, 20 and 30 ns of the 117 ns deck, alone on the
host unless said:
- **Device evaluation is the cost.** Of 110.9 s for 20 ns, 100.6 s is the matrix load (BSIM-CMG through
  OSDI, 778 devices), 3.8 s factoring and 1.1 s solving (KLU); 3.07 Newton iterations a time point, and every
  step sits at the 2 ps maximum (59,067 points for the whole 117 ns deck in the bench's run). A deck's cost is
  therefore simulated time × 500 points a ns × 3 iterations × the device count: nothing but fewer
  nanoseconds, fewer devices or a longer step makes it cheaper.
- **No load inflation on this host.** Eight copies of a 5 ns deck side by side took 21.0–23.6 CPU-s each
  against 22.8 alone. The loop bench's main deck took 599 / 620 CPU-s at tt_025c, N = 14 / 18 in that run
  (beside other benches) against 888–997 at ss_105c and ff_m40c in the CI run of commit
  7e216fb: the slow and fast corners cost more a nanosecond (not taken apart).
- **The step cannot grow.** 30 ns from the same preset, each against trap at 1 ps (30,116 points, 311
  CPU-s): trap at 2 ps put ck_out's edges within 4.1 ps and the first e_k at −0.94 ps against −3.81 ps;
  a 3 ps maximum step 10.8 ps and +3.84 ps (130 CPU-s); 4 ps 21.5 ps and +12.61 ps (110 CPU-s, 7,420
  points); gear at 2 ps 13.0 ps and +5.69 ps (191 CPU-s, more than trap's 178); gear at 1 ps 3.2 ps. The
  ring's numerical period moves with the step, so trap at 2 ps stays, and its 1 ps retry.
- **The floor as specified.** The specification's two-run form asks ten reference cycles on transistors
  started in lock; the agreement rows add the phase step's 5 and the frequency step's 7 cycles, and the
  trim rows 4: 27 compared cycles, 117 ns a deck, at N = 14 and 18 and three corners, every row's `at` locked.
  The six main decks alone take about 5,500 CPU-s, and the presets, probes and the mismatch decks that the
  phase_error and spur rows need (finding L4, 22 decks a run, the same at N = 14 and 18, and benches share
  no results) bring a run to 1,021 / 1,046 CPU-s at tt_025c, N = 14 / 18 (the run above) and the six to
  10,407 CPU-s in the CI run of commit 7e216fb: the loop bench alone fills the 10,000 CPU-s aim. The
  aim is therefore out of reach without cutting what the locked rows measure, which is not done. On a CI
  machine with 2 cores the run of commit 7e216fb (20,885 CPU-s of benches and the [[fault]] reruns) would
  take over three hours and not land.
- Recorded attempts at CI time (this step and before): content outside the rows moved to make targets
  (the pump bench's mismatch decks, the ISF's checks; earlier the whole lock and the capture runs); the
  compared cycles cut 26 → 22 → 24 and the trim cycles 6 → 4; the ff_m40c, N = 18 stop (capacitors on the
  driver's nodes, an RC-fed driver, xmu and gear); the step (above). The ci_time row stays pending.

### CI run of commit 7e216fb
`.ci/run` on a clean clone with an empty HOME (CI=true, shared/ beside it): SIGNOFF OPEN, exit 0, the spec
check 72 of 75 in 2768 s with every miss in signoff/pending (model_peaking, the two drift crossings), the
[[fault]] reruns 5 of 5 in 963 s, 3752 s in all; the benches 20,885 CPU-s (loop 10,407 in six runs, longest
2768 s wall; ring 2756; model 2473; dcc 1668; div 1025; wincmp 937; pump 872 in four runs; flow 377; fcnt 213;
bias 92; logic 64). For part of the run one scratch ngspice run at nice 10 and two at nice 19 shared the host.
- **Still over 3000 s.** The loop deck at ff_m40c, N = 18 stopped at 2 ps at 9.05 ns (node xrd.m), as in the
  run of commit 2fc3e3b, and its 1 ps retry (main deck 1777 CPU-s against 888–997 at 2 ps) set the spec check's
  length. Scratch runs of that deck (tree of commit 7e216fb) with 5 fF on the driver's nodes stopped at 5.06 ns,
  the same node; a run of the deck of commit 2fc3e3b that saved the node showed trap's step-to-step ringing on m and on the driver's supply
  current (±1.2 µA alternating every step) from the ref edge on, until the start edge's transients broke the
  Newton iteration. Not mended: the damped methods move the ring's numerical frequency (above). Found after
  the run, not applied at this step (no CI run on it): the driver's first inverter fed through 1 kΩ and 10 fF
  from the ideal PWL (its input with no slope corners) ran the same deck through at 2 ps with trap (1166 CPU-s
  alone; scratch run on the tree of commit 7e216fb), e_k −0.01 … −0.53 ps over the held cycles and the phase
  and frequency steps within 0.2 ps of the 1 ps run's (−4.86 / −4.67 ps against −5.00 / −4.53 at the steps).
  But the whole loop bench at ff_m40c, N = 18 with that input (signoff sim, same tree) stopped in its probe
  deck at 2 ps, 13.06 ns in, at the new input node (xrd.ai), and ran again at 1 ps: the RC moves the stop, as
  the capacitors did. Not a fix; the stiff nodes that trap rings on remain the open question. The [[fault]]
  reruns ran side by side (longest 448 s wall, the flow's) and the phase took 963 s.
- **The PFD's longer reset pulse** costs spur margin at ss_105c, N = 18: −35.2 dBc (−37.5 in the run of commit
  2fc3e3b), the worst shift of the ten seeds there 2.69 ps (1.68 before); phase error 3.79 ps. Every reset row
  is met: 16.7 ps at ff_m40c, 27.6 ps at ss_105c, 22.8–23.8 ps at the cold slow crossing. g_c fell to
  0.191–0.272 (0.223–0.319 before), bw_fit 7.9–12.4 MHz, agreement 4.3–12.3 %.
- Not run on this tree: make loop-mc (its record is of the tree of commit d29583e, before the PFD's change),
  make crossings (of the tree of commit 8fd2c3d).

## Step 7: the calibrating half held to the transistors (issue of the calibrating half; review U5)

Every figure here is schematic unless it says model; each run is named by the commit of the tree it ran on.

### Phase window flops on transistors (spice/pwin.sp, benches/pwin.*)
Per side a 2+2-fin input inverter (4 fins on refg and on fbg, against the PFD's 16), a 4-fin buffer, then a 4-fin
inverter, 3.2 kΩ × r_spread and an 8-fin clock driver; six-NAND flops with 6-fin master gates, preset on cp_en;
pe_late = NOR(late flop, early flop), so fbg early past its own high phase reads early only, as in the model. The
bench steps the skew by 0.5 ps (mc = 0 over 4–18 ps either side; seeds 1–10 within 2 ps of the mc = 0 bounds),
with checks at 0, ±20, −161 and +136 ps and with en low. signoff sim of the pwin bench at each corner and
temperature end, commit cb6d07f (helper branch h22-pwin), 139–203 CPU-s a run on a loaded host:

| corner | T (°C) | early min–max (ps) | late min–max (ps) | σ early / late (ps) | wrong flags |
|---|---|---|---|---|---|
| ss_105c | −40 | 10.23–12.22 | 10.26–12.68 | 0.85 / 0.73 | 0 |
| ss_105c | 105 | 11.25–13.74 | 11.73–14.27 | 0.92 / 0.79 | 0 |
| ff_m40c | −40 | 7.26–8.82 | 7.73–9.33 | 0.51 / 0.46 | 0 |
| ff_m40c | 105 | 8.75–10.24 | 8.77–10.25 | 0.61 / 0.46 | 0 |
| tt_025c | −40 | 8.80–10.25 | 8.83–10.80 | 0.61 / 0.59 | 0 |
| tt_025c | 105 | 9.72–11.77 | 10.24–12.29 | 0.76 / 0.59 | 0 |

Against the project's 7–15 ps the margins are thin: 0.26 ps at ff_m40c, −40 °C and 0.73 ps at ss_105c, 105 °C.
Seed 9 is the worst at every corner (the whole window 1–1.5 ps later). Flags settle 44–84 ps after the later edge;
2.1–3.6 µW at 250 MHz. Not run: the crossings, doubled wire loads.
- **2-fin gates throughout, three 2-fin inverters of delay:** σ 1.2–1.4 ps at tt (6 seeds; the input inverters
  and the flop gates about 1 ps each). Fix: the input buffered 2 → 4 fins, the flops at 6 fins.
- **Gate delays alone** (commit 2118b73): 8.3 ps at ff_m40c, −40 °C and 13.6–13.8 ps at ss_105c, 105 °C, a
  spread of 1.65 with about ±1.5 ps of mismatch on top. Fix: part of the delay from a resistor into the clock
  driver's gate (R spreads ±15 % only): spread 1.55. 4 kΩ (commit c94a98e) read 15.28 ps at ss_105c, 105 °C
  (seed 9); 3.2 kΩ (commit cb6d07f) 14.27 ps, with 7.26 ps at ff_m40c.
- **A 2-fin output latch** left the flags unsettled 100 ps after the later edge at ss_105c. Fix: 4 fins.
- **Numerics:** the pwin deck stopped at 2 ps at ff, −40 °C as a flop resolved (n1 108 mV over vdd, stack nodes
  94 mV under ground), with trap and with gear. Fix in the bench: gear with trtol = 1 and a 1 ps retry (not
  needed in the final runs); the operating point at ss, −40 °C, 0.665 V (seed 10) through noopiter, as bias.sp.
- **The loop with the block** (signoff sim of the loop bench at tt_025c, N = 18, commit cb6d07f): locked,
  pe_flag_cycles 0 (all eleven held cycles read 00), phase_err_mc0 0.568 ps (0.691 on commit c10f7be),
  phase_err 2.99 ps (3.11), spur −37.31 dBc (−37.01), g_c 0.232 (0.213), power 1.3697 mW (1.3668). The main
  deck took 900 against 768 CPU-s (+17 %, the same 59,067 points), the presets 152 against 120.
- **The model's window fitted at the corner:** the model bench runs the window deck at mc = 0 (benches/pwin.py
  model_window) beside its other fits and writes pe_window as the two bounds' mean magnitude: 10.24 ps at
  tt_025c (signoff sim of the model bench on the tree of commit de4d294: every row as before but lock_time 1.81 µs
  with PLL mode's window hand-over, lock_worst 3.762 µs, ramp_trim 21, model_peaking 2.19 dB still missed;
  fit 558 CPU-s, the run 900 CPU-s beside a CI run).
- **The window's load in the pump's decks:** with the block on refg and fbg in pump_tran.sp and pump_mc.sp (a
  scratch copy of commit 8f52ead), cp_offset_signed read 1.2236 against 1.0108 ps at tt_025c and 1.2947 against
  1.2095 at −40 °C, 0.665 V; the pump's decks now carry the block, and paths.sp's stand-in loads on refg and fbg
  grew by its 2+2 fins (commit cb91c56).

### The ramp across trim steps (U5)
- **The ramp made no trim step, so ramp_phase (0.001 ps) could not fail.** It started where vctrl sat inside
  the window. Fix: tb/ramp_tb.sv holds the band nearest N f_ref through the BAND override, scales the fitted
  surface so the ring at vmid is off by the worst band residual (half the largest band step plus one count,
  4.4–5.7 %), and tilts it in temperature so the drift at the lock point is 6.50 % (the ff, 105 °C, 0.665 V
  crossing's drift at fixed codes) either way; of the four starts it runs the one with the least trim margin.
  A residual and a drift on opposite sides make no step, since the window covers them. Row ramp_trim counts
  the steps (≥ 1). signoff sim of the model bench, tree of commit 9669c72 (ramp_trim_steps / ramp_phase_ps /
  ramp_edge_errors, worst of N = 14 and 18): tt_025c 21 / 7.81 ps / 0, ss_105c 18 / 7.25 ps / 0, ff_m40c
  21 / 7.38 ps / 0, ff at 105 °C and 0.665 V 21 / 7.55 ps / 0. The ring slowed when hot in every run, trim
  went up 18–24 codes (to code 56 of 63) with no saturation, and the first step came at 33–52 °C. A step
  reads one comparison of T_ref · Δf/f (−7.81 ps at tt, N = 14) and decays by 0.85 a comparison. The other
  same-side start (fast when hot, vctrl low) reads 8.21 ps at tt in 9 downward steps (run by hand in Icarus
  from that run's folder; not in CI, about 100 CPU-s a corner more).
- The model's trim steps are the mean step of a quadratic through codes 0, 32 and 63, under the largest step
  the ring bench measures (0.241 %), so its peaks sit under the transistor loop's trim_peak (8.55–10.8 ps);
  a 0.25 % step would read about 10 ps, under the 20 ps row.
- A ramp that never locks now reads its rows as not measured; before, its edge_errors of −1 summed into
  ramp_edges and passed.

### The model against the transistors: the loop gains (U5)
- **The cycle model's g_c read 0.74–0.88 of the transistors'.** It carried the pump's held-state current as its
  charge per error, no kick and g_p = 0. Each cause was taken out of or added to the model over the same loop
  runs' own transistor e_k (Icarus only, the same parameter files; helper branch h22-gain), gc_ratio at tt 14 /
  tt 18 / ss 14 / ss 18 / ff 14 / ff 18:

| model | tt 14 | tt 18 | ss 14 | ss 18 | ff 14 | ff 18 |
|---|---|---|---|---|---|---|
| held current, no kick (as before) | 0.739 | 0.880 | 0.859 | 0.763 | 0.836 | 0.761 |
| + the pump's charge against skew | 0.807 | 0.960 | 0.939 | 0.837 | 0.909 | 0.828 |
| + the R bypass's kick | 0.807 | 0.961 | 0.939 | 0.838 | 0.911 | 0.829 |
| + injection's pull (as built) | 0.980 | 1.112 | 1.049 | 0.993 | 1.073 | 0.995 |

  - **The PFD and pump's charge per skew** (pump_tran.sp through the pump bench's tran_run, vctrl held at vmid,
    a table at 0, ±2, ±5, ±10 and ±20 ps): near lock its slope is 1.10 / 1.17 / 1.13 times the held current at
    tt / ss / ff, against 1.01–1.04 over ±20 ps (the pump bench's cp_gain_ratio takes the wide slope).
  - **The R bypass's kick** (benches/model_byp.sp: 1 fC into the filter alone in MDLL mode): R_byp 487 / 693 /
    329 Ω; g_p +0.006 to +0.027, g_c unchanged.
  - **Injection's own pull** (the whole top with cp_en low and vctrl at the lock preset, ref's edges dithered by
    ±4 ps; benches/loop.py inj_fit): the PFD sees 1 + a times the ring's own gap, a = 0.039–0.071, and b =
    −0.013 to −0.045 of the gap stays in the next injection (fit residual 0.02–0.07 ps). In the tt, N = 14 loop
    at the phase step's edge refg's delay from ref grows by 0.12 ps, fbg's shrinks by 0.03 ps and fb arrives
    0.15 ps earlier: 0.30 ps beyond the 4 ps step. The fit reads it mostly as lasting correction.
  - K_VCO: the line through the two free-running points is within 3 % of the loop's dE/dv at tt (kept).
- **As built** (signoff sim of the loop bench, commit 1d63e5c unless named; transistors' g_c / model's g_c /
  gc_ratio, agreement phase / frequency): tt 14 0.2566 / 0.2519 / 0.982, 1.30 / 1.45 %; tt 18 0.2130 / 0.2376 /
  1.115, 2.80 / 5.07 %; ss 14 0.2023 / 0.2122 / 1.049, 3.95 / 1.92 %; ss 18 0.1909 / 0.1896 / 0.993 (transistors on
  commit 2362d50, the model part rerun by hand on commit 1d63e5c), 4.39 / 0.71 %; ff 14 0.2471 / 0.2651 / 1.073,
  5.65 / 6.08 %; ff 18 0.2718 / 0.2705 / 0.995 (main deck stopped at 2 ps, rerun at 1 ps), 5.35 / 2.86 %. Rows
  model_gc_ratio_min / _max (0.8–1.2) met at all six; the agreement rows read 0.7–6.1 % (5–12 % before).
- **Open:** gc_ratio at tt_025c, N = 18 is 1.115, over the 10 % aimed at: the loop's charge per skew differs
  between N = 14 and 18 (66.0e6 against 59.7e6 V/s of settled vctrl a second for the same step), which the pump
  deck (ibcp an ideal 10 µA) cannot show. g_p is off by up to 0.032 (model 0.039 / 0.043 / 0.067 / 0.075 /
  0.021 / 0.036 against 0.027 / 0.039 / 0.059 / 0.071 / 0.053 / 0.021); the ff pair errs in opposite directions
  with N, cause not found. The full event model (model/cp_lpf.sv, mdll_model.sv) that the model, logic and ramp
  benches run still carries the held current with no kick and no pull, and the model bench writes none of the
  new keys. The injection deck costs about half a main deck in each loop run.

### PLL mode: the hand-over on the phase window, and peaking under 1 dB (attempt of the new design)
- **Logic** (rtl/seq.sv, merged): PLL mode ends after 16 window readings inside in a row (counted from its
  cycle 8) or at a ceiling of 168 cycles. A flagged PLL mode can still read inside the window with vctrl past
  VH and retry early, so the worst sequence is forced in tb/model_tb.sv +worst (window flags late in every PLL
  mode, cmp_lo then cmp_hi) and printed as lock_worst_us (project row lock_worst, 4 µs). The sequence's worst
  is 425 + 3 P + 4 = 933 cycles at P = 168 (seq.sv counts a retry as 16 + P, where the architecture's sum
  counts 52 + P). Logic bench with the filter as built (signoff sim on the tree of commit b0153e9): failures
  0, 23 cases; pll_window hands over after 45 cycles (lock 1.80 µs), pll_ceiling at 168 (2.29 µs), retry_two
  595 cycles.
- **Attempt 4 (the first of the new design; helper branch h22-pll, not merged):** R1 220 kΩ, C1 820 fF, C2 20 fF
  (C1 + C2 kept at 0.84 pF for the MDLL mode) and the PLL-mode pump at I_cp/31 by fins (Ndx 4 × 120, measured
  I_cp/25.7–28.6). Model bench (signoff sim, commits b91b9ff and a94fc2d): peaking 0.55 / 0.49 / 0.83 dB at
  tt_025c / ss_105c / ff_m40c, loop_bw 18.4 / 23.5 / 14.5 MHz, lock_worst 3.762 µs, PLL mode 88–168 cycles
  (17–26 ps at the hand-over at ss, where it reaches its ceiling). It fails twice on transistors:
  the loop bench at ss_105c, N = 18 reads spur −34.95 dBc against −35 (−35.2 in the CI run of commit 7e216fb;
  the static error without mismatch 1.26 against 1.10 ps), and at about 1.8 µA the PLL-mode pump has no
  usable charge against skew (a scratch pump deck at tt_025c with inj_en = 0: about −124 aC a cycle at zero
  skew and a negative slope, against 7.8 µA of slope and −47 aC as built): the switches' charge, about
  0.1 fC, swamps I_pll × 20 ps (36 aC), and a −124 aC offset at 1.8 µA would sit near 70 ps, outside the
  window. Attempt 5: the R bypass at 24 fins a side: −34.92 dBc, g_p 0.072 → 0.064, no better (reverted).
  Not built: a PLL-mode-only C1 of 2.4–3.2 pF, which keeps I_pll near I_cp/7 (luarin.pll_peaking scan: C1
  3.2 pF, R 50 kΩ, C2 20 fF, I_pll × 1.0: 0.89 dB, 12.0–20.1 MHz, 144 cycles to 40 ps).
- Found on the way: the loop bench's free-running preset decks start with uic and the supply up, so the
  pump's start-up kick lands on vctrl; with C2 at 20 fF it moved vctrl by 100–150 mV for about 4 ns and the
  tt_025c, N = 18 run locked on band 10 at 435 mV (spur −31.7 dBc). A ramped start or a later free-running
  window (9–11 ns in a scratch run) mends it (pending deck_starts).

### CI run of commit 8ba0ffd
`.ci/run` on a clean clone with an empty HOME (CI=true, shared/ beside it): **SIGNOFF FAIL**, the spec check 77
of 85 in 3774 s, the [[fault]] reruns 5 of 5 in 776 s, 4574 s in all; the benches 26,113 CPU-s (loop 15,494 in
six runs, longest 3774 s wall; ring 2457; model 2595; dcc 1422; pwin 932 in six; wincmp 935; div 828; pump 699,
its cold run not counted; flow 386; fcnt 203; bias 92; logic 71). Besides the three pending misses:
- **The spur at ss_105c, N = 18: −34.58 dBc** (−35.2 in the CI run of commit 7e216fb). The pump bench's own
  mismatch decks at ss_105c, seeds 1–5 (PUMP_MC=1, signoff sim on the trees of commits c10f7be and 8ba0ffd)
  take it apart: with the window's input inverters on refg and fbg in the pump's decks and 2+2 more fins on the
  paths deck's stand-in loads, seed 5's pump shift goes from −4.32 to −4.49 ps and its paths shift from +1.63 to
  +1.53 ps, the total from −2.69 to −2.96 ps; the run's spur without mismatch (−45.47 dBc) with the old shift would
  sum to −35.17 dBc. Not mended at this step (pending mdll:spec:spur): the window's input load is to be cut, or the
  pump balance's sigma (finding U3).
- **The pump bench at the cold slow crossing stopped**: pump_tran.sp with the window flops enabled found no
  operating point at ss, −40 °C, 0.665 V ("trouble with node ibcp", after gmin stepping), so the four
  pump_*_ss_cold rows read not measured. Fix (commit 5ba5b70): the flops held cleared (en low) in the pump's
  decks, the input stages still switching; signoff sim of the pump bench at that crossing on that tree met its
  rows (reset 22.76–23.84 ps, mismatch 0.183 %).
- The ff_m40c loop decks at N = 14 and 18 both stopped at 2 ps (node xrd.m, 13.1 and 9.0 ns) and ran at 1 ps.
- Met with the new parts: pwin rows at every corner and end (7.26–14.27 ps), loop_pe_flags 0 everywhere,
  gc_ratio 0.929–1.009 (every corner and N within 10 % in this run), ramp_trim 18–21, lock_worst 3.762 µs,
  lock_time 1.81–1.86 µs.

## Records of built parts (moved from signoff/pending, which lists only what is open)

- **The noise estimate** (noise_estimate): built: luarin/noise.py, estimate(workdir, header, netlist, ndiv) for the model bench, with its decks benches/noise_*.sp and `make phase-noise`: the ring's ISF from charge kicks, .noise of a starved stage at ten points of the cycle, the tuning stage and bias, pump and filter, corrector and buffer, through the MDLL's reset and loop, 10 kHz-125 MHz, the reference noiseless; --param cwire=0.3e-15 runs it at doubled wire loads. On the scaled ring (python3 -m luarin.noise, N = 14 / 18): rj_ps 2.011 / 2.005 at tt_025c (commit c6b44e9), 2.279 / 2.062 at ss_105c and 1.664 / 1.683 at ff_m40c (commit 53fd7e0), inside the project's 2.5 ps budget (jitter_budget) and the specification's 3 ps stretch; at 0.30 fF 1.922 / 1.958, 2.235 / 1.895 and 1.677 / 1.609 ps. The tuning stage's and bias's white noise still sets most of it (1.55-2.06 ps), against the plan's 1.3 ps in all; the free-running ring's estimate lies 14.6-17.9 dB over the thermal floor of a ring at its power (design notes, step 4). The reference's own noise is not in it
- **The circuit [[fault]] that moves a model row** (fault_model_circuit): built and caught at every corner in the CI runs of commits 5a26c78, c043b9b, 1d571f8, 2fc3e3b and 7e216fb (faults 5 of 5; in the CI run of commit bea6a25 signoff refused it, as loop_bw failed without the fault at 25.15 MHz, mended by the PLL-mode current of commit 1d571f8): tests/faults/cp_pll_switch.patch (the pump's PLL-mode switch on inj_en instead of its complement) with fails = spec:loop_bw; on a patched copy at tt_025c (signoff sim of the model bench) it read bw_mhz 125 (f_ref/2, a lower bound: the PLL mode's |H| stays above -3 dB), bw_min_mhz 1.15 (MDLL mode, g_c 0.03) and peaking_db 5.6, so loop_bw, model_bw_min and model_peaking missed. Not run at ss_105c and ff_m40c
- **The layout [[fault]]** (fault_layout): built and caught in the CI runs of commits 5a26c78, c043b9b, 1d571f8, 2fc3e3b and 7e216fb (faults 5 of 5): no analog block is drawn on this kit, so the layout [[fault]] is the logic's flow's, tests/faults/flow_period_ns.patch (the reference period written in ns, 4.0, in the flow's SDC, which asap7 counts in ps). Applied with patch -p1 to a copy of commit b200bf8 (git archive), signoff sim of the flow bench at tt_025c read setup_slack_ns -0.8409 and hold_slack_ns -0.2049 (flow_setup and flow_hold missed, flow_route met; 390 s wall, which the [[fault]] check adds to a CI run) against 0.6261 and 0.0193 unpatched
