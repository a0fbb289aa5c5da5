=====================
Wetpulse design notes
=====================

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
