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
