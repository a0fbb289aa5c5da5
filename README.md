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

The table below holds the figures of the latest runs, all on the schematic (xschem leaf netlists and the
hand-written levels, no layout). The top bench's rows are printed by `signoff run signoff/wetpulse.toml`
and the pulse-path rows by `signoff run signoff/wetpulse_cases.toml`; each row's unmet figure stands in
`signoff/pending` with its reason.

| Row | Limit | Figure at typical | Status |
|---|---|---|---|
| Bit errors, one PRBS5 period after LOCK (typical) | 0 | 0 (LOCK at 354.6 ns) | met |
| On/off ratio, weakest 1 over strongest 0 (typical) | at least 20 dB | 27.6 dB | met |
| Bit errors and on/off at every corner | as above | 0 errors and 22.8 dB at slow; LOCK never rises in the top bench at fast | open |
| 3 to 5 GHz energy fraction | at least 0.5 | 0.080 | open |
| Highest sg13_lv terminal voltage in the clipper | at most 1.65 V | 1.36 V (1.52 V slow, 1.34 V fast) | met |
| Supply power, all ones after LOCK | at most 6 mW | 4.09 mW | met |
| In-band efficiency (stretch) | at least 15% | 0.0024% | printed |
| DLL static phase, worst single edge, four tank phases | within 40 ps of T/4 | 16.4, 7.2, 11.3 and 7.6 ps | met |
| DLL lock time, four tank phases | 400 ns, every edge within 40 ps | 221.8, 177.9, 142.6 and 177.3 ns (LOCK at 337 to 342 ns) | met |
| DLL mismatch, 20 samples at slow | lock, 60 ps | 4 of 20 lock | open |
| Error amplifier phase margin | at least 45 degrees | 50.4 degrees (67.9 slow, 47.0 fast) | met |
| Reference driver phase margin | at least 45 degrees | 79.5 degrees (78.6 slow, 81.8 fast) | met |
| Start-up of self-biased blocks | at least 0.5 | 0.97 to 1.00 at the three corners | met |
| Calibration, model, logic flow | | not built | open |

All figures except the two DLL rows at typical come from the CI run of `.ci/run` on a fresh clone of an
earlier tree (schematic, 51 minutes on 8 cores). The two DLL rows come from single runs of the dll bench
at typical, one for each tank phase (`signoff sim`, schematic), after the switch edges were skewed and
the lock point's trim was replaced by a copy of the digitizer (design notes 4.16 and 4.17). The top bench
and the mismatch rows were not rerun on that change. At slow the first coarse choice is often wrong
(design notes 4.12). Before the change, the switch led the tank current by 312 ps (median of its edges)
in the top bench at typical.

The top bench takes its two threshold codes from the recorded code sweep in `benches/codes.csv`
(`make codes`, the pair of the largest pulse energy on the pulse bench over a 4 by 4 grid at each corner),
not from calibration, which is not built yet. It says so in its output.

## 3. Leaf cells

Each leaf is an xschem schematic in `xschem/`, netlisted by `make netlists`. The top level
(`spice/wetpulse.spice`) and the DLL level (`spice/dll.spice`) are hand-written SPICE. The device counts
below come from the netlists (`python3 -m wetpulse.netlists`).

| Cell | MOS |
|---|---|
| bias | 20 |
| clipper | 21 |
| comparator | 16 |
| data_path | 66 |
| delay_line | 46 |
| error_amp | 15 |
| pa | 4 |
| peak_detector | 14 |
| phase_detector | 132 |
| preamp | 10 |
| threshold_dac | 96 |
| vref_high | 12 |
| vref_low | 11 |
| vref_switch | 9 |
| wetpulse (top level) | 572 |

The top level counts the DLL level's LOCK buffer (4 MOS) besides its leaves, and stays under the
ceiling of 600 MOS that keeps the top bench within its run time.

## 4. Use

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
