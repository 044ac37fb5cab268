knurl_rdff_1 timing check: clock-to-Q by meas, and the load's energy by hand
* ------------------------------------------------------------------------------
* benches/rdff1_timing_check.sp
* Second simulation of the timing bench's figures.
* ------------------------------------------------------------------------------
* The same stimulus as benches/timing.sp, measured with ngspice's own meas instead
* of knurl's Tcl: clock-to-Q at 2 ns of setup in each direction, and the supply's
* energy with D toggling at the bench's load and at twice that load. The step
* between the two must be the added load's C V^2 / 2 a cycle (Q rises every other
* cycle), printed beside it as energy_load_hand_fJ.

.param tper     = 5n
.param thigh    = 2.5n
.param tramp    = 100p
.param t_first  = 1.5n
.param t_edge   = {t_first + tper}
.param d_first  = 0
.param d_second = 1
.param d_delay  = {t_first + tper - 2n}
.param d_width  = 1u
.param d_period = 2u
.param c_load   = 9.21f
.param half     = {vdd/2}
.param t_from   = {t_first + 2*tper}
.param t_to     = {t_first + 6*tper}
.param e_hand   = {9.21f*vdd*vdd/2}

.csparam t_edge = {t_edge}
.csparam half   = {half}
.csparam t_from = {t_from}
.csparam t_to   = {t_to}
.csparam e_hand = {e_hand}

Vvpwr    vpwr    0 {vdd}
Vvgnd    vgnd    0 0
Vclk     clk     0 PULSE(0 {vdd} {t_first - tramp/2} {tramp} {tramp} {thigh - tramp} {tper})
Vd       d       0 PULSE({d_first*vdd} {d_second*vdd} {d_delay - tramp/2} {tramp} {tramp} {d_width - tramp} {d_period})
Vrestore restore 0 0
Vpre_n   pre_n   0 PWL(0 0 2.95n 0 3.05n {vdd})
Cload    q       vgnd {c_load}
Xdut d clk restore pre_n q error vpwr vgnd vpwr vgnd knurl_rdff_1

.control
set num_threads=1

* Each run's vectors live in its own plot, so every result is kept in a variable
* as soon as it is measured.

* Clock-to-Q, D rising and falling 2 ns before the edge
tran 20p 9.2n 0 50p
meas tran q_rise when v(q)=$&half rise=1 td=$&t_edge
let value = (q_rise - t_edge) * 1e12
set clk_to_q_rise = "$&value"
alterparam d_first = 1
alterparam d_second = 0
reset
tran 20p 9.2n 0 50p
meas tran q_fall when v(q)=$&half fall=1 td=$&t_edge
let value = (q_fall - t_edge) * 1e12
set clk_to_q_fall = "$&value"

* Energy with D toggling, at the load and at twice the load
alterparam d_first = 0
alterparam d_second = 1
alterparam d_delay = 5.25n
alterparam d_width = 5n
alterparam d_period = 10n
reset
tran 20p 31.7n 0 50p
meas tran charge_one integ i(vvpwr) from=$&t_from to=$&t_to
let value = -charge_one * @vvpwr[dc] / 4 * 1e15
set energy_one = "$&value"
let value = charge_one * 1e15
set charge_one_fc = "$&value"
alterparam c_load = 18.42f
reset
tran 20p 31.7n 0 50p
meas tran charge_two integ i(vvpwr) from=$&t_from to=$&t_to
let value = ($charge_one_fc * 1e-15 - charge_two) * @vvpwr[dc] / 4 * 1e15
set energy_step = "$&value"
let value = e_hand * 1e15
set energy_hand = "$&value"

echo check_clk_to_q_rise_ps = $clk_to_q_rise
echo check_clk_to_q_fall_ps = $clk_to_q_fall
echo check_energy_switch_fJ = $energy_one
echo energy_load_step_fJ = $energy_step
echo energy_load_hand_fJ = $energy_hand
.endc
.end
