knurl_rdff_1 margins: detection and ambiguous bands, shadow capture
* ------------------------------------------------------------------------------
* benches/rdff1_margins.sp
* Detection margins and shadow capture across the positive phase.
* ------------------------------------------------------------------------------

* --- Timing -------------------------------------------------------------------
* Cycle n rises (50%) at t_first + n*tper. Scenario j (0 to 15) takes cycle 1 + 2j
* and settles in cycle 2 + 2j. Even scenarios raise D and odd ones lower it. Both
* scenarios of pair p arrive (p + 1)/8 of the positive phase after the rising edge,
* so the last pair arrives at the falling edge.
.param tper         = 5n
.param thigh        = 2.5n
.param tramp        = 100p
.param t_first      = 1.05n
.param shadow_hold  = 1.25n
.param t_pre_init   = 3n
.param t_sample     = 0.1n
.param t_window     = 0.1n
.param dc_coarse    = 20m
.param dc_fine      = 1m
.param t_stop       = {t_first + 32*tper}

* Arrivals after the falling edge, searched when search_mode is 1. The range stops
* two ramps short of D's return, so that the two ramps never overlap.
.param search_mode  = 0
.param x_rise       = 0
.param x_fall       = 0
.param x_top        = {shadow_hold - 2*tramp}
.param search_steps = 6
.param search_stop  = {t_first + 3*tper}

* DC controls. force_r is 1 mOhm in the sweeps, which drive s, sh and ERROR, and
* 1e15 Ohm in the transients, where the three nodes are free.
.param force_r      = 1e15
.param clk_frac     = 0
.param sh_frac      = 0
.param pre_frac     = 0

* ngspice in HSPICE mode solves every DC point as a new operating point. On the
* extracted netlist its first Newton run from there settled at some points on a
* false solution (ps 65 mV off on a plain inverter), and gmin stepping did not.
* noopiter starts every operating point with gmin stepping.
.option noopiter

.func tup(n)     {t_first + n*tper}
.func tdn(n)     {tup(n) + thigh}
.func tarr(n,k)  {tup(n) + k*thigh/8}
.func back(n)    {tdn(n) + shadow_hold}
.func tset(n)    {tup(n) + thigh/2}
.func crise(p)   {1 + 4*p}
.func cfall(p)   {3 + 4*p}

.csparam vdd_deck     = {vdd}
.csparam tper         = {tper}
.csparam thigh        = {thigh}
.csparam tramp        = {tramp}
.csparam t_first      = {t_first}
.csparam shadow_hold  = {shadow_hold}
.csparam t_sample     = {t_sample}
.csparam t_window     = {t_window}
.csparam dc_coarse    = {dc_coarse}
.csparam dc_fine      = {dc_fine}
.csparam t_stop       = {t_stop}
.csparam x_top        = {x_top}
.csparam search_steps = {search_steps}
.csparam search_stop  = {search_stop}

* --- Supplies, clock and controls ---------------------------------------------
* The sweeps' levels of CLK and PRE_N come from sources in series. A DC value on
* the PULSE or PWL source itself makes ngspice print a note to stderr at each
* reset, which can split a raw line in the log. RESTORE stays low, so there is no
* recovery cycle and PRE_N is low only until t_pre_init.
Vvpwr    vpwr     0        {vdd}
Vvgnd    vgnd     0        0
Vclk     clk_tran 0        PULSE(0 {vdd} {t_first - tramp/2} {tramp} {tramp} {thigh - tramp} {tper})
Vclk_dc  clk      clk_tran {clk_frac*vdd}
Vrestore restore  0        0
Vpre_n   pre_tran 0        PWL(0 0 {t_pre_init-tramp/2} 0 {t_pre_init+tramp/2} {vdd})
Vpre_dc  pre_n    pre_tran {pre_frac*vdd}

* --- Forced nodes -------------------------------------------------------------
* The DC sweeps drive the slave node (s), the shadow node (sh) and ERROR, so that
* the keeper is on and en is a ratioed node with no history. ngspice takes the
* subcircuit's node names (xdut.s) in an element's node list.
Vs_force   s_force   0       0
Rs_force   s_force   xdut.s  {force_r}
Vsh_force  sh_force  0       {sh_frac*vdd}
Rsh_force  sh_force  xdut.sh {force_r}
Verr_force err_force 0       0
Rerr_force err_force error   {force_r}

