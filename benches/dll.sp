DLL lock from enable against a stand-in tank reference
* ------------------------------------------------------------------------------
* dll.sp : DLL lock time and static phase from enable
* ------------------------------------------------------------------------------
* The preamp, PA, series tank and clipper do not netlist yet. DRIVE is the
* 915 MHz tone through 50 ohm into 0.5 pF of PA gate, and the tank current is
* taken to cross zero rising tank_delay after DRIVE falls through its bias.

.include $ROOT/spice/dll.spice

.param tank_phase_deg = 0
.param start_ns       = 0
.param ramp           = 0
.param tone_stop      = 0
.param stop_ns        = {ramp > 0.5 ? 2400 : (tone_stop > 0.5 ? 900 : 600)}

* Timing
.param t_bit      = 4.3716n
.param t_en       = 5n
.param tank_delay = 210p
.param t_event    = 450n
.param drive_bias = 0.45
.param drive_amp  = 0.3

* Supply, enable and bias
.param v_start = {ramp > 0.5 ? 1.32 : vdd}
.param v_low   = {ramp > 0.5 ? 1.08 : vdd}
vdd  vdd 0 pwl(0 {v_start} {t_event} {v_start} {t_event + 500n} {v_low} {t_event + 1u} {v_start})
ven  en_src 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
ren  en_src en 50
idly idly 0 pwl(0 0 {t_en} 0 {t_en + 1n} 10u)
ipd  ipd 0 pwl(0 0 {t_en} 0 {t_en + 1n} 10u)
xpdly idly 0 cap_cmim w=25.8u l=25.8u
xppd  ipd 0 cap_cmim w=25.8u l=25.8u

* Bit clock and data, 1010 so that every bit moves the switch
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {t_bit / 2 - 100p} {t_bit})
rclk clk_src clk 50
vdat dat_src 0 pulse(0 {vdd} 1.15n 100p 100p {t_bit - 100p} {2 * t_bit})
rdat dat_src data 50

* Tone into the PA gate load
.param tone_off = {tone_stop > 0.5 ? t_event : 1}
btone tone_src 0 v = drive_bias + drive_amp * sin(2 * pi * 915e6 * time + {tank_phase_deg} * pi / 180)
+ * (time > {start_ns} * 1n) * (1 - (time > tone_off) * (time < tone_off + 300n))
rtone tone_src drive 50
xgate drive 0 cap_cmim w=18.2u l=18.2u

* DLL
xdll vdd 0 en idly ipd clk drive data sw lock dll

* Switch gate stand-in: the SW wire, the clipper's slew-limited driver and
* its OOK switch, as the replica in data_path models them
xswire sw 0 cap_cmim w=4u l=4u
xgp1 g1 sw vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xgn1 g1 sw 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xgp3 gp 0 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
xgp2 gate g1 gp vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
xgn2 gate g1 gn 0 sg13_lv_nmos w=3u l=0.13u ng=2 m=1
xgn3 gn vdd 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsw clip gate 0 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
rclip clip 0 50
xpad clip 0 cap_cmim w=8.1u l=8.1u

.option method=gear reltol=1e-4
.csparam stop_ns = {stop_ns}

.control
set num_threads=1
set wr_singlescale
let t_stop = stop_ns * 1e-9
tran 5p $&t_stop 0 20p
wrdata dll.txt v(drive) v(gate) v(lock) v(xdll.vctl) v(xdll.x) v(xdll.preset) v(xdll.coarse)
.endc
.end
