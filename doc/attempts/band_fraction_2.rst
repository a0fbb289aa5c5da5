==============================================
Band fraction, attempt 2: a high time near T/3
==============================================

Change
------

A high time near a third of the tank period removes the third harmonic and adds the fourth
(3.66 GHz). A current source cannot set that high time, because CLIP rests below VSS on the low clamp
and above VDD on the high one, so a passive path was added: a 100 nH coil with a Q of 15 (a series
resistor of 38 ohm) from CLIP to an ideal 0.3 V level, whose zero mean voltage puts CLIP's high
fraction at about 0.39. The references were ideal sources in this copy.

Command
-------

A scratch copy of the pulse bench with these lines added after the clipper, run at typical::

    lb   clip lb1 100n
    rlb  lb1  vb  38.3
    vb   vb   0   0.3

    make netlists
    signoff sim signoff/wetpulse_cases.toml pulse --corner typical

Figure
------

The copy printed a band fraction of 0.122 (schematic, typical), against the specification's 0.5. It
needs a driver for the 0.3 V level, which the design does not have, and its on/off ratio was not
run. The design notes, section 3.7, keep the run.