* --- Data ---------------------------------------------------------------------
* Each pair: late rise, return shadow_hold after CLK falls, a change to 1 in the
* middle of the next positive phase, late fall, return, a change to 0 likewise.
* The change in the positive phase sets the shadow node to the old value a whole
* cycle before the next arrival.
Vd_main dm 0 PWL(0 0
+ {tarr(crise(0),1)-tramp/2} 0 {tarr(crise(0),1)+tramp/2} {vdd*(1-search_mode)}
+ {back(crise(0))-tramp/2} {vdd*(1-search_mode)} {back(crise(0))+tramp/2} 0
+ {tset(crise(0)+1)-tramp/2} 0 {tset(crise(0)+1)+tramp/2} {vdd*(1-search_mode)}
+ {tarr(cfall(0),1)-tramp/2} {vdd*(1-search_mode)} {tarr(cfall(0),1)+tramp/2} 0
+ {back(cfall(0))-tramp/2} 0 {back(cfall(0))+tramp/2} {vdd*(1-search_mode)}
+ {tset(cfall(0)+1)-tramp/2} {vdd*(1-search_mode)} {tset(cfall(0)+1)+tramp/2} 0
+ {tarr(crise(1),2)-tramp/2} 0 {tarr(crise(1),2)+tramp/2} {vdd*(1-search_mode)}
+ {back(crise(1))-tramp/2} {vdd*(1-search_mode)} {back(crise(1))+tramp/2} 0
+ {tset(crise(1)+1)-tramp/2} 0 {tset(crise(1)+1)+tramp/2} {vdd*(1-search_mode)}
+ {tarr(cfall(1),2)-tramp/2} {vdd*(1-search_mode)} {tarr(cfall(1),2)+tramp/2} 0
+ {back(cfall(1))-tramp/2} 0 {back(cfall(1))+tramp/2} {vdd*(1-search_mode)}
+ {tset(cfall(1)+1)-tramp/2} {vdd*(1-search_mode)} {tset(cfall(1)+1)+tramp/2} 0
+ {tarr(crise(2),3)-tramp/2} 0 {tarr(crise(2),3)+tramp/2} {vdd*(1-search_mode)}
+ {back(crise(2))-tramp/2} {vdd*(1-search_mode)} {back(crise(2))+tramp/2} 0
+ {tset(crise(2)+1)-tramp/2} 0 {tset(crise(2)+1)+tramp/2} {vdd*(1-search_mode)}
+ {tarr(cfall(2),3)-tramp/2} {vdd*(1-search_mode)} {tarr(cfall(2),3)+tramp/2} 0
+ {back(cfall(2))-tramp/2} 0 {back(cfall(2))+tramp/2} {vdd*(1-search_mode)}
+ {tset(cfall(2)+1)-tramp/2} {vdd*(1-search_mode)} {tset(cfall(2)+1)+tramp/2} 0
+ {tarr(crise(3),4)-tramp/2} 0 {tarr(crise(3),4)+tramp/2} {vdd*(1-search_mode)}
+ {back(crise(3))-tramp/2} {vdd*(1-search_mode)} {back(crise(3))+tramp/2} 0
+ {tset(crise(3)+1)-tramp/2} 0 {tset(crise(3)+1)+tramp/2} {vdd*(1-search_mode)}
+ {tarr(cfall(3),4)-tramp/2} {vdd*(1-search_mode)} {tarr(cfall(3),4)+tramp/2} 0
+ {back(cfall(3))-tramp/2} 0 {back(cfall(3))+tramp/2} {vdd*(1-search_mode)}
+ {tset(cfall(3)+1)-tramp/2} {vdd*(1-search_mode)} {tset(cfall(3)+1)+tramp/2} 0
+ {tarr(crise(4),5)-tramp/2} 0 {tarr(crise(4),5)+tramp/2} {vdd*(1-search_mode)}
+ {back(crise(4))-tramp/2} {vdd*(1-search_mode)} {back(crise(4))+tramp/2} 0
+ {tset(crise(4)+1)-tramp/2} 0 {tset(crise(4)+1)+tramp/2} {vdd*(1-search_mode)}
+ {tarr(cfall(4),5)-tramp/2} {vdd*(1-search_mode)} {tarr(cfall(4),5)+tramp/2} 0
+ {back(cfall(4))-tramp/2} 0 {back(cfall(4))+tramp/2} {vdd*(1-search_mode)}
+ {tset(cfall(4)+1)-tramp/2} {vdd*(1-search_mode)} {tset(cfall(4)+1)+tramp/2} 0
+ {tarr(crise(5),6)-tramp/2} 0 {tarr(crise(5),6)+tramp/2} {vdd*(1-search_mode)}
+ {back(crise(5))-tramp/2} {vdd*(1-search_mode)} {back(crise(5))+tramp/2} 0
+ {tset(crise(5)+1)-tramp/2} 0 {tset(crise(5)+1)+tramp/2} {vdd*(1-search_mode)}
+ {tarr(cfall(5),6)-tramp/2} {vdd*(1-search_mode)} {tarr(cfall(5),6)+tramp/2} 0
+ {back(cfall(5))-tramp/2} 0 {back(cfall(5))+tramp/2} {vdd*(1-search_mode)}
+ {tset(cfall(5)+1)-tramp/2} {vdd*(1-search_mode)} {tset(cfall(5)+1)+tramp/2} 0
+ {tarr(crise(6),7)-tramp/2} 0 {tarr(crise(6),7)+tramp/2} {vdd*(1-search_mode)}
+ {back(crise(6))-tramp/2} {vdd*(1-search_mode)} {back(crise(6))+tramp/2} 0
+ {tset(crise(6)+1)-tramp/2} 0 {tset(crise(6)+1)+tramp/2} {vdd*(1-search_mode)}
+ {tarr(cfall(6),7)-tramp/2} {vdd*(1-search_mode)} {tarr(cfall(6),7)+tramp/2} 0
+ {back(cfall(6))-tramp/2} 0 {back(cfall(6))+tramp/2} {vdd*(1-search_mode)}
+ {tset(cfall(6)+1)-tramp/2} {vdd*(1-search_mode)} {tset(cfall(6)+1)+tramp/2} 0
+ {tarr(crise(7),8)-tramp/2} 0 {tarr(crise(7),8)+tramp/2} {vdd*(1-search_mode)}
+ {back(crise(7))-tramp/2} {vdd*(1-search_mode)} {back(crise(7))+tramp/2} 0
+ {tset(crise(7)+1)-tramp/2} 0 {tset(crise(7)+1)+tramp/2} {vdd*(1-search_mode)}
+ {tarr(cfall(7),8)-tramp/2} {vdd*(1-search_mode)} {tarr(cfall(7),8)+tramp/2} 0
+ {back(cfall(7))-tramp/2} 0 {back(cfall(7))+tramp/2} {vdd*(1-search_mode)}
+ {tset(cfall(7)+1)-tramp/2} {vdd*(1-search_mode)} {tset(cfall(7)+1)+tramp/2} 0)

