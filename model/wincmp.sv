// ==============================================================================
// wincmp.sv             Window comparator on vctrl
// ==============================================================================
`timescale 1ps / 1fs

module wincmp
  import mdll_params::*;
(
  input  real  vctrl,
  output logic hi,
  output logic lo
);

  initial begin
    hi = 1'b0;
    lo = 1'b0;
  end

  // thresholds VH and VL, each with its hysteresis centred on it
  always @(vctrl) begin
    if (loaded) begin
      if (vctrl > vh() + hyst / 2.0) hi = 1'b1;
      else if (vctrl < vh() - hyst / 2.0) hi = 1'b0;
      if (vctrl < vl() - hyst / 2.0) lo = 1'b1;
      else if (vctrl > vl() + hyst / 2.0) lo = 1'b0;
    end
  end

endmodule
