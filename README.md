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

The top, start, dll and pulse benches load the pins with the off-chip parts below, and every figure of
this document that involves the tank was measured with them. The PA drain's swing and the tank
current's phase against the PA drive depend on these parts. Each coil's Q is set by a series resistor at
the frequency given.

| Part | Between | Value |
|---|---|---|
| L_pa, load coil | VDD and TANK | 150 nH, Q of 15 at 915 MHz |
| L_t and C_t, series tank | TANK and CLIP | 68 nH and 0.445 pF (915 MHz), Q of 50 |
| L_hp, shunt coil | ANT and VSS | 2 nH, Q of 15 at 4 GHz |
| Antenna | ANT and VSS | 50 ohm |
| Pad | TANK, CLIP, ANT and RF_IN, each to VSS | 100 fF |

The pulse bench has no pad on RF_IN and loads ANT with 50 fF more in place of the peak detector's input.

RF_IN was driven in two ways, and each row holds for the drive it was measured with, because the DLL's
lock depends on the drive (design notes 4.40).

| Drive of RF_IN | Benches | Rows that hold for it |
|---|---|---|
| Sine, 0.4 V open-circuit peak at 915 MHz, from 50 ohm into the 100 fF pad | top, dll, pulse | every row of the top and dll benches in section 2, at each corner it gives, and the pulse bench's figures |
| Square wave, 0 to VDD (1.2 V at typical) at 915 MHz with 100 ps edges (10 to 90 %), from 50 ohm into the 100 fF pad, after VDD's ramp from 0 V | start | LOCK from the supply ramp and the DLL phase over the PRBS5 period, at typical only |

With the square tone at slow the start bench, run at one tone-to-clock phase (100 ps), raised LOCK at
268.55 ns and held it, but its worst switch edge read 104.4 ps off T/4, against 40 ps. This is the
polarity split of design notes 4.16, which the top bench at slow shows with the sine as well (95.9 ps).
At fast the same run read 233.55 ns and -31.5 ps (design notes 4.40, `signoff sim`, schematic).
The rows of the error amplifier, the loop's time constant, the reference drivers and start-up come from
benches that drive their blocks without RF_IN.

## 2. Results

The table below holds schematic figures (xschem leaf netlists and the hand-written levels, no layout
yet) of this tree, from a run of `.ci/run` on a fresh clone. The rows of the specification are printed by `signoff run signoff/wetpulse.toml`
and the project's own rows by `signoff run signoff/wetpulse_cases.toml`. Every phase figure is the worst single switch edge of either
polarity. Each unmet figure stands in `signoff/pending` with its reason.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Bit errors, one PRBS5 period after LOCK | 0 | 0 | 0 | 0 | met |
| On/off ratio, weakest 1 over strongest 0 | at least 20 dB | 24.91 dB | 21.63 dB | 28.17 dB | met |
| 3 to 5 GHz energy fraction | at least 0.5 | 0.060 | 0.074 | 0.071 | out of reach |
| Highest sg13_lv terminal voltage in the clipper | at most 1.65 V | 1.36 V | 1.52 V | 1.45 V | met |
| PA's sg13_hv terminal voltage (printed) | below 3.3 V | 3.17 V | 2.25 V | 3.69 V | printed |
| Supply power, all ones after LOCK | at most 6 mW | 4.07 mW | | | met |
| In-band efficiency (stretch) | at least 15% | 0.0014% | | | printed |
| LOCK after EN, top bench | at most 400 ns | 245.3 ns | 271.6 ns | 241.0 ns | met |
| LOCK after EN from the supply ramp, square tone, phases 100, 137, 250, 273 and 298 ps, held through the PRBS5 period | at most 400 ns, no drop | 233.55, 233.59, 233.71, 233.73 and 242.50 ns | | | met |
| DLL phase, dll bench, four tank phases | within 40 ps of T/4 | 7.1, 6.3, 4.2 and 8.0 ps | 33.9, 32.7, 26.5 and -27.6 ps | -20.8, -25.8, -21.1 and -23.3 ps | met |
| DLL phase, whole transmitter after LOCK, sine tone, BIT_CLK phases 10, 40 and 70 ps | within 40 ps of T/4 | 32.3, 32.0 and 31.9 ps | | | met |
| DLL phase, whole transmitter over the PRBS5 period, square tone, phases 100, 137, 250, 273 and 298 ps | within 40 ps of T/4 | -11.4, -11.5, -13.3, -12.0 and -11.5 ps | | | met |
| DLL lock time, four tank phases | at most 400 ns | 65, 117, 95 and 117 ns | | | met |
| DLL mismatch, 20 samples at slow | all lock within 60 ps | | all 20 lock at the first release; 12 of 20 outside 60 ps, -128.7 to +139.5 ps | | open |
| Error amplifier phase margin, at the line's highest gain | at least 45 degrees | 64.2 | 50.5 | 62.3 | met |
| DLL loop time constant at the lowest gain (printed) | within 60 ns | 57.1 ns | 58.7 ns | 51.0 ns | printed |
| Reference driver phase margin | at least 45 degrees | none | none | none | open |
| Start-up of self-biased blocks | at least 0.5 | 0.97 | 0.97 | 1.00 | met |
| Calibration, model, logic flow | | not built | | | open |

