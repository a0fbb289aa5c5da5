======================
Wetpulse design notes
======================

Each design failure met on the way is kept here with its cause and its fix. Figures name the run that
made them and whether they come from the model, the schematic or an extracted layout.

1. Logic
========

1.1 Lock dropped on one clock without P
---------------------------------------

The first dll_control counted a lead reading only in a bit clock that also had P activity, so a single
clock without a P edge cleared LOCK. The specification of the sequence clears LOCK only after two
clocks without P, and the quarter-period sampler already refuses lead without a P edge since the
previous X edge. The lead count now takes the sampler's reading alone. Found by the dll_control bench
(``make rtl``), case "one clock without P keeps lock".

1.2 Unknown-output check in Icarus
----------------------------------

The bench first tested the outputs with ``$isunknown`` on their concatenation, which Icarus Verilog 13
answers with 1 for known values. The check now reduces the outputs with XOR and compares the result
with ``1'bx``, which is true exactly when a bit is X or Z.

1.3 Double clocking through the bridges
---------------------------------------

The first co-simulation of the top bench's PRBS5 source sent the sequence at twice the bit rate. The
adc_bridge had a band between its low and high thresholds, where it gives the Verilog side an unknown
level, so each rising clock arrived as 0 to X and X to 1, two positive edges. Every adc_bridge of the
project now has equal low and high thresholds at VDD/2, and the source then sent the PRBS5 period bit for
bit (ngspice run of the source alone at 1.2 V).

1.4 One co-simulation a run
---------------------------

The top bench first sent its data from a second Icarus module beside dll_control. ngspice crashed
(segmentation fault) with two d_cosim instances in one run, whether Icarus, Verilator or one of each;
each alone ran clean. The bench's data source is now an XSPICE d_state machine whose table
(wetpulse.prbs.state_table) sends the PRBS5 period from the first bit clock with LOCK high and ones after
it, so dll_control keeps the one co-simulation.

2. Threshold DAC, bias, peak detector and comparator
====================================================

2.1 DAC selection beyond the device ceiling
-------------------------------------------

A two-level 4 + 4 bit tap selection that reaches all 256 taps needs three 16:1 transmission-gate trees,
about 196 MOS against a ceiling of 100. The coarse bits now pick one of 16 nodes through one tree, and
the fine bits shift the whole string by shorting sections of 1, 2, 4 and 8 units at its two ends, which
keeps every step positive while a switch's on-resistance stays below one unit. The cell has 96 MOS
(dac bench, schematic, monotonic at typical, slow and fast).

2.2 DAC settling with padded ends
---------------------------------

Moving the coarse sections shifted every string node by up to the whole span, and through 12 to 29 kohm
of padding that charge took about 200 ns to recover. Only the small fine sections move now, at most
15 steps. A 0.4 pF tap capacitor still kicked the string ends, so it was cut to 0.1 pF. The worst
settling is 119 ns at slow against 140 ns (dac bench, schematic).

2.3 Comparator blind at low hold levels
---------------------------------------

At hold levels near 0.24 V the comparator's NMOS input pair hardly conducts and OUT never changed. The
peak detector's replica device now places the holds at 0.45 to 0.7 V.

2.4 Hold switches starved at slow
---------------------------------

Single NMOS hold switches passed too little of each pulse at 0.46 V and slow, and two amplitudes 1 dB
apart differed by only 3.9 mV. Transmission gates restored about 10 mV (peak bench, schematic).

2.5 Comparator memory of an idle input
--------------------------------------

With one input held at 0 V for a long time, the first decision was wrong even with 10 mV in its favour.
A PMOS that equalises the input pair's drains while CLK is low removes the memory, and the comparator has
16 MOS, one over its ceiling.

3. Pulse path
=============

3.1 PA gate settling
--------------------

The PA's first AC coupling (100 kohm and 2 pF) held the start-up transient for 230 ns. A 2 kohm gate
resistor shortened it, but then the bias diode rectified the drive and the gate bias fell from 0.72 V to
0.47 V. A 2 pF capacitor on the bias node holds it. An EN pass device in the PA's bias mirror pushed the
mirror into triode and was replaced by the sg13_hv bias diode, which stops with IREF.

3.2 Gate drive duty cycle
-------------------------

The preamp's slow PMOS mirror turned off late and DRIVE had a duty cycle of 63%. Smaller mirror devices
brought it to 54% unloaded and about 59% with the PA as load. This is still open.

3.3 Reference drivers without load
----------------------------------

With no stack current the drivers lost regulation (loop gain below unity). A standing current of
40 uA in vref_high and vref_switch restored it (drivers bench, schematic, 81 degrees at typical and 80 at
slow). The fast corner failed next, see 3.6.

3.4 Soft clamps leave CLIP nearly sinusoidal
--------------------------------------------

The clip node holds about 0.55 pF and swings 1.5 to 2 V on a 3.1 mA tank current, so its edges take
about 285 ps and its fifth harmonic lies 41 dB below the fundamental (pulse bench, schematic, typical).
This is what caps the band fraction and the pulse energy, about 1 fJ a pulse.

3.5 On/off ratio short of 20 dB
-------------------------------

With the switch a quarter period ahead of the tank current, the switch opens at the lower stack's current
peak, and CLIP falls from VREF_S (0.12 V) to its low rest (-0.34 V) within the last 0 bit's window. That
0 carried 0.34 fJ against about 8 fJ for a 1, and zeros between zeros still carried 0.066 fJ of tank
harmonics (2.74 GHz) through the 15 ohm of the closed switch and its cascode. The pulse bench read
12.3 dB at typical and 8.0 dB at slow against 20 dB.

The fix is a second shunt switch from ANT to VSS in the clipper (120 um, about 5 ohm). ANT rests at VSS
through L_hp, so closing and opening it makes no step. It closes with the OOK switch and opens about
290 ps after the OOK switch's gate falls at typical (464 ps at slow, 203 ps at fast), after the 0's window
has ended and before most of the first pulse, so it absorbs both the harmonics and the opening step.
The attempts, at typical unless marked (pulse bench or its scratch variants, schematic):

.. list-table::
   :header-rows: 1

   * - Attempt
     - On/off
   * - First cut, windows on a nominal grid
     - 12.3 dB
   * - First cut, windows on each bit's own switch edge
     - 12.9 dB
   * - 60 um ANT shunt driven from the OOK switch's gate
     - 16.6 dB
   * - Low-threshold first inverter in the shunt driver
     - 22.0 dB
   * - Stronger shunt driver
     - 24.2 dB
   * - 120 um ANT shunt
     - 25.9 dB
   * - RC-delayed opening
     - 27.3 dB, first 1 down 0.6 dB, delay far longer than calculated and corner-dependent, dropped
   * - Shunt timed from the gate alone
     - 26.3 dB, but 3.4 dB at slow (closed 164 ps late, after CLIP's landing) and 15.0 dB at fast
       (opened only 137 ps after the gate)
   * - Shunt closed by SW and opened by the gate (NOR), weak series pull-up
     - 26.7 dB typical, 23.4 dB slow, 28.7 dB fast

A shunt that closed about 200 ps after the gate kicked ANT positive inside the 0's window through its
gate, so it now closes with SW, by the time the gate crosses mid-swing. The ones' energy and the band
fraction did not drop. ANT swings only about 18 mV in ones, so the shunt's drain junction is never
forward biased. At slow the shunt opens 464 ps after the gate and overlaps the first pulse, so the first 1
of a run is 1.1 dB weaker.

3.6 Reference drivers stuck at fast
-----------------------------------

The error amplifiers of vref_low and vref_high swing only to about V_GS plus half the tail current times
their load resistor, 0.7 to 0.8 V. At fast and 1.32 V, vref_low's source device then stayed on, VREF_L sat
at its rail and the loop gain never reached unity. Doubling both tail currents gives 79.5, 78.6 and 81.8
degrees at typical, slow and fast (drivers bench, schematic). vref_switch's standing current went from 40
to 120 uA, which lifted its loop from 4.7 to 11.8 MHz and cut the VREF_S ripple from 44 to 33 mV at
typical and 11 mV at slow. At fast the ripple is 81 mV against 20 mV, which is open.

3.7 Band fraction attempts
--------------------------

The three attempts of the plan were run on the pulse path (pulse bench or its scratch variants,
schematic, typical). The best is 0.12, far below the specification's 0.5.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Set-up
     - Band fraction
   * - Plan's sizing
     - C_hp 0.2 pF, L_hp 2 nH, stacks of 50 um, 90 um switch
     - 0.043, and 0.069 with code_low 150 in the pulse bench
   * - High time near T/3
     - 100 nH coil (Q of 15) from CLIP to an ideal 0.3 V level, ideal references; high fraction 0.39
     - 0.122 (scratch only: it needs a V_B driver, and its on/off ratio was not run)
   * - C_hp and L_hp
     - eight pairs from 0.1 to 1.9 pF and 0.8 to 4 nH; the stack width was not varied
     - 0.076 at best (0.1 pF, 2 nH), with less than half the pulse energy


3.13 Duty-cycle loop against the preamp's mismatch
--------------------------------------------------

The preamp was given a duty-cycle loop again (section 3.8). A 1/1 um inverter slices DRIVE. Its output is
averaged through 50 kohm, lifted by 100 kohm to VDD and held by 52 fF, and compared with 2/3 of EN by a
2/2 um NMOS pair (15 uA tail mirrored from NB, 4/1 um PMOS mirror), which integrates onto 0.6 pF on the
input pair's second gate. The comparison sits at 2/3 of the supply because at VDD/2 the pair's tail had
no headroom at slow, 1.08 V and 0 °C. The loop settles within 40 ns of EN at every corner and adds 7 MOS.
To keep the tank current near 3 mA with a 50% drive, the PA's bias mirror was cut to 1 x IREF, its bias
diode widened to 40 um and its gate coupling cut to 0.6 pF. The pulse bench's main case (codes 128 and
150, EN high; its deck and post-processing run directly, the EN-edge cases not rerun, schematic) then
read as below.

.. list-table::
   :header-rows: 1

   * - Corner
     - DRIVE duty
     - Tank current
     - Supply
     - On/off
     - TANK peak, minimum
   * - typical
     - 48.2%
     - 3.26 mA
     - 2.35 mW
     - 23.0 dB
     - 3.06 V, -0.52 V
   * - slow
     - 50.5%
     - 2.51 mA
     - 1.57 mW
     - 20.1 dB
     - 2.44 V, -0.22 V
   * - fast
     - 47.1%
     - 3.38 mA
     - 3.13 mW
     - 25.3 dB
     - 3.18 V, -0.39 V

The on/off ratio at slow stayed between 18.8 and 20.15 dB in every variant tried (duty targets of 50 to
63%, one or two times IREF, couplings of 2, 0.9 and 0.6 pF, same case). The design without the loop reaches
22.9 dB there only because its duty is 74% and its tank current 1.58 mA.

The dll bench at slow with four mismatch samples (tank phase 0, schematic) showed that the loop takes
the preamp's mismatch out of the opening edge (section 4.31). The table below gives each edge's error
against T/4.

.. list-table::
   :header-rows: 1

   * - Run
     - Without the loop, closing and opening (ps)
     - With the loop, closing and opening (ps)
   * - no mismatch
     - 52.71, -6.78
     - 95.98, 66.55
   * - sample 1
     - 79.44, 66.58
     - 97.67, 69.21
   * - sample 2
     - 88.51, -102.86
     - 120.82, 57.63
   * - sample 3
     - 53.94, -17.29
     - 84.30, 47.16
   * - sample 4
     - 56.06, -31.10
     - 122.59, 79.06

The opening edge's spread over the samples fell from 169 to 32 ps, and the closing edge's (38 ps) did not
change. The 50% drive moved both edges later at every sample, so the worst edge rose to 122.6 ps. At
typical and tank phase 0 the edges read +37.11 and +42.07 ps against +19.84 and +26.70 ps, and a 53%
target gave +41.85 and +47.11 ps (dll bench, schematic), so the shift follows the PA drive's shape and
not the duty alone. The loop was not taken and is a commit on the project's history. Taking it in needs
the P path's fixed lag re-centred against the new drive, by a path that tracks it, and an on/off margin
at slow that the PA's bias alone did not give.

4. DLL
======

4.1 Delay line stopped at low VCTL
----------------------------------

A current-starved stage could not finish its swing within half a bit clock at the low end of VCTL, and
CKD stopped. A floor current of 16 uA from IREF keeps the line toggling at any VCTL.

4.2 Slow bias start and weak preset switch
------------------------------------------

