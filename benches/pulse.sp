* pulse path: preamp, PA, series tank, clipper, references, L network
* ------------------------------------------------------------------------------
* pulse.sp : pulse path with all ones, then a bit pattern
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param pi        = 3.14159265
.param f0        = 915e6
.param tper      = {1/f0}
.param tbit      = {4*tper}
.param tq        = {tper/4}
.param code_high = 128
.param code_low  = 150
.param l_pa      = 150n
.param l_t       = 68n
.param l_hp      = 2n

* code_end 1 and 0 take the widest (255, 0) and narrowest (0, 255) windows
.param code_end  = -1
.param ch        = {code_end < 0 ? code_high : 255*code_end}
.param cl        = {code_end < 0 ? code_low : 255*(1 - code_end)}

* en_edge 1 starts the all-ones run with EN low, raises it at 2 ns and drops
* it 10 ns before the run ends, both edges with the switch open; the preamp
* takes up to 60 ns to start at slow, so that run is twice as long
.param en_edge   = 0
.param en_low    = {vdd*(1-en_edge)}
.param t_ones    = {70n+70n*en_edge}
.param t_en_fall = {t_ones-10n}
.csparam ones_stop = {t_ones}

* switch timing, set between the runs from the first run's tank phase
.param pattern   = 0
.param t_zero    = 30n
.param d_close   = 200p
.param d_open    = 200p

* ------------------------------------------------------------------------------
* Supply, enable, tone and bias currents
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vsub  sub   0  0
ven   ens   0  pwl(0 {en_low} 2n {en_low} 2.05n {vdd} {t_en_fall} {vdd} {t_en_fall+50p} {en_low})
ren   ens   en 50

vrf   rfs   0  sin(0 0.4 {f0})
rrf   rfs   rf_in 50

ipa   iref_pa 0 10u
cpa   iref_pa 0 1p
ivh   iref_h  0 10u
cvh   iref_h  0 1p
ivl   iref_l  0 10u
cvl   iref_l  0 1p
ivs   iref_s  0 10u
cvs   iref_s  0 1p

* ------------------------------------------------------------------------------
* Preamp and PA
* ------------------------------------------------------------------------------
xpre  vdd 0 en rf_in drive preamp
* digitizer tap of the DLL
cdig  drive 0 20f
xpa   vdd 0 en iref_pa drive tank pa

* load coil, Q of 15 at f0
lpa   vdd   tank1 {l_pa}
rpa   tank1 tank  {2*pi*f0*l_pa/15}
ctank tank  0     100f

* series tank, Q of 50 at f0, sensed by vit
vit   tank  st1   0
lt    st1   st2   {l_t}
rt    st2   st3   {2*pi*f0*l_t/50}
ct    st3   clip  {1/((2*pi*f0)**2*l_t)}
cclip clip  0     100f

* ------------------------------------------------------------------------------
* Clipper and L network
* ------------------------------------------------------------------------------
xclip vdd 0 en sw clip ant vref_h vref_l vref_s rep_h rep_l sub clipper

* shunt coil, Q of 15 at 4 GHz, antenna, pad and peak detector
lhp   ant   hp1  {l_hp}
rhp   hp1   0    {2*pi*4e9*l_hp/15}
rant  ant   0    50
cant  ant   0    100f
cpk   ant   0    50f

* ------------------------------------------------------------------------------
* References and their DACs
* ------------------------------------------------------------------------------
xvh   vdd 0 en iref_h tap_h vref_h rep_h hi_h lo_h vref_high
xvl   vdd 0 en iref_l tap_l vref_l rep_l hi_l lo_l vref_low
xvs   vdd 0 en iref_s lo_l vref_s vref_s vref_switch

xdach vdd 0 en hi_h lo_h dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 tap_h threshold_dac
xdacl vdd 0 en hi_l lo_l dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 tap_l threshold_dac

* code bits through 50 ohm
vbh0 bh0 0 {vdd*(floor(ch/1)   - 2*floor(ch/2))}
vbh1 bh1 0 {vdd*(floor(ch/2)   - 2*floor(ch/4))}
vbh2 bh2 0 {vdd*(floor(ch/4)   - 2*floor(ch/8))}
vbh3 bh3 0 {vdd*(floor(ch/8)   - 2*floor(ch/16))}
vbh4 bh4 0 {vdd*(floor(ch/16)  - 2*floor(ch/32))}
vbh5 bh5 0 {vdd*(floor(ch/32)  - 2*floor(ch/64))}
vbh6 bh6 0 {vdd*(floor(ch/64)  - 2*floor(ch/128))}
vbh7 bh7 0 {vdd*(floor(ch/128) - 2*floor(ch/256))}
rbh0 bh0 dh0 50
rbh1 bh1 dh1 50
rbh2 bh2 dh2 50
rbh3 bh3 dh3 50
rbh4 bh4 dh4 50
rbh5 bh5 dh5 50
rbh6 bh6 dh6 50
rbh7 bh7 dh7 50

