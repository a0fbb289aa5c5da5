#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pulse_post.py : figures of the pulse bench from its records
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wetpulse.energy import band_fraction, bit_energies, on_off_db  # noqa: E402
from wetpulse.records import load_wrdata, zero_crossings  # noqa: E402

COLUMNS = ["clip", "ant", "drive", "tank", "i_tank", "i_vdd", "i_sub", "gate", "swm", "midh", "midl",
           "vref_h", "vref_l", "vref_s", "sw", "shunt", "cas", "pa_gate", "pa_bias"]
PERIOD = 1 / 915e6
BIT = 4 * PERIOD
QUARTER = PERIOD / 4
BITS = np.array([0, 0, 0, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0, 1, 0, 1, 1, 0])
ONES_WINDOW = 16 * PERIOD
RIPPLE_BITS = slice(4, 13)


def load(path):
    t, columns = load_wrdata(path, len(COLUMNS), single_scale=True)
    return t, dict(zip(COLUMNS, columns))


def window(t, start, stop):
    return (t >= start) & (t <= stop)


def show(name, value):
    if not np.isfinite(value):
        raise SystemExit(f"pulse_post: {name} is not finite")
    print(f"{name} = {value:.6g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    fields = (folder / "timing.txt").read_text().split()
    if len(fields) != 4:
        raise SystemExit("pulse_post: timing.txt is incomplete, the pattern run did not finish")
    t_zero = float(fields[3])

    # ------------------------------------------------------------------------------
    # All ones
    # ------------------------------------------------------------------------------
    # With an EN edge the run ends 10 ns after EN falls, so the window stops short of it
    t, v = load(folder / "ones.dat")
    ones_stop = float((folder / "ones_stop.txt").read_text())
    stop = min(t[-1], ones_stop - 12e-9 if ones_stop > 70.5e-9 else ones_stop)
    start = stop - ONES_WINDOW
    inside = window(t, start, stop)
    clip = v["clip"][inside]
    low, high = clip.min(), clip.max()

    rising_10 = zero_crossings(t[inside], clip - (low + 0.1 * (high - low)), "rising")
    rising_90 = zero_crossings(t[inside], clip - (low + 0.9 * (high - low)), "rising")
    edges = [r90 - r10 for r10 in rising_10 for r90 in rising_90[rising_90 > r10][:1]]
    if not edges:
        raise SystemExit("pulse_post: no rising edge of CLIP in the all-ones record")
    show("edge_ps", 1e12 * float(np.median(edges)))

    grid = np.linspace(start, stop, 16000, endpoint=False)
    level = np.interp(grid, t, v["clip"])
    show("high_fraction", float(np.mean(level > (low + high) / 2)))
    show("band_fraction", band_fraction(t, v["ant"], t_start=start, t_stop=stop))
    energy = np.trapezoid(v["ant"][inside] ** 2 / 50, t[inside])
    show("pulse_energy_fj", 1e15 * energy / (2 * ONES_WINDOW / PERIOD))
    show("supply_mw", 1e3 * vdd * float(np.mean(-np.interp(grid, t, v["i_vdd"]))))
    show("i_pk_ma", 1e3 * float(np.max(np.abs(v["i_tank"][inside]))))

    drive = v["drive"][inside]
    drive_rises = zero_crossings(t[inside], drive - (drive.min() + drive.max()) / 2, "rising")
    tank_rises = zero_crossings(t[inside], v["i_tank"][inside], "rising")
    delays = [tank_rises[tank_rises > d][0] - d for d in drive_rises if np.any(tank_rises > d)]
    if not delays:
        raise SystemExit("pulse_post: no DRIVE rise followed by a tank current rise")
    show("drive_to_tank_ps", 1e12 * float(np.median(delays)))
    drive_level = np.interp(grid, t, v["drive"])
    show("drive_duty_pct", 100 * float(np.mean(drive_level > (drive.min() + drive.max()) / 2)))

    # ------------------------------------------------------------------------------
    # Pattern
    # ------------------------------------------------------------------------------
    tp, p = load(folder / "pattern.dat")
    gate = p["gate"]
    gate_edges = np.sort(np.concatenate((zero_crossings(tp, gate - vdd / 2, "rising"),
                                         zero_crossings(tp, gate - vdd / 2, "falling"))))
    gate_edges = gate_edges[gate_edges > t_zero - BIT]
    if gate_edges.size == 0:
        raise SystemExit("pulse_post: the switch gate never crossed mid-swing")

    # Bits without a data change take the grid that the measured switch edges set.
    bit_grid = t_zero - QUARTER + BIT * np.arange(BITS.size)
    slot = np.round((gate_edges - bit_grid[0]) / BIT).astype(int)
    if np.any(slot >= BITS.size) or np.any(np.diff(slot) == 0):
        raise SystemExit("pulse_post: switch edges off the bit grid")
    offset = gate_edges - bit_grid[slot]
    if np.max(np.abs(offset)) > QUARTER / 2:
        raise SystemExit("pulse_post: switch edges off the bit grid")
    switch_edges = bit_grid + float(np.median(offset))
    switch_edges[slot] = gate_edges
    energies = np.array([bit_energies(tp, p["ant"], edge + PERIOD / 8, BIT, 1)[0]
                         for edge in switch_edges])
    result = on_off_db(energies, BITS, after_change=False)
    show("on_off_db", result.db)
    ones = energies[BITS == 1]
    after_one = energies[(BITS == 0) & (np.roll(BITS, 1) == 1)]
    after_zero = energies[(BITS == 0) & (np.roll(BITS, 1) == 0)][1:]
    before_one = energies[(BITS == 0) & (np.roll(BITS, -1) == 1)]
    show("closing_zero_db", 10 * np.log10(ones.min() / after_one.max()))
    show("steady_zero_db", 10 * np.log10(ones.min() / after_zero.max()))
    show("opening_zero_db", 10 * np.log10(ones.min() / before_one.max()))
    first_ones = energies[(BITS == 1) & (np.roll(BITS, 1) == 0)]
    show("opening_one_db", 10 * np.log10(first_ones.min() / ones.max()))

    ones_phase = t_zero + PERIOD * np.round((gate_edges + QUARTER - t_zero) / PERIOD)
    show("switch_lead_ps", 1e12 * float(np.median(ones_phase - gate_edges)))

    # The shunt may close before the gate crosses, so take the nearest crossing.
    shunt = p["shunt"]
    delays = []
    for direction in ("rising", "falling"):
        shunt_edges = zero_crossings(tp, shunt - vdd / 2, direction)
        gate_crossings = zero_crossings(tp, gate - vdd / 2, direction)
        gate_crossings = gate_crossings[gate_crossings > t_zero - BIT]
        if shunt_edges.size == 0 or gate_crossings.size == 0:
            raise SystemExit("pulse_post: the ANT shunt gate does not follow the switch gate")
        nearest = [shunt_edges[np.argmin(np.abs(shunt_edges - g))] - g for g in gate_crossings]
        if max(np.abs(nearest)) > BIT / 4:
            raise SystemExit("pulse_post: the ANT shunt gate does not follow the switch gate")
        delays.append(nearest)
    show("shunt_close_ps", 1e12 * float(np.median(delays[0])))
    show("shunt_open_ps", 1e12 * float(np.median(delays[1])))

    slews = []
    for direction in ("rising", "falling"):
        at_10 = zero_crossings(tp, gate - 0.1 * vdd, direction)
        at_90 = zero_crossings(tp, gate - 0.9 * vdd, direction)
        first, last = (at_10, at_90) if direction == "rising" else (at_90, at_10)
        slews += [b - a for a in first[first > t_zero - BIT] for b in last[last > a][:1]]
    show("gate_slew_ps", 1e12 * float(np.median(slews)))

    start, stop = switch_edges[RIPPLE_BITS.start], switch_edges[RIPPLE_BITS.stop - 1] + BIT
    block = window(tp, start, stop)
    ripples = {name: 1e3 * np.ptp(p[name][block]) for name in ("vref_h", "vref_l", "vref_s")}
    for name, value in ripples.items():
        show(f"ripple_{name[-1]}_mv", value)
    show("ripple_mv", max(ripples.values()))
    for name in ("vref_h", "vref_l", "vref_s"):
        show(f"{name}_v", float(np.mean(p[name][block])))

    # ------------------------------------------------------------------------------
    # Both records: CLIP floor, junctions and ratings
    # ------------------------------------------------------------------------------
    both = {name: np.concatenate((v[name], p[name])) for name in COLUMNS}
    show("clip_min_v", float(both["clip"].min()))
    show("clip_max_v", float(both["clip"].max()))
    # Junction charge swings both ways each period, so only the mean is forward current.
    show("clip_junction_ua", 1e6 * float(np.mean(np.interp(grid, t, v["i_sub"]))))

    cascode = [both["clip"] - both["swm"], both["cas"] - both["clip"], both["cas"] - both["swm"]]
    switch = [both["swm"] - both["vref_s"], both["gate"] - both["swm"], both["gate"] - both["vref_s"]]
    show("switch_vds_v", float(max(np.max(np.abs(cascode[0])), np.max(np.abs(switch[0])))))
    show("switch_vgd_v", float(max(np.max(np.abs(cascode[1])), np.max(np.abs(switch[1])))))
    stacks = [both["clip"] - both["midh"], both["midh"] - both["vref_h"],
              both["vref_l"] - both["midl"], both["midl"] - both["clip"]]
    peaks = [np.max(np.abs(x)) for x in cascode + switch + stacks]
    show("lv_peak_v", float(max(peaks)))

    # PA and its bias diode, sources at VSS
    pa = [both["pa_gate"], both["pa_gate"] - both["tank"], both["tank"], both["pa_bias"]]
    show("pa_vgs_v", float(np.max(np.abs(pa[0]))))
    show("pa_vgd_v", float(np.max(np.abs(pa[1]))))
    show("hv_peak_v", float(max(np.max(np.abs(x)) for x in pa)))
    show("tank_max_v", float(both["tank"].max()))
    show("tank_min_v", float(both["tank"].min()))


if __name__ == "__main__":
    main()
