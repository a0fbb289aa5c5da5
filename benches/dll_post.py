# ------------------------------------------------------------------------------
# dll_post.py : lock time and static phase from the dll bench
# ------------------------------------------------------------------------------
# The phase is the switch gate's crossing of VDD/2 against the next rising zero
# crossing of the series tank's current, never against P, and each figure takes
# the worst single edge of either polarity. A run that does not
# settle prints the figures it has and no lock_ns, so its lock time row fails
# as not measured.
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wetpulse.records import load_wrdata, zero_crossings  # noqa: E402
from wetpulse.timing import lock_time, phase_error, polarity_errors, switch_lead, tank_rises  # noqa: E402

COLUMNS = 7
BIT = 4.3716e-9
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def deck_parameters(deck):
    """Plain numeric .param values of the deck that ran; later lines win."""
    found = {}
    for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+[fpnum]?)\s*$",
                                  deck.read_text()):
        scale = SUFFIX.get(value[-1], 1.0)
        found[name.lower()] = float(value.rstrip("fpnum")) * scale
    for name in ("t_en", "vdd", "ramp"):
        if name not in found:
            raise ValueError(f"{deck} sets no plain .param {name}")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    params = deck_parameters(folder / "run.sp")
    t, (tank, gate, lock, vctl, coarse, preset, _) = load_wrdata(folder / "dll.txt", COLUMNS, single_scale=True)
    half = params["vdd"] / 2

    # LOCK and the loop's state at the end
    locked = lock[-1] > half
    print(f"locked = {int(locked)}")
    rises = zero_crossings(t, lock, "rising", half)
    falls = zero_crossings(t, lock, "falling", half)
    if rises.size:
        print(f"lock_flag_ns = {(rises[0] - params['t_en']) * 1e9:.2f}")
    if falls.size:
        print(f"lock_fall_ns = {(falls[-1] - params['t_en']) * 1e9:.2f}")
    print(f"vctl_end_v = {vctl[-1]:.4f}")
    print(f"coarse_end = {int(coarse[-1] > half)}")
    print(f"releases = {zero_crossings(t, preset, 'falling', half).size}")

    # Tank current reference and switch leads, both edges of the switch
    reference = tank_rises(t, tank)
    leads = switch_lead(t, gate, reference, half)
    errors = phase_error(leads.leads)

    # Static phase over the last 20 bit clocks: the worst single edge, with each
    # polarity's worst beside it, and the mean's change over the 10 before.
    # Without enough switch edges no phase is printed, so its rows read as not measured.
    last = leads.times > t[-1] - 20 * BIT
    middle = (leads.times > t[-1] - 20 * BIT) & (leads.times <= t[-1] - 10 * BIT)
    final = leads.times > t[-1] - 10 * BIT
    if last.sum() < 10:
        print(f"dll_post: no phase: {last.sum()} switch edges in the last 20 bit clocks, 10 are needed")
        return
    worst = polarity_errors(errors[last], leads.rising[last])
    print(f"phase_error_ps = {worst.worst * 1e12:.2f}")
    print(f"phase_rising_ps = {worst.rising * 1e12:.2f}")
    print(f"phase_falling_ps = {worst.falling * 1e12:.2f}")
    print(f"phase_spread_ps = {np.ptp(errors[last]) * 1e12:.2f}")
    print(f"phase_change_ps = {abs(errors[final].mean() - errors[middle].mean()) * 1e12:.2f}")

    # Supply ramp, from the first LOCK on: the worst error of the edges at which
    # LOCK is high; LOCK may fall instead, but must be high at the end.
    if params["ramp"] > 0.5 and not rises.size:
        print("dll_post: no ramp error: LOCK never rose, so the ramp never started")
    elif params["ramp"] > 0.5:
        during = leads.times > rises[0]
        high = np.interp(leads.times, t, lock) > half
        flagged = during & high
        if flagged.any():
            print(f"ramp_locked_error_ps = {np.abs(errors[flagged]).max() * 1e12:.2f}")
        else:
            print("dll_post: no ramp error: LOCK is low at every switch edge of the ramp")

    try:
        settled = lock_time(leads.times, errors, 40e-12, t_enable=params["t_en"])
    except ValueError as error:
        print(f"dll_post: no lock time: {error}")
    else:
        print(f"lock_ns = {settled * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"dll_post: {error}", file=sys.stderr)
        sys.exit(1)
