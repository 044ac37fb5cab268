knurl_rdff_1 at schematic level, tt: late D raises ERROR, D meeting setup does not, RESTORE recovers the late D
* benches/rdff1_schematic_tt.sp: the Razor behaviours of architecture section 7 on the CDL
* that knurl::cdl writes from cells/knurl_rdff_1/knurl_rdff_1.dict.tcl (schematic level:
* no diffusion or wiring parasitics), at tt, 1.80 V, 25 C. Run: ngspice -b benches/rdff1_schematic_tt.sp
* It prints, as fractions of VDD or 0/1:
*   err_late_frac    ERROR at the end of the negative phase after D arrived late in the
*                    positive phase (the lower of the two late arrivals, D rising and D falling)
*   err_ontime_frac  the highest ERROR over every stretch where D meets setup, the cycles
*                    after each recovery included
*   restore_ok       1 when, after each error, Q after the recovery cycle's rising edge is the
*                    late D while D has returned to its old value (and Q before it was the old D)
*
* Stimulus: CLK 5 ns period, 2.5 ns high (50% to 50%), 100 ps ramps (0-100%); rising
* edges (50%) at 1.05 + 5k ns, falling at 3.55 + 5k ns. Q drives four sky130_fd_sc_hd__inv_1
* A pins, 9.21 fF. D meeting setup changes mid negative phase, 1.25 ns after CLK falls
* (after the shadow latch has closed on its delayed clock ckd, and 1.25 ns before the next rise).
*   cycle 0      D = 0; PRE_N low until 3.0 ns precharges the error node en
*   cycles 1, 2  D rises, then falls, each meeting setup
*   cycle 3      D rises 1.0 ns after CLK rises (late: the main flip-flop keeps 0, the shadow
*                latch takes 1) and returns to 0 1.25 ns after CLK falls (after the shadow's hold)
*   error        RESTORE is driven as knurl_rgen8 would: high from 1.0 ns after the errant
*                cycle's falling edge through the recovery cycle (cycle 4) to 1.25 ns after its
*                falling edge, when the shadow latch has closed again on ckd. (In trials of this
*                deck, RESTORE falling 0.3 ns after CLK fell, before ckd, let the shadow take
*                the current D and raised a false ERROR after the precharge; 0.5 ns did not.)
*                PRE_N is low in the recovery cycle's negative phase, from 0.25 ns after CLK
*                falls to 0.25 ns before it rises.
*   cycles 5, 6  D = 0 then rises meeting setup
*   cycle 7      D falls late (1.0 ns after CLK rises) and returns to 1; recovery in cycle 8
*   cycle 9      D = 1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.8
.include ../cells/knurl_rdff_1/knurl_rdff_1.cdl

* load_fF: four sky130_fd_sc_hd__inv_1 A pins (2.302 fF each, the kit's tt Liberty)
.param load_fF = 9.21

Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vclk clk 0 PULSE(0 {vdd} 1n 100p 100p 2.4n 5n)
* D: 50% crossings at 4.8 (up), 9.8 (down), 17.05 (late up), 19.8 (back down),
* 29.8 (up), 37.05 (late down), 39.8 (back up)
Vd d 0 PWL(0 0 4.75n 0 4.85n {vdd} 9.75n {vdd} 9.85n 0
+ 17.0n 0 17.1n {vdd} 19.75n {vdd} 19.85n 0
+ 29.75n 0 29.85n {vdd}
+ 37.0n {vdd} 37.1n 0 39.75n 0 39.85n {vdd})
* RESTORE: high 19.55..24.8 ns (cycles 3-4) and 39.55..44.8 ns (cycles 7-8), 50% points
Vrestore restore 0 PWL(0 0 19.5n 0 19.6n {vdd} 24.75n {vdd} 24.85n 0
+ 39.5n 0 39.6n {vdd} 44.75n {vdd} 44.85n 0)
* PRE_N: low at the start, then in each recovery cycle's negative phase (23.8..25.8, 43.8..45.8 ns)
Vpre_n pre_n 0 PWL(0 0 2.95n 0 3.05n {vdd}
+ 23.75n {vdd} 23.85n 0 25.75n 0 25.85n {vdd}
+ 43.75n {vdd} 43.85n 0 45.75n 0 45.85n {vdd})

Xdut d clk restore pre_n q error vpwr vgnd vpwr vgnd knurl_rdff_1
Cload q 0 {load_fF * 1f}

.control
set num_threads=1
tran 2p 51n
let vddv = @vvpwr[dc]

* D meeting setup: from the end of the first precharge to the first late arrival, and from
* each recovery's next rising edge to the next late arrival or the end.
meas tran err_ontime_a max v(error) from=3.3n to=16.9n
meas tran err_ontime_b max v(error) from=26.05n to=36.9n
meas tran err_ontime_c max v(error) from=46.05n to=51n
let err_ontime_frac = err_ontime_a
if err_ontime_b gt err_ontime_frac
  let err_ontime_frac = err_ontime_b
end
if err_ontime_c gt err_ontime_frac
  let err_ontime_frac = err_ontime_c
end
let err_ontime_frac = err_ontime_frac / vddv

* Late D: ERROR just before the recovery cycle's rising edge.
meas tran err_late_up find v(error) at=20.95n
meas tran err_late_down find v(error) at=40.95n
let err_late_frac = err_late_up
if err_late_down lt err_late_frac
  let err_late_frac = err_late_down
end
let err_late_frac = err_late_frac / vddv

* Restore: Q before and 1.5 ns after the recovery cycle's rising edge, and D then.
meas tran q_before_up find v(q) at=20.95n
meas tran q_after_up find v(q) at=22.55n
meas tran d_after_up find v(d) at=22.55n
meas tran q_before_down find v(q) at=40.95n
meas tran q_after_down find v(q) at=42.55n
meas tran d_after_down find v(d) at=42.55n
let restore_up = (q_before_up lt 0.1*vddv) & (q_after_up gt 0.9*vddv) & (d_after_up lt 0.1*vddv)
let restore_down = (q_before_down gt 0.9*vddv) & (q_after_down lt 0.1*vddv) & (d_after_down gt 0.9*vddv)
let restore_ok = restore_up & restore_down

echo err_late_frac = $&err_late_frac
echo err_ontime_frac = $&err_ontime_frac
echo restore_ok = $&restore_ok
.endc
.end