10 uA into the 1 pF IREF pad took about 60 ns to settle, so the line and the VCTL preset were unbiased at
release. A 1.2 pF capacitor from the inverted EN kicks IREF to its diode voltage, and it settles in about
15 ns. A PMOS preset switch with its bulk at VDD barely conducted at 0.6 to 0.7 V; it now sits in its own
well at the preset voltage with an NMOS in parallel, and the preset current flows only while PRESET is
high.

4.3 Error amplifier kicked VCTL at release
------------------------------------------

With a Miller-compensated amplifier, forcing VCTL during the preset left the Miller capacitor in the
wrong state and VCTL jumped by about 0.3 V at release. The amplifier is now an OTA integrating on a
grounded capacitor, so VCTL is the whole integrator state. Long-channel mirrors (L = 8 um) put poles near
4 MHz and left 23 degrees; L = 4 um and a 40/2 um input pair give 49 degrees at the low-VCTL end (loop
bench, schematic, typical). A 50 nA start-up leak took 110 ns to start the bias; a bleed device from the
PMOS to the NMOS bias starts it in 15 ns, at the cost of 47 uA against 40 uA.

4.4 First cut does not lock
---------------------------

At typical and tank phase 0 the first cut does not lock within 600 ns (dll bench, schematic, with a
behavioural tone standing in for the gate drive). The quarter-period sampler's effective tau_d is about
210 ps because its clock comes through the pulse flip-flops, so the first coarse choice is wrong and the
release repeats at 364 ns. The loop then settles about +50 ps off T/4, although the open-loop detector's
zero lies at 272.9 ps, and the detector has a dead zone of about 80 ps near L = 0. The coarse step is
+189 ps off T/2 at slow and -99 ps at fast (delay_line bench), against the 60 ps that tau_d covers. This
is open and is being worked.

3.8 Gate drive duty cycle and the tank current
----------------------------------------------

A duty-cycle loop in the preamp (a slicer near VDD/2, its output averaged against VDD/3 and integrated
onto the input pair's second gate) brought DRIVE to 50.0% at typical, 51.4% at slow and 49.2% at fast
(pulse bench, schematic). An earlier version that averaged DRIVE itself settled at 54%, because DRIVE's
rise creeps through the PA's turn-on plateau. The PA's gate is AC coupled, so its peak sits at the bias
plus (1 - duty) times the swing, and at 50% the tank current rose from 3.13 to 4.85 mA: supply power went
from 3.35 to 4.03 mW and the on/off ratio fell from 26.7 to 21.8 dB at typical and to 18.6 dB at slow.
A lower PA bias (one scratch run at typical) gave 3.94 mA and 24.2 dB. The loop is not taken into the
design until the PA bias is reworked with it at every corner, so DRIVE's duty cycle of about 59% stays
open, with its share of the DLL's static phase error.

3.9 VREF_S ripple at fast
-------------------------

The ripple at fast is a load-regulation error, not slow settling: in zeros the lower stack puts about
0.8 mA into VREF_S, and vref_switch's error amplifier had a gain of only about 1.4 there, so VREF_S sat
70 to 88 mV high for a whole run of zeros. A 120 uA tail, 60 kohm load and 120 pF brought it to 14 mV at
typical and 33 mV at fast with 61 degrees of margin (scratch runs of the pulse and drivers benches); a
three times wider sink device did not help. This resizing is held back with the duty-cycle loop above,
so the ripple stays open at 33 mV (typical) and 81 mV (fast).

3.10 Switch cascode beyond its rating
-------------------------------------

The cascode M7 had its gate at VDD. With the switch open while the tank rings up, CLIP falls to
-0.54 V at slow process, 0 °C and 1.32 V, and the gate-drain voltage of M7 reached 1.86 V at codes 255 and 0 and
1.73 V at codes 0 and 255 against 1.65 V (pulse bench with the EN edges, schematic). Its gate (CAS)
now comes from a bias that does not follow VDD: two diode-connected 4/4 um NMOS fed with about
15 uA through rhigh, at 0.82 to 0.97 V over the three corners, 0 and 70 °C and 1.08 to 1.32 V (DC
run of the bias alone, schematic). A series NMOS stops the current while EN is low, and the resistor
then lifts CAS to VDD, so the closed switch still holds CLIP.

A first cut with 1/4 um diodes at 3 uA took about 60 ns after EN to bring CAS below 1.0 V at slow
with 0.5 pF of decoupling. With 0.2 pF it settled sooner but rippled by 0.38 V with CLIP, and the
lower gate raised the closed switch's resistance, so the on/off ratio at typical fell to 20.1 dB
against the 26.7 dB of section 3.5. The bias now runs at 15 uA with 1 pF, which settles within 40 ns of EN at slow, and M7 is
120 um wide. The ratings and the on/off ratio then read as below (pulse bench, schematic, codes 128
and 150 unless marked):

.. list-table::
   :header-rows: 1

   * - Case
     - lv_peak_v
     - On/off
   * - typical
     - 1.11 V
     - 24.9 dB
   * - slow, 1.08 V, 0 °C
     - 1.15 V
     - 22.9 dB
   * - fast, 1.32 V, 70 °C
     - 1.20 V
     - 28.6 dB
   * - slow, 1.32 V, 0 °C, EN edges, codes 255 and 0
     - 1.45 V
     - 19.4 dB
   * - slow, 1.32 V, 0 °C, EN edges, codes 0 and 255
     - 1.31 V
     - 18.5 dB

3.11 TANK above the sg13_hv rating
----------------------------------

The PA is a saturated class-C stage, so TANK swings from near VSS to about 2 VDD, and the harmonics
in the load coil and every start of the tone add to that. At slow process, 0 °C and 1.32 V with the
EN edges, TANK reached 3.83 V and -0.52 V (pulse bench, schematic, codes 255 and 0). Two moments
are the worst. At a start of the tone with EN already high, which the pattern run's first
nanoseconds reproduce, the gate's AC coupling still holds the DC level of DRIVE, so the first high of
DRIVE takes the gate to about 1.8 V. After EN rises, the tank rings up while the references are still
parked at the narrowest window, so the clamps hardly load it. The attempts below were run at slow process, 0 °C and 1.32 V with the
EN edges and codes 255 and 0, then at the locked corners (pulse bench or scratch copies, schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - TANK peak
     - On/off
   * - As built
     - 3.83 V, -0.52 V
     - 20.3 dB
   * - PA of 80 um instead of 120 um
     - 4.08 V
     - 20.8 dB
   * - 0.25 pF from the PA gate to VSS
     - 3.76 V
     - 19.9 dB
   * - 0.5 pF from the PA gate to VSS
     - 3.30 V
     - 21.2 dB
   * - 0.75 pF from the PA gate to VSS
     - 2.59 V (codes 0 and 255)
     - 18.5 dB, 21.5 dB at typical, 10.8 dB at slow (I_pk 0.54 mA)
   * - 1 pF from the PA gate to VSS
     - 2.54 V
     - 19.0 dB
   * - 0.5 pF from TANK to VSS
     - 2.55 V
     - 16.1 dB, 17.2 dB at typical, 11.1 dB at slow
   * - 0.5 pF from TANK to VSS with a 60 nH load coil
     - 3.61 V at the tone start, 2.27 V in steady state
     - 18.1 dB, 14.0 dB at slow
   * - PMOS clamp from the PA gate to its bias, with the cascode of section 3.10
     - 4.33 V
     - 19.5 dB

Every change that takes the peak below 3.3 V also takes the slow corner at 1.08 V below 20 dB,
because DRIVE's duty cycle moves the gate's peak with the corner: 51% at slow and 1.32 V, 59% at
typical and 63 to 73% at slow and 1.08 V, so the gate overdrive at slow spans about two to one over
the supply range. A fixed attenuation that is safe at 1.32 V starves the PA at 1.08 V. The rating
needs the duty-cycle loop of section 3.8 first, and the PA is left as built. With the cascode of
section 3.10 the same case reads 4.35 V and -0.51 V (4.26 V at codes 0 and 255), the ring-up after
EN with the references still parked being the worst, while typical, slow and fast read 2.91, 2.91
and 3.28 V.
The rating at slow process and 1.32 V stays open.

3.12 Reference drivers against their codes
------------------------------------------

The drivers bench now drives vref_high and vref_low from threshold_dac at codes 0 and 255 and prints
REP minus TAP. With the one-device replicas and the present DAC spans no driver follows its code at
both ends at any corner (drivers bench, schematic, stack load of 1 mA):

.. list-table::
   :header-rows: 1

   * - Corner
     - vref_high, code 0 and 255
     - vref_low, code 0 and 255
   * - typical
     - +164 mV, +244 mV
     - +51 mV, -97 mV
   * - slow
     - +277 mV, +224 mV
     - -69 mV, -191 mV
   * - fast
     - +59 mV, -110 mV
     - +315 mV, -1 mV

A replica stack of two devices at the stacks' current density cannot be biased between the rails.
Two 50 um stack devices need 1.21 V at 1 mA at typical and 1.34 V at slow and 0 °C, and a pair of
0.5 um replica devices needs 1.31 V at 10 uA at typical and 1.46 V at slow and 0 °C, even 1.08 V at
0.5 uA (DC runs, schematic). Above VREF_H, or below VREF_L, that leaves no room for the replica's
current source within a supply of 1.08 V. A replica of one device between REP and the midpoint of a divider across the reference (VREF_H / 2,
or (VREF_L + VDD) / 2, two 4 kohm rppd each) carries half of the stack's voltage and fits, so the
clip level becomes twice the tap less the divider's offset. A scratch version of it, not in the
design, moved the DAC's inner ends onto replica diodes (LO of vref_high 20 kohm above one, HI of
vref_low 21 kohm below one) so that both code ends stay within reach at every corner, and gave both
drivers an output stage that can turn fully off: the error amplifier drives a small device whose
current M10 mirrors by 20, with the inputs swapped and a separate park device for EN. vref_high
also needed wider PMOS loads (its NMOS pair left its common-mode range above about 0.85 V) and a
larger R1. At the ones' stack current REP minus TAP then stayed within 2 and -11 mV (vref_high) and
11 and -6 mV (vref_low) at typical, 18 and 5 mV and -4 and -15 mV at slow, -10 and -26 mV and 25
and 4 mV at fast, with 75 to 100 degrees of margin (scratch runs of the drivers bench, schematic).
Three faults remain in it. In zeros vref_high has no unity-gain crossing, because the divider draws
up to 75 uA from VREF_H against its standing 40 uA. At fast, code 0 takes VREF_L to 8 mV. And the
codes can move V_L only between about -0.3 V, where CLIP's low rest reaches the switch's rating,
and VDD - 0.1 V - 2 V_D, which is -0.11 V at typical and lies below -0.3 V at slow, so the DAC span
of vref_low, and VREF_S with it, must be chosen again before the recorded code sweep can show a
maximum inside the range.

4.5 Second attempt at lock with the real phase reference
--------------------------------------------------------

A second pass ran the dll bench with the real preamp, PA, series tank, clipper and reference drivers in
place of the behavioural tone (scratch runs, schematic, typical, tank phase 0, 16 to 17 minutes each).
None locked, so its changes are held back and the committed DLL is still the first cut. What it found:

- The series tank's current crosses zero rising 21 to 28 ps after DRIVE falls through its median, not the
  210 ps that the first bench assumed, so P lands 130 to 180 ps late against the real current and the loop
  asks for more delay than the fine range has.
- The clipper puts a dip down to -1.9 mA into each positive half wave of the tank current, so a zero
  crossing detector with 0.1 mA of hysteresis saw two rising crossings a period; 60% of the current's
  amplitude as hysteresis reads the true 1093 ps period.
- With the clipper's own gate driver copied into data_path, X rises 23 ps before the switch gate and falls
  13 ps after it; the rising and falling switch edges still settled 92 ps apart, 36 ps of it from the
  replica.
- Clocking the quarter-period sampler from the X pulse directly shortened tau_d from 210 to 160 to 190 ps,
  still far from the 80 ps needed.
- With the P path's 14 fF trim capacitor removed, the error crossed zero at about 100 ns but VCTL kept
  falling and the switch edge slipped a whole tank period, which points at the detector's dead zone near
  L = 0.

4.6 Coarse step followed the gates' speed
-----------------------------------------

The coarse step was a chain of gates, so it ran 189 ps long at slow and 99 ps short at fast (delay_line
bench, schematic). Sensing a ramp with a plain inverter, with or without a kick, kept the same slow to fast
ratio, because every sense stage still followed the gates; a rising ramp from a PMOS mirror lost its
source's headroom near the trip. The step is now a 40 uA discharge of a 3 x 3 um cap_cmim from VDD,
sensed by a 1 um NMOS against a 40 uA PMOS load: the ramp ends at the sensing device's own gate voltage,
so it shortens at slow and stretches at fast and offsets the two inverters behind it. The error is -21.0,
-12.4 and +19.6 ps at typical, slow and fast (delay_line bench, schematic), against +-60 ps. The fine range
below the preset is still short: 368 ps at typical and 298 ps at fast against about 510.

4.7 Loop bench at slow and fast
-------------------------------

The loop bench swept the error amplifier's input by only +-6 mV, but the amplifier's DC gain is about 60,
so it could not place VCTL at the fine range's ends at slow and fast; it read the complex AC value of
VCTL as its operating point. The sweep is now +-60 mV and the bench fails, naming the span reached, when
VCTL is not within 20 mV of each end. Its fixed detector probes straddled the wrap at fast, where the
detector's zero had moved to 375 ps; the probes now follow the zero. With the loop gain spreading about
3.5 times over corners and range ends, an integrator alone could not give 45 degrees at fast and a 60 ns
time constant at slow: a 0.5 x 40 um rppd in series with the compensation capacitor puts a zero near
4 MHz, and the output mirror is 64/1 um so that it stays saturated at the slow top end. Margin is 58.3
degrees at typical and 54.3 at fast at the low-VCTL end (loop bench, schematic); at slow the old
detector has no zero within reach (section 4.4), so the bench prints none. The amplifier's offset is
1.15 mV (1 sigma, 20 fixed-seed samples at typical) against 1 mV.

4.8 Third attempt: lock at typical with the real phase reference
----------------------------------------------------------------

The dll bench now holds the real preamp, PA, series tank, clipper and reference drivers. Scratch runs of
it at typical (schematic) found four causes, each mended in phase_detector:

- P was three gates and a 14 fF trim behind the digitizer's input and rose 180 ps after the tank current.
  P is now the self-biased inverter's own output, 74 ps behind the current in steady state.
- The quarter-period sampler read P about 260 ps after X, since its clock comes through the pulse
  flip-flops. It is now clocked by that flip-flop's output directly and reads !P through five gates, which
  leaves tau_d at 129 ps (measured from the X edge to the sampler's clock, less !P's delay to the
  sampler, dll bench, typical).
- The P flip-flop is armed by the X flip-flop's output, which settles about 190 ps after X; a P edge that
  came sooner was missed and A ran a whole period longer. Overshoot near L = 0 then drove the loop
  through the wrap and to the end of its range (VCTL at 0.03 V in the run). P now reaches its
  flip-flops, and X the A gate, through equal chains of four L = 0.25 um inverters (about 250 ps), so
  the race lies near L = -50 ps and both sides of it push the loop toward T/4.
- B ran from P's rise to its fall, so P's 45% duty cycle and the two edges' unequal paths set B to 452
  ps against 547. B now runs from one P rise to the next through the same flip-flop pair and clock,
  with a 3 : 1 divider (weight 1/4), so the lock point no longer depends on the duty cycle.

The remaining offset, P behind the tank current, is taken out by delaying X into the detector by two
gates and trimming A's end with 3.6 fF: the mean switch-edge error is -0.2, -8.5, -1.8 and -9.2 ps at
tank phases 0, 90, 180 and 270, LOCK rises at 342 to 347 ns and the run meets the stop rule at 430 to 434
ns (dll bench, schematic, typical). With 7 fF the mean was -27 to -35 ps, with none +27 to +40 ps.

4.9 Switch edges apart by polarity
----------------------------------

The switch gate rises 66 ps after X and falls 63 ps before it (dll bench, typical), so single switch
edges sit 56 to 65 ps either side of the mean, and the lock time, which asks every edge to stay within
40 ps of T/4, is never reached. The detector averages both polarities of X, so the mean stays at T/4.
The dummy switch in data_path has its source at VSS, while the OOK switch's source sits on VREF_S (0.12
V) and its drain swings with the tank current. Moving the dummy's source to a 0.12 V node (divider and 1.3
pF) shifted the mean by -11 ps and left the spread at -67 to +45 ps, so that change was not taken. The
cause still to be found is the real gate's Miller charge against the replica's.

