# ==============================================================================
# constraint.sdc        mdll_ctrl timing (ps, asap7)
# ==============================================================================

current_design mdll_ctrl

# ref at 250 MHz
set period 4000
create_clock -name clk_ref -period $period [get_ports clk_ref]
set_clock_uncertainty 20 [get_clocks clk_ref]

# ports to the analog blocks and the register bus: a fifth of the period each side
set io [expr {$period * 0.2}]
set_input_delay $io -clock clk_ref [all_inputs -no_clocks]
set outputs {}
foreach port [all_outputs] {
  if {[get_full_name $port] ne "rstb_div"} { lappend outputs $port }
}
set_output_delay $io -clock clk_ref $outputs

# divider start window: rstb_div launched on ref's fall (t = 2.0 ns) reaches the divider from 0.3 ns after
# that fall to 0.5 ns before the next rise, 2.3 to 3.5 ns. Both bounds count from fall edges: the late one
# from the fall at 6.0 ns (setup), the early one from the launching fall (hold).
set_output_delay -clock clk_ref -clock_fall -max [expr {$period / 2 + 500}] [get_ports rstb_div]
set_output_delay -clock clk_ref -clock_fall -min -300 [get_ports rstb_div]

set_load 2.0 [all_outputs]

# the sign-off derate, so that the flow repairs against it too
set_timing_derate -late 1.05
set_timing_derate -early 0.95
