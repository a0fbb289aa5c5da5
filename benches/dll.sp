DLL lock from enable against the real tank current
* ------------------------------------------------------------------------------
* dll.sp : DLL lock time and static phase from enable
* ------------------------------------------------------------------------------

.include $ROOT/spice/dll.spice

.option method=gear reltol=1e-3

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param tank_phase_deg = 0
.param start_ns       = 0
.param ramp           = 0
.param tone_stop      = 0
.param retry          = 0
* A second release comes over 200 ns after the first (the loop's run into a
* guard band, 32 readings there and the preset hold) and LOCK 40 readings
* later, so only the retry case runs to 1 us.
.param plain_ns       = {retry > 0.5 ? 1000 : 600}
.param stop_ns        = {ramp > 0.5 ? 1200 : (tone_stop > 0.5 ? 1000 : plain_ns)}

.param pi      = 3.14159265
.param f0      = 915e6
.param t_bit   = 4.3716n
.param t_en    = 5n
.param l_pa    = 150n
.param l_t     = 68n
.param l_hp    = 2n

* ------------------------------------------------------------------------------
* Supply, enable and bias currents
* ------------------------------------------------------------------------------
* Sequence clock: SEQ ramps from 0 to 1 V over t_seq once LOCK first rises,
* and runs on if LOCK falls, so the supply ramp and the tone stop start at LOCK.
.param t_seq   = {ramp > 0.5 ? 600n : 1u}
.param i_seq   = {1p / t_seq}
.param half    = {vdd / 2}
cseq seq 0 1p
rseq seq 0 1e12
bseq 0 seq i = ((v(lock) > {half} || v(seq) > 1e-3) && v(seq) < 1) ? {i_seq} : 0

* Supply ramp from 1.32 to 1.08 V over 240 ns and back over 240 ns. Expressions
* in braces stay single parameters: ngspice misreads a brace holding a ternary
* inside a B source's expression.
.param v_start = {ramp > 0.5 ? 1.32 : vdd}
.param v_low   = {ramp > 0.5 ? 1.08 : vdd}
.param v_sag   = {v_start - v_low}
bvdd vdd 0 v = {v_start} - {v_sag} * max(0, min(v(seq) / 0.4, (0.8 - v(seq)) / 0.4))
ven  en_src 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
ren  en_src en 50

idly idly 0 pwl(0 0 {t_en} 0 {t_en + 1n} 10u)
ipd  ipd  0 pwl(0 0 {t_en} 0 {t_en + 1n} 10u)
* The IREF lines come from the bias leaf on chip: a 150 um wire each, no pad
xpdly idly 0 cap_cmim w=4.5u l=4.5u
xppd  ipd  0 cap_cmim w=4.5u l=4.5u
ipa  iref_pa 0 10u
cpa  iref_pa 0 1p
ivh  iref_h  0 10u
cvh  iref_h  0 1p
ivl  iref_l  0 10u
cvl  iref_l  0 1p
ivs  iref_s  0 10u
cvs  iref_s  0 1p

* ------------------------------------------------------------------------------
* Tone, bit clock and data
* ------------------------------------------------------------------------------
* The tone's phase is taken against BIT_CLK. tone_stop removes it for 50 ns
* from 20 ns after LOCK, with 1 ns edges.
vrfon rfon 0 pwl(0 0 {start_ns * 1n + 1p} 0 {start_ns * 1n + 1n} 1)
.param gap_on  = {tone_stop > 0.5 ? 1 : 0}
bgap gap 0 v = {gap_on} * (1 - min(1, max(0, (0.02 - v(seq)) / 1e-3)) - min(1, max(0, (v(seq) - 0.07) / 1e-3)))
brf  rfs 0 v = 0.4 * sin(2 * pi * f0 * time + {tank_phase_deg} * pi / 180) * v(rfon) * (1 - v(gap))
rrf  rfs rf_in 50
crf  rf_in 0 100f

* 1010 so that every bit moves the switch
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {t_bit / 2 - 100p} {t_bit})
rclk clk_src clk 50
vdat dat_src 0 pulse(0 {vdd} 1.15n 100p 100p {t_bit - 100p} {2 * t_bit})
rdat dat_src data 50