4.10 Fine range below the preset
--------------------------------

A thick-oxide device beside the fine section's control NMOS and two more starved stages gave at least 510
ps on each side of the preset at every corner (fine_down 716, 1032 and 578 ps at typical, slow and fast,
gain spread at most 2.2, delay_line bench, schematic). It also lengthens the delay at the preset from
1575 to 2120 ps at typical and to about 4.2 ns at slow with the coarse step in, close to a bit period,
and raises the highest gain to 3.9 ps/mV; the dll, loop and top benches were not run on it, so it is held
back.

4.11 Operating point at slow
----------------------------

With the new coarse step and detector the top bench's operating point at slow failed: gmin stepping and
source stepping both gave up and the run stopped at its first time point (CI run on a fresh clone, top
bench, schematic). A 100 Gohm shunt from every node (ngspice's rshunt, 0.1 nA at the rail) lets it
converge in 3 s; the shunt draws nothing that the circuit's microamp currents would notice.

4.12 First coarse choice at slow
--------------------------------

At slow the first coarse reading is often wrong: 16 of the 20 mismatch samples and three of the four
tank phases without mismatch released a second time, after 64 readings with VCTL at an end, and the
600 ns run ended before the second attempt could lock (CI run on a fresh clone, dll bench, schematic).
The four samples that locked at the first release settled at -24 to +32 ps; the tank phase that locked
at slow settled at -15 ps. The sampler's tau_d grows with the gates at slow while P's place against X at
release moves with the slower X path, so the reading's window no longer covers the starting phases the
plan gives it. This is open: the release needs a right first choice at slow, or the run must allow the
second attempt.

4.13 Top bench past its time limit
----------------------------------

With three designers' runs sharing the machine, the top bench at typical reached only 429 ns of its
560 ns in the 45 minutes that its configuration allows, and the run was stopped (scratch run of
``signoff sim`` at typical, schematic). The same deck with reltol 1e-3 instead of 1e-4 ran in 29
minutes under the same load and gave LOCK at 354.6 ns, no bit errors, 27.59 dB on/off, a band fraction
of 0.080, 1.36 V on the clipper's sg13_lv devices and 4.09 mW, the figures of the last CI run at 1e-4 to
the digits that run printed. The top bench now runs at reltol 1e-3, as the dll bench does.

4.14 Phase split by polarity in the top bench
---------------------------------------------

With every phase figure taken from the worst single edge, the top bench at typical (same run as 4.13)
shows the switch closing 217 to 226 ps and opening 313.6 to 319.2 ps ahead of the tank current's rising
zero crossing, errors of -56.2 and +46.0 ps against T/4. The dll bench at typical and tank phase 0 gives
-55.2 ps for the rising gate and +55.5 ps for the falling one with LOCK at 341.5 ns (scratch run of
``signoff sim``, schematic, with the bridge buffers of 4.15). The mean of both polarities, which the
earlier figure took, hid this split. Section 4.16 gives its cause and repair.

4.15 Logic bridges on the nominal supply
----------------------------------------

The dac_bridge outputs of the DLL level swung to the nominal vdd while the supply-ramp case moved VDD
from 1.32 to 1.08 V, so COARSE and PRESET drove gates above VDD at the low end of the ramp. Each logic
output now reaches the transistors through two inverters on VDD, as LOCK's buffer does. The dll bench at
typical and tank phase 0 locks at 341.5 ns with them, as before.

4.16 Switch edges split by polarity
-----------------------------------

The rising and falling switch gate sat 55 ps either side of T/4 after lock (dll bench, schematic,
typical, tank phase 0: -55.0 ps rising, +55.2 ps falling, no lock time). The replica was not the main
cause. Measured from the same CKD edge in a scratch rerun of that case, the gate rose 9 ps after X and
fell 11 ps before it. The 66 and 63 ps of section 4.9 paired each gate edge with the X edge of the other
polarity, because the replica toggles against the 1010 data. The detector averages both polarities of X, so the lock holds their mean at T/4 and
any difference between the two polarities of the whole chain shows up on the switch. Three parts add
up to the 110 ps:

- The switch flip-flop's output falls one stage later than it rises, and the inverters behind it do
  not cancel it, so both chains rise about 35 ps later after CKD than they fall (X by 34 ps).
  With the Miller charge below, the gate rises 54 ps later than it falls.
- The switch closes while CLIP finishes its falling edge, so M8's drain drops from about 0.8 V to VREF_S
  under its rising gate and the Miller charge slows the closing by 15 to 30 ps, depending on where the
  edge sits. The dummy switch's drain does not move.
- The series tank current's rising crossing comes about 54 ps earlier, against the bit clock, once the
  switch is closed than in a 1 bit.

A dummy whose cascode drain was pulled down by a NOR of the replica's SW and X, to copy the Miller step,
also slowed the falling X edge by 11 to 16 ps and loaded X, so it was not taken. The switch flip-flop's output stage and its
replica are now skewed (1 um PMOS, 2 um NMOS) and both SW drivers carry a 4.5 um PMOS, so that the closing
edge leads the opening edge by about 54 ps at the gate. Scratch runs of the dll bench at tank phase 0, with
the detector of section 4.17, gave a worst edge of +22.7 ps with 4 um and +23.9 ps with 5 um.

4.17 Lock point set by a trim
-----------------------------

The P path lags the tank current by the digitizer's delay less the PA and tank's (P rises 41 ps after the
current's rising crossing in an open-loop scratch run at typical, with DRIVE crossing its mean 11 ps
before the current). Two inverters on X and a 3.6 fF trim on the P chain cancelled it at typical only.
The trim and both inverters are gone. X now passes a copy of the digitizer's inverter (2 um PMOS, 1 um
NMOS, 2 um enable foot) and then the inverter that drives the X flip-flops, exactly as DRIVE reaches pb
through the digitizer and its inverter. The copy is not AC coupled: with the digitizer's 15 fF and
163 kohm, X's 115 MHz square wave drooped back to the trip point within each half period and the copy
fired 40 to 70 ps before X (scratch run), and a ten times longer bias resistor left the copy far from its
trip point 100 ns after enable. The residual is the PA and tank's 11 ps, the AC coupling's attenuation of
DRIVE and the half gate by which the X flip-flop clocked through xr runs later than the one clocked by xb.
Removing one gate from the X clock also shortens the sampler's tau_d by about one gate, which was not
measured.

With both changes the dll bench (schematic, one run per point with `signoff sim`) gives the figures
below. Every typical run locks at the first release.

.. list-table::
   :header-rows: 1

   * - Corner, tank phase
     - Worst edge (ps)
     - Rising, falling (ps)
     - Lock time (ns)
     - LOCK (ns)
   * - typical, 0
     - 16.39
     - 15.76, 16.39
     - 221.83
     - 337.13
   * - typical, 90
     - 7.18
     - -4.62, 7.18
     - 177.85
     - 337.14
   * - typical, 180
     - 11.26
     - 6.37, 11.26
     - 142.62
     - 341.51
   * - typical, 270
     - 7.57
     - -4.68, 7.57
     - 177.30
     - 341.52
   * - fast, 270
     - -50.62
     - -50.62, -34.00
     - none
     - 324.01
   * - slow, 270
     - 263.24
     - 263.24, 146.88
     - none
     - 433.33

At fast the mean still sits 42 ps short of T/4 (it was -43.3 ps with the trim), and the skew leaves the
closing edge 17 ps behind the opening one. VCTL ends at 0.82 V there against 0.62 to 0.73 V at typical,
and the typical runs already move about 12 ps toward a shorter lead for each 0.1 V of VCTL, which points
at the error amplifier's finite gain of about 60 as one part. The other runs at slow and fast were not
repeated. The loop bench at typical gives 51.6 degrees of phase margin at the low-VCTL end and 79.9 at the
high end, with a detector gain of 0.318 mV/ps (schematic). It ran outside `signoff sim`, on the header and
netlist that signoff had written, because the shared machine took it past the bench's 6 minutes.

4.18 Loop swings at slow after the edge skew
--------------------------------------------

At slow, tank phase 270, the run that locked at -15 ps before the changes of sections 4.16 and 4.17 now
raises LOCK at 433 ns but never settles: VCTL swings between 0.61 and 0.69 V and the edge error between
about -120 and +230 ps with a period of 150 to 200 ns until the run ends at 600 ns (dll bench, schematic).
A scratch run with the new data_path and the old phase_detector read the first coarse choice wrong,
released twice and did not lock, so the two changes were not told apart. The cause is open. The loop
bench at slow and the mismatch samples were not run on the changes.