* Search stimulus, zero unless search_mode is 1: a rise x_rise after cycle 0's
* falling edge, its return, a change to 1 in cycle 1, a fall x_fall after cycle
* 2's falling edge and its return.
Vd_search d dm PWL(0 0
+ {tdn(0)+x_rise-tramp/2} 0 {tdn(0)+x_rise+tramp/2} {vdd*search_mode}
+ {back(0)-tramp/2} {vdd*search_mode} {back(0)+tramp/2} 0
+ {tset(1)-tramp/2} 0 {tset(1)+tramp/2} {vdd*search_mode}
+ {tdn(2)+x_fall-tramp/2} {vdd*search_mode} {tdn(2)+x_fall+tramp/2} 0
+ {back(2)-tramp/2} 0 {back(2)+tramp/2} {vdd*search_mode})

* --- Cell and load ------------------------------------------------------------
Xdut    d clk restore pre_n q error vpwr vgnd vpwr vgnd knurl_rdff_1

* Four sky130_fd_sc_hd__inv_1 A pins, 2.302 fF each in the kit's tt Liberty
Cload   q    0 9.21f

* --- Measurements -------------------------------------------------------------
* Raw measures go out on lines that start with "rawmar", which signoff does not
* read as figures. benches/rdff1_margins.tcl reduces them to the figures.
.control
set num_threads=1
echo rawmar vdd $&vdd_deck dc_coarse $&dc_coarse dc_fine $&dc_fine arrivals 8 thigh $&thigh shadow_hold $&shadow_hold
+  x_top $&x_top search_steps $&search_steps

