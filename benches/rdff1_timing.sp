* ------------------------------------------------------------------------------
* benches/rdff1_timing.sp
* knurl_rdff_1 in the timing bench.
* ------------------------------------------------------------------------------
* RESTORE stays low. PRE_N holds the error node precharged through the first
* rising edge, whose transition of the slave node would otherwise flag an error.
Vrestore restore 0 0
Vpre_n   pre_n   0 PWL(0 0 2.95n 0 3.05n {vdd})
Xdut d clk restore pre_n q error vpwr vgnd vpwr vgnd knurl_rdff_1