4.19 Release on the filters' start-up charge
--------------------------------------------

At slow P starts only about 75 ns after EN. Until then A stays high, FA charges to 0.78 V and FB to
0.40 V (0.62 V and about 0.5 V at typical), and the equalizing device does not hold the two together. The
release came four clocks after P appeared, while FA and FB were still decaying with their different time
constants (10 and 15 ns), so the amplifier saw a false error of up to 59 mV and pulled VCTL from 0.68
to 0.54 V within 10 ns. At slow's 3.2 ps/mV near the preset that is about 400 ps of delay, which carried a
switch edge that started within 150 ps of T/4 across the tank current's rise into lag, and the loop ran
to the end of its range (scratch probe run of the dll bench, schematic, slow, tank phase 0, FA, FB, X and
P saved). A retry kicked VCTL the same way, because it released four clocks after the preset, before the
filters had followed the new coarse choice.

dll_control now chooses the coarse step at the fourth clock with P, from that clock's and the previous
clock's readings (one of each X polarity, and the step goes in only when both read lag), keeps VCTL at its
preset with the step in place for eight more clocks, and releases at the twelfth. A retry flips the step
at its fourth clock and releases at its twelfth in the same way. The dll bench (schematic, slow) then
released once and locked from tank phases 0, 180 and 270, from the worst start (40 degrees) and in the
first two fixed-seed mismatch samples, with LOCK at 402.7, 407.1, 411.5, 402.7, 407.1 and 402.7 ns and
mean phases of -20.0, -17.7, +15.8, -13.9, +6.1 and -15.6 ps. Before, tank phase 0 released twice and
ended 243 ps off, and tank phase 180 and the worst start did not lock (CI run). At typical LOCK, which rose at
342 to 347 ns over the four tank phases (CI run), rises at 376.5 ns at tank phases 0 and 270, with mean
phases of -1.0 and -9.5 ps, and at fast and tank phase 0 LOCK rose at 359.0 ns with a mean of -3.6 ps.

4.20 Second release at slow from tank phase 90
----------------------------------------------

From tank phase 90 at slow the choice left the step out with P rising about 90 to 160 ps after X
(estimated from the switch edges and P's 160 ps lag behind the tank current), at the bottom of the lead
window, where the detector at slow still reads a whole period: VCTL ran to the low end, and the retry
after 64 end readings flipped the step in and locked with LOCK at 787.4 ns and a mean phase of -10.1 ps
(dll bench, schematic, slow, no mismatch, 1 us run). The window's lower edge at slow lies within the detector's dead zone, so
the sampler's tau_d would have to grow at slow for this start to lock at the first release. The slow dll
runs of CI stay at 600 ns, because they ring and never meet the stop rule (section 4.21) and 1 us at every
slow run would double the CI's dll minutes, so this start is still counted as unlocked there.

4.21 Ringing at slow after lock
-------------------------------

At slow VCTL does not settle after lock. It cycles by 14 mV (tank phase 0) to 20 mV (tank phase 90)
with a period of about 62 ns, so the switch edges swing by 45 to 100 ps about their mean. With the
polarity split of section 4.9 (about 120 ps at slow) the worst single edge of the last 20 bit clocks is
88 to 183 ps off T/4 in every slow run above (128 and 155 ps in the two mismatch samples), against
the 60 ps of the mismatch row (dll bench, schematic, slow). The period (about 16 MHz) lies near the A filter's pole and far above the loop's
crossover. Near the preset the line's gain at slow is 3.2 to 3.5 ps/mV, against 2.05 and 1.33 ps/mV at
the two range ends where the loop bench places the amplifier (delay_line bench, slow), so the loop bench
does not see the loop at its highest gain. This is open.

4.22 No lock in the top bench at fast
-------------------------------------

The top bench at fast never raised LOCK, although the dll bench locked at fast from all four tank phases.
A scratch copy of the top bench at fast with the DLL's nodes saved (reltol 1e-3, schematic, before the
changes of sections 4.16 to 4.19) showed why. The first release at 49 ns read lag and put the coarse step
in, VCTL then ran to the top of its range (0.947 V) by 140 ns, and the X edge still led the tank current
by 106 to 130 ps less than T/4. After 64 readings at the range end the release was repeated at 416 ns
with the step out, and the error fell from +134 ps to +2.6 ps by 540 ns, when the 560 ns run ended. The
top bench's tone and clock give a starting phase that the dll bench's four phases do not, and from it
the fine range below the preset (298 ps at fast, section 4.6) is too short for the first choice. The
second release would have locked about 60 ns after the run's end. The fine range below the preset is
still short at typical and fast (368 and 298 ps, sections 4.6 and 4.10), so this stays open, and the top bench now runs to 600 ns
because the held release of section 4.19 raises LOCK about 31 ns later.

4.23 CI past its time limit
---------------------------

The fresh-clone CI run of the merged tree took 110.5 minutes on 8 cores, 91 of them for the
specification's configuration, against 120 allowed and 30 aimed at. Its dll runs took 14 to 20 minutes
each and the top bench about 35 minutes a corner, about twice the times of the earlier CI runs. The
supply-ramp run (1.55 us) reached the dll bench's 45 minutes and was stopped, so the project's
configuration failed on dll_ramp_lock. The tone-stop and supply-ramp cases now run outside CI from
``make sequences`` (their rows moved to a configuration of their own), which takes about 90 CPU minutes
off the project's configuration. In the same CI run the tone-stop case locked again after a second
release, with LOCK high at the end, a worst edge of -7.6 ps and every edge within 40 ps from 583.6 ns
after EN (dll bench, schematic, typical).

4.24 Release without settling
-----------------------------

The release waited twelve clocks with P because A ran high while P was absent and FA charged to 0.78 V
(section 4.19), so LOCK came a fixed 76 bit clocks after P, at 376.5 ns at typical. A is now held low
while PRESET is high (a PMOS in series with A's output PMOS and an NMOS across its output NMOS, both on
PRESET), so FA rests with FB through the equalizing device instead of charging. FB's capacitor went
from 0.98 to 0.65 pF, which gives FB the 10 ns of FA (15 kohm of the divider against FA's 10 kohm).
Both filters then start from one voltage with one time constant, and their difference after the
release is the true error, filtered. B's driver carries the same two devices, one always on and one
always off, so that A's and B's pulses see equal drivers. dll_control releases two clocks after the
coarse choice, at the sixth clock with P, and raises LOCK after 40 lead readings, about three time
constants of the loop at its lowest gain; a retry comes after 32 end readings instead of 64.

A first run without B's matching devices (dll bench, schematic, typical, tank phase 0) raised LOCK at
240.96 ns against 376.5 ns before, with the edges inside 40 ps from 213.09 ns, but both polarities sat
about 12 ps further from T/4 than before (worst edge 28.08 ps, rising 28.08, falling 24.82), because
A's output stage had gained the series PMOS and B's had not.

4.25 Sequence cases back in CI
------------------------------

The tone-stop and supply-ramp cases left CI (section 4.23) because each ran 1 to 1.55 us from a fixed
time. Both now start at LOCK: a capacitor in the bench charges from a constant current once LOCK first
rises and keeps charging if LOCK falls, and its voltage times the supply ramp (1.32 to 1.08 V over
240 ns, back over 240 ns, 120 ns at 1.32 V) and the tone's 50 ns gap (from 20 ns after LOCK). Every dll
run stops at LOCK first, the tone case again when LOCK returns, and the plain and tone cases then run
on only until VCTL settles. Their rows are back in the project's configuration. A brace holding a
ternary inside a B source's expression made ngspice read the whole supply as 0 V, so each such term
is now a parameter of its own.

At typical and tank phase 0 (dll bench, schematic, with the release of section 4.24 before B's matching
devices) the plain run took 5 CPU minutes against 14 to 20 before. The tone case lost LOCK 21.9 ns
after it rose, released again and settled within 2 ps of T/4 (8 minutes). The ramp case kept LOCK for
87 ns into the ramp, then lost it, released a second time and ended with LOCK high but its edges 61
and -78 ps off T/4 while still moving: the worst edge with LOCK high was 95.5 ps off, against 40 ps.
The ramp is about twice as fast as the earlier 500 ns case, and the loop of this run is still the one
of section 4.7.

CI now samples the CPU time of every ngspice process from /proc (wetpulse/runtimes.py) and prints each
bench's CPU minutes and their total against 400 minutes.

4.26 Fine range centred on a replica preset
-------------------------------------------

The preset put 320 uA into a 14.4/2 um diode (2.4 um fingers). That stands for 22 uA in the line's
1/2 um control device MFC, and MFC actually carried 19 to 21 uA at the resulting 0.71 V (scratch VCTL
sweeps of the three-stage line, schematic). Sweeps of delay against MFC's current at the three corners
put the delay halfway between the two end currents (4 and 40 uA) at 14.75, 14.27 and 14.47 uA at
typical, slow and fast. The end detector and the preset are both ratios of IREF, and the line's delay
goes roughly as 1/I, so one current ratio centres the preset at every corner.

MNP is now 20 fingers of MFC's own geometry (1/2 um) fed by 29 copies of MR0 (290 uA, 14.5 uA a finger).
The preset voltage then follows the corner: 0.641, 0.657 and 0.620 V at typical, slow and fast.

The three-stage line was 1005 ps long between the end currents at fast, short of the 1020 ps needed
for about 510 ps on each side. Larger capacitors did not serve. With 7.4 um instead of 6.75 um at slow,
the delay peaked at 3.001 ns at VCTL 0.55 V and fell to 2.970 ns at 0.50 V, inside the range, because
the stages no longer finished their swing within half a bit clock (scratch sweep, schematic). A fourth
starved stage with 6 um capacitors gave a delay that kept rising down to 0.30 V at slow. Every CKD edge
now passes two starved rises and two starved falls. The mux takes ck1 and s2, one inversion earlier
than before, so CKD keeps its polarity, and the step's third inverter is gone (48 MOS in delay_line,
585 at the top level).

With four stages of 6 um capacitors and 27 copies of MR0 in the preset the gain spread at slow was 3.006, and the
preset still sat off-centre (763 ps below and 611 ps above at slow, 637 and 534 at typical, 587 and
540 at fast, delay_line bench through ``signoff sim``, schematic). At slow and 1.08 V the diode MFP left
so little headroom that MFC went into triode near the top of the range. At VCTL 1.0 V MFC carried
38.8 uA against the 40 uA that its end diode stands for (scratch sweep, slow). MFP, MFM and the four
stage sources are now 1.5 times wider (12 um diodes, 36 um sources), which brought the spread at slow
to 2.58. The wider sources' drain capacitance shortened the range, so the capacitors went to 6.3 um,
and the preset current went to 29 copies of MR0.

Taking the step from ck1 and s2 lengthened the coarse step by about 46 ps at every corner. The ramp
capacitor CST went from 3 to 2.5 um. The delay_line bench now sweeps 13 points and prints the peak gain
with its VCTL and the longest delay with the step in. Its figures (``signoff sim``, schematic) are
given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - fine_down_ps (below the preset)
     - 616.8
     - 783.3
     - 562.6
   * - fine_up_ps (above the preset)
     - 574.8
     - 673.6
     - 585.2
   * - vctl_preset_v
     - 0.641
     - 0.657
     - 0.620
   * - preset_delay_ps
     - 1927.7
     - 2628.6
     - 1612.2
   * - epsilon_ps
     - -3.0
     - 6.1
     - 0.7
   * - gain_low_vctl_ps_per_mv, gain_high_vctl_ps_per_mv
     - 2.65, 1.52
     - 3.81, 1.56
     - 2.70, 1.29
   * - gain_peak_ps_per_mv at gain_peak_vctl_v
     - 3.09 at 0.544 V
     - 4.19 at 0.547 V
     - 2.75 at 0.464 V
   * - gain_spread
     - 2.04
     - 2.68
     - 2.14
   * - longest_delay_step_in_ps
     - 3031
     - 3907
     - 2755

The preset lies within 55 ps of the middle of the range at slow, 21 ps at typical and 11 ps at fast.
The highest gain rose from 3.54 to 4.19 ps/mV at slow, because one capacitor sets the range at every
corner and fast needs the most. At slow process and 0 C with 1.32 V, the step error is 41.6 ps and the
delay at the preset is 2207.6 ps, against 2628.6 ps at 1.08 V (delay_line bench, ``--at vdd=1.32``).
The line before this change moved by 437 ps over the same supply span (2245.3 and 1808.1 ps, scratch
run of the earlier bench and netlist), so the drift is no larger than before. The range's drift budget
does not count it yet.

