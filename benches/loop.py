#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py : DLL loop gain and phase margin at both range ends
# ------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wetpulse.spice import SimulationError, environment, measures, run  # noqa: E402

BIT = 4.3716e-9
TANK = BIT / 4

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
# Delay-line gain at both ends
# ------------------------------------------------------------------------------


def line_gain(header, netlist, folder):
    vdd = supply()
    deck = f"""line gain at the range ends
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
let step = 0.02
let ends = vector(2)
let gains = vector(2)
let k = 0
let first = 0
op
let const.ends[0] = v(vlo)
let const.ends[1] = v(vhi)
while const.k < 2
  let vnow = const.ends[const.k]
  alter vctl dc = $&vnow
  tran 5p 18n
  meas tran d_low trig v(clk) val={vdd / 2} rise=4 targ v(ckd) val={vdd / 2} rise=1 td=14.2n
  let const.first = d_low
  let vnow = const.ends[const.k] + const.step * (1 - 2 * const.k)
  alter vctl dc = $&vnow
  tran 5p 18n
  meas tran d_high trig v(clk) val={vdd / 2} rise=4 targ v(ckd) val={vdd / 2} rise=1 td=14.2n
  let const.gains[const.k] = abs(d_high - const.first) / const.step
  let const.k = const.k + 1
end
setplot const
let low = ends[0]
let high = ends[1]
let glow = gains[0]
let ghigh = gains[1]
echo "vctl_low = $&low"
echo "vctl_high = $&high"
echo "line_gain_low = $&glow"
echo "line_gain_high = $&ghigh"
.endc
.end
"""
    found = measures(run(deck, folder, "line"),
                     ["vctl_low", "vctl_high", "line_gain_low", "line_gain_high"])
    return found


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
xpd vdd 0 en ipd drive x preset vctl fa fb lead pact vend clk phase_detector
vctl vctl 0 0.7
.control
set num_threads=1
tran 10p 160n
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

FILTERS = """
xra1 a fa 0 rppd w=0.5u l=38u m=1 b=0
xra2 a fa 0 rppd w=0.5u l=38u m=1 b=0
xca  fa 0 cap_cmim w=25.6u l=25.6u
xrb1 b fb 0 rppd w=0.5u l=38u m=1 b=0
xrb2 fb 0 0 rppd w=0.5u l=38u m=1 b=0
xcb  fb 0 cap_cmim w=25.6u l=25.6u
xamp vdd 0 vdd fb fa vctl error_amp
* VCTL load: line control device, end detector, preset switch, wire
vdl  dl 0 0.55
xl1  dl vctl 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
vdd2 dd 0 0.6
xl2  dd vctl 0 0 sg13_lv_nmos w=2.5u l=2u ng=1 m=1
xl3  dd vctl 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 m=1
xl4  vctl vdd dd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xwc  vctl 0 cap_cmim w=3.7u l=3.7u
"""


def amplifier(header, netlist, folder, vctl_targets):
    vdd = supply()
    b_level = vdd * (TANK / 2) / BIT
    a_level = vdd * (TANK / 4) / BIT
    sweep = f"""amplifier transfer
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
va a 0 {a_level}
vb b 0 {b_level}
{FILTERS}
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
        small = f"""amplifier small signal
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
va a 0 dc {a_dc} ac 1
vb b 0 {b_level}
{FILTERS}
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
            raise SimulationError(f"the amplifier sits at {placed:.3f} V, not at the range end {target:.3f} V")
        table = np.loadtxt(Path(folder) / "ac.txt")
        frequency = table[:, 0]
        response = table[:, 1] + 1j * table[:, 3]
        results.append((frequency, response))
    return results


def margin(frequency, response, detector_gain, line_gain):
    """Phase margin of the loop from L through A, filter, amplifier and line back to L."""
    omega = 2 * math.pi * frequency
    # The detector samples once a bit: half a bit of delay on average
    loop = -response * detector_gain * line_gain * np.exp(-1j * omega * BIT / 2)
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

    line = line_gain(header, netlist, folder)
    print(f"line_gain_low_vctl_ps_per_mv = {line['line_gain_low'] * 1e9:.3f}")
    print(f"line_gain_high_vctl_ps_per_mv = {line['line_gain_high'] * 1e9:.3f}")

    slope, zero = detector_gain(header, netlist, folder)
    print(f"pd_gain_mv_per_ps = {abs(slope) * 1e-9:.4f}")
    print(f"pd_zero_lead_ps = {zero * 1e12:.2f}")

    responses = amplifier(header, netlist, folder, [line["vctl_low"], line["vctl_high"]])
    worst = None
    slowest = None
    for (frequency, response), name, gain in zip(
            responses, ("low_vctl", "high_vctl"), (line["line_gain_low"], line["line_gain_high"])):
        phase_margin, crossing = margin(frequency, response, abs(slope), gain)
        print(f"phase_margin_{name}_deg = {phase_margin:.2f}")
        print(f"crossover_{name}_mhz = {crossing * 1e-6:.3f}")
        print(f"time_constant_{name}_ns = {1e9 / (2 * math.pi * crossing):.2f}")
        worst = phase_margin if worst is None else min(worst, phase_margin)
        slowest = crossing if slowest is None else min(slowest, crossing)
    print(f"phase_margin_deg = {worst:.2f}")
    print(f"time_constant_ns = {1e9 / (2 * math.pi * slowest):.2f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
