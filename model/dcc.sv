// ==============================================================================
// dcc.sv                Duty-cycle corrector and its detector loop
// ==============================================================================
`timescale 1ps / 1fs

module dcc
  import mdll_params::*;
(
  input  logic tick,
  input  logic run,
  input  real  duty_in,
  output real  vcont,
  output real  duty_out,
  output real  settled_at
);

  localparam real STEP_S = 0.5e-9;
  localparam real SETTLE_BAND = 0.0025;   // of duty, about the rest point

  real t_last;

  function automatic real now();
    return $realtime * 1e-12;
  endfunction

  function automatic real out_duty(input real v);
    real d;
    d = dcc_duty40(v) + duty_in - 0.40;
    return (d < 0.0) ? 0.0 : (d > 1.0) ? 1.0 : d;
  endfunction

  function automatic real rest_duty();
    return dcc_i2 / (dcc_i1 + dcc_i2);
  endfunction

  // C1 starts discharged
  initial begin
    vcont = 0.0;
    duty_out = 0.0;
    settled_at = -1.0;
    t_last = 0.0;
  end

  // I1 discharges C1 while ck_out is high and I2 charges it while low, averaged over a clock cycle
  always @(posedge tick) begin
    real dt;
    real h;
    if (!run || dcc_n == 0) begin
      t_last = now();
      settled_at = -1.0;
    end else begin
      dt = now() - t_last;
      t_last = now();
      while (dt > 0.0) begin
        h = (dt < STEP_S) ? dt : STEP_S;
        vcont = vcont + (dcc_i2 * (1.0 - out_duty(vcont)) - dcc_i1 * out_duty(vcont)) * h / dcc_c1;
        if (vcont < 0.0) vcont = 0.0;
        if (vcont > vdd) vcont = vdd;
        dt = dt - h;
      end
      duty_out = out_duty(vcont);
      if (duty_out - rest_duty() > SETTLE_BAND || rest_duty() - duty_out > SETTLE_BAND) settled_at = -1.0;
      else if (settled_at < 0.0) settled_at = now();
    end
  end

endmodule