The first rows come from the top bench and the DLL rows from the dll bench, both with the sine on RF_IN
(section 1). The start bench drives the whole transmitter as the specification's bench does:
VDD ramps from 0 to 1.2 V in 20 ns, EN rises 10 ns later, RF_IN carries the square wave of section 1 and
PRBS5 data starts 400 ns after EN. The DLL's first coarse choice waits
twelve bit clocks after EN, until VCTL's preset has settled (design notes 4.40). Over the whole tone
period, from tone-to-clock phases of 0 to 1075 ps in 25 ps steps (`make start_band`, 44 runs at
typical), the start bench raised LOCK once, 233.45 to 243.15 ns after EN, held it
through the PRBS5 period with no bit error, and its worst switch edges read -11.3 to -14.1 ps. The project's own rows also
hold the DLL's sequences after LOCK at typical: with the tone stopped for 50 ns the DLL locks again
(worst edge -1.4 ps), and with the supply ramped from 1.32 to 1.08 V and back over 480 ns LOCK is high
at the end, but the switch edge moves 88.8 ps off T/4 where the ramp turns, against 40 ps
(design notes 4.33 and 4.35). No bench of the project runs a sag faster than this ramp.
The DLL rows at typical are the tank phases 0, 90, 180 and
270 of the dll bench, and the slow and fast columns of the DLL phase row are the project's own runs at
the same four phases. Every one of these dll runs, the worst start and the ramp case lock at their first release; the tone-stop case releases a second time once the tone returns, as it is meant to. The slow phase figures still carry the polarity split of the switch
flip-flop's fitted skew (design notes 4.16 and 4.29), and mismatch moves mostly the opening edge through
the PA drive's amplitude (4.31). In the top bench at typical, from BIT_CLK phases of 10 to 1000 ps after the sine's rising zero crossing
(`make top_band` and the row's three), the switch closes 293.4 to 306.7 ps and opens 273.4 to 283.6 ps
ahead of the tank current's rising zero crossing; with the start bench's square tone, over the whole tone period, it closes
269.1 to 284.1 ps and opens 259.1 to 271.8 ps ahead (design notes 4.40). The PA's rating at slow
process, 0 °C and 1.32 V with EN edges reaches 4.26 to 4.35 V on the pulse bench, 3.69 V in the top
bench at fast, and TANK falls to -0.70 V in the top bench at typical and -0.86 V at fast, which
forward-biases the PA's drain junction (design notes 3.11).

The top bench takes its two threshold codes from the recorded code sweep in `benches/codes.csv`
(`make codes`, the pair of the largest pulse energy on the pulse bench over a 4 by 4 grid at each corner),
not from calibration, which is not built yet. It says so in its output. The sweep was recorded before
the clipper's cascode bias of design notes 3.10 and was not run again.

## 3. Leaf cells

Each leaf is an xschem schematic in `xschem/`, netlisted by `make netlists`. The top level
(`spice/wetpulse.spice`) and the DLL level (`spice/dll.spice`) are hand-written SPICE. The device counts
below come from the netlists (`python3 -m wetpulse.netlists`).

| Cell | MOS |
|---|---|
| bias | 19 |
| clipper | 24 |
| comparator | 16 |
| data_path | 66 |
| delay_line | 46 |
| error_amp | 23 |
| pa | 4 |
| peak_detector | 14 |
| phase_detector | 142 |
| preamp | 10 |
| threshold_dac | 96 |
| vref_high | 12 |
| vref_low | 11 |
| vref_switch | 9 |
| wetpulse (top level) | 600 |

The top level counts the DLL level's LOCK buffer and the buffers of its logic bridges (12 MOS) besides
its leaves, and reaches the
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

It prints the codes it used and then the bench's figures (bit errors, on/off ratio, band fraction,
ratings, power, efficiency and the switch's lead for each polarity), followed by one line for each row
of the specification that the top bench holds. A row that is met reads "met", a missed row reads
"missed" with its figure and limit, and a row without a figure reads "not measured" with the reason.
`make top` then ends with an error, as does any `make` target of a single bench with a missed row.

The tests:

```
python3 -m pytest -q tests
```

`make ci` runs the whole of CI (`.ci/run`): netlists, the logic bench, the tests and `signoff run` on
every configuration in `signoff/`, and prints the CPU minutes of each bench and their total. The DLL's
sequences after LOCK (the tone stopped and restored, the supply ramped from 1.32 to 1.08 V and back) are
rows of `signoff/wetpulse_cases.toml`. Three longer runs stay outside CI and are recorded in the design
notes: `make crossings` (each block's shortest bench at the crossings of process, supply, temperature
and passives), `make start_band` (the start bench over the whole tone period in 25 ps steps) and `make top_band`
(the top bench at BIT_CLK phases beyond CI's three). On 8 cores a fresh-clone CI run of this tree's circuits, benches and logic took
41 minutes and 287.6 CPU minutes, within the budget of 400.
