// ==============================================================================
// reset_tb.sv           Outputs of mdll_ctrl still unknown after reset
// ==============================================================================
`timescale 1ps / 1fs

module reset_tb;

  logic       ref_clk  = 1'b0;
  logic       rst_n    = 1'b1;
  logic [8:0] c        = 'x;
  logic       ovf      = 1'bx;
  logic       cmp_hi   = 1'bx;
  logic       cmp_lo   = 1'bx;
  logic       pe_early = 1'bx;
  logic       pe_late  = 1'bx;
  logic [2:0] addr     = '0;
  logic [7:0] wdata    = '0;
  logic       we       = 1'b0;

  always #2000 ref_clk = ~ref_clk;

  `include "mdll_ctrl_pins.svh"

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
    repeat (3) @(posedge ref_clk);
    #100;
    look_all();
    @(negedge ref_clk);
    c        = '0;
    ovf      = 1'b0;
    cmp_hi   = 1'b0;
    cmp_lo   = 1'b0;
    pe_early = 1'b0;
    pe_late  = 1'b0;
    rst_n    = 1'b1;
    repeat (8) begin
      @(posedge ref_clk);
      #100;
      look_all();
    end
    for (int a = 0; a < 8; a++) begin
      @(negedge ref_clk);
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
