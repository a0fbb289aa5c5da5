#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py : DLL loop phase margin at the line's highest gain
# ------------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wetpulse.spice import SimulationError, environment, measures, run  # noqa: E402

BIT = 4.3716e-9
TANK = BIT / 4

# The detector reads the filters once a bit clock and its result reaches FA about
# one bit clock later.
LATENCY = BIT

# Delay-line sweep across the fine range
LINE_POINTS = 40

# Largest time steps of the line sweep and the detector runs. At typical, 20 ps
# moved the line's delays by at most 0.6 ps and the detector's filter difference
# by 0.6 mV against 5 and 10 ps, at a third and a half of the CPU time.
LINE_STEP = "20p"
DETECTOR_STEP = "20p"

# Detector probes on each side of its zero, and the rounds allowed to find it
PROBE = 50e-12
ROUNDS = 3

# Amplifier input sweep about VDD/16 that must place VCTL at both range ends
SWEEP = 0.06
SWEEP_STEP = 10e-6
PLACEMENT = 0.02

# Stand-in tank reference of the dll bench: the tank current rises this long
# after DRIVE falls through its bias.
TANK_DELAY = 210e-12

# End detector and preset diodes of the phase detector, as the line sees them
CONTROL_POINTS = """
ilo  vdd vlo 10u
xnlo vlo vlo 0 0 sg13_lv_nmos w=2.5u l=2u ng=1 m=1
ihi  vdd vhi 20u
xnhi vhi vhi 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 m=1
"""


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


# ------------------------------------------------------------------------------
# Delay-line gain across the fine range
# ------------------------------------------------------------------------------


def line_sweep(header, netlist, folder):
    """CKD delay at LINE_POINTS + 1 even steps of VCTL between the range ends."""
    vdd = supply()
    deck = f"""line sweep over the fine range
.include {header}
.include {netlist}
vdd  vdd 0 {vdd}
ven  en_src 0 {vdd}
ren  en_src en 50
iref iref 0 10u
xpad iref 0 cap_cmim w=25.8u l=25.8u
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {BIT / 2 - 100e-12} {BIT})
rclk clk_src clk 50
vctl vctl 0 0.7
xline vdd 0 en iref clk vctl 0 ckd delay_line
xpath vdd 0 en clk ckd 0 sw x data_path
{CONTROL_POINTS}
.control
set num_threads=1
setplot const
let ends = vector(2)
let step = 0
let k = 0
op
let const.ends[0] = v(vlo)
let const.ends[1] = v(vhi)
let const.step = (const.ends[1] - const.ends[0]) / {LINE_POINTS}
while const.k <= {LINE_POINTS}
  let vnow = const.ends[0] + const.k * const.step
  alter vctl dc = $&vnow
  echo "sweep_vctl $&vnow"
  tran {LINE_STEP} 18n
  meas tran delay trig v(clk) val={vdd / 2} rise=4 targ v(ckd) val={vdd / 2} rise=1 td=14.2n
  echo "sweep_delay $&delay"
  let const.k = const.k + 1
end
.endc
.end
"""
    log = run(deck, folder, "line")
    levels = re.findall(r"(?m)^sweep_vctl\s+([-+0-9.eE]+)\s*$", log)
    delays = re.findall(r"(?m)^sweep_delay\s+([-+0-9.eE]+)\s*$", log)
    if not len(levels) == len(delays) == LINE_POINTS + 1:
        raise SimulationError(f"the line sweep gave {len(delays)} of {LINE_POINTS + 1} delays, see line.log")
    return np.array(levels, dtype=float), np.array(delays, dtype=float)


