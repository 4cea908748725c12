// ==============================================================================
// mdll_harness.svh      Reference, mdll_ctrl, checks and register writes
// ==============================================================================
// The including module defines US (ps in a microsecond) before the include.

// reference
real  t_ref_ps     = 4000.0;
real  ref_shift_ps = 0.0;
logic ref_clk      = 1'b0;

initial begin
  #(t_ref_ps / 2.0);
  forever begin
    ref_clk = 1'b1;
    #(t_ref_ps / 2.0);
    ref_clk = 1'b0;
    #(t_ref_ps / 2.0 + ref_shift_ps);
    ref_shift_ps = 0.0;
  end
end

// register port and reset
logic       rst_n = 1'b0;
logic [2:0] addr  = '0;
logic [7:0] wdata = '0;
logic       we    = 1'b0;

// model outputs
logic [8:0] c;
logic       ovf;
logic       cmp_hi;
logic       cmp_lo;
logic       pe_early;
logic       pe_late;
real        vctrl;
real        e_k;
int         edge_errors;

`include "mdll_ctrl_pins.svh"

// checks
string case_name;
int    checks   = 0;
int    failures = 0;

task automatic check(input bit ok, input string what);
  checks++;
  if (!ok) begin
    failures++;
    $display("CHECK FAIL %s: %s (at %0.3f us)", case_name, what, $realtime / US);
  end
endtask

// register writes
task automatic reg_write(input logic [2:0] a, input logic [7:0] d);
  @(negedge ref_clk);
  addr  = a;
  wdata = d;
  we    = 1'b1;
  @(negedge ref_clk);
  we    = 1'b0;
endtask

// NDIV takes effect at a restart: enable off, NDIV, enable on
task automatic set_ndiv(input int n);
  logic [31:0] word;
  if (n != 16) begin
    // the reset synchroniser holds the registers for two more edges
    repeat (2) @(posedge ref_clk);
    reg_write(3'd0, 8'h02);
    word = n;
    reg_write(3'd1, word[7:0]);
    reg_write(3'd0, 8'h03);
  end
endtask
