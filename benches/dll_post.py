# ------------------------------------------------------------------------------
# dll_post.py : lock time and static phase from the dll bench
# ------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wetpulse.records import load_wrdata, zero_crossings  # noqa: E402
from wetpulse.timing import lock_time, phase_error, switch_lead  # noqa: E402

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
    for name in ("t_en", "tank_delay", "drive_bias", "vdd"):
        if name not in found:
            raise ValueError(f"{deck} sets no plain .param {name}")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    params = deck_parameters(folder / "run.sp")
    t, (drive, gate, lock, *_) = load_wrdata(folder / "dll.txt", COLUMNS, single_scale=True)
    half = params["vdd"] / 2

    # Tank current reference and switch leads
    reference = zero_crossings(t, drive, "falling", params["drive_bias"], hysteresis=0.02)
    reference = reference + params["tank_delay"]
    leads = switch_lead(t, gate, reference, half)
    errors = phase_error(leads.leads)

    # Static phase over the last 20 bit clocks
    last = leads.times > t[-1] - 20 * BIT
    middle = (leads.times > t[-1] - 20 * BIT) & (leads.times <= t[-1] - 10 * BIT)
    final = leads.times > t[-1] - 10 * BIT
    if last.sum() < 10:
        raise ValueError("fewer than 10 switch edges in the last 20 bit clocks")
    print(f"phase_error_ps = {errors[last].mean() * 1e12:.2f}")
    print(f"phase_change_ps = {abs(errors[final].mean() - errors[middle].mean()) * 1e12:.2f}")

    # LOCK
    locked = lock[-1] > half
    print(f"locked = {int(locked)}")
    rises = zero_crossings(t, lock, "rising", half)
    falls = zero_crossings(t, lock, "falling", half)
    if rises.size:
        print(f"lock_flag_ns = {(rises[0] - params['t_en']) * 1e9:.2f}")
        after = np.flatnonzero(leads.times > rises[-1])
        if after.size >= 2:
            print(f"phase_at_lock_ps = {errors[after[:2]].mean() * 1e12:.2f}")
    if falls.size:
        print(f"lock_fall_ns = {(falls[-1] - params['t_en']) * 1e9:.2f}")
    print(f"phase_end_ps = {errors[final].mean() * 1e12:.2f}")

    settled = lock_time(leads.times, errors, 40e-12, t_enable=params["t_en"])
    print(f"lock_ns = {settled * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"dll_post: {error}", file=sys.stderr)
        sys.exit(1)
