Delay line coarse step, fine range and gain
* ------------------------------------------------------------------------------
* delay_line.sp : coarse step, fine range and gain of the delay line
* ------------------------------------------------------------------------------
* VCTL is set to the voltages at which the phase detector's end detector trips
* and to its preset, taken from copies of those diodes at their currents.

.param t_bit = 4.3716n

* Supply, enable and bias
vdd  vdd 0 {vdd}
ven  en_src 0 {vdd}
ren  en_src en 50
iref iref 0 10u
xpad iref 0 cap_cmim w=25.8u l=25.8u

* Bit clock, coarse select and control
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {t_bit / 2 - 100p} {t_bit})
rclk clk_src clk 50
vcrs crs_src 0 0
rcrs crs_src coarse 50
vctl vctl 0 0.7

* Delay line, loaded by the data path
xline vdd 0 en iref clk vctl coarse ckd delay_line
xpath vdd 0 en clk ckd data sw x data_path
vdat data 0 0
xsw sw 0 cap_cmim w=3.6u l=3.6u

* Copies of the end detector diodes
ilo  vdd vlo 10u
xnlo vlo vlo 0 0 sg13_lv_nmos w=2.5u l=2u ng=1 m=1
ihi  vdd vhi 20u
xnhi vhi vhi 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 m=1

* Copy of the preset replica
ipr  iprb 0 10u
xpr0 iprb iprb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xprm vr iprb vdd vdd sg13_lv_pmos w=58u l=1u ng=29 m=1
xprs vpre 0 vr vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xnpr vpre vpre 0 0 sg13_lv_nmos w=20u l=2u ng=20 m=1

.save v(clk) v(ckd) v(vlo) v(vpre) v(vhi)
.csparam supply = {vdd}

.control
set num_threads=1
setplot const
let halfv  = supply / 2
let points = 13
let vset   = vector(points)
let delay  = vector(points)
let gain   = vector(points - 1)
let v_lo   = 0
let v_pre  = 0
let v_hi   = 0
let k      = 0
let d_out  = 0
let d_in   = 0
let d_long = 0
let failed = 0

* Control points
tran 5p 5n
let const.v_lo  = v(vlo)[length(v(vlo)) - 1]
let const.v_pre = v(vpre)[length(v(vpre)) - 1]
let const.v_hi  = v(vhi)[length(v(vhi)) - 1]

* Fine section across the range. Steps of at most 20 ps move a delay by at
* most 0.6 ps against 5 ps (loop bench's line sweep, typical).
let const.k = 0
while const.k < const.points
  let const.vset[const.k] = const.v_lo + (const.v_hi - const.v_lo) * const.k / (const.points - 1)
  let vnow = const.vset[const.k]
  alter vctl dc = $&vnow
  tran 20p 20n
  let d_fine = -1
  meas tran d_fine trig v(clk) val=$&const.halfv rise=4 targ v(ckd) val=$&const.halfv rise=1 td=14.2n
  let const.delay[const.k] = d_fine
  if d_fine <= 0
    let const.failed = const.failed + 1
  end
  let const.k = const.k + 1
end

* Coarse step at the preset
let vnow = const.v_pre
alter vctl dc = $&vnow
tran 20p 20n
let d_out = -1
meas tran d_out trig v(clk) val=$&const.halfv rise=4 targ v(ckd) val=$&const.halfv rise=1 td=14.2n
let const.d_out = d_out
let vnow = const.supply
alter vcrs dc = $&vnow
tran 20p 20n
let d_in = -1
meas tran d_in trig v(clk) val=$&const.halfv rise=4 targ v(ckd) val=$&const.halfv rise=1 td=14.2n
let const.d_in = d_in

* Longest delay, step in at the low VCTL end
let vnow = const.v_lo
alter vctl dc = $&vnow
tran 20p 20n
let d_long = -1
meas tran d_long trig v(clk) val=$&const.halfv rise=4 targ v(ckd) val=$&const.halfv rise=1 td=14.2n
let const.d_long = d_long

* Figures
setplot const
if d_out <= 0 or d_in <= 0 or d_long <= 0
  let failed = failed + 1
end
if failed > 0
  echo "delay_line: $&failed delay measurements failed, no figures"
  quit 1
end

let k = 0
let peak = 0
while k < points - 1
  let gain[k] = (delay[k] - delay[k + 1]) / (vset[k + 1] - vset[k]) * 1e9
  if gain[k] > gain[peak]
    let peak = k
  end
  let k = k + 1
end
let step      = (d_in - d_out) * 1e12
let epsilon   = step - 546.45
let up        = (delay[0] - d_out) * 1e12
let down      = (d_out - delay[points - 1]) * 1e12
let gain_lo   = gain[0]
let gain_hi   = gain[points - 2]
let gain_peak = gain[peak]
let v_peak    = (vset[peak] + vset[peak + 1]) / 2
let spread    = vecmax(gain) / vecmin(gain)
let preset    = d_out * 1e12
let shortest  = delay[points - 1] * 1e12
let longest   = d_long * 1e12
echo "coarse_step_ps = $&step"
echo "epsilon_ps = $&epsilon"
echo "fine_up_ps = $&up"
echo "fine_down_ps = $&down"
echo "gain_low_vctl_ps_per_mv = $&gain_lo"
echo "gain_high_vctl_ps_per_mv = $&gain_hi"
echo "gain_peak_ps_per_mv = $&gain_peak"
echo "gain_peak_vctl_v = $&v_peak"
echo "gain_spread = $&spread"
echo "preset_delay_ps = $&preset"
echo "shortest_delay_ps = $&shortest"
echo "longest_delay_step_in_ps = $&longest"
echo "vctl_low_v = $&v_lo"
echo "vctl_preset_v = $&v_pre"
echo "vctl_high_v = $&v_hi"
print vset delay
print gain
.endc
.end
