* threshold_dac: static transfer, end points and full-scale settling
* ------------------------------------------------------------------------------
* dac.sp : threshold DAC transfer and settling
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4

* supply and enable
vdd   vdd   0  {vdd}
ven   ens   0  pwl(0 {vdd} 400n {vdd} 400.05n 0)
ren   ens   en 50

* code bits: code is swept in .dc, and the full-scale step drives the transient
.param tup=20n tdown=200n tr=50p
vcode code 0 0
vstep step 0 pwl(0 0 {tup} 0 {tup+tr} {vdd} {tdown} {vdd} {tdown+tr} 0)
bb0 b0s 0 v = {vdd}*(floor((v(code)+0.25)/1)   - 2*floor((v(code)+0.25)/2))   + v(step)
bb1 b1s 0 v = {vdd}*(floor((v(code)+0.25)/2)   - 2*floor((v(code)+0.25)/4))   + v(step)
bb2 b2s 0 v = {vdd}*(floor((v(code)+0.25)/4)   - 2*floor((v(code)+0.25)/8))   + v(step)
bb3 b3s 0 v = {vdd}*(floor((v(code)+0.25)/8)   - 2*floor((v(code)+0.25)/16))  + v(step)
bb4 b4s 0 v = {vdd}*(floor((v(code)+0.25)/16)  - 2*floor((v(code)+0.25)/32))  + v(step)
bb5 b5s 0 v = {vdd}*(floor((v(code)+0.25)/32)  - 2*floor((v(code)+0.25)/64))  + v(step)
bb6 b6s 0 v = {vdd}*(floor((v(code)+0.25)/64)  - 2*floor((v(code)+0.25)/128)) + v(step)
bb7 b7s 0 v = {vdd}*(floor((v(code)+0.25)/128) - 2*floor((v(code)+0.25)/256)) + v(step)
rb0 b0s d0 50
rb1 b1s d1 50
rb2 b2s d2 50
rb3 b3s d3 50
rb4 b4s d4 50
rb5 b5s d5 50
rb6 b6s d6 50
rb7 b7s d7 50

* string across the rails
vhir  vdd   hir  0
xrail vdd 0 en hir 0 d0 d1 d2 d3 d4 d5 d6 d7 tapr threshold_dac
xgr   0 tapr 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1

* string between padding resistors, about 0.42 to 1.01 V
xrpt  vdd  hip  0 rppd w=0.5e-6 l=24e-6 m=1 b=0
xrpb  lop  0    0 rppd w=0.5e-6 l=55e-6 m=1 b=0
xpad  vdd 0 en hip lop d0 d1 d2 d3 d4 d5 d6 d7 tapp threshold_dac
xgp   0 tapp 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1

.control
set num_threads=1
save v(tapr) v(tapp) v(hip) v(lop) v(vdd) i(vhir)

* static transfer
dc vcode 0 255 1
let code  = vector(256)
let lsb_r = v(vdd)[0] / 256
let lsb_p = (v(hip)[0] - v(lop)[0]) / 256
let step_r = v(tapr)[1,255] - v(tapr)[0,254]
let step_p = v(tapp)[1,255] - v(tapp)[0,254]
let avg_r = (v(tapr)[255] - v(tapr)[0]) / 255
let avg_p = (v(tapp)[255] - v(tapp)[0]) / 255
let ideal_r = v(vdd) * code / 256
let ideal_p = v(lop) + (v(hip) - v(lop)) * code / 256
let min_step_lsb = min(vecmin(step_r) / lsb_r, vecmin(step_p) / lsb_p)
let dnl_max_lsb = max(vecmax(abs(step_r / avg_r - 1)), vecmax(abs(step_p / avg_p - 1)))
let inl_max_lsb = max(vecmax(abs(v(tapr) - ideal_r) / lsb_r), vecmax(abs(v(tapp) - ideal_p) / lsb_p))
let monotonic = 0
if min_step_lsb > 0
  let monotonic = 1
end
let step_mv = 1000 * avg_r
let step_pad_mv = 1000 * avg_p
let zero_error_lsb = v(tapr)[0] / lsb_r
let full_error_lsb = (v(tapr)[255] - ideal_r[255]) / lsb_r
let zero_error_pad_lsb = (v(tapp)[0] - v(lop)[0]) / lsb_p
let full_error_pad_lsb = (v(tapp)[255] - ideal_p[255]) / lsb_p
echo "monotonic = $&monotonic"
echo "step_mv = $&step_mv"
echo "step_pad_mv = $&step_pad_mv"
echo "min_step_lsb = $&min_step_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "zero_error_lsb = $&zero_error_lsb"
echo "full_error_lsb = $&full_error_lsb"
echo "zero_error_pad_lsb = $&zero_error_pad_lsb"
echo "full_error_pad_lsb = $&full_error_pad_lsb"

* settling bands, half an LSB about each static end value
let rail_hi = v(tapr)[255]
let rail_lo = v(tapr)[0]
let pad_hi = v(tapp)[255]
let pad_lo = v(tapp)[0]
let half_r = lsb_r / 2
let half_p = lsb_p / 2
set rail_hi = "$&rail_hi"
set rail_lo = "$&rail_lo"
set pad_hi = "$&pad_hi"
set pad_lo = "$&pad_lo"
set half_r = "$&half_r"
set half_p = "$&half_p"

* full-scale steps, the last time outside the band
tran 20p 800n 0 100p
let up   = (time gt 20.03n) * (time lt 200n)
let down = (time gt 200.03n) * (time lt 400n)
let out_rise_r = up * (abs(v(tapr) - $rail_hi) gt $half_r)
let out_fall_r = down * (abs(v(tapr) - $rail_lo) gt $half_r)
let out_rise_p = up * (abs(v(tapp) - $pad_hi) gt $half_p)
let out_fall_p = down * (abs(v(tapp) - $pad_lo) gt $half_p)
let settle_rise_ns = 1e9 * (vecmax(out_rise_r * time) - 20.025n)
let settle_fall_ns = 1e9 * (vecmax(out_fall_r * time) - 200.025n)
let settle_rise_pad_ns = 1e9 * (vecmax(out_rise_p * time) - 20.025n)
let settle_fall_pad_ns = 1e9 * (vecmax(out_fall_p * time) - 200.025n)
let settle_ns = max(max(settle_rise_ns, settle_fall_ns), max(settle_rise_pad_ns, settle_fall_pad_ns))
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "settle_rise_pad_ns = $&settle_rise_pad_ns"
echo "settle_fall_pad_ns = $&settle_fall_pad_ns"
echo "settle_ns = $&settle_ns"

* string current, enabled at code 255 and disabled
meas tran i_on  find i(vhir) at=190n
meas tran i_off find i(vhir) at=795n
let string_ua = 1e6 * i_on
let string_off_na = 1e9 * i_off
echo "string_ua = $&string_ua"
echo "string_off_na = $&string_off_na"
.endc

.end
