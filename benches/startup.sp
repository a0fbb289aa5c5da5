* start-up of the self-biased blocks from a supply ramp with every node at 0 V
* ------------------------------------------------------------------------------
* startup.sp : bias, preamp and error amplifier start-up
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4

* supply: 0 V to vdd in 100 ns, each block on its own ammeter
.param tramp=100n vstart=0
vsup  sup   0   pwl(0 {vstart} {tramp} {vdd})
vip   sup   vdp 0
vie   sup   vde 0
vil   sup   vdl 0
ren   sup   en  50

* bias: IBIAS from the supply into its pad, every sink into a diode-connected PMOS
iib   sup   ibias 20u
cib   ibias 0     1p
xbias sup 0 en ibias o0 o1 o2 o3 o4 o5 o6 bias
xd0   o0 o0 vdl vdl sg13_lv_pmos w=2u l=1u ng=1 m=1
xd1   o1 o1 vdl vdl sg13_lv_pmos w=2u l=1u ng=1 m=1
xd2   o2 o2 vdl vdl sg13_lv_pmos w=2u l=1u ng=1 m=1
xd3   o3 o3 vdl vdl sg13_lv_pmos w=2u l=1u ng=1 m=1
xd4   o4 o4 vdl vdl sg13_lv_pmos w=2u l=1u ng=1 m=1
xd5   o5 o5 vdl vdl sg13_lv_pmos w=2u l=1u ng=1 m=1
xd6   o6 o6 vdl vdl sg13_lv_pmos w=2u l=1u ng=1 m=1

* preamp: quiet 50 ohm source, PA gate and digitizer as load
rrf   rfin  0   50
xpre  vdp 0 en rfin drive preamp
cdr   drive 0   100f

* error amplifier: both filter outputs at VDD/16
rf1   sup   fil 7.5k
rf2   fil   0   500
xea   vde 0 en fil fil vctl 0 vde error_amp
cvc   vctl  0   100f

.control
set num_threads=1
save i(vip) i(vie) i(vil) v(sup)

* ramp with every node at 0 V
tran 50p 400n uic
meas tran ip_ramp avg i(vip) from=350n to=400n
meas tran ie_ramp avg i(vie) from=350n to=400n
meas tran il_ramp avg i(vil) from=350n to=400n
set ip_ramp = "$&ip_ramp"
set ie_ramp = "$&ie_ramp"
set il_ramp = "$&il_ramp"

* normal start from the operating point at full supply
let vfull = v(sup)[length(v(sup)) - 1]
alterparam vstart = $&vfull
reset
tran 50p 100n
meas tran ip_norm avg i(vip) from=50n to=100n
meas tran ie_norm avg i(vie) from=50n to=100n
meas tran il_norm avg i(vil) from=50n to=100n

* each block's current after the ramp over its normal value
let ratio_bias = $il_ramp / il_norm
let ratio_preamp = $ip_ramp / ip_norm
let ratio_error_amp = $ie_ramp / ie_norm
let bias_ratio = min(ratio_bias, min(ratio_preamp, ratio_error_amp))
let i_sinks_ua = 1e6 * il_norm
let i_preamp_ua = 1e6 * ip_norm
let i_error_amp_ua = 1e6 * ie_norm
echo "i_sinks_ua = $&i_sinks_ua"
echo "i_preamp_ua = $&i_preamp_ua"
echo "i_error_amp_ua = $&i_error_amp_ua"
echo "ratio_bias = $&ratio_bias"
echo "ratio_preamp = $&ratio_preamp"
echo "ratio_error_amp = $&ratio_error_amp"
echo "bias_ratio = $&bias_ratio"
.endc

.end