The dll bench (``signoff sim``, schematic, tank phase 0, no mismatch) gives the figures below. Each run
released once.

.. list-table::
   :header-rows: 1

   * - Corner
     - Coarse step
     - Worst edge (ps)
     - Rising, falling (ps)
     - Lock time (ns)
     - LOCK (ns)
     - VCTL at the end (V)
   * - fast
     - out
     - -15.63
     - -15.63, -4.47
     - 133.24
     - 358.99
     - 0.739
   * - typical
     - in
     - 17.71
     - 4.98, 17.71
     - 274.29
     - 376.48
     - 0.682
   * - slow
     - in
     - 347.39
     - 347.39, 257.28
     - none
     - none
     - 0.621

At slow the loop does not settle. From release at about 150 ns VCTL swings between 0.575 and 0.689 V
with a period of about 60 ns until the run ends at 600 ns, and the edges move by 530 ps. Before this
change the same case locked with LOCK at 402.7 ns (section 4.19), with the release of that section. The error amplifier is still the one
compensated for the old line, and the loop's highest gain is now 4.19 ps/mV at VCTL 0.547 V at slow,
where section 4.21 already found the loop ringing at 3.2 to 3.5 ps/mV. The compensation of DR33 must be
set for that gain. In all three runs VCTL also creeps toward the preset while PRESET is high (0.567 V at
40 ns and 0.626 V at 100 ns at typical, against 0.641 V from the replica with a settled IREF). Its cause
was not probed.

4.27 Loop compensated at the line's highest gain
------------------------------------------------

The loop bench placed the error amplifier only at the fine range's ends and took half a bit clock of
latency. It now sweeps the delay line at its own corner (41 VCTL points between the end detector and
preset levels) and places the amplifier at both ends and at the VCTL of the highest gain, with one bit
clock of latency and the measured detector gain. It also reads the A and B filters from
phase_detector's netlist, because its own copy of the B divider had one series unit instead of three.
On the three-stage line of section 4.10 the highest gain was 2.72 ps/mV at 0.558 V at typical, 3.58
ps/mV at 0.636 V at slow and 2.33 ps/mV at 0.510 V at fast, and the lowest gain, at the high end,
1.22, 1.18 and 1.05 ps/mV (loop bench, schematic).

RZ (0.5 x 40 um) kept the loop gain above 1 out to the A filter's pole. The compensation is now set
for the highest gain. RZ CC equals the A filter's time constant, so the zero cancels that pole. Both
are rppd and cmim, like RA and CA, so the cancellation tracks the corner (RZ 0.5 x 15 um, about 7.5
kohm, CC 36 x 36 um, about 1.9 pF). The loop is then an integrator behind one bit of latency, and CC
sets its crossover at the lowest gain. This read 45.2 degrees at slow, with a crossover of 8.5 MHz.
The 64/1 um output mirror's gate area put a pole near 12 MHz on half the output current. At 32/0.5
um (the same W/L) that pole is near 50 MHz, and the margin on the three-stage line was 56.8, 49.6 and
53.6 degrees at typical, slow and fast at the highest gain, with a time constant at the lowest gain of
47.0, 57.7 and 41.4 ns (loop bench, schematic). About 27 degrees at slow's 8.7 MHz crossover is left
that neither the latency nor the integrator explains. It acts like an uncancelled pole of about 12 ns,
and its cause is open.

The amplifier's beta-multiplier bias does not hold its gm: 92 to 166 uS over the three processes
and 0 to 70 C (scratch run, amplifier alone, VCTL at 0.65 V), so the loop-gain spread is not the
line's alone. The start-up bench holds bias_ratio at 0.97, 0.97 and 1.00 at slow, typical and fast,
and the start-up bleed fault still reads 0.0015 at slow.

4.28 The merged DLL at three corners
------------------------------------