* ------------------------------------------------------------------------------
* Pulse path
* ------------------------------------------------------------------------------
xpre vdd 0 en rf_in drive preamp
xpa  vdd 0 en iref_pa drive tank pa

* load coil, Q of 15 at f0
lpa   vdd   tank1 {l_pa}
rpa   tank1 tank  {2 * pi * f0 * l_pa / 15}
ctank tank  0     100f

* series tank, Q of 50 at f0, sensed by vit
vit   tank st1  0
lt    st1  st2  {l_t}
rt    st2  st3  {2 * pi * f0 * l_t / 50}
ct    st3  clip {1 / ((2 * pi * f0)**2 * l_t)}
cclip clip 0    100f

* SW wire and clipper
xswire sw 0 cap_cmim w=4u l=4u
xclip vdd 0 en sw clip ant vref_h vref_l vref_s rep_h rep_l 0 clipper

* shunt coil, Q of 15 at 4 GHz, antenna and pad
lhp  ant hp1 {l_hp}
rhp  hp1 0   {2 * pi * 4e9 * l_hp / 15}
rant ant 0   50
cant ant 0   100f

* references, DAC taps at codes 224 and 224
vth  th_src 0 {vdd * 0.751}
rth  th_src tap_h 20k
vtl  tl_src 0 {vdd * 0.451}
rtl  tl_src tap_l 20k
xvh  vdd 0 en iref_h tap_h vref_h rep_h hi_h lo_h vref_high
xvl  vdd 0 en iref_l tap_l vref_l rep_l hi_l lo_l vref_low
xvs  vdd 0 en iref_s lo_l vref_s vref_s vref_switch

* ------------------------------------------------------------------------------
* DLL
* ------------------------------------------------------------------------------
xdll vdd 0 en idly ipd clk drive data sw lock dll

.csparam stop_ns    = {stop_ns}
.csparam half       = {half}
.csparam ramp       = {ramp}
.csparam tone_stop  = {tone_stop}

.control
set num_threads=1
set wr_singlescale
save i(vit) v(xclip.gate) v(lock) v(xdll.vctl) v(xdll.coarse) v(xdll.preset) v(seq)
let t_stop = stop_ns * 1e-9

let t_bit  = 4.3716e-9
let change = 1
let settled = 0

* Every run first stops at LOCK.
stop when v(lock) > $&half
tran 5p $&t_stop 0 20p
let t_now = time[length(time) - 1]

* The ramp runs to the end of its sequence. The tone stop waits for the tone
* to come back and for LOCK to rise again, then settles as a plain run does.
if ramp > 0.5
  if t_now < t_stop - 1e-12
    delete all
    stop when v(seq) > 0.999
    resume
  end
end
if tone_stop > 0.5
  if t_now < t_stop - 1e-12
    delete all
    stop when v(seq) > 0.08
    resume
    let t_now = time[length(time) - 1]
    if t_now < t_stop - 1e-12
      delete all
      stop when v(lock) > $&half
      resume
    end
  end
end
let t_now = time[length(time) - 1]

* Then 20 bit clocks at a time until the phase has moved by less than 2 ps
* over the last 20, within stop_ns: VCTL's mean over those 20 bit clocks
* within 0.5 mV of the 20 before, at the fine section's highest gain of
* 4.2 ps/mV (delay_line bench, slow).
let k = 0
while k < 10
  if ramp > 0.5
    break
  end
  if t_now > t_stop - 1e-12
    break
  end
  let t_from = t_now - 20 * t_bit
  meas tran vctl_mean avg v(xdll.vctl) from=$&t_from to=$&t_now
  if k > 0
    let change = abs(vctl_mean - vctl_prev) * 4.2e-9
    if change < 2e-12
      let settled = 1
      break
    end
  end
  let vctl_prev = vctl_mean
  let t_next = t_now + 20 * t_bit
  if t_next > t_stop
    let t_next = t_stop
  end
  delete all
  stop when time > $&t_next
  resume
  let t_now = time[length(time) - 1]
  let k = k + 1
end
let change_ps = change * 1e12
echo "settle_change_ps = $&change_ps"
echo "settled = $&settled"
wrdata dll.txt i(vit) v(xclip.gate) v(lock) v(xdll.vctl) v(xdll.coarse) v(xdll.preset) v(seq)
.endc
.end
