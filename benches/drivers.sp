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
.param code     = 0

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

* both DACs at the same code, bits through 50 ohm
xdach vdd 0 en hi_h lo_h d0 d1 d2 d3 d4 d5 d6 d7 tap_h threshold_dac
xdacl vdd 0 en hi_l lo_l d0 d1 d2 d3 d4 d5 d6 d7 tap_l threshold_dac
vb0 b0 0 {vdd*(floor(code/1)   - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)   - 2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)   - 2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)   - 2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)  - 2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)  - 2*floor(code/64))}
vb6 b6 0 {vdd*(floor(code/64)  - 2*floor(code/128))}
vb7 b7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
rb0 b0 d0 50
rb1 b1 d1 50
rb2 b2 d2 50
rb3 b3 d3 50
rb4 b4 d4 50
rb5 b5 d5 50
rb6 b6 d6 50
rb7 b7 d7 50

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
xvs   vdd 0 en iref_s lo_l vref_s vs_sense vref_switch
lbs   vref_s vs_sense 1k
cbs   vs_sense inj_s  1
vis   inj_s  0 dc 0 ac 1
ils   vdd    vref_s {(1-load)*i_zeros}

.control
set num_threads=1
let margins = vector(12)
let offsets = vector(4)
let missing = 0
let k = 0
let j = 0

* replica against tap at both code ends, with the ones' stack current
alterparam load = 1
foreach end 0 255
  alterparam code = $end
  reset
  op
  let rep_h = 1000*(v(rep_h) - v(tap_h))
  let rep_l = 1000*(v(rep_l) - v(tap_l))
  let level_h = v(vref_h)
  let level_l = v(vref_l)
  echo "rep_minus_tap_h_code{$end}_mv = $&rep_h"
  echo "rep_minus_tap_l_code{$end}_mv = $&rep_l"
  echo "vref_h_code{$end}_v = $&level_h"
  echo "vref_l_code{$end}_v = $&level_l"
  let offsets[j] = abs(rep_h)
  let offsets[j+1] = abs(rep_l)
  let j = j + 2
end
let worst_offset = vecmax(offsets)
echo "rep_offset_mv = $&worst_offset"

* loop gain at both code ends and both loads
foreach end 0 255
  alterparam code = $end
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
      if vecmax(gain) > 0
        meas ac f_unity when gain=0 fall=1
        meas ac p_unity find phase at=f_unity
        let pm = 180 + p_unity
        let margins[k] = pm
        echo "pm_{$name}_load{$case}_code{$end}_deg = $&pm"
      else
        echo "drivers: no unity-gain crossing of $name at code $end, load $case"
        let missing = missing + 1
      end
      let k = k + 1
    end
  end
end
* a loop without a unity-gain crossing does not regulate, so no margin is printed
if missing > 0
  echo "drivers: $&missing loops without a unity-gain crossing, no phase margin"
else
  let worst = vecmin(margins)
  echo "phase_margin_deg = $&worst"
end
.endc

.end
