* reference drivers: loop gain with decoupling and replica loads
* ------------------------------------------------------------------------------
* drivers.sp : loop gain of vref_high, vref_low and vref_switch
* ------------------------------------------------------------------------------

* Each loop is broken where the driver output meets its replica. The 1 kH coil
* passes the operating point and opens the loop above a few hertz, and the 1 F
* capacitor injects the test signal on the replica side. The stack current is a
* DC load, at the ones average (load = 1) or as in zeros (load = 0), where the
* upper stack is idle, the lower stack feeds the closed switch and VREF_S sinks it.

.param load     = 1
.param i_stack  = 1m
.param i_zeros  = 0.3m
.param tap_high = 0.70
.param tap_low  = 0.35
.param tap_sw   = 0.12

* ------------------------------------------------------------------------------
* Supply, enable and bias currents
* ------------------------------------------------------------------------------
vdd   vdd    0  {vdd}
ven   en     0  {vdd}
ivh   iref_h 0  10u
cvh   iref_h 0  1p
ivl   iref_l 0  10u
cvl   iref_l 0  1p
ivs   iref_s 0  10u
cvs   iref_s 0  1p

* DAC taps, 20 k output resistance
vth   th 0 {tap_high}
rth   th tap_h 20k
vtl   tl 0 {tap_low}
rtl   tl tap_l 20k
vts   ts 0 {tap_sw}
rts   ts tap_s 20k

* ------------------------------------------------------------------------------
* vref_high: replica diode from REP to the broken VREF
* ------------------------------------------------------------------------------
xvh   vdd 0 en iref_h tap_h vref_h rep_h hi_h lo_h vref_high
xrh   rep_h rep_h vh_rep 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
lbh   vref_h vh_rep 1k
cbh   vh_rep inj_h  1
vih   inj_h  0 dc 0 ac 1
ilh   vdd    vref_h {load*i_stack}

* ------------------------------------------------------------------------------
* vref_low: replica diode from the broken VREF to REP
* ------------------------------------------------------------------------------
xvl   vdd 0 en iref_l tap_l vref_l rep_l hi_l lo_l vref_low
xrl   vl_rep vl_rep rep_l 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
lbl   vref_l vl_rep 1k
cbl   vl_rep inj_l  1
vil   inj_l  0 dc 0 ac 1
ill   vref_l 0 {load*i_stack + (1-load)*i_zeros}

* ------------------------------------------------------------------------------
* vref_switch: sense line broken
* ------------------------------------------------------------------------------
xvs   vdd 0 en iref_s tap_s vref_s vs_sense vref_switch
lbs   vref_s vs_sense 1k
cbs   vs_sense inj_s  1
vis   inj_s  0 dc 0 ac 1
ils   vdd    vref_s {(1-load)*i_zeros}

.control
set num_threads=1
let margins = vector(6)
let k = 0
foreach case 1 0
  alterparam load = $case
  reset
  ac dec 40 1k 10g
  let loop_h = -v(vref_h)/v(vh_rep)
  let loop_l = -v(vref_l)/v(vl_rep)
  let loop_s = -v(vref_s)/v(vs_sense)
  foreach name loop_h loop_l loop_s
    let gain = db($name)
    let phase = 180/pi*cph($name)
    let f_unity = -1
    meas ac f_unity when gain=0 fall=1
    meas ac p_unity find phase at=f_unity
    if f_unity > 0
      let pm = 180 + p_unity
      let margins[k] = pm
      echo "pm_{$name}_load{$case}_deg = $&pm"
      let f_mhz = f_unity/1e6
      echo "fu_{$name}_load{$case}_mhz = $&f_mhz"
    else
      echo "drivers: no unity-gain crossing of $name"
      quit 1
    end
    let k = k + 1
  end
end
let worst = vecmin(margins)
echo "phase_margin_deg = $&worst"
.endc

.end
