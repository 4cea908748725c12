// ==============================================================================
// pfd.sv                Tristate phase detector and phase window flops
// ==============================================================================
`timescale 1ps / 1fs

module pfd
  import mdll_params::*;
(
  input  logic refg,
  input  logic fbg,
  input  logic en,
  output logic up,
  output logic dn,
  output real  e_k,
  output logic compared,
  output logic pe_early,
  output logic pe_late
);

  real t_ref;
  real t_fb;

  function automatic real now();
    return $realtime * 1e-12;
  endfunction

  initial begin
    up = 1'b0;
    dn = 1'b0;
    e_k = 0.0;
    compared = 1'b0;
    pe_early = 1'b0;
    pe_late = 1'b0;
  end

  // e_k = t(fb's N-th edge) - t(ref edge): positive while fb is late
  // The window flops' outputs follow one ps after the pair, as a flop's would after its clock.
  task automatic pair(input real e);
    e_k = e;
    compared = ~compared;
    pe_early <= #1 (e < -pe_window);
    pe_late <= #1 (e > pe_window);
  endtask

  always @(posedge refg) begin
    if (en) begin
      if (dn) begin
        dn = 1'b0;
        pair(t_fb - now());
      end else if (!up) begin
        up = 1'b1;
        t_ref = now();
      end
    end
  end

  always @(posedge fbg) begin
    if (en) begin
      if (up) begin
        up = 1'b0;
        pair(now() - t_ref);
      end else if (!dn) begin
        dn = 1'b1;
        t_fb = now();
      end
    end
  end

  // disabled: both flip-flops held cleared
  always @(en) begin
    if (!en) begin
      up = 1'b0;
      dn = 1'b0;
      pe_early <= #1 1'b0;
      pe_late <= #1 1'b0;
    end
  end

endmodule
