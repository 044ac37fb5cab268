* ------------------------------------------------------------------------------
* benches/dfxtp1_timing.sp
* The kit's sky130_fd_sc_hd__dfxtp_1 in the timing bench.
* ------------------------------------------------------------------------------
Xdut clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