* --- Transfer curves ----------------------------------------------------------
* A coarse sweep from 0 to VDD, then a fine sweep across each coarse step in which
* a band starts or ends. signoff runs ngspice in HSPICE mode (ngbehavior hs), in
* which dc solves every point from a cold start, about 0.3 s on the extracted
* netlist, so three fine sweeps of the whole range would take 25 minutes. The
* counters are made before the first analysis, so that they live in the constant
* plot and outlast each sweep's new plot. One line a point: index, s, then Q and
* en (det, CLK high) or en (cmp0 and cmp1, CLK low with sh at 0 and at VDD).
* On the extracted cell, en can have two DC solutions over a few mV at the
* detection band's low edge, since the keeper's current through the supply wiring
* feeds back into the n-skewed inverter. Each point takes the one that gmin
* stepping reaches.
let curve = 0
let seg = 0
let nseg = 1
let cond = 0
let ncond = 1
alterparam force_r = 1e-3
alterparam pre_frac = 1
while curve < 3
  if curve eq 0
    alterparam clk_frac = 1
    alterparam sh_frac = 0
    set name = det
  end
  if curve eq 1
    alterparam clk_frac = 0
    alterparam sh_frac = 0
    set name = cmp0
  end
  if curve eq 2
    alterparam clk_frac = 0
    alterparam sh_frac = 1
    set name = cmp1
  end
  reset
  set windows = ( )
  let seg = 0
  let nseg = 1
  while seg < nseg
    if seg eq 0
      dc vs_force 0 $&vdd_deck $&dc_coarse
    else
      let ia = 2 * seg - 1
      let ib = 2 * seg
      dc vs_force $windows[$&ia] $windows[$&ib] $&dc_fine
    end
    let sv = v(xdut.s)
    let qv = v(q)
    let ev = v(xdut.en)
    let npts = length(sv)
    echo rawmar segment $name $&seg points $&npts
    let i = 0
    while i < npts
      let s_i = sv[i]
      let q_i = qv[i]
      let e_i = ev[i]
      if curve eq 0
        echo rawmar $name $&i $&s_i $&q_i $&e_i
      else
        echo rawmar $name $&i $&s_i $&e_i
      end
      let i = i + 1
    end

* Coarse steps that a band enters, drawn straight between points: on det, en
* under 50% and then Q between 10% and 90%; on cmp0 and cmp1, en between 10% and
* 90%. The first and the last such step of each band get a fine sweep.
    if seg eq 0
      let m = npts - 1
      let step_index = vector(m)
      let s0 = sv[0, m - 1]
      let s1 = sv[1, m]
      let cond = 0
      let ncond = 1 + (curve eq 0)
      while cond < ncond
        if (curve eq 0) & (cond eq 0)
          let y0 = ev[0, m - 1]
          let y1 = ev[1, m]
          let hit = (y0 lt 0.5 * vdd_deck) | (y1 lt 0.5 * vdd_deck)
        else
          if curve eq 0
            let y0 = qv[0, m - 1]
            let y1 = qv[1, m]
          else
            let y0 = ev[0, m - 1]
            let y1 = ev[1, m]
          end
          let hit = ((y0 lt 0.9 * vdd_deck) | (y1 lt 0.9 * vdd_deck))
+                   & ((y0 gt 0.1 * vdd_deck) | (y1 gt 0.1 * vdd_deck))
        end
        let first = vecmin(step_index + (1 - hit) * 1e9)
        let last = vecmax(step_index - (1 - hit) * 1e9)
        if first < m
          let a = s0[first]
          let b = s1[first]
          set windows = ( $windows "$&a" "$&b" )
        end
        if first < last
          let a = s0[last]
          let b = s1[last]
          set windows = ( $windows "$&a" "$&b" )
        end
        let cond = cond + 1
      end
      let nseg = 1 + $#windows / 2
    end
    let seg = seg + 1
  end
  let curve = curve + 1
