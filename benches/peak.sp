* peak_detector and comparator: two amplitudes 1 dB apart, both orders
* ------------------------------------------------------------------------------
* peak.sp : peak detector hold, droop and comparator decision
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4

* timing: 12 bit clocks to collect, 48 bit clocks to hold
.param tbit=4.3716n fc=4e9 sigma=120p tpair=546.5p
.param low=0.3 high={0.3*10**(1/20)}
.param t1=60n t2={60n+12*tbit} t3=120n t4={120n+12*tbit}
.param tstrobe=176n tlate={t2+48*tbit}

* supply, enable and bias
vdd   vdd   0  {vdd}
ven   ens   0  pwl(0 0 1n 0 1.05n {vdd})
ren   ens   en 50
iref1 iref1 0  10u
cref1 iref1 0  1p
iref2 iref2 0  10u
cref2 iref2 0  1p

* select and reset: HB is cleared while the bias settles, then HA and HB collect in turn
vsel  sels  0  pwl(0 {vdd} 46n {vdd} 46.05n 0 114n 0 114.05n {vdd})
rsel  sels  sel 50
vrst  rsts  0  pwl(0 {vdd} 45n {vdd} 45.05n 0 50n 0 50.05n {vdd} 58n {vdd} 58.05n 0
+                  115n 0 115.05n {vdd} 119n {vdd} 119.05n 0)
rrst  rsts  rst 50
vclk  clks  0  pwl(0 0 {tstrobe} 0 {tstrobe+50p} {vdd} {tstrobe+tbit/2} {vdd} {tstrobe+tbit/2+50p} 0
+                  {tlate} 0 {tlate+50p} {vdd} {tlate+tbit/2} {vdd} {tlate+tbit/2+50p} 0)
rclk  clks  clk 50

* pulse bursts at 4 GHz, alternate polarity, two per tank period
.func burst(a, ts, te) {a * (u(time - ts) - u(time - te))}
.func pulse_k() {floor(time / tpair)}
.func carrier() {(1 - 2 * (pulse_k() - 2 * floor(pulse_k() / 2)))
+                * cos(2 * pi * fc * (time - (pulse_k() + 0.5) * tpair))
+                * exp(-((time - (pulse_k() + 0.5) * tpair) / sigma)**2)}
bsrc1 s1 0 v = 2 * carrier() * (burst(low, t1, t2) + burst(high, t3, t4))
bsrc2 s2 0 v = 2 * carrier() * (burst(high, t1, t2) + burst(low, t3, t4))

* antenna ports: 50 ohm source, 50 ohm antenna, pad
rs1   s1   ant1 50
rl1   ant1 0    50
cp1   ant1 0    100f
rs2   s2   ant2 50
rl2   ant2 0    50
cp2   ant2 0    100f

* low amplitude first, then high first
xpk1  vdd 0 en iref1 ant1 rst sel ha1 hb1 peak_detector
xcmp1 vdd 0 en clk ha1 hb1 out1 comparator
xpk2  vdd 0 en iref2 ant2 rst sel ha2 hb2 peak_detector
xcmp2 vdd 0 en clk ha2 hb2 out2 comparator

* ANT load at 4 GHz, from .ac on a third detector
vac3  ant3  0   dc 0 ac 1
iref3 iref3 0  10u
cref3 iref3 0  1p
xpk3  vdd 0 en iref3 ant3 rst sel ha3 hb3 peak_detector

* logic load on the decisions
xl1p  o1b out1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xl1n  o1b out1 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xl2p  o2b out2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xl2n  o2b out2 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.control
set num_threads=1
save v(ha1) v(hb1) v(ha2) v(hb2) v(out1) v(out2) v(ant1) v(vdd) i(vac3)
tran 2p 327n 0 10p
meas tran ha1_end find v(ha1) at=116n
meas tran hb1_end find v(hb1) at=175.5n
meas tran ha2_end find v(ha2) at=116n
meas tran hb2_end find v(hb2) at=175.5n
meas tran ha1_pre find v(ha1) at=175n
meas tran ha2_pre find v(ha2) at=175n
meas tran ha1_late find v(ha1) at=326n
meas tran ha2_late find v(ha2) at=326n
meas tran out1_early find v(out1) at=180n
meas tran out2_early find v(out2) at=180n
meas tran out1_late find v(out1) at=326.3n
meas tran out2_late find v(out2) at=326.3n
meas tran ant_peak max v(ant1) from=120n to=172n
let held_low_mv  = 1000 * ha1_end
let held_high_mv = 1000 * hb1_end
let held_high_first_mv = 1000 * ha2_end
let held_low_second_mv = 1000 * hb2_end
let held_diff_mv = 1000 * min(hb1_end - ha1_end, ha2_end - hb2_end)
let droop_mv = 1000 * max(abs(ha1_late - ha1_end), abs(ha2_late - ha2_end))
let droop_unstrobed_mv = 1000 * max(abs(ha1_pre - ha1_end), abs(ha2_pre - ha2_end))
let decision_low_first = out1_early / v(vdd)[0]
let decision_high_first = out2_early / v(vdd)[0]
let correct = 0
if out1_early lt 0.5 * v(vdd)[0]
  if out1_late lt 0.5 * v(vdd)[0]
    let correct = correct + 1
  end
end
if out2_early gt 0.5 * v(vdd)[0]
  if out2_late gt 0.5 * v(vdd)[0]
    let correct = correct + 1
  end
end
let ant_peak_v = ant_peak
echo "ant_peak_v = $&ant_peak_v"
echo "held_low_mv = $&held_low_mv"
echo "held_high_mv = $&held_high_mv"
echo "held_high_first_mv = $&held_high_first_mv"
echo "held_low_second_mv = $&held_low_second_mv"
echo "held_diff_mv = $&held_diff_mv"
echo "droop_mv = $&droop_mv"
echo "droop_unstrobed_mv = $&droop_unstrobed_mv"
echo "decision_low_first = $&decision_low_first"
echo "decision_high_first = $&decision_high_first"
echo "decisions_correct = $&correct"

ac lin 1 4g 4g
let ant_load_ff = 1e15 * abs(imag(i(vac3))) / (2 * pi * 4e9)
echo "ant_load_ff = $&ant_load_ff"
.endc

.end
