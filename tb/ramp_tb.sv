// ==============================================================================
// ramp_tb.sv            Lock held through the temperature ramp
// ==============================================================================
`timescale 1ps / 1fs

module ramp_tb;
  import mdll_params::*;

  localparam real US             = 1e6;    // ps
  localparam real LOCK_LIMIT_US  = 4.0;
  localparam real T_COLD         = -40.0;
  localparam real T_HOT          = 105.0;
  localparam real PHASE_LIMIT_PS = 20.0;
  localparam int  STEP_WATCH     = 32;     // comparisons watched after a trim step

  // worst start
  // Drift at fixed codes from -40 to 105 C: 6.50 % at ff devices, 105 C, 0.665 V (Crossings, section 2,
  // ring_drift; make crossings on the tree of commit 8fd2c3d), the largest that the ring bench and the
  // crossings record. The ring's surface is tilted in temperature until the drift at the lock point reads
  // this, either way.
  localparam real DRIFT_WORST    = 0.0650;

  logic       compared;
  real        temp = T_COLD;
  int         ring_edges;

  `include "mdll_harness.svh"

  mdll_cycle u_model (
    .ref_clk(ref_clk), .band(band), .trim(trim), .ndiv(ndiv), .cnt_en(cnt_en), .cnt_rst(cnt_rst),
    .rstb_div(rstb_div), .inj_en(inj_en), .vc_hold(vc_hold), .cp_en(cp_en), .temp(temp), .c(c), .ovf(ovf),
    .cmp_hi(cmp_hi), .cmp_lo(cmp_lo), .pe_early(pe_early), .pe_late(pe_late), .vctrl(vctrl), .e_k(e_k),
    .compared(compared), .edge_errors(edge_errors), .ring_edges(ring_edges)
  );

  // ------------------------------------------------------------------------------
  // worst start: band residual and drift on the fitted surface
  // ------------------------------------------------------------------------------
  // Four starts, c = 2 d + r. Drift d = 0: the ring slows when hot, vctrl rises and trim steps up; d = 1: it
  // speeds up, vctrl falls, trim steps down. Residual r = 0: the ring at vmid is slow by the residual, vctrl
  // locks above vmid; r = 1: fast, below.
  real scale[4];
  real tilt[4];             // f(105 C) / f(-40 C) added to the fitted surface
  real drift_fit[4];        // the corner's own, at the lock point
  real v_lock[4];
  real demand[4];           // trim asked at the hot end beyond the window's edge (negative: none)
  real reach[4];            // trim from code 32 that way

  function automatic int dir_of(input int c);
    return (c < 2) ? 1 : -1;
  endfunction

  function automatic int side_of(input int c);
    return (c % 2 == 0) ? 1 : -1;
  endfunction

  function automatic real tilt_at(input real t, input real hot);
    return 1.0 + (hot - 1.0) * (t - T_COLD) / (T_HOT - T_COLD);
  endfunction

  // vctrl where f = f_target on band b, trim 32, at temperature t (bisection, f rises with vctrl)
  function automatic real vctrl_for(input logic [3:0] b, input real f_target, input real t);
    real lo;
    real hi;
    real mid;
    lo = 0.0;
    hi = vdd;
    for (int k = 0; k < 60; k++) begin
      mid = 0.5 * (lo + hi);
      if (ring_freq(b, 6'd32, mid, t) < f_target) lo = mid;
      else hi = mid;
    end
    return 0.5 * (lo + hi);
  endfunction

  function automatic logic [3:0] nearest_band(input real f_target);
    logic [3:0] best;
    best = 4'd0;
    for (int b = 1; b < 16; b++)
      if ($abs(ring_freq(4'(b), 6'd32, vmid(), T_COLD) / f_target - 1.0)
          < $abs(ring_freq(best, 6'd32, vmid(), T_COLD) / f_target - 1.0)) best = 4'(b);
    return best;
  endfunction

  // Half the largest band step at vmid plus one count of 8 N, at the cold end: the band search's worst
  // residual (the architecture's sequence and budget).
  function automatic real band_residual(input int n);
    real step;
    real largest;
    largest = 0.0;
    for (int b = 0; b < 15; b++) begin
      step = ring_freq(4'(b + 1), 6'd32, vmid(), T_COLD) / ring_freq(4'(b), 6'd32, vmid(), T_COLD) - 1.0;
      if (step > largest) largest = step;
    end
    return 0.5 * largest + 1.0 / (8.0 * n);
  endfunction

  // every start on the unchanged surface: scale, tilt, and the trim that the hot end asks for
  task automatic plan_starts(input logic [3:0] b, input real f_target, input real residual);
    int   d;
    real  f_edge;
    real  v_edge;
    for (int c = 0; c < 4; c++) begin
      d = dir_of(c);
      scale[c] = f_target * (1.0 - side_of(c) * residual) / ring_freq(b, 6'd32, vmid(), T_COLD);
      v_lock[c] = vctrl_for(b, f_target / scale[c], T_COLD);
      drift_fit[c] = ring_freq(b, 6'd32, v_lock[c], T_HOT) / ring_freq(b, 6'd32, v_lock[c], T_COLD) - 1.0;
      tilt[c] = (1.0 - d * DRIFT_WORST) / (1.0 + drift_fit[c]);
      v_edge = (d > 0) ? vh() : vl();
      f_edge = scale[c] * tilt[c] * ring_freq(b, 6'd32, v_edge, T_HOT);
      demand[c] = d * (f_target / f_edge - 1.0);
      reach[c] = d * (ring_freq(b, (d > 0) ? 6'd63 : 6'd0, v_edge, T_HOT) / ring_freq(b, 6'd32, v_edge, T_HOT) - 1.0);
    end
  endtask

  // the chosen start's scale and tilt written into the surface at every fitted temperature
  task automatic apply_start(input int c);
    real k;
    for (int t = 0; t < n_temps; t++) begin
      k = scale[c] * tilt_at(s_temp[t], tilt[c]);
      for (int b = 0; b < 16; b++)
        for (int j = 0; j < 3; j++) s_f[t][b][j] = k * s_f[t][b][j];
    end
  endtask

  // ------------------------------------------------------------------------------
  // through the ramp: |e_k| at every comparison, trim steps, lock
  // ------------------------------------------------------------------------------
  bit  ramping    = 1'b0;
  real phase_peak = 0.0;
  real step_peak  = 0.0;
  int  since_step = STEP_WATCH;
  int  trim_steps = 0;
  int  steps_up   = 0;
  int  steps_down = 0;
  int  trim_low   = 32;
  int  trim_high  = 32;
  real temp_first = 0.0;
  int  sat_cycles = 0;
  int  unlocks    = 0;
  int  over_limit = 0;
  logic [5:0] trim_was = 6'd32;

  bit  step_trace = 1'b0;
  real e_before   = 0.0;

  always @(compared) begin
    if (ramping) begin
      if ($abs(e_k) > phase_peak) phase_peak = $abs(e_k);
      if (since_step < STEP_WATCH) begin
        if ($abs(e_k) > step_peak) step_peak = $abs(e_k);
        if (step_trace && trim_steps == 1)
          $display("step trace: comparison %0d after the first step, e_k %0.3f ps (%0.3f before), vctrl %0.4f V",
                   since_step + 1, e_k * 1e12, e_before * 1e12, vctrl);
        since_step++;
      end else begin
        e_before = e_k;
      end
      if ($abs(e_k) * 1e12 > PHASE_LIMIT_PS) begin
        if (over_limit == 0) $display("CHECK FAIL ramp: |e_k| %0.2f ps at %0.1f C", e_k * 1e12, temp);
        over_limit++;
      end
    end
  end

  always @(trim) begin
    if (ramping) begin
      if (trim_steps == 0) temp_first = temp;
      trim_steps++;
      if (trim > trim_was) steps_up++;
      else steps_down++;
      if (int'(trim) < trim_low) trim_low = int'(trim);
      if (int'(trim) > trim_high) trim_high = int'(trim);
      since_step = 0;
    end
    trim_was = trim;
  end

  always @(posedge ref_clk) if (ramping && trim_sat === 1'b1) sat_cycles++;
  always @(negedge locked) if (ramping) unlocks++;

  initial begin
    int n;
    int c;
    string drift_arg;
    string side_arg;
    real rate;
    real f_target;
    real residual;
    real t_release;
    real t_locked;
    real t_start;
    int n_errors;
    logic [3:0] b;
    logic [31:0] word;

    case_name = "ramp";
    if (!$value$plusargs("ndiv=%d", n)) $fatal(1, "ramp_tb: no +ndiv=N");
    if (!$value$plusargs("rate=%f", rate)) $fatal(1, "ramp_tb: no +rate=C_PER_MS");
    if (!$value$plusargs("drift=%s", drift_arg)) drift_arg = "worse";
    if (!$value$plusargs("residual=%s", side_arg)) side_arg = "worse";
    if (drift_arg != "slow" && drift_arg != "fast" && drift_arg != "worse")
      $fatal(1, "ramp_tb: +drift=%s: slow, fast or worse (the ring when hot)", drift_arg);
    if (side_arg != "high" && side_arg != "low" && side_arg != "worse")
      $fatal(1, "ramp_tb: +residual=%s: high, low or worse (vctrl against vmid)", side_arg);
    step_trace = $test$plusargs("step_trace");
    wait (loaded);
    if (n_temps < 2 || s_temp[0] != T_COLD || s_temp[n_temps - 1] != T_HOT)
      $fatal(1, "ramp_tb: the ring surface must be fitted at %0.0f and %0.0f C", T_COLD, T_HOT);

    // start: the band nearest N f_ref, the residual either side, the drift either way; the least trim margin
    f_target = n * 1e12 / t_ref_ps;
    b = nearest_band(f_target);
    residual = band_residual(n);
    plan_starts(b, f_target, residual);
    c = -1;
    for (int k = 0; k < 4; k++) begin
      $display("ramp start %0d: band %0d, vctrl %0.4f V (%s vmid by %0.3f %%), drift fitted %0.3f %% -> %0.3f %%, trim asked %0.3f %% of %0.3f %%",
               k, b, v_lock[k], (side_of(k) > 0) ? "above" : "below", residual * 100.0, drift_fit[k] * 100.0,
               -dir_of(k) * DRIFT_WORST * 100.0, demand[k] * 100.0, reach[k] * 100.0);
      if ((drift_arg == "worse" || (drift_arg == "slow") == (dir_of(k) > 0))
          && (side_arg == "worse" || (side_arg == "high") == (side_of(k) > 0))
          && (c < 0 || reach[k] - demand[k] < reach[c] - demand[c])) c = k;
    end
    apply_start(c);

    // reset; NDIV and the band held by the override take effect when the enable is set again
    // The search would take the neighbour, which lies nearer than the residual, so the band is held.
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n     = 1'b1;
    t_release = $realtime;
    repeat (2) @(posedge ref_clk);
    reg_write(3'd0, 8'h06);
    word = n;
    reg_write(3'd1, word[7:0]);
    reg_write(3'd2, {4'd0, b});
    reg_write(3'd0, 8'h07);

    // lock at the cold end, then the ramp to the hot end
    t_locked = -1.0;
    while ($realtime < t_release + 2.0 * LOCK_LIMIT_US * US && t_locked < 0.0) begin
      @(posedge ref_clk);
      if (locked === 1'b1) t_locked = $realtime;
    end
    check(t_locked > 0.0, "no lock at the cold end");
    if (t_locked < 0.0) begin
      $display("RESULT ramp lock_us=-1 edge_errors=-1 phase_ps=-1 trim_steps=0 trim_peak_ps=-1 failures=%0d temp_end=%0.1f start=%0d dir=%0d band=%0d residual_pct=%0.3f drift_fit_pct=%0.3f drift_pct=%0.3f trim_asked_pct=%0.3f trim_reach_pct=%0.3f steps_up=0 steps_down=0 trim_low=-1 trim_high=-1 first_step_c=-1 sat_cycles=0 trim=%0d vctrl=%0.4f",
               failures, temp, c, dir_of(c), b, -side_of(c) * residual * 100.0, drift_fit[c] * 100.0,
               -dir_of(c) * DRIFT_WORST * 100.0, demand[c] * 100.0, reach[c] * 100.0, trim, vctrl);
      $finish;
    end
    check(band == b, $sformatf("locked on band %0d, not the held band %0d", band, b));
    $display("ramp locked: band %0d, vctrl %0.4f V (vmid %0.4f, VL %0.4f, VH %0.4f), trim %0d", band, vctrl, vmid(),
             vl(), vh(), trim);
    repeat (16) @(posedge ref_clk);
    n_errors = edge_errors;
    trim_was = trim;
    ramping  = 1'b1;
    t_start  = $realtime;
    while (temp < T_HOT) begin
      @(posedge ref_clk);
      temp = T_COLD + rate * ($realtime - t_start) / 1e9;
      if (temp > T_HOT) temp = T_HOT;
    end
    repeat (16) @(posedge ref_clk);
    ramping = 1'b0;

    check(unlocks == 0 && locked === 1'b1, $sformatf("lock lost %0d times in the ramp", unlocks));
    check(edge_errors == n_errors, $sformatf("%0d missing or extra edges", edge_errors - n_errors));
    check(over_limit == 0, $sformatf("%0d comparisons over %0.0f ps", over_limit, PHASE_LIMIT_PS));
    check(search_fail === 1'b0, "search_fail");
    $display("RESULT ramp lock_us=%0.4f edge_errors=%0d phase_ps=%0.3f trim_steps=%0d trim_peak_ps=%0.3f failures=%0d temp_end=%0.1f start=%0d dir=%0d band=%0d residual_pct=%0.3f drift_fit_pct=%0.3f drift_pct=%0.3f trim_asked_pct=%0.3f trim_reach_pct=%0.3f steps_up=%0d steps_down=%0d trim_low=%0d trim_high=%0d first_step_c=%0.1f sat_cycles=%0d trim=%0d vctrl=%0.4f",
             (t_locked - t_release) / US, edge_errors - n_errors, phase_peak * 1e12, trim_steps, step_peak * 1e12,
             failures, temp, c, dir_of(c), b, -side_of(c) * residual * 100.0, drift_fit[c] * 100.0,
             -dir_of(c) * DRIFT_WORST * 100.0, demand[c] * 100.0, reach[c] * 100.0, steps_up, steps_down, trim_low,
             trim_high, temp_first, sat_cycles, trim, vctrl);
    $finish;
  end

endmodule