end

* --- Shadow capture -----------------------------------------------------------
* The shadow node is read over t_window before each arrival's D ramp starts and
* over t_window up to t_sample before the next rising edge, with D.
alterparam force_r = 1e15
alterparam clk_frac = 0
alterparam sh_frac = 0
alterparam pre_frac = 0
reset
tran 10p $&t_stop

* Windows that always hold a sample: the first one at or after ta is added
define tafter(ta) vecmin(time + (time lt ta) * 1e3)
define win(ta, tb) ((time ge ta) & (time le tb)) | (time eq tafter(ta))
define wmin(y, ta, tb) vecmin(y + (1 - win(ta, tb)) * 1e3)
define wmax(y, ta, tb) vecmax(y - (1 - win(ta, tb)) * 1e3)

let scen = 0
while scen < 16
  let k = floor(scen / 2) + 1
  let n = 1 + 2 * scen
  let t_arr = t_first + n * tper + k * thigh / 8
  let t_read = t_first + (n + 1) * tper - t_sample
  let tb0 = t_arr - tramp / 2 - t_window
  let tb1 = t_arr - tramp / 2
  let tr0 = t_read - t_window
  let before_min = wmin(v(xdut.sh), tb0, tb1)
  let before_max = wmax(v(xdut.sh), tb0, tb1)
  let after_min  = wmin(v(xdut.sh), tr0, t_read)
  let after_max  = wmax(v(xdut.sh), tr0, t_read)
  let d_min      = wmin(v(d), tr0, t_read)
  let d_max      = wmax(v(d), tr0, t_read)
  if scen eq 2 * floor(scen / 2)
    set dir = rise
  else
    set dir = fall
  end
  echo rawmar scenario $&scen dir $dir k $&k sh_before_min $&before_min sh_before_max $&before_max
+   sh_after_min $&after_min sh_after_max $&after_max d_after_min $&d_min d_after_max $&d_max
  let scen = scen + 1
end

* --- Arrivals after the falling edge ------------------------------------------
* Bisection of the arrival after CLK falls, both directions in each run, between
* 0 and x_top. The bounds are kept in shell variables, since each run makes a new
* current plot. Capture is judged here as in the post script, which judges every
* step again.
alterparam search_mode = 1
set lo_r = 0
set hi_r = "$&x_top"
set lo_f = 0
set hi_f = "$&x_top"
repeat $&search_steps
  let mid_r = ($lo_r + $hi_r) / 2
  let mid_f = ($lo_f + $hi_f) / 2
  set mid_r = "$&mid_r"
  set mid_f = "$&mid_f"
  alterparam x_rise = $mid_r
  alterparam x_fall = $mid_f
  reset
  tran 10p $&search_stop
  let ta_r = t_first + thigh + $mid_r - tramp / 2
  let ta_f = t_first + 2 * tper + thigh + $mid_f - tramp / 2
  let tr_r = t_first + tper - t_sample
  let tr_f = t_first + 3 * tper - t_sample
  let rb_min = wmin(v(xdut.sh), ta_r - t_window, ta_r)
  let ra_max = wmax(v(xdut.sh), tr_r - t_window, tr_r)
  let fb_max = wmax(v(xdut.sh), ta_f - t_window, ta_f)
  let fa_min = wmin(v(xdut.sh), tr_f - t_window, tr_f)
  let pass_r = (rb_min ge 0.9 * vdd_deck) & (ra_max le 0.1 * vdd_deck)
  let pass_f = (fb_max le 0.1 * vdd_deck) & (fa_min ge 0.9 * vdd_deck)
  if pass_r
    set lo_r = $mid_r
  else
    set hi_r = $mid_r
  end
  if pass_f
    set lo_f = $mid_f
  else
    set hi_f = $mid_f
  end
  echo rawmar search rise $mid_r pass $&pass_r sh_before_min $&rb_min sh_after_max $&ra_max
+   fall $mid_f pass $&pass_f sh_before_max $&fb_max sh_after_min $&fa_min
end
echo rawmar end
.endc
.end
