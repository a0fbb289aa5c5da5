===========================================
Band fraction, attempt 1: the plan's sizing
===========================================

Change
------

The pulse path as first sized: C_hp of 0.2 pF, L_hp of 2 nH, diode stacks of two 50 um sg13_lv NMOS
each and a 90 um OOK switch, with the threshold codes at 128 (high) and 128, then 150 (low). Both
edges of CLIP start at zero crossings of the tank current, so the high and low times are equal and
the third harmonic (2.745 GHz) carries more energy into the L network than the fifth (4.575 GHz).

Command
-------

::

    make netlists
    signoff sim signoff/wetpulse_cases.toml pulse --corner typical

The pulse bench runs all ones and prints ``band_fraction`` from the 3 to 5 GHz share of the energy
into the 50 ohm antenna load.

Figure
------

The bench printed 0.043 at codes 128 and 128, and 0.069 at code_low 150 (schematic, typical),
against the specification's 0.5. The design notes, section 3.7, keep the run.
