* ==============================================================================
* ring_hold_stim.inc    Trim sources for a run by hand: code 32, then 33
* ==============================================================================
* The ring bench writes its own ring_hold_stim.inc into its run folder, every code in Gray order.
vt0 t0i 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
vt1 t1i 0 {vdd}
vt2 t2i 0 {vdd}
vt3 t3i 0 {vdd}
vt4 t4i 0 {vdd}
vt5 t5i 0 0
vbrk brk 0 0