vbl0 bl0 0 {vdd*(floor(cl/1)   - 2*floor(cl/2))}
vbl1 bl1 0 {vdd*(floor(cl/2)   - 2*floor(cl/4))}
vbl2 bl2 0 {vdd*(floor(cl/4)   - 2*floor(cl/8))}
vbl3 bl3 0 {vdd*(floor(cl/8)   - 2*floor(cl/16))}
vbl4 bl4 0 {vdd*(floor(cl/16)  - 2*floor(cl/32))}
vbl5 bl5 0 {vdd*(floor(cl/32)  - 2*floor(cl/64))}
vbl6 bl6 0 {vdd*(floor(cl/64)  - 2*floor(cl/128))}
vbl7 bl7 0 {vdd*(floor(cl/128) - 2*floor(cl/256))}
rbl0 bl0 dl0 50
rbl1 bl1 dl1 50
rbl2 bl2 dl2 50
rbl3 bl3 dl3 50
rbl4 bl4 dl4 50
rbl5 bl5 dl5 50
rbl6 bl6 dl6 50
rbl7 bl7 dl7 50

* ------------------------------------------------------------------------------
* Switch command
* ------------------------------------------------------------------------------
* Stands in for the data path. The first run closes the switch once, from 5 to
* 12 ns, to measure the driver's delays. The second run sends the bits
* 0 0 0 0 1 1 1 1 1 0 0 0 0 1 0 1 1 0 from t_zero, each gate edge a quarter
* period ahead of a rising zero crossing of the tank current.
.param tc = {t_zero - tq - d_close}
.param to = {t_zero - tq - d_open}
.param hi = {vdd*pattern}
.param lo = {vdd*(1-pattern)}
vsws  sws 0 pwl(0 0 4.975n 0 5.025n {lo} 11.975n {lo} 12.025n 0
+ {tc-25p} 0 {tc+25p} {hi}
+ {to+4*tbit-25p}  {hi} {to+4*tbit+25p}  0
+ {tc+9*tbit-25p}  0    {tc+9*tbit+25p}  {hi}
+ {to+13*tbit-25p} {hi} {to+13*tbit+25p} 0
+ {tc+14*tbit-25p} 0    {tc+14*tbit+25p} {hi}
+ {to+15*tbit-25p} {hi} {to+15*tbit+25p} 0
+ {tc+17*tbit-25p} 0    {tc+17*tbit+25p} {hi})
rsws  sws sw 50

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(clip) v(ant) v(drive) v(sw) v(tank) i(vit) i(vdd) i(vsub)
+ v(xclip.gate) v(xclip.swm) v(xclip.midh) v(xclip.midl)
+ v(vref_h) v(vref_l) v(vref_s) v(xclip.shunt) v(xclip.cas) v(xpa.gate) v(xpa.bias)

* all ones
rusage time
tran 10p $&ones_stop 0
rusage time totiter traniter tranpoints
meas tran d_close trig v(sw) val=0.6 td=4n rise=1 targ v(xclip.gate) val=0.6 td=4n rise=1
meas tran d_open trig v(sw) val=0.6 td=4n fall=1 targ v(xclip.gate) val=0.6 td=4n fall=1
meas tran t_rise when i(vit)=0 td=60n rise=1
let tank_period = 1/915e6
let t_next = t_rise - tank_period*floor((t_rise - 30e-9)/tank_period)
if ( d_close <= 0 ) | ( d_open <= 0 ) | ( t_rise < 60e-9 )
  echo "pulse: driver delay or tank phase not measured"
  quit 1
end
set wr_singlescale
wrdata ones.dat v(clip) v(ant) v(drive) v(tank) i(vit) i(vdd) i(vsub) v(xclip.gate) v(xclip.swm) v(xclip.midh) v(xclip.midl) v(vref_h) v(vref_l) v(vref_s) v(sw) v(xclip.shunt) v(xclip.cas) v(xpa.gate) v(xpa.bias)
set t_next = "$&t_next"
echo "$&d_close $&d_open $&t_rise" > timing.txt
echo "$&ones_stop" > ones_stop.txt

* pattern
alterparam pattern = 1
alterparam en_edge = 0
alterparam t_zero = $&t_next
alterparam d_close = $&d_close
alterparam d_open = $&d_open
reset
tran 10p 110n 0
wrdata pattern.dat v(clip) v(ant) v(drive) v(tank) i(vit) i(vdd) i(vsub) v(xclip.gate) v(xclip.swm) v(xclip.midh) v(xclip.midl) v(vref_h) v(vref_l) v(vref_s) v(sw) v(xclip.shunt) v(xclip.cas) v(xpa.gate) v(xpa.bias)
echo "$t_next" >> timing.txt
.endc

.end
