* ------------------------------------------------------------------------------
* benches/timing.sp
* Clock, data, supplies and load of the timing bench.
* ------------------------------------------------------------------------------
* A body that knurl/timing.tcl includes after the models and the netlist, with the
* cell's own line (benches/CELL_timing.sp). CLK rises at t_first + n*tper. D steps
* from d_first to d_second (fractions of vdd) with its 50% point at d_delay, and with
* d_width and d_period of one and two clock periods it toggles every cycle.

* --- Timing -------------------------------------------------------------------
.param tper     = 5n
.param thigh    = 2.5n
.param tramp    = 100p
.param t_first  = 1.5n
.param d_first  = 0
.param d_second = 1
.param d_delay  = 9n
.param d_width  = 1u
.param d_period = 2u

* --- Supplies, clock and data -------------------------------------------------
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vclk  clk  0 PULSE(0 {vdd} {t_first - tramp/2} {tramp} {tramp} {thigh - tramp} {tper})
Vd    d    0 PULSE({d_first*vdd} {d_second*vdd} {d_delay - tramp/2} {tramp} {tramp} {d_width - tramp} {d_period})

* --- Load ---------------------------------------------------------------------
* Four sky130_fd_sc_hd__inv_1 A pins of the kit's tt Liberty, 2.302 fF each
.param c_load = 9.21f
Cload q vgnd {c_load}
