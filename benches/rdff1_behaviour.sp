knurl_rdff_1 behaviour: late D raises ERROR, on-time D does not, RESTORE recovers
* ------------------------------------------------------------------------------
* benches/rdff1_behaviour.sp
* Late and on-time D, ERROR and restore.
* ------------------------------------------------------------------------------

* --- Supplies and clock -------------------------------------------------------
Vvpwr   vpwr 0 {vdd}
Vvgnd   vgnd 0 0

* 5 ns period, 2.5 ns high at 50%, 100 ps ramps: rising at 1.05 + 5k ns, falling at 3.55 + 5k ns
Vclk    clk  0 PULSE(0 {vdd} 1n 100p 100p 2.4n 5n)

* --- Data ---------------------------------------------------------------------
* D that meets setup changes 1.25 ns after CLK falls, once the shadow latch has closed on ckd.
* D rises for cycle 1 and falls for cycle 2, meeting setup. In cycle 3 it rises late (1.0 ns
* after CLK rises) and falls back after the shadow's hold. It rises for cycle 6 meeting setup,
* falls late in cycle 7 and rises back.
* 50% crossings: 4.8, 9.8, 17.05 (late), 19.8, 29.8, 37.05 (late), 39.8 ns
Vd      d    0 PWL(0 0 4.75n 0 4.85n {vdd} 9.75n {vdd} 9.85n 0
+                  17.0n 0 17.1n {vdd} 19.75n {vdd} 19.85n 0
+                  29.75n 0 29.85n {vdd}
+                  37.0n {vdd} 37.1n 0 39.75n 0 39.85n {vdd})

* --- Recovery -----------------------------------------------------------------
* RESTORE is driven as knurl_rgen8 drives it: high from 1.0 ns after the errant cycle's falling
* edge to 1.25 ns after the recovery cycle's falling edge. It must fall after ckd does, or the
* shadow latch takes the current D and raises a false ERROR after the precharge.
* High 19.55 to 24.8 ns (cycles 3 and 4) and 39.55 to 44.8 ns (cycles 7 and 8), at 50%
Vrestore restore 0 PWL(0 0 19.5n 0 19.6n {vdd} 24.75n {vdd} 24.85n 0
+                     39.5n 0 39.6n {vdd} 44.75n {vdd} 44.85n 0)

* PRE_N low until 3.0 ns, then in each recovery cycle's negative phase (23.8 to 25.8 ns,
* 43.8 to 45.8 ns)
Vpre_n  pre_n 0 PWL(0 0 2.95n 0 3.05n {vdd}
+                   23.75n {vdd} 23.85n 0 25.75n 0 25.85n {vdd}
+                   43.75n {vdd} 43.85n 0 45.75n 0 45.85n {vdd})

* --- Cell and load ------------------------------------------------------------
Xdut    d clk restore pre_n q error vpwr vgnd vpwr vgnd knurl_rdff_1

* Four sky130_fd_sc_hd__inv_1 A pins, 2.302 fF each in the kit's tt Liberty
Cload   q    0 9.21f

* --- Measurements -------------------------------------------------------------
* ERROR figures are fractions of VDD, restore_ok is 0 or 1.
.control
set num_threads=1
tran 2p 51n
let vddv = @vvpwr[dc]

* On-time D: from the first precharge's end to the first late arrival, and from each
* recovery's next rising edge to the next late arrival or the end
meas tran err_ontime_a max v(error) from=3.3n   to=16.9n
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

* Late D: ERROR just before the recovery cycle's rising edge, the lower of the two
meas tran err_late_up   find v(error) at=20.95n
meas tran err_late_down find v(error) at=40.95n
let err_late_frac = err_late_up
if err_late_down lt err_late_frac
  let err_late_frac = err_late_down
end
let err_late_frac = err_late_frac / vddv

* Restore: Q before and 1.5 ns after the recovery cycle's rising edge, and D then
meas tran q_before_up   find v(q) at=20.95n
meas tran q_after_up    find v(q) at=22.55n
meas tran d_after_up    find v(d) at=22.55n
meas tran q_before_down find v(q) at=40.95n
meas tran q_after_down  find v(q) at=42.55n
meas tran d_after_down  find v(d) at=42.55n
let restore_up   = (q_before_up lt 0.1*vddv) & (q_after_up gt 0.9*vddv) & (d_after_up lt 0.1*vddv)
let restore_down = (q_before_down gt 0.9*vddv) & (q_after_down lt 0.1*vddv) & (d_after_down gt 0.9*vddv)
let restore_ok   = restore_up & restore_down

echo err_late_frac = $&err_late_frac
echo err_ontime_frac = $&err_ontime_frac
echo restore_ok = $&restore_ok
.endc
.end