def line_gain(vctl, delay):
    """Gain of each sweep step at its midpoint: VCTL, |d delay / d VCTL| in s/V."""
    vctl = np.asarray(vctl, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if vctl.size < 3 or np.any(np.diff(vctl) <= 0):
        raise SimulationError("the line sweep needs at least three rising VCTL points")
    middle = (vctl[1:] + vctl[:-1]) / 2
    gain = np.abs(np.diff(delay) / np.diff(vctl))
    return middle, gain


def operating_points(vctl, delay):
    """Where the amplifier is placed: both range ends, the highest gain and the lowest gain."""
    middle, gain = line_gain(vctl, delay)
    highest = int(np.argmax(gain))
    lowest = int(np.argmin(gain))
    points = {
        "low_end": (middle[0], gain[0]),
        "high_end": (middle[-1], gain[-1]),
        "highest_gain": (middle[highest], gain[highest]),
    }
    if lowest not in (0, gain.size - 1):
        points["lowest_gain"] = (middle[lowest], gain[lowest])
    return points


# ------------------------------------------------------------------------------
# Phase-detector gain and zero, open loop
# ------------------------------------------------------------------------------


def detector(header, netlist, folder, lead):
    """Filter difference FA - FB with the X edge lead seconds before the tank reference."""
    vdd = supply()
    # X toggles every bit; its crossing sits lead ahead of the reference rise.
    # DRIVE falls through its bias at a quarter tank period after its start.
    gate_lag = math.atan(2 * math.pi * 915e6 * 50 * 0.5e-12) / (2 * math.pi * 915e6)
    reference = TANK / 2 + gate_lag + TANK_DELAY + 8 * TANK
    x_cross = reference - lead
    x_start = x_cross - 75e-12
    deck = f"""phase detector open loop
.include {header}
.include {netlist}
vdd  vdd 0 {vdd}
ven  en_src 0 {vdd}
ren  en_src en 50
ipd  ipd 0 10u
xpad ipd 0 cap_cmim w=25.8u l=25.8u
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {BIT / 2 - 100e-12} {BIT})
rclk clk_src clk 50
vtone tone_src 0 sin(0.45 0.3 915e6 0 0 0)
rtone tone_src drive 50
xgate drive 0 cap_cmim w=18.2u l=18.2u
vx x_src 0 pulse(0 {vdd} {x_start} 150p 150p {BIT - 150e-12} {2 * BIT})
rx x_src x 50
xwx x 0 cap_cmim w=3u l=3u
vpre preset 0 0
xpd vdd 0 en ipd drive x preset vctl fa fb lead pact vend clk vnear phase_detector
vctl vctl 0 0.7
.control
set num_threads=1
tran {DETECTOR_STEP} 160n
let split = v(fa) - v(fb)
meas tran diff avg split from=100n to=160n
echo "diff = $&diff"
.endc
.end
"""
    name = f"detector_{round(lead * 1e12)}"
    return measures(run(deck, folder, name), ["diff"])["diff"]


def detector_gain(header, netlist, folder):
    """Slope and zero of the detector, probed on both sides of its own zero."""
    # The zero moves with the P path's delay, so fixed leads can straddle the wrap at
    # L = T or the dead zone at L = 0. Each round re-centres on the probe nearest zero.
    nominal = supply() / BIT
    centre = TANK / 4 - detector(header, netlist, folder, TANK / 4) / nominal
    for _ in range(ROUNDS):
        if not -TANK / 2 < centre < TANK:
            raise SimulationError(f"the detector's zero lies outside the probed range ({centre * 1e12:.0f} ps)")
        leads = (centre - PROBE, centre + PROBE)
        diffs = [detector(header, netlist, folder, lead) for lead in leads]
        slope = (diffs[1] - diffs[0]) / (leads[1] - leads[0])
        if diffs[0] < 0 < diffs[1] and 0.5 < slope / nominal < 2:
            return slope, leads[0] - diffs[0] / slope
        nearest = int(np.argmin(np.abs(diffs)))
        centre = leads[nearest] - diffs[nearest] / nominal
    readings = ", ".join(f"{1e3 * diff:.1f} mV at {1e12 * lead:.0f} ps" for lead, diff in zip(leads, diffs))
    raise SimulationError(f"no pair of detector probes straddles its zero with a linear slope ({readings})")


# ------------------------------------------------------------------------------
# Amplifier and filters, small signal
# ------------------------------------------------------------------------------

# Filter devices of the phase detector, copied from its netlist so that the
# bench follows any change of their sizes
FILTER_DEVICE = re.compile(r"(?i)^x(r[ab]\w*|c[ab])\s")
FILTER_NODES = {"vss": "0", "a": "a", "b": "b", "fa": "fa", "fb": "fb"}
FILTER_MODELS = ("rppd", "rhigh", "rsil", "cap_cmim")

LOAD = """
xamp vdd 0 vdd fb fa vctl 0 vdd error_amp
* VCTL load: line control device, end and guard detectors, preset switch, wire
vdl  dl 0 0.55
xl1  dl vctl 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
vdd2 dd 0 0.6
xl2  dd vctl 0 0 sg13_lv_nmos w=2.5u l=2u ng=1 m=1
xl3  dd vctl 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 m=1
xl5  dd vctl 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xl6  dd vctl 0 0 sg13_lv_nmos w=0.625u l=2u ng=1 m=1
xl4  vctl vdd dd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xwc  vctl 0 cap_cmim w=3.7u l=3.7u
"""


def filters(netlist):
    """The A and B averaging filters of phase_detector, with their nodes renamed for the bench."""
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "phase_detector"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and FILTER_DEVICE.match(line):
            model = next(k for k, word in enumerate(words) if word.lower() in FILTER_MODELS)
            nodes = [FILTER_NODES.get(node.lower(), f"flt_{node.lower()}") for node in words[1:model]]
            lines.append(" ".join([words[0], *nodes, *words[model:]]))
    if not any(line.lower().startswith("xca") for line in lines):
        raise SimulationError("no A filter capacitor found in phase_detector's netlist")
    return "\n".join(lines)


def amplifier(header, netlist, folder, vctl_targets):
    vdd = supply()
    network = filters(netlist) + LOAD
    b_level = vdd * (TANK / 2) / BIT
    a_level = vdd * (TANK / 4) / BIT
    sweep = f"""amplifier transfer
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
va a 0 {a_level}
vb b 0 {b_level}
{network}
.control
set num_threads=1
dc va {a_level - SWEEP} {a_level + SWEEP} {SWEEP_STEP}
wrdata transfer.txt v(vctl)
.endc
.end
"""
    run(sweep, folder, "transfer")
    data = np.loadtxt(Path(folder) / "transfer.txt")
    inputs, outputs = data[:, 0], data[:, 1]
    order = np.argsort(outputs)
    results = []
    for target in vctl_targets:
        if not outputs.min() < target < outputs.max():
            raise SimulationError(
                f"the amplifier output spans {outputs.min():.3f} to {outputs.max():.3f} V over "
                f"{1e3 * SWEEP:.0f} mV on each side of VDD/16 and never reaches {target:.3f} V")
        a_dc = float(np.interp(target, outputs[order], inputs[order]))
        # A 1 Tohm shunt from every node: with the preset bypass's well at cz, the
        # operating point at typical met a singular matrix at the B filter copy.
        small = f"""amplifier small signal
.include {header}
.include {netlist}
.option rshunt=1e12
vdd vdd 0 {vdd}
va a 0 dc {a_dc} ac 1
vb b 0 {b_level}
{network}
.control
set num_threads=1
op
let placed = v(vctl)
echo "placed = $&placed"
ac dec 40 1k 10g
wrdata ac.txt vr(vctl) vi(vctl)
.endc
.end
"""
        log = run(small, folder, f"ac_{round(target * 1000)}")
        placed = measures(log, ["placed"])["placed"]
        if abs(placed - target) > PLACEMENT:
            raise SimulationError(f"the amplifier sits at {placed:.3f} V, not at {target:.3f} V")
        table = np.loadtxt(Path(folder) / "ac.txt")
        frequency = table[:, 0]
        response = table[:, 1] + 1j * table[:, 3]
        results.append((frequency, response))
    return results


def margin(frequency, response, detector_gain, line_gain):
    """Phase margin of the loop from L through A, filter, amplifier and line back to L."""
    omega = 2 * math.pi * frequency
    loop = -response * detector_gain * line_gain * np.exp(-1j * omega * LATENCY)
    magnitude = np.abs(loop)
    above = np.flatnonzero(magnitude >= 1)
    if above.size == 0 or above[-1] + 1 >= magnitude.size:
        raise SimulationError("the loop gain never crosses unity")
    k = above[-1]
    fraction = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    crossing = frequency[k] * (frequency[k + 1] / frequency[k]) ** fraction
    phase = np.unwrap(np.angle(loop))
    phase_at = np.interp(math.log(crossing), np.log(frequency), phase)
    return 180 + math.degrees(phase_at), crossing


def main():
    header, netlist, folder = environment()

    vctl, delay = line_sweep(header, netlist, folder)
    points = operating_points(vctl, delay)
    gains = [gain for _, gain in points.values()]
    print(f"line_gain_highest_ps_per_mv = {max(gains) * 1e9:.3f}")
    print(f"line_gain_lowest_ps_per_mv = {min(gains) * 1e9:.3f}")
    for name, (level, gain) in points.items():
        print(f"line_gain_{name}_ps_per_mv = {gain * 1e9:.3f}")
        print(f"vctl_{name}_v = {level:.4f}")

    slope, zero = detector_gain(header, netlist, folder)
    print(f"pd_gain_mv_per_ps = {abs(slope) * 1e-9:.4f}")
    print(f"pd_zero_lead_ps = {zero * 1e12:.2f}")

    responses = amplifier(header, netlist, folder, [level for level, _ in points.values()])
    margins, lowest = [], None
    for (frequency, response), (name, (_, gain)) in zip(responses, points.items()):
        phase_margin, crossing = margin(frequency, response, abs(slope), gain)
        print(f"phase_margin_{name}_deg = {phase_margin:.2f}")
        print(f"crossover_{name}_mhz = {crossing * 1e-6:.3f}")
        margins.append(phase_margin)
        if lowest is None or gain < lowest[0]:
            lowest = (gain, crossing)
    print(f"phase_margin_deg = {min(margins):.2f}")
    print(f"time_constant_ns = {1e9 / (2 * math.pi * lowest[1]):.2f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
