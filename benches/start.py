#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# start.py : whole transmitter from the supply ramp, square tone
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import top  # noqa: E402
from wetpulse import prbs, records, spice, timing  # noqa: E402

# ------------------------------------------------------------------------------
# Bench conditions
# ------------------------------------------------------------------------------
T_RAMP = 20e-9                # VDD from 0 to its corner value
T_ENABLE = 30e-9
T_DATA = T_ENABLE + 400e-9    # PRBS5 from here, whether or not LOCK is high
T_TONE = 0.2e-9               # first rising edge of RF_IN
T_CLOCK = 1.0e-9              # first rising edge of BIT_CLK, before the phase
EDGE = 125e-12                # linear ramps: 100 ps from 10 to 90 %
SWITCH_LAG = 2                # bit clocks from a data bit to its switch edge
T_STOP = T_DATA + (prbs.PERIOD + top.MAX_LAG + 2) * top.BIT

# A run with LOCK low when the data starts has already missed its lock time,
# so it ends there.
RECORD = f"""stop when time > {T_DATA}
tran 2p {T_STOP} 0 10p
let lock_now = v(lock)[length(v(lock)) - 1]
if lock_now > {{half}}
  delete all
  resume
end"""


def main():
    folder = spice.environment()[2]
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    vdd = float(os.environ["SIGNOFF_VDD"])
    phase = top.clock_phase()
    print(f"clock phase: BIT_CLK's first rise at {(T_CLOCK + phase) * 1e9:.4f} ns, RF_IN's at {T_TONE * 1e9:.4f} ns")
    fields, nodes, devices, pa_devices, gate = top.prepare(folder, corner, vdd)
    fields.update(
        supply=f"vdd vdd 0 pwl(0 0 {T_RAMP} {vdd})",
        t_enable=T_ENABLE, t_enable_end=T_ENABLE + 100e-12,
        tone=f"vrf rf_src 0 pulse(0 {vdd} {T_TONE} {EDGE} {EDGE} {top.TANK_PERIOD / 2 - EDGE} {top.TANK_PERIOD})",
        t_clock=T_CLOCK + phase, clock_edge=EDGE, clock_high=top.BIT / 2 - EDGE,
        data_start="go", data_source=f"vgo go 0 pwl(0 0 {T_DATA} 0 {T_DATA + 100e-12} {vdd})",
        name="start", title="start bench: Wetpulse from the supply ramp, square tone, PRBS5 at a fixed time",
        record=RECORD.format(half=vdd / 2))
    spice.run(top.DECK.format(**fields), folder, "start")
    t, wave = top.load(folder, "start", nodes)
    if not hold(t, wave, vdd):
        return
    top.report(t, wave, devices, pa_devices, gate, vdd, t_enable=T_ENABLE, phase=False)
    try:
        top.print_phase(t, wave, gate, vdd, T_DATA)
    except ValueError as error:
        print(f"no phase figure over the PRBS5 period: {error}")


def hold(t, wave, vdd):
    """LOCK from enable to the switch edge of the PRBS5 period's last bit; False where the run ended early."""
    ends = records.zero_crossings(t, wave["frame"], "falling", vdd / 2)
    if ends.size == 0:
        lock = timing.lock_hold(t, wave["lock"], vdd / 2, t_enable=T_ENABLE, t_until=t[-1])
        print(f"lock_drops = {lock.drops}")
        if lock.first is not None:
            print(f"lock_first_ns = {lock.first * 1e9:.2f}")
        print(f"LOCK was low {(t[-1] - T_ENABLE) * 1e9:.1f} ns after EN, when the data starts, "
              f"so the run ended there without a held lock time")
        return False
    lock = timing.lock_hold(t, wave["lock"], vdd / 2, t_enable=T_ENABLE, t_until=ends[0] + SWITCH_LAG * top.BIT)
    print(f"lock_drops = {lock.drops}")
    if lock.first is not None:
        print(f"lock_first_ns = {lock.first * 1e9:.2f}")
    if lock.last is None:
        print("LOCK is low at the end of the PRBS5 period, so no held lock time")
    else:
        print(f"lock_held_ns = {lock.last * 1e9:.2f}")
    return True


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"start bench failed: {error}", file=sys.stderr)
        sys.exit(1)
