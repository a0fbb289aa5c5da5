# Wetpulse

Wetpulse is an impulse-radio ultra-wideband transmitter IP for implantable and wearable sensor chips on
IHP SG13G2. It sends on-off keyed pulses in the 3 to 5 GHz band at 228.75 Mb/s from one supply of 1.08
to 1.32 V, over 0 to 70 °C. A class-C PA keeps an off-chip LC tank ringing at 915 MHz, two stacks of
diode-connected NMOS clip two pulses from each tank period, a DLL times the OOK switch a quarter period
ahead of the tank current, and a calibration search sets the two clipping thresholds.

## 1. Block diagram

The pulse path is on top and the DLL below it. Double lines are off-chip parts.

```
RF_IN --> preamp --> pa --TANK==[L_pa]==[L_t C_t]==CLIP--> clipper --C_hp--> ANT ==[L_hp, 50 ohm]
            |                                               ^     ^                |
            | gate drive          VREF_H, VREF_L, VREF_S    |     | SW             v
            |          vref_high, vref_low, vref_switch ----+     |          peak_detector
            |                 ^                                   |                |
            |          threshold_dac x2 <-- CODE_HIGH, CODE_LOW --|-- calibration <-- comparator
            v                                                     |
      phase_detector <-- X -- data_path --------------------------+
        |      ^  |            ^  ^
        |      |  v            |  +-- DATA
        |    dll_control --LOCK, coarse step, preset
        v                      |
      error_amp --VCTL--> delay_line <-- BIT_CLK
```

## 2. Results

No row of the specification is met yet. The leaf cells, the top level and their benches are being built,
and every row stands in `signoff/pending` with its reason until its bench prints a passing figure.

## 3. Use

The project needs `signoff`, the sign-off command installed on the design machines, together with
xschem, ngspice, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run of `signoff` whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is an open item of
`signoff/pending`.

The main job sets up the Python packages, builds the netlists and runs the top bench at the typical
corner:

```
python3 -m pip install -r requirements.txt && make top
```

The tests:

```
python3 -m pytest -q tests
```

`make ci` runs the whole of CI (`.ci/run`): netlists, the logic bench, the tests and `signoff run` on
every configuration in `signoff/`.
