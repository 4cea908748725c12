* ==============================================================================
* ring_stim.inc         Ring walk sources for a run by hand: band 8, trim 32
* ==============================================================================
* The ring bench writes its own ring_stim.inc into each run folder, one PWL level a segment.
vb0 b0i 0 {vdd}
vb1 b1i 0 {vdd}
vb2 b2i 0 {vdd}
vb3 b3i 0 0
vt0 t0i 0 {vdd}
vt1 t1i 0 {vdd}
vt2 t2i 0 {vdd}
vt3 t3i 0 {vdd}
vt4 t4i 0 {vdd}
vt5 t5i 0 0
vvc vctrl 0 {0.45*vdd}
