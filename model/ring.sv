// ==============================================================================
// ring.sv               Ring oscillator with reference injection
// ==============================================================================
`timescale 1ps / 1fs

module ring
  import mdll_params::*;
(
  input  logic       ref_clk,
  input  logic       sel,
  input  logic [3:0] band,
  input  logic [5:0] trim,
  input  real        vctrl,
  input  real        temp,
  output logic       fb,
  output logic       fb_own,
  output real        period,
  output real        k_t
);

  localparam real DONE_S = 2e-15;

  function automatic real now();
    return $realtime * 1e-12;
  endfunction

  function automatic real present_period();
    return 1.0 / ring_freq(band, trim, vctrl, temp);
  endfunction

  always @(band or trim or vctrl or temp) begin
    if (loaded && !($isunknown(band) || $isunknown(trim))) begin
      period = present_period();
      k_t = ring_kt(band, trim, vctrl, temp);
    end
  end

  // Half a cycle of phase at the present frequency; a change of vctrl or a code on the way
  // rescales what is left of it.
  task automatic run_half();
    real left;
    real t0;
    real t;
    left = 0.5;
    while (1) begin
      t = present_period();
      t0 = now();
      fork
        #(left * t * 1e12);
        @(band or trim or vctrl or temp);
      join_any
      disable fork;
      left = left - (now() - t0) / t;
      if (left * t < DONE_S) break;
    end
  endtask

  initial begin
    fb = 1'b0;
    fb_own = 1'b0;
    period = 0.0;
    k_t = 0.0;
    // the ring starts once the logic drives its codes
    wait (loaded);
    while ($isunknown(band) || $isunknown(trim)) @(band or trim);
    period = present_period();
    k_t = ring_kt(band, trim, vctrl, temp);
    forever begin
      run_half();
      fb = 1'b0;

      // the divider opens its window on this falling edge
      #0;
      if (sel) begin
        // The mux passes ref: its rising edge replaces the ring's own. A window that closes without
        // one (the divider's time-out) lets the ring's edge through at the close.
        fork
          @(posedge ref_clk);
          @(negedge sel);
        join_any
        disable fork;
      end else begin
        run_half();
      end
      fb = 1'b1;
    end
  end

  // the last stage's own rising edge, at the mux input whether or not the mux passes it
  always @(negedge fb) begin
    fb_own = 1'b0;
    run_half();
    fb_own = 1'b1;
  end

endmodule
