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
