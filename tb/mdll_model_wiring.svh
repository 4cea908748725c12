// ==============================================================================
// mdll_model_wiring.svh mdll_model behind the wires from the logic
// ==============================================================================
// The including module declares temp before the include.

localparam real WIRE_PS = 50.0;

logic       fb;
int         start_errors;

// codes and controls reach the analog blocks a clock-to-output and a wire after the edge
logic [3:0] band_a;
logic [5:0] trim_a;
logic [4:0] ndiv_a;
logic       cnt_en_a;
logic       cnt_rst_a;
logic       rstb_div_a;
logic       inj_en_a;
logic       vc_hold_a;
logic       cp_en_a;

assign #(WIRE_PS) band_a     = band;
assign #(WIRE_PS) trim_a     = trim;
assign #(WIRE_PS) ndiv_a     = ndiv;
assign #(WIRE_PS) cnt_en_a   = cnt_en;
assign #(WIRE_PS) cnt_rst_a  = cnt_rst;
assign #(WIRE_PS) rstb_div_a = rstb_div;
assign #(WIRE_PS) inj_en_a   = inj_en;
assign #(WIRE_PS) vc_hold_a  = vc_hold;
assign #(WIRE_PS) cp_en_a    = cp_en;

mdll_model u_model (
  .ref_clk(ref_clk), .band(band_a), .trim(trim_a), .ndiv(ndiv_a), .cnt_en(cnt_en_a),
  .cnt_rst(cnt_rst_a), .rstb_div(rstb_div_a), .inj_en(inj_en_a), .vc_hold(vc_hold_a),
  .cp_en(cp_en_a), .temp(temp), .c(c), .ovf(ovf), .cmp_hi(cmp_hi), .cmp_lo(cmp_lo),
  .pe_early(pe_early), .pe_late(pe_late), .fb(fb), .vctrl(vctrl), .e_k(e_k),
  .edge_errors(edge_errors), .start_errors(start_errors)
);
