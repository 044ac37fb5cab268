knurl_rdff_1 keeper: 200 running cycles, then the clock stopped high and low
* ------------------------------------------------------------------------------
* benches/rdff1_keeper.sp
* Error node hold, clock running and stopped.
* ------------------------------------------------------------------------------

* --- Timing -------------------------------------------------------------------
* Cycle n rises (50%) at t_first + n*tper. Running, D toggles shadow_hold after
* every falling edge, as the behaviour bench's on-time D, so that cycles 1 to 200
* each take a new D; each is judged just before the next rising edge. Stopped,
* the clock runs cycles 0 to 2 with D steady and then stays low, or rises once
* more and stays high. PRE_N rises at t_release, after the last clock edge, and
* the error node is watched for hold_span from there.
.param tper        = 5n
.param thigh       = 2.5n
.param tramp       = 100p
.param t_first     = 1.05n
.param shadow_hold = 1.25n
.param t_pre_init  = 3n
.param t_sample    = 0.1n
.param cycles      = 200
.param t_run_stop  = {t_first + (cycles + 1)*tper}
.param t_release   = 20n
.param hold_span   = 1.2m

* Step limits. A stopped run has nothing switching after t_release, so it may take
* steps of hold_tmax.
.param run_tmax    = 20p
.param hold_tmax   = 1u

* Runs: run_mode 1 is the running clock. With run_mode 0, clk_hold is the level
* that the stopped clock stays at and d_level is D's.
.param run_mode    = 1
.param clk_hold    = 1
.param d_level     = 0

* A zeroed PULSE still puts a breakpoint at each of its edges, which held a
* stopped run to steps under 1 ns, so its period is 1 s there.
.param run_period  = {run_mode*tper + (1-run_mode)*1}

.func tup(n)     {t_first + n*tper}
.func tdn(n)     {tup(n) + thigh}
.func back(n)    {tdn(n) + shadow_hold}

.csparam tper       = {tper}
.csparam t_first    = {t_first}
.csparam t_sample   = {t_sample}
.csparam cycles     = {cycles}
.csparam t_run_stop = {t_run_stop}
.csparam t_release  = {t_release}
.csparam hold_span  = {hold_span}
.csparam hold_stop  = {t_release + hold_span}
.csparam run_tmax   = {run_tmax}
.csparam hold_tmax  = {hold_tmax}

* --- Supplies and clock -------------------------------------------------------
* The running and the stopped clock are in series, and run_mode zeroes one of them.
Vvpwr     vpwr 0   {vdd}
Vvgnd     vgnd 0   0
Vclk_run  clk  ckm PULSE(0 {vdd*run_mode} {t_first - tramp/2} {tramp} {tramp} {thigh - tramp} {run_period})
Vclk_stop ckm  0   PWL(0 0
+ {tup(0)-tramp/2} 0 {tup(0)+tramp/2} {vdd*(1-run_mode)}
+ {tdn(0)-tramp/2} {vdd*(1-run_mode)} {tdn(0)+tramp/2} 0
+ {tup(1)-tramp/2} 0 {tup(1)+tramp/2} {vdd*(1-run_mode)}
+ {tdn(1)-tramp/2} {vdd*(1-run_mode)} {tdn(1)+tramp/2} 0
+ {tup(2)-tramp/2} 0 {tup(2)+tramp/2} {vdd*(1-run_mode)}
+ {tdn(2)-tramp/2} {vdd*(1-run_mode)} {tdn(2)+tramp/2} 0
+ {tup(3)-tramp/2} 0 {tup(3)+tramp/2} {vdd*(1-run_mode)*clk_hold})

* --- Data, restore and precharge ----------------------------------------------
Vd_run    d    dm  PULSE(0 {vdd*run_mode} {back(0) - tramp/2} {tramp} {tramp} {tper - tramp} {2*run_period})
Vd_stop   dm   0   {vdd*(1-run_mode)*d_level}
Vrestore  restore 0 0

