================================================
Band fraction, attempt 3: the L network's values
================================================

Change
------

The high-pass L network between CLIP's coupling capacitor and the antenna was swept over eight pairs
of C_hp and L_hp, from 0.1 to 1.9 pF and from 0.8 to 4 nH, with the stacks and switch of attempt 1.
The stack width was not varied.

Command
-------

The pulse bench at typical, once for each pair, with the bench's ``l_hp`` parameter and the clipper's
coupling capacitor set to the pair's values::

    make netlists
    signoff sim signoff/wetpulse_cases.toml pulse --corner typical

Figure
------

The best pair (0.1 pF, 2 nH) printed 0.076, with less than half of the pulse energy of attempt 1,
and the top bench printed 0.080 over the PRBS5 period (schematic, typical), against the
specification's 0.5. An analysis of the clip node alone, with the kit's stack I-V, an ideal
sinusoidal tank current and 0.2 to 0.4 pF on CLIP, stops at 0.17 with equal high and low times and
at 0.24 with a high time near T/3 (Wetpulse architecture, section 5), so the row is out of reach for
this clipping technique. The design notes, section 3.7, keep the runs.