With the release of section 4.24, the centred range of section 4.26 and the compensation of section
4.27 together, the loop bench read 51.8, 43.3 and 47.1 degrees at typical, slow and fast at the line's
highest gain (3.12 ps/mV at 0.534 V, 4.24 ps/mV at 0.565 V, 2.75 ps/mV at 0.457 V), because the fourth
stage raised the highest gain at slow. CC went from 1.9 to 2.3 pF (39.5 um square) and RZ from 15 to
12.5 um, so that RZ CC still equals the A filter's time constant and the crossover at the highest gain
moves from 9.7 to 8.3 MHz at slow. The loop bench then reads the figures below (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin at the highest gain
     - Crossover there
     - Margin at the low end, high end
     - Time constant at the lowest gain
   * - typical
     - 57.8 degrees
     - 7.14 MHz
     - 64.1, 77.6 degrees
     - 47.8 ns
   * - slow
     - 50.8 degrees
     - 8.31 MHz
     - 56.8, 82.0 degrees
     - 57.6 ns
   * - fast
     - 53.3 degrees
     - 8.13 MHz
     - 54.6, 75.2 degrees
     - 42.3 ns

Before the CC change the dll bench at tank phase 0 (schematic, one run each) gave the figures below.
The slow run no longer rings: VCTL settled within the stop rule, against the 62 ns cycling of section
4.21, but its two polarities sit 60 ps apart, which is DR36's split, still open.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst edge (ps)
     - Rising, falling (ps)
     - Lock time (ns)
     - LOCK (ns)
   * - typical
     - 26.53
     - 19.57, 26.53
     - 160.64
     - 245.33
   * - slow
     - 64.45
     - 64.45, 3.99
     - none (the rising edge stays outside 40 ps)
     - 350.28
   * - fast (range and release only, old compensation)
     - -7.36
     - -7.36, 5.83
     - 115.77
     - 227.84

The top bench at typical (same tree, before the CC change) raised LOCK at 275.93 ns, sent its PRBS5
period with no bit errors and 24.80 dB, drew 4.03 mW and read 1.36 V on the clipper's sg13_lv devices.
Its switch closed 327.8 to 338.3 ps and opened 308.7 to 317.9 ps ahead of the tank current's rising
crossing, about 35 ps more lead than the same bench before these changes (289.1 to 297.4 and 270.3 to
276.9 ps), while the dll bench moved by about 10 ps. The lead never turns into lag, but the cause of
the shift in the top bench is open.

4.29 Edge split servo against P
-------------------------------

Each polarity of X got its own A filter (A steered by transmission gates on the X level into two
20 kohm, 1 pF rppd and cap_cmim filters), and an OTA integrator on their difference (0.38 pF, 2.5 uA
tail) drove a starve device in the switch and replica chains alike, with the skewed output stages and
the 4.5 um driver PMOS of section 4.16 back to even sizes (11 MOS more). Three attempts were run on the
dll bench (schematic, tank phase 0, no mismatch, on the release and range of before sections 4.24 to
4.27), and in every run where VSK was saved it sat at the low end of its range:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - Rising, falling (ps)
     - LOCK (ns)
   * - Starve on the opening edge, in the flip-flops' pull-ups
     - typical
     - +43.72, +28.62
     - 372.11
   * - Same
     - slow
     - +134.97, -33.96
     - 402.74
   * - Starve on the closing edge, in the SW and replica drivers' pull-ups (2 um)
     - typical
     - -109.32, +176.02
     - 372.11
   * - Same
     - slow
     - +517.52, -518.80 (two releases, no lock)
     - none
   * - Same
     - fast
     - -75.15, +105.70
     - 358.99
   * - Driver starves of 8 um
     - typical
     - -42.32, +101.47 (scratch copy of the deck that saves VSK)
     - 376.48

With the fitted skew the same case reads +15.76 and +16.39 ps, so the servo is not taken and the skew
stays. The runs show why a servo against P cannot close the split. P comes from the PA's gate drive,
which does not depend on the data, and X drives a dummy switch whose drain does not move, so such a
servo removes only the flip-flops' and drivers' gate-delay asymmetry. The switch's Miller charge exists
only on the real gate, and the tank current's earlier crossing once the switch is closed exists only
in the tank. Together they left the real gate about 70 ps further apart than X at typical. The closing
edge's servo must take its reference from the tank side, for example a comparator on the closed
switch's drain against VREF_S, which follows the tank current's sign through the switch's on
resistance and needs a clipper port. The opening edge can stay referenced to P, which tracks the open
switch's tank current through the digitizer copy of section 4.17. The integrator must also hold while
PRESET is high, which A held low (section 4.24) gives.

4.30 CI run of the merged DLL
-----------------------------

The fresh-clone CI run of this tree took 40 minutes on 8 cores and 254 CPU minutes (104 for the 24 dll
runs of the specification's configuration, 71 for the 11 of the project's, 38 for the three top
benches, 24 for the loop bench), against 90 minutes before. Every dll run but one stopped at its stop
rule. The top bench locked and sent its PRBS5 period with no bit errors at every corner (LOCK at 275.9,
271.6 and 254.1 ns at typical, slow and fast), so the prbs_errors, on_off and lv_rating rows are met at
every corner (schematic).

The tone-stop case relocked after a second release with its worst edge 39.65 ps off T/4. The ramp case
at tank phase 290 did not lock at its first release: the retry after 32 end readings raised LOCK at
450.8 ns, so the ramp started there. The loop then fell behind the ramp, the worst edge with LOCK high
was 268.5 ps off T/4 and the run ended with the edges 99 and 102 ps off and still moving (dll bench,
schematic, typical). Tank phase 290 lies outside the four phases of the lock rows, so the first
choice's window at typical is not clear of the detector's dead zone either (DR35), and the loop's time
constant at the lowest gain (47.8 ns) is too long for a 240 ns ramp of 0.24 V. Both stay open.

4.31 Mismatch moves the tank current against P
----------------------------------------------

Four mismatch samples of the dll bench at slow, 1.08 V and 0 °C (seeds 1 to 4, tank phase 0,
schematic) locked at the first release and settled, but mismatch acted on one edge far more than on the
other. The table below gives each edge's error against T/4.

.. list-table::
   :header-rows: 1

   * - Run
     - Closing edge (ps)
     - Opening edge (ps)
     - Split (ps)
   * - no mismatch
     - 52.71
     - -6.78
     - 59.49
   * - sample 1
     - 79.44
     - 66.58
     - 13.51
   * - sample 2
     - 88.51
     - -102.86
     - 191.37
   * - sample 3
     - 53.94
     - -17.29
     - 71.23
   * - sample 4
     - 56.06
     - -31.10
     - 87.16

Copies of the runs without mismatch and of sample 2 saved the internal nodes over their last 40 ns.
The delays from SW to the switch gate differ by 26 ps on the closing edge and 4 ps on the opening
edge, and the loop's X edges moved by 27 ps against the PA gate drive, so the gates account for little
of the 132 ps by which the split grew. The tank current did. From the tank current's rising zero
crossing to the next rising edge of the PA gate drive took 409 to 462 ps without mismatch and 331 to
523 ps in sample 2. The preamplifier's mismatch raised the low level of the PA gate drive from 0.085 V
to 0.225 V, the tank swing fell from 1.14 V to 0.95 V peak to peak and the clip node's swing in ones
from 1.06 V to 0.76 V, so the clamps conduct less and the series tank's phase in ones moves against
its phase in zeros. P, squared from the PA gate drive, cannot see this, and neither can a servo of
the closing edge against the closed switch's drain alone, because the opening edge carries most of
the spread. Either the opening edge also takes its reference from the tank side, or the tank's
amplitude is held by a loop (the regulation that DR24 asks of the PA's ring-up would serve both).

4.32 Edge split servo against the closed tank current
-----------------------------------------------------

A closing-edge servo was built as a leaf of its own (edge_servo). A comparator of CLIP against VREF_S
follows the tank current's sign while the switch is closed, with a three times larger swing than the
switch's drain and no new sense port. Three latches, cleared while the switch is open, mark the first
rising crossing after the closing edge and the end of the first positive half wave. A charge pump
sources 20 µA from the closing edge to that crossing and sinks 10 µA over the half wave into 0.2 pF
(VSK), which is held at VSS while PRESET is high. In data_path the skew of section 4.16 went back to
even sizes, an early pull-up on SW, driven from the switch flip-flop one gate after CKD, is starved by
VSK, and the replica copies its loads. This added 51 MOS (640 at the top level). The dll bench at tank
phase 0 gave the figures below (schematic; the two servo designs are commits on the project's history
and run with the dll bench's usual command).

.. list-table::
   :header-rows: 1

   * - Design
     - Corner
     - Closing, opening edge (ps)
     - Lock time (ns)
     - LOCK (ns)
   * - fitted skew
     - typical
     - +19.84, +26.70
     - 169.37
     - 245.33
   * - servo, PMOS-pair comparator
     - typical
     - -99.50, +70.97
     - none
     - 245.34
   * - servo, common-gate comparator
     - typical
     - -101.25, +70.88
     - none
     - 249.70
   * - servo, PMOS-pair comparator
     - slow
     - -122.57, +63.77
     - none
     - 271.59

The early path moved the closing edge from +294 to -99 ps as VSK rose from 0 to 1.2 V, so the actuator
works. The detector drove VSK to the top of its range in every run, because neither comparator could
time a ±60 mV sine at 915 MHz. The PMOS pair lagged by about a quarter period, and the common-gate stage
had a gain of about 4 and never crossed the next inverter's threshold. The sensed crossing is also
biased. The lower stack's current flows through the closed switch, so CLIP - VREF_S averages +15 mV
at typical, and its first rising crossing comes 5 to 40 ps before the series tank current's. Read
from the same typical run, an exact sample T/4 after the closing edge, corrected for that mean, would
hold the closing edge 20 to 30 ps late, and a pair of samples at T/4 and 3T/4 would hold it 66 ps late
(about 75 ps at slow). While the closing edge passed through T/4 (+33 to -67 ps at typical), the
opening edge read +57 to +83 ps, because the main loop centres the mean of both X polarities and the
even sizes moved the real opening edge about 30 ps against that mean. The servo was not taken and the
fitted skew stays. Two changes would have to come first: the phase detector locks on X's opening
polarity alone (A and B at half rate keep their weights), and the closing edge gets a sampled detector
strobed by a delay locked to the tank period, with the closed state's mean removed. Such a detector
needs about 60 to 70 MOS, more than the ceiling leaves, and section 4.31 shows that mismatch moves the
opening edge's target through the tank's amplitude as well.

4.33 Constant-gm error amplifier
--------------------------------

The error amplifier's reference was a beta-multiplier on NMOS, while its gm comes from the PMOS input
pair in moderate inversion, so the pair's gm followed neither. It ranged from 92 to 166 uS over the
three processes and 0 to 70 °C. The reference is now a PMOS beta-multiplier. MB2, four times MB1, sits
on RB (rppd 0.5 x 32 um) at VDD, and MB1 runs at the input pair's current per W/L (5 uA at typical), so
the gm of M1 and M2 is a fixed multiple of MB1's, which RB alone sets. The tail M5 is four MB1 at the
same length, and the NMOS mirror is 2/4 um to keep the supply's effect small. The start-up bleed used
to carry about 1.4 uA from pb into nb at all times, which moved gm with the supply. It now runs to VSS
through MS2, whose gate MS4 pulls low once nb carries current, so it draws nothing after start-up. The
cell has 18 MOS and the top level 592.

A scratch deck with the amplifier alone (VCTL at 0.65 V, inputs at VDD/16, schematic) gave the gm
below.

.. list-table::
   :header-rows: 1

   * - Case
     - Before (uS)
     - After (uS)
   * - typical
     - 124.7
     - 148.1
   * - slow
     - 96.8
     - 128.1
   * - fast
     - 147.5
     - 165.0
   * - typical at 1.08 V
     - 109.5
     - 141.2
   * - typical at 1.32 V
     - 139.6
     - 154.1

With rppd at its typical sheet, ss and ff read 137.5 and 154.0 uS, so most of what is left is RB's
corner, which RA, RZ and the A filter's pole share. The amplifier starts from EN at every corner, and
pb settles within 5 mV in 49, 73 and 56 ns at typical, slow and fast (41, 55 and 37 ns before). It
draws 6, 0.5 and 99 nA with EN low. Its offset is 1.45 mV (1 sigma, 60 fixed seeds at typical, against
1.42 mV with the same draws before), still above the 1 mV budget.

The excess phase that section 4.27 left open is the amplifier's own. With VCTL held, its
transconductance lags 19 degrees at 7.3 MHz through the mirror nodes. Mirrors of 4/2 um gave back 9
degrees but double the NMOS mirrors' share of the offset, and were not taken. CC was set for the slow
corner's highest gain, where 2.3 pF read 44.5 degrees with the new gm. It is now 2.4 pF (40.5 um square)
with RZ at 11.9 um, so RZ CC stays on the A filter's time constant. The loop bench then reads the
figures below (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin at the highest gain
     - Crossover there
     - Margin at the low end, high end
     - Time constant at the lowest gain
   * - typical
     - 56.4 degrees
     - 7.98 MHz
     - 62.8, 77.1 degrees
     - 42.8 ns
   * - slow
     - 46.5 degrees
     - 10.28 MHz
     - 52.9, 81.9 degrees
     - 47.2 ns
   * - fast
     - 53.3 degrees
     - 8.54 MHz
     - 54.5, 75.2 degrees
     - 40.4 ns

The dll bench at tank phase 0 (schematic, one run each) read 25.99 ps at typical, 51.58 ps at slow (the
polarity split of DR36) and 7.31 ps at fast, each locking at its first release. The ramp case at typical
and tank phase 0 read 280.81 ps against 40 ps (290.34 ps with the old amplifier). While the supply
falls, the loop lags by 20 to 57 ps. Within 35 ns after the supply turns at 1.08 V, the switch edge
moves 278 ps earlier against the bit clock while VCTL moves by 13 mV at most, and the loop then removes
the jump with a time constant of about 47 ns. The X path answers the supply's slope, which no loop
speed covers.

4.34 Release window clear of the dead zone
------------------------------------------

The quarter-period sampler is clocked by sck, which follows rp (the edge that arms the P flip-flop)
through two L = 0.25 um inverters and a 2 um / 1 um driver. It reads pbd, whose next gate (pr) clocks
the P flip-flop, so its sample point lies three gates after the flip-flop's race point at every corner
and τ_d tracks that race point instead of being a delay of its own. The four inverters that delayed
!P into the sampler were removed, and rp's inverter is 3 um / 1.5 um so that qx keeps its load.
phase_detector now holds 134 MOS.

Before this change the sample point lay about 20 to 45 ps after the race point at typical and about 20
ps at slow, while the two X polarities sit 40 to 75 ps apart before lock and the sampler's setup is
about 20 ps. The ramp run starts at 1.32 V. From tank phase 290 at typical process and 1.32 V, P rose 14
to 16 ps after the rising X edge and was read as low within the aperture, while the falling edge read
lag. The step stayed out, both polarities started below the race point, A read a whole period, and only
the retry locked, with LOCK at 446.4 ns. At 1.2 V the same band lies near tank phase 215. Neither ε nor
the step length missed (a scratch copy of the dll bench that saves the sampler's nodes, schematic).

The sample point now lies 130 ps after the race point at typical, 117 ps at 1.32 V and 191 ps at slow.
Two versions that copied the sampler's input load onto qxd, and onto qxd and pb, shifted A's balance by
27 and 19 ps at slow and read 96.8 and 76.9 ps at slow and tank phase 90, so both copies were removed.
The remaining shift of A's balance is below 1 ps at typical and 6 ps at slow (phase_detector alone,
schematic). The dll bench then gave the figures below (schematic, one run per case, before the
amplifier of section 4.33), and every run released once.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tank phases
     - LOCK (ns)
     - Worst edge (ps)
   * - typical
     - 0, 90, 180, 270
     - 245.34 each
     - 32.13, 23.80, 16.51, 25.42
   * - typical
     - 215, 290
     - 245.34, 245.33
     - 30.81, 22.86
   * - slow
     - 90, 270, 290
     - 280.34, 275.96, 271.59
     - 45.08, -27.35, -28.12
   * - fast
     - 0, 90, 180, 270, 290
     - 236.57, 227.84, 227.83, 227.83, 227.84
     - -11.22, 12.22, -17.30, 14.11, 15.14

At typical and tank phase 0 the step now stays out where before it went in, VCTL ends at 0.51 V and
the worst edge reads 32.1 ps against 26.7 ps, because the static phase moves by about 10 ps per 0.2 V of
VCTL. The ramp case now releases once, with LOCK at 240.96 ns, but its worst edge with LOCK high is
still 281.4 ps near the bottom of the ramp (section 4.33).

4.35 Bias lines that lag the supply
-----------------------------------

The switch edge's jump where the supply ramp turns (section 4.33) comes mostly from the PMOS mirror
gates that set the delay line's and the phase detector's currents. Each IREF node carries the 1.2 pF
enable kick (XCEK, from the inverted EN, which sits at VSS while EN is high) and, in the dll bench, the 1
pF of its pad to ground. The diode-connected PMOS settles such a node in about 20 ns, so at the ramp's 1
mV/ns its VSG lags by about 20 mV and changes by twice that when the slope turns, and the current through
the coarse section and the fine section's floor (XMF0 from bn) jumps with it. Two copies of the ramp case
at typical and tank phase 0 (schematic, the amplifier of section 4.33, the sampler before section 4.34)
tested this.

.. list-table::
   :header-rows: 1

   * - Change
     - Releases
     - LOCK (ns)
     - Worst edge with LOCK high (ps)
   * - none
     - 1
     - 240.96
     - 280.81
   * - the bench's IREF pad capacitors to VDD
     - 1
     - 240.96
     - 224.55
   * - also both XCEK to VDD, so no enable kick
     - 2
     - 603.80
     - 106.83

With the bias lines decoupled to VDD the jump falls to about a third. Without the kick, the first release
came before the line was biased and only the retry locked. The change is therefore held back until the
kick is rebuilt so that it does not tie IREF to VSS while EN is high (for example a short pull-down at
the EN rise, with IREF decoupled to VDD), which belongs with the enable cycles and the real bias leaf
in the dll bench. The rest of the error is the loop's lag of 20 to 57 ps while the supply falls and the
other bias nodes, which were not traced.

4.36 Loop margin at slow after the sampler change
-------------------------------------------------

With the sampler of section 4.34 the loop bench measured the detector's gain at slow as 0.416 mV/ps
against 0.367 mV/ps before, so the crossover at the line's highest gain moved from 10.3 to 11.6 MHz and
the margin fell to 41.0 degrees (signoff run of the merged tree, schematic). Typical and fast read 55.9
and 53.0 degrees. CC went from 40.5 to 45 um square (3.0 pF) with RZ kept at 11.9 um, which places the
zero about a fifth below the A filter's pole. A scratch copy of the loop bench that keeps that run's
line and detector figures and simulates only the amplifier again gave the figures below (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin at the highest gain
     - Crossover there
     - Time constant at the lowest gain
   * - typical
     - 65.1 degrees
     - 7.24 MHz
     - 50.1 ns
   * - slow
     - 49.2 degrees
     - 10.94 MHz
     - 49.1 ns
   * - fast
     - 62.4 degrees
     - 7.62 MHz
     - 47.7 ns

Keeping RZ CC on the filter's time constant (RZ of 9.64 um with 45 um) gave 49.8 degrees at slow, but
the amplifier's small-signal deck at typical then stopped on a singular matrix at the B filter copy's
resistor before gmin stepping, which the bench's runner counts as a failure, so RZ stayed at 11.9 um.

The fresh-clone CI run of this tree confirmed these figures on the loop bench itself: 65.11, 49.18 and
62.41 degrees with time constants of 50.09, 49.13 and 47.65 ns at typical, slow and fast (schematic).

4.37 First release from a square tone
-------------------------------------

The start bench drives the whole transmitter as the specification's bench does: VDD ramps from 0 to
1.2 V in 20 ns, EN rises 10 ns later, RF_IN is a 915 MHz square wave from 0 to VDD with 100 ps edges
(10 to 90%) through 50 ohm, BIT_CLK the same at a quarter of the rate with its first rising edge
1.0 ns plus the tone-to-clock phase after the tone's, and PRBS5 data starts 400 ns after EN. Its rows
square_lock_time and square_lock_drops hold LOCK within 400 ns of EN and high, once raised, through
the PRBS5 period. On the tree before the changes below, the start bench at typical gave the figures
below (schematic, one ``signoff sim`` run per phase).

.. list-table::
   :header-rows: 1

   * - Tone-to-clock phase (ps)
     - LOCK
   * - 200, 225
     - at 211.8 ns, held
   * - 250
     - at 211.9 ns, falls again (one drop), low at the end of the PRBS5 period
   * - 273
     - at 544.1 ns after a second release
   * - 300
     - at 513.5 ns after a second release
   * - 325, 350, 375, 400
     - low 400 ns after EN

Copies of the 250 and 273 ps runs that saved the bias and DLL nodes (scratch, schematic) showed four
causes, all in the start-up of the bias lines.

- The bench's 20 uA IBIAS source drove the pin to 7 V while VDD ramped, because the input branch cannot
  take the current at a low supply. When EN rose the mirror gate VG still sat at 1.1 V against 0.48 V,
  and every 10 uA sink overshot for about 80 ns.
- The bias leaf's eighth sink, parked with its drain at VSS for the dynamic comparator, conducted from
  the other seven outputs through their shared source node while EN was low, so IREF_PD and IREF_DLY
  sat at 0.43 V before EN and the DLL drew current while disabled.
- The 1.2 pF enable kick on each IREF line was sized against the dll bench's 1 pF IREF pad capacitor,
  which the top level does not have. In the whole transmitter it pushed IREF_PD from 0.43 V to
  -0.19 V, the preset mirror (29 copies of the IREF diode) carried several times its 290 uA, and the
  kick capacitor itself then kept IREF_PD from settling for over 150 ns.
- RZ (6.2 kohm) in series with CC (3 pF) gave the preset a time constant of 19 ns, and at release VCTL
  stepped down to the voltage of CC.

VCTL therefore read 0.787 V 10 ns after EN and 0.775 V at release, against 0.641 V settled. From there
the fine range on the short-delay side was about T/4 + 60 ps (delay_line bench, typical), and from a
band of phases the loop ran to the end of its range. LOCK was then raised while VCTL sat just under the
end detector's trip and cleared when it tripped.

The changes are listed below.

- bias: a PMOS clamp (MCLP) keeps IBIAS within a threshold of VDD while the input branch cannot take
  the current, and the eighth sink is removed (seven sinks, MEN 14 um at their current density).
- delay_line and phase_detector: both enable kicks are removed. The IREF diode and its mirrors in
  phase_detector have L = 0.5 um at the same W/L, which cuts the gate load on IREF_PD with the preset
  mirror from about 0.55 to 0.15 pF.
- error_amp: MZN and MZP short RZ while PRESET is high, so CC follows the preset within a few ns and
  VCTL does not step at release.
- The dll bench models each IREF line as a 150 um wire (30 fF) instead of a 1 pF pad.

Scratch runs of the whole transmitter without a tone, so that PRESET stays high (schematic), put VCTL
37 ns after EN, where the typical release falls, within 4, 6 and 19 mV of its settled value at typical,
fast and slow. At slow P starts later and the release comes after about 100 ns.

A loop that settles just inside a range end must not raise LOCK either. phase_detector has a second
pair of trips, at 5 and 32 uA in the line control device against the ends' 4 and 40 uA (VNEAR, 10 MOS),
about 80 ps of delay inside the low end and 130 ps inside the high end at typical (estimated from the
delay_line bench's sweep and a DC sweep of the control device). dll_control raises LOCK only after 40 lead readings
outside these guard bands, retries after 32 readings inside a guard band before lock, and once LOCK is
high clears it only on a lag reading or at a range end. The dll_control bench checks each of these
cases. The top level has 597 MOS.

With these changes the start bench at typical raised LOCK 224.96, 216.25 and 216.28 ns after EN at
250, 273 and 300 ps, held it through the PRBS5 period and sent it with no bit errors and 25.5 dB on/off
(``signoff sim``, schematic). The dll bench at typical reads 20.84, 26.85, 16.76 and 29.30 ps at tank
phases 0, 90, 180 and 270 with lock times of 151.9, 177.85, 142.61 and 187.14 ns. At slow it reads
39.97, 33.02, 31.33 and -27.82 ps and at fast 26.88, 16.15, -10.24 and 15.49 ps, so the row
dll_phase_extremes is met. Every one of these runs, the worst start at slow and the supply-ramp case
released once. VCTL now settles at 0.51 to 0.67 V. The supply-ramp case reads 91.22 ps against 271.48
ps before, because the bias lines no longer lag the supply through the kick capacitors (section 4.35),
and the tone-stop case 27.56 ps. The loop bench at slow reads 48.49 degrees against 49.18.

Over the PRBS5 period the start bench's worst closing edge sits 40.4 ps beyond T/4 at 250 ps and 40.3
ps at 300 ps, the closing edge's offset in the whole transmitter, which this change did not address.

The start bench at typical was then run at further tone-to-clock phases, one ``signoff sim`` run each
(schematic). LOCK rose at 224.91 and 224.94 ns after EN at 200 and 225 ps, at 211.92 to 212.15 ns at every 25 ps step from 323 to 548 ps, and at 212.30 and 212.52 ns at 698 and 923 ps, with no drop, no bit error and 25.5 to 25.8 dB on/off in every run. The worst switch edge over the PRBS5 period read 43.6 and 42.4 ps at 200 and 225 ps, 39.6 ps at 323 ps falling to 32.0 ps at 548 ps, 27.5 ps at 698 ps and 38.7 ps at 923 ps (the closing-edge offset of the whole transmitter). No phase run so far raised LOCK and dropped it, or raised it later than 225 ns,
which is well before a second release could (about 500 ns after the first, dll bench). The phases not
listed, most of the tone's 1093 ps period, were not run on this tree.

4.38 CI past its time limit with the start bench
------------------------------------------------

The fresh-clone CI run of the start-up repair did not end within 120 minutes. The specification's
configuration ended after 111 minutes with no figure for ea_phase_margin: the loop bench's line sweep,
41 transients with steps of at most 5 ps, took 11.4 minutes at typical on its own, and the bench passed
its 15-minute time-out (a ``signoff sim`` run of the bench at typical on an otherwise idle machine was
stopped at 15 minutes as well). The project's configuration, which the start bench's three runs had
grown by about 100 CPU minutes, ran on three of the eight cores and had not ended.

The loop bench's line sweep and detector runs and the delay_line bench's sweep now take steps of at most
20 ps. Against 5 ps steps the line's delays moved by at most 0.6 ps (scratch runs at five VCTL levels,
typical) and the detector's filter difference by 0.6 mV against 10 ps steps. The loop bench at typical
then read 64.78 degrees at the line's highest gain (3.148 ps/mV against 3.144 with 5 ps steps) in 9 CPU
minutes, and the delay_line bench at typical kept every figure within 0.4 ps of the CI run before
(epsilon -6.09 against -6.17 ps) in 1.6 CPU minutes against 3.8 (``signoff sim``, schematic). The same
loop run confirmed the 1 Tohm shunt of the small-signal deck, whose operating point had met a singular
matrix at the B filter copy at typical.

The two configurations now run on five and four of every eight cores. In the fresh-clone CI run of that
tree (8 cores) the specification's configuration ended after 83 minutes and the project's after 92. The
pulse bench's fast run and both of its EN-edge runs passed their 6-minute time-out while all nine slots
were busy (3 to 5 CPU minutes each in the earlier CI run), so six of the project's rows had no figure
and the run failed; that time-out is now 15 minutes. Every other row of both configurations had its
figure. The run took 633 CPU minutes against the budget of 400: 387 for the 35 dll runs, 104 for the
three start runs, 83 for the three top runs, 23 for the loop bench and 22 for the pulse bench. A dll run
took about 10 CPU minutes under that load against 8.4 in the earlier CI run. In the fresh-clone CI run with the 15-minute time-out (8 cores) the
specification's configuration ended after 68 minutes and the project's after 78, with every row of
both configurations given its figure and every missed row an open item of the pending list. Its CPU
minutes were 538 (206 for the 24 dll runs of the specification's configuration, 124 for the 11 of the
project's, 89 for the three start runs, 71 for the three top runs, 23 for the pulse bench and 16 for
the loop bench), not counting 64 minutes of scratch start runs started on idle cores after the
specification's configuration had ended. The budget stays missed.

Two ways to cut it were tried in scratch runs and not taken. A larger largest step does not shorten
the dll bench: 20, 40 and 80 ps gave 4286, 3723 and 3675 accepted points over the first 60 ns in 89 to 91
CPU seconds, because ngspice cuts the truncation-error tolerance (trtol) from 7 to 1 for the whole circuit
once dll_control's d_cosim instance is in it. Keeping trtol at 7 took 30% off that stretch, but moved
the locked phase at typical and tank phase 0 from 20.84 to 26.37 ps and VCTL at the end by 1.8 mV, so
the dll bench's figures are not converged to a few ps at trtol 7 and it stays at 1.

4.39 Static phase set by the error amplifier's finite gain
----------------------------------------------------------

The top bench at typical, with BIT_CLK's first rise 1.01, 1.04 and 1.07 ns after the sine tone's
rising zero crossing, put the switch's closing edge 307.5 to 309.7 ps and its opening edge 288.5 to
289.8 ps ahead of the tank current's next rising zero crossing: worst edges of 46.8, 45.6 and 44.5 ps
against T/4 + 40 ps (``signoff sim`` of the row top_edge_phase, schematic). The dll bench at typical
passed its rows with 20.8 to 29.3 ps, so nothing held the whole transmitter's edges before that row.

A copy of the top bench's deck at 1.04 ns that saved the DLL's nodes (scratch run, schematic) ended
with the coarse step in, VCTL at 0.672 V and FA - FB at +3.48 mV. The amplifier alone (DC sweep, inputs
at 75 mV, VCTL loaded by the line's control device, schematic) needs a difference that moves with VCTL
because its DC gain is only about 40 (32 dB): FA - FB of +8.9, +7.4, +3.2 and -2.6 mV hold VCTL at 0.45,
0.51, 0.68 and 0.90 V at typical, +13.5 to +2.4 mV at fast over the same range, and +4.8 to -7.7 mV at
slow. With the detector's 0.314 mV/ps that is 10 to 28 ps of extra lead at typical, depending on where
the coarse step leaves VCTL, which a phase reference cannot see. It has three parts: M6 and M9 each
have about 2 uS of output conductance, and M7's drain sits at n3, about 0.35 V above M3's diode, so M7 copies
M3's current about 5% high. Longer output devices (M8 and M9 at 2 um, M4 and M6 at 8 um) only lowered
the slope to 16 mV/V; NMOS cascodes on M6 alone, with their gate at pb, raised the gain to about 500
but left a fixed -5 mV from M7's VDS.

The output now has three cascodes (error_amp, 23 MOS, the top level 600). MC6 and MC7 share pb, so M6
and M7 sit at the same VDS whatever VCTL is, and their copying error cancels at the output. MC9's gate is
at c7, one VGS below pb, so c9 sits near n3 and M9 copies M8 at nearly its own VSD. From VCTL 0.45 to
0.68 V the FA - FB that holds VCTL is now -0.2 to -0.6 mV at typical, -0.6 to -1.1 mV at slow and +0.1 to
+2.4 mV at fast. Above about 0.8 V MC9 leaves saturation at slow and the gain falls back toward its old value,
where no lock point lies. The loop bench (``signoff sim``, schematic) reads 64.23, 50.45 and 62.27
degrees at the line's highest gain at typical, slow and fast (64.78, 48.33 and 62.10 before) and time
constants of 57.1, 58.7 and 51.0 ns at the lowest gain (51.0, 49.6 and 48.5 before).

With the cascodes (``signoff sim``, schematic, one run per point):

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Phases
     - Worst edge (ps)
     - Before (ps)
   * - top, typical, sine tone
     - BIT_CLK 10, 40, 70 ps
     - 32.3, 32.0, 31.9
     - 46.8, 45.6, 44.5
   * - top, typical, sine tone
     - BIT_CLK 100 to 1000 ps, every 100
     - 30.4, 31.3, 31.9, 32.2, 31.8, 31.4, 31.0, 33.2, 33.0, 33.5
     -
   * - start, typical, square tone
     - BIT_CLK 250, 273, 298 ps
     - -12.6, -11.8, -11.5
     - 40.4, 40.9, 40.5
   * - start, typical, square tone
     - BIT_CLK 200, 350, 525, 700, 875 ps
     - 11.2, -13.2, -14.0, -13.3, -11.9
     -
   * - dll, typical
     - tank 0, 90, 180, 270
     - 7.06, 6.27, 4.18, 8.00
     - 20.84, 26.85, 16.76, 29.30
   * - dll, slow
     - tank 0, 90, 180, 270
     - 33.89, 32.67, 26.51, -27.64
     - 40.0, 33.0, 31.3, -27.8
   * - dll, fast
     - tank 0, 90, 180, 270
     - -20.61, -25.78, -21.01, -23.32
     - 26.9, 16.2, -10.2, 15.5
   * - dll, slow, worst start
     - tank 40, retry
     - 31.44, LOCK at the first release
     -

In the top bench the closing edge now leads by 293.4 to 306.7 ps and the opening edge by 273.4 to
283.6 ps over the ten phases and the row's three, and LOCK rises at 241.6 to 245.8 ns. The start bench's
square tone moves both edges about 22 ps later than the sine does: the closing edge leads by 270.6 to
284.4 ps and the opening edge by 259.2 to 262.1 ps, with LOCK at 212.0 to 229.3 ns, no drop, no bit
error and 26.3 to 26.5 dB on/off. From BIT_CLK phases 0, 150 and 175 ps LOCK was still low 400 ns after
EN, so the start bench ended there with no edge figure: the start sequence's first coarse choice, read
before the detector settles, now misses up to 175 ps (200 ps locked at 229.28 ns with a worst edge of
11.2 ps). The tree before the cascodes locked from 175 ps at 233.63 ns, with a worst edge of 44.3 ps
(``signoff sim``, schematic). A scratch copy of the 175 ps run with the data 600 ns after EN raised LOCK
after the retry at 434.73 ns, with no drop, and over its PRBS5 period the closing edge led by 269.0 to
278.7 ps and the opening edge by 261.6 to 270.5 ps, a worst edge of -11.6 ps (schematic). The 20 ps that the closing edge still leads the opening edge by is the polarity skew of
section 4.16, fitted on the dll bench, which stays (DR36): at slow the two polarities sit 52 ps apart on
the dll bench and at fast 12 ps the other way, as that finding says, and at slow the closing edge reads
33.9 ps. Every dll run above released once and LOCK rose at 227.8 to 276.0 ns.

The fresh-clone CI run of this tree (8 cores) was green in 42 minutes and 277.7 CPU minutes, within the
budget of 400 (against 538 in the run of section 4.38): the dll runs lock sooner and meet their stop rule
earlier (85.8 CPU minutes for the specification's 24 dll runs, 60.2 for the project's 11), and the
three start runs took 42.2 and the three new top runs 30.9. Its figures for the runs listed above are
the same as those of ``signoff sim``, and the top bench at typical, slow and fast read worst edges of 32.2, 95.9
and -9.8 ps (46.9, 101.5 and 43.9 before; only typical is a row). The worst of the 20 mismatch samples
at slow moved from +135.76 to +139.45 ps, still 12 of them outside 60 ps (open, DR36 and section 4.31).

4.40 First coarse choice before the preset settles
--------------------------------------------------

The start bench at typical (square tone) with the tone-to-clock phases 100 and 137 ps, added to the rows
square_lock_time and square_lock_drops, ended with LOCK low 400 ns after EN on the tree of section 4.39
(``signoff sim``, schematic): the first release left the coarse step out, the loop settled in the low
guard band, and only the retry could lock, too late for the row.

A copy of the 100 ps run that saved the DLL's nodes up to 130 ns (scratch, schematic) shows VCTL's preset
still rising after EN behind the bias lines' start: 0.5416 V at the first bit clock with P, 14.9 ns after
EN, then 0.5904, 0.6134 and 0.6249 V at the next three, 0.6306 V one clock later and 0.6336 V at the
release, 36.7 ns after EN. The line's delay from BIT_CLK to CKD moved with it, 2389, 2142, 2044 and
1998 ps at 21.6, 25.8, 30.0 and 34.4 ns, and settled near 1975 ps. The coarse choice, read at the fourth
clock with P (28.0 ns) from that clock and the one before, therefore saw the line about 100 ps from where
it settled. The readings were lead at 23.6 ns and lag at 28.0 ns, a split that leaves the step out, and
lag from then on. The preamp's input coupling (50 kohm and 0.9 pF, 45 ns) was still settling as well,
but it moved P's phase against RF_IN by only 6 ps between the choice and the release. The same copy at
slow put VCTL within 1 mV of its settled preset only about 65 ns after EN; at fast the 100 ps run chose
the step in on unsettled readings and VCTL ran toward the low end (0.439 V at 83 ns, still falling). With
the sine tone of the dll and top benches P becomes active later, and the release came 66 to 71 ns after
EN at typical, 53 ns at fast and 92 to 101 ns at slow on the dll bench (fresh-clone CI run of the tree
of section 4.39), when the readings had settled at typical and slow.

dll_control now makes its first coarse choice only once twelve bit clocks have passed since EN (48 to
52 ns, depending on BIT_CLK's phase), besides the four clocks with P, and releases two clocks with P
after the choice as before. A sine start at typical and slow chooses at the same clock as before, and at
fast up to two clocks later (its release came 53.0 ns after EN, two clocks after a choice near the
tenth clock). At slow with the square tone P first shows about 50 ns after EN, so the
choice comes near 63 ns, when the preset is within about 2 mV of its value at the old release (74 ns). The retry, which
flips the step without a reading, and the rules for LOCK, the guard bands and the range ends are
unchanged; the dll_control bench checks the wait with P active from the first clock.

With this change (``signoff sim``, schematic, one run per point):

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Phase
     - LOCK after EN (ns)
     - Worst edge (ps)
   * - start, typical, square tone
     - BIT_CLK 0, 100, 137, 175 ps
     - 233.45, 233.55, 233.59, 233.63, held
     - -11.7, -11.4, -11.5, -11.6
   * - start, slow, square tone
     - BIT_CLK 100 ps
     - 268.55, held
     - 104.4
   * - start, fast, square tone
     - BIT_CLK 100 ps
     - 233.55, held
     - -31.5
   * - top, fast, sine tone
     - BIT_CLK 0 ps
     - 240.95
     - -9.8
   * - dll, fast, sine tone
     - tank 0
     - 240.95
     - -20.84

Every start run above raised LOCK once and held it, and sent its PRBS5 period with no bit error and
24.5 to 30.1 dB on/off. The top and dll runs at fast read the same LOCK time as before the change, and the same worst edges
within 0.3 ps (-9.8 and -20.61 ps before). The slow start run's 104.4 ps is the polarity split of section
4.16 that the top bench at slow shows as well (95.9 ps); the start rows hold typical only.

The fresh-clone CI run of this change (8 cores) was green in 49 minutes and 334.1 CPU minutes, within the
budget of 400 (81.0 for the five start runs, 93.0 and 65.4 for the two configurations' dll runs, 35.7
and 35.9 for their top runs). The start rows read LOCK at 233.55, 233.59, 233.71, 233.73 and 242.50 ns
and worst edges of -11.4, -11.5, -13.3, -12.0 and -11.5 ps at 100, 137, 250, 273 and 298 ps (224.96 to
225.02 ns and -12.6 to -11.5 ps at the last three before). Every sine-tone figure at typical and slow is
the one of section 4.39 (the dll bench's tank phases, the worst start, the tone-stop and ramp cases, the
20 mismatch samples at slow with their worst edge of +139.45 ps, the top bench), and the dll bench at
fast reads -20.84, -25.79, -21.07 and -23.30 ps against -20.61, -25.78, -21.01 and -23.32 ps, every
run released once. The listed misses are unchanged: mismatch -128.74 to +139.45 ps, the ramp case
88.77 ps, the band fraction 0.060, 0.074 and 0.071, the PA's 4.35 V with EN edges.

``make start_band`` then ran the start bench at typical over the whole tone period, 0 to 1075 ps in 25 ps
steps (44 ``signoff sim`` runs, schematic; called twice, 0 to 375 ps and 400 to 1075 ps, because the CI
run came between). In every run LOCK rose once, 233.45 to 243.15 ns after EN, and held through the PRBS5
period, with no bit error and 26.33 to 26.54 dB on/off. The worst switch edges read -11.3 to -14.1 ps;
the closing edge led the tank current's rising zero crossing by 269.1 to 284.1 ps and the opening edge
by 259.1 to 271.8 ps. At 300 and 950 ps LOCK rose two bit clocks later than at the neighbouring phases.

.. csv-table::
   :header: "Phase (ps)", "LOCK (ns)", "Worst edge (ps)", "Closing lead (ps)", "Opening lead (ps)", "On/off (dB)"

   0, 233.45, -11.7, "271.6 to 281.7", "261.5 to 270.2", 26.51
   25, 233.48, -11.6, "271.5 to 281.8", "261.6 to 270.2", 26.51
   50, 233.50, -11.8, "271.3 to 281.6", "261.4 to 270.0", 26.52
   75, 233.53, -11.7, "271.6 to 281.7", "261.5 to 270.4", 26.42
   100, 233.55, -11.4, "272.2 to 282.3", "261.8 to 270.8", 26.39
   125, 233.58, -11.4, "272.2 to 282.3", "261.8 to 270.9", 26.39
   150, 233.60, -11.5, "272.3 to 282.4", "261.7 to 271.2", 26.38
   175, 233.63, -11.6, "272.6 to 282.4", "261.6 to 271.0", 26.37
   200, 233.65, -11.4, "272.7 to 282.8", "261.8 to 270.8", 26.36
   225, 233.68, -12.1, "272.7 to 282.0", "261.1 to 270.2", 26.40
   250, 233.71, -13.3, "271.1 to 280.5", "259.9 to 269.0", 26.46
   275, 233.74, -11.9, "271.6 to 281.5", "261.3 to 269.7", 26.41
   300, 242.51, -11.6, "273.2 to 284.1", "261.6 to 271.8", 26.34
   325, 233.78, -11.7, "273.4 to 284.1", "261.5 to 271.8", 26.33
   350, 233.80, -13.3, "271.3 to 282.2", "259.9 to 270.2", 26.41
   375, 233.84, -14.1, "269.4 to 280.8", "259.1 to 269.1", 26.47
   400, 233.86, -13.5, "269.7 to 280.9", "259.7 to 269.8", 26.45
   425, 233.88, -12.9, "270.0 to 281.1", "260.3 to 270.1", 26.44
   450, 233.91, -13.1, "270.6 to 281.7", "260.1 to 270.2", 26.41
   475, 233.93, -13.5, "270.7 to 282.0", "259.7 to 270.0", 26.41
   500, 233.96, -13.8, "271.0 to 282.0", "259.4 to 269.3", 26.51
   525, 233.98, -14.0, "270.6 to 281.5", "259.2 to 268.8", 26.54
   550, 234.00, -14.0, "270.8 to 281.5", "259.2 to 268.9", 26.54
   575, 234.03, -13.7, "271.7 to 282.6", "259.5 to 269.0", 26.41
   600, 234.06, -13.0, "271.2 to 281.7", "260.2 to 269.1", 26.43
   625, 234.08, -13.4, "271.4 to 282.4", "259.8 to 268.8", 26.42
   650, 234.10, -13.2, "271.7 to 281.8", "260.0 to 269.0", 26.44
   675, 234.13, -13.4, "271.1 to 281.1", "259.8 to 268.9", 26.46
   700, 234.16, -13.3, "271.0 to 281.6", "259.9 to 268.6", 26.44
   725, 234.18, -13.5, "271.3 to 281.3", "259.7 to 268.4", 26.46
   750, 234.20, -13.4, "270.7 to 280.9", "259.8 to 268.1", 26.47
   775, 234.23, -12.7, "271.6 to 281.4", "260.5 to 269.0", 26.44
   800, 234.26, -13.2, "270.1 to 280.3", "260.0 to 268.2", 26.49
   825, 234.28, -12.9, "269.9 to 279.9", "260.3 to 268.1", 26.49
   850, 234.31, -13.0, "269.8 to 279.8", "260.2 to 267.8", 26.50
   875, 234.33, -13.7, "270.1 to 279.6", "259.5 to 267.5", 26.52
   900, 234.35, -12.8, "270.9 to 280.3", "260.4 to 268.2", 26.47
   925, 234.39, -13.9, "269.3 to 278.8", "259.3 to 267.0", 26.54
   950, 243.15, -14.0, "269.1 to 279.0", "259.2 to 267.0", 26.53
   975, 234.43, -11.6, "272.1 to 282.4", "261.6 to 270.9", 26.39
   1000, 234.46, -11.5, "272.0 to 282.2", "261.7 to 270.9", 26.40
   1025, 234.49, -11.3, "272.1 to 282.2", "261.9 to 270.8", 26.41
   1050, 234.50, -11.4, "272.1 to 282.3", "261.8 to 270.7", 26.41
   1075, 234.54, -11.7, "272.2 to 282.2", "261.5 to 270.6", 26.41