* PRE_N is low from the start to t_pre_init (running) or t_release (stopped)
Vpre_n    pre_n 0  PWL(0 0
+ {run_mode*t_pre_init + (1-run_mode)*t_release - tramp/2} 0
+ {run_mode*t_pre_init + (1-run_mode)*t_release + tramp/2} {vdd})

* --- Cell and load ------------------------------------------------------------
Xdut      d clk restore pre_n q error vpwr vgnd vpwr vgnd knurl_rdff_1

* Four sky130_fd_sc_hd__inv_1 A pins, 2.302 fF each in the kit's tt Liberty
Cload     q    0   9.21f

* --- Measurements -------------------------------------------------------------
* Raw measures go out on lines that start with "rawkeep", which signoff does not
* read as figures. benches/rdff1_keeper.tcl reduces them to the figures.
.control
set num_threads=1

* Running clock. Each cycle's end is the last t_sample before the next rising
* edge: the least en and the greatest ERROR in it. The extremes of the whole
* cycle go to the log.
tran 10p $&t_run_stop 0 $&run_tmax
let vddv = @vvpwr[dc]
let run_points = length(time)
let t_last = time[run_points - 1]
echo rawkeep vdd $&vddv cycles $&cycles tper $&tper hold_span $&hold_span
echo rawkeep run t_stop $&t_run_stop t_last $&t_last points $&run_points

* Windows that always hold a sample: the first one at or after ta is added
define tafter(ta) vecmin(time + (time lt ta) * 1e3)
define win(ta, tb) ((time ge ta) & (time le tb)) | (time eq tafter(ta))
define wmin(y, ta, tb) vecmin(y + (1 - win(ta, tb)) * 1e3)
define wmax(y, ta, tb) vecmax(y - (1 - win(ta, tb)) * 1e3)

let k = 1
while k le cycles
  let t_edge = t_first + (k + 1) * tper
  let en_end = wmin(v(xdut.en), t_edge - 2 * t_sample, t_edge - t_sample)
  let error_end = wmax(v(error), t_edge - 2 * t_sample, t_edge - t_sample)
  let en_min = wmin(v(xdut.en), t_edge - tper, t_edge - t_sample)
  let error_max = wmax(v(error), t_edge - tper, t_edge - t_sample)
  echo rawkeep cycle $&k en_end $&en_end error_end $&error_end en_min $&en_min error_max $&error_max
  let k = k + 1
end

* Stopped clock, held high and then low, each with D low and high. The first
* sample under 90% of VDD after t_release and the one before it give the crossing.
* A function made by define keeps the time vector of the plot it was defined in,
* so the window functions are not used on these later plots.
alterparam run_mode = 0
foreach level 1 0
  foreach dvalue 0 1
    alterparam clk_hold = $level
    alterparam d_level = $dvalue
    reset
    tran 1n $&hold_stop 0 $&hold_tmax
    let vdd_stop = @vvpwr[dc]
    let thr = 0.9 * vdd_stop
    let npts = length(time)
    let idx = vector(npts)
    let y = v(xdut.en)
    let below = (time ge t_release) * (y lt thr)
    let i1 = vecmin(idx + (1 - below) * 1e9)
    if i1 < npts
      let i0 = i1 - 1
      let tc = time[i1]
      if y[i0] ge thr
        let tc = time[i0] + (thr - y[i0]) * (time[i1] - time[i0]) / (y[i1] - y[i0])
      end
      let fell = 1
      let t_fall = tc - t_release
      if t_fall lt 0
        let t_fall = 0
      end
    else
      let fell = 0
      let t_fall = 0
    end
    let span = time[npts - 1] - t_release
    let after = time ge t_release
    let en_min = vecmin(y + (1 - after) * 1e3)
    let error_max = vecmax(v(error) - (1 - after) * 1e3)
    echo rawkeep stop clk $level d $dvalue fell $&fell t_fall $&t_fall span $&span en_min $&en_min error_max $&error_max
  end
end
echo rawkeep done
.endc

.end
