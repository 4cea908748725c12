// ==============================================================================
// reset_tb.sv           Outputs of mdll_ctrl still unknown after reset
// ==============================================================================
`timescale 1ps / 1fs

module reset_tb;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic [8:0] c = 'x;
  logic       ovf = 1'bx;
  logic       cmp_hi = 1'bx;
  logic       cmp_lo = 1'bx;
  logic       pe_early = 1'bx;
  logic       pe_late = 1'bx;
  logic [2:0] addr = '0;
  logic [7:0] wdata = '0;
  logic       we = 1'b0;
  logic [7:0] rdata;
  logic [3:0] band;
  logic [5:0] trim;
  logic [4:0] ndiv;
  logic       cnt_en;
  logic       cnt_rst;
  logic       rstb_div;
  logic       inj_en;
  logic       vc_hold;
  logic       cp_en;
  logic       locked;
  logic       search_fail;
  logic       trim_sat;

  always #2000 clk_ref = ~clk_ref;

  mdll_ctrl u_ctrl (
    .clk_ref(clk_ref), .rst_n(rst_n), .c(c), .ovf(ovf), .cmp_hi(cmp_hi), .cmp_lo(cmp_lo),
    .pe_early(pe_early), .pe_late(pe_late), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .band(band), .trim(trim), .ndiv(ndiv), .cnt_en(cnt_en), .cnt_rst(cnt_rst), .rstb_div(rstb_div),
    .inj_en(inj_en), .vc_hold(vc_hold), .cp_en(cp_en), .locked(locked), .search_fail(search_fail),
    .trim_sat(trim_sat)
  );

  string unknown[$];

  task automatic look(input string name, input logic [7:0] value);
    if ($isunknown(value)) begin
      foreach (unknown[i])
        if (unknown[i] == name) return;
      unknown.push_back(name);
    end
  endtask

  task automatic look_all();
    look("rdata", rdata);
    look("band", {4'd0, band});
    look("trim", {2'd0, trim});
    look("ndiv", {3'd0, ndiv});
    look("cnt_en", {7'd0, cnt_en});
    look("cnt_rst", {7'd0, cnt_rst});
    look("rstb_div", {7'd0, rstb_div});
    look("inj_en", {7'd0, inj_en});
    look("vc_hold", {7'd0, vc_hold});
    look("cp_en", {7'd0, cp_en});
    look("locked", {7'd0, locked});
    look("search_fail", {7'd0, search_fail});
    look("trim_sat", {7'd0, trim_sat});
  endtask

  // rst_n falls before the first clock edge, so no flop leaves reset by an edge that met an unknown
  // reset. The analog inputs stay unknown through reset: nothing may depend on them there. After the
  // release they are driven, and every output must stay known, the register reads included.
  initial begin
    string names;
    #100;
    rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    #100;
    look_all();
    @(negedge clk_ref);
    c        = '0;
    ovf      = 1'b0;
    cmp_hi   = 1'b0;
    cmp_lo   = 1'b0;
    pe_early = 1'b0;
    pe_late  = 1'b0;
    rst_n    = 1'b1;
    repeat (8) begin
      @(posedge clk_ref);
      #100;
      look_all();
    end
    for (int a = 0; a < 8; a++) begin
      @(negedge clk_ref);
      addr = 3'(a);
      #1;
      look("rdata", rdata);
    end
    names = "";
    foreach (unknown[i]) names = {names, " ", unknown[i]};
    $display("RESET outputs=13 unknown=%0d%s", unknown.size(), names);
    $finish;
  end

endmodule
