#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# top.py : whole transmitter from EN, PRBS5 after LOCK
# ------------------------------------------------------------------------------
import csv
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wetpulse import energy, netlists, prbs, ratings, records, spice, timing  # noqa: E402

TANK_FREQUENCY = 915e6
TANK_PERIOD = 1 / TANK_FREQUENCY
BIT = 4 * TANK_PERIOD
CODES = ROOT / "benches" / "codes.csv"
integrate = getattr(np, "trapezoid", None) or np.trapz

# ------------------------------------------------------------------------------
# Bench conditions
# ------------------------------------------------------------------------------
T_ENABLE = 5e-9
T_CLOCK = 1.0e-9              # BIT_CLK's first rise after the tone's rising zero crossing at 0
T_STOP = 600e-9
RF_AMPLITUDE = 0.4            # 50 ohm source, open-circuit peak
MAX_LAG = 8                   # launch to switch is about two bit clocks
ONES_BITS = 8                 # all-ones stretch after the PRBS5 period
# From LOCK: the frame's first bit, the largest lag, the PRBS5 period, the gap
# before the all-ones stretch and two bits of margin
RECORD_BITS = 2 + MAX_LAG + prbs.PERIOD + 2 + ONES_BITS + 2

# Off-chip parts: coils with a Q of 15, series tank with a Q of 50
L_PA = 150e-9
L_TANK = 68e-9
L_HP = 2e-9
PAD = 100e-15


def read_codes(corner):
    if not CODES.is_file():
        raise spice.SimulationError(f"{CODES.relative_to(ROOT)} is missing: run `make codes` first")
    lines = [line for line in CODES.read_text().splitlines() if line and not line.startswith("#")]
    for row in csv.DictReader(lines):
        if row["corner"] == corner:
            return int(row["code_high"]), int(row["code_low"])
    raise spice.SimulationError(f"{CODES.relative_to(ROOT)} has no codes for corner {corner}")


def bit_sources(name, code, vdd):
    return "\n".join(f"v{name}{k} {name}{k} 0 {vdd * ((code >> k) & 1):g}" for k in range(8))


DECK = """* {title}
.include {header}
.include {netlist}
.include dll.spice
.include {root}/spice/wetpulse.spice
.option method=gear reltol=1e-3 {options}

* Supply and bias
{supply}
ibias vdd ibias {ibias}
cibias ibias 0 1p

* Inputs through 50 ohm with real edges
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable_end} {vdd})
ren en_src en 50
{tone}
rrf rf_src rf_in 50
crf rf_in 0 {pad}
vclk clk_src 0 pulse(0 {vdd} {t_clock} {clock_edge} {clock_edge} {clock_high} {bit})
rclk clk_src bit_clk 50

* Data: PRBS5 from the first bit clock with its start input high, all ones after it.
* A state machine, since ngspice hosts one d_cosim instance a run and dll_control has it.
.model to_logic adc_bridge(in_low={half} in_high={half} rise_delay=20p fall_delay=20p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model prbs_gen d_state(clk_delay=20p reset_delay=20p state_file="prbs_state.txt" reset_state=0)
vdata_reset data_reset 0 0
{data_source}
adata_in [clk_src {data_start} data_reset] [d_clk d_lock d_reset] to_logic
adata [d_lock] d_clk d_reset [d_data d_frame] prbs_gen
adata_out [d_data d_frame] [data_src frame] to_analog
rdata data_src data 50
rframe frame 0 1meg

* Codes from the recorded sweep, standing in for the calibration register
{code_sources}

* Off-chip tank, L network and antenna
lpa vdd tank_l {l_pa}
rpa tank_l tank {r_pa}
ltank tank tank_t {l_tank}
rtank tank_t tank_c {r_tank}
ctank tank_c tank_m {c_tank}
vtank tank_m clip 0
lhp ant hp_l {l_hp}
rhp hp_l 0 {r_hp}
rant ant 0 50
ctankpad tank 0 {pad}
cclippad clip 0 {pad}
cantpad ant 0 {pad}

{instance}

.control
set num_threads=1
save v(ant) v(lock) v(frame) v(clip) i(vdd) i(vtank) {saves}
{record}
wrdata {name}.wrdata v(ant) v(lock) v(frame) v(clip) i(vdd) i(vtank) {saves}
.endc
.end
"""


def cell_devices(netlist_text, top_text, instance, cell, models):
    """MOS devices of one leaf of the top level, with the bench names of their nodes."""
    devices = netlists.mos_devices(netlist_text, cell, models)
    outer = netlists.instance_nets(top_text, "xwp", "wetpulse")
    ports = netlists.instance_nets(top_text, instance, cell, netlist_text)

    def name(node):
        inner = netlists.node_path(node, ports, f"xwp.{instance}")
        if inner.startswith("xwp."):
            return inner
        return netlists.node_path(inner, outer, "xwp")

    bench = [netlists.Device(d.name, d.model, name(d.drain), name(d.gate), name(d.source)) for d in devices]
    return bench, name


def prepare(folder, corner, vdd):
    """Deck fields shared by every run of the whole transmitter, and its saved devices."""
    header, netlist = spice.environment()[:2]
    code_high, code_low = read_codes(corner)
    print(f"codes: CODE_HIGH {code_high}, CODE_LOW {code_low}, from the recorded code sweep "
          f"in benches/codes.csv, not from calibration")

    netlist_text = netlist.read_text()
    code_ports = " ".join([f"code_high{k}" for k in range(8)] + [f"code_low{k}" for k in range(8)])
    top_text = (ROOT / "spice" / "wetpulse.spice").read_text() + "\n" + INSTANCE.format(code_ports=code_ports)
    devices, node_name = cell_devices(netlist_text, top_text, "xclip", "clipper", LV_MODELS)
    pa_devices, _ = cell_devices(netlist_text, top_text, "xpa", "pa", HV_MODELS)
    gate = node_name(CLIPPER_GATE)
    nodes = sorted(({n for d in devices + pa_devices for n in (d.drain, d.gate, d.source)} | {gate}) - {"0"})

    (folder / "prbs_state.txt").write_text(prbs.state_table(prbs.prbs5(prbs.PERIOD)))
    # $ROOT reaches ngspice only through decks that signoff reads, so this copy spells it out
    dll = (ROOT / "spice" / "dll.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "dll.spice").write_text(dll)

    def coil(inductance, q, frequency):
        return 2 * np.pi * frequency * inductance / q

    fields = dict(
        header=header, netlist=netlist, root=ROOT, options=OPTIONS, vdd=vdd, half=vdd / 2,
        ibias="20u", pad=PAD, bit=BIT,
        code_sources=bit_sources("code_high", code_high, vdd) + "\n" + bit_sources("code_low", code_low, vdd),
        instance=INSTANCE.format(code_ports=code_ports),
        l_pa=L_PA, r_pa=coil(L_PA, 15, TANK_FREQUENCY), l_tank=L_TANK, r_tank=coil(L_TANK, 50, TANK_FREQUENCY),
        c_tank=1 / ((2 * np.pi * TANK_FREQUENCY) ** 2 * L_TANK), l_hp=L_HP, r_hp=coil(L_HP, 15, 4e9),
        saves=" ".join(f"v({n})" for n in nodes))
    return fields, nodes, devices, pa_devices, gate


def load(folder, name, nodes):
    names = ["ant", "lock", "frame", "clip", "supply", "tank_current"] + nodes
    t, columns = records.load_wrdata(folder / f"{name}.wrdata", len(names))
    wave = dict(zip(names, columns))
    wave["0"] = np.zeros_like(t)
    return t, wave


def clock_phase(default=None):
    """Tone-to-clock phase that a row adds to BIT_CLK's first rise, in seconds; without one, default,
    or an error where default is None."""
    text = os.environ.get("SIGNOFF_CLOCK_PHASE_PS")
    if text is None:
        if default is None:
            raise spice.SimulationError("SIGNOFF_CLOCK_PHASE_PS is not set: the row must give clock_phase_ps")
        return default
    try:
        return float(text) * 1e-12
    except ValueError:
        raise spice.SimulationError(f"clock_phase_ps is not a number: {text!r}") from None


def main():
    folder = spice.environment()[2]
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    vdd = float(os.environ["SIGNOFF_VDD"])
    t_clock = T_CLOCK + clock_phase(default=0.0)
    print(f"clock phase: BIT_CLK's first rise at {t_clock * 1e9:.4f} ns, RF_IN's rising zero crossing at 0")
    fields, nodes, devices, pa_devices, gate = prepare(folder, corner, vdd)
    fields.update(
        supply=f"vdd vdd 0 {vdd}", t_enable=T_ENABLE, t_enable_end=T_ENABLE + 100e-12, t_clock=t_clock,
        clock_edge=100e-12, clock_high=BIT / 2 - 100e-12,
        tone=f"vrf rf_src 0 sin(0 {RF_AMPLITUDE} {TANK_FREQUENCY} 0 0 0)", data_start="lock", data_source="",
        name="top", title="top bench: Wetpulse from EN, PRBS5 after LOCK",
        record=RECORD.format(half=vdd / 2, t_stop=T_STOP, record_after_lock=RECORD_BITS * BIT))
    spice.run(DECK.format(**fields), folder, "top")
    t, wave = load(folder, "top", nodes)
    report(t, wave, devices, pa_devices, gate, vdd)


def print_ratings(t, wave, devices, pa_devices):
    """Terminal peaks over the whole record, from enable to the end."""
    peak = ratings.terminal_peak(wave, devices)
    print(f"lv_peak_v = {peak.volts:.4f}")
    print(f"lv_peak_device: {peak.device} {peak.pair} at {t[peak.index] * 1e9:.2f} ns")
    peak = ratings.terminal_peak(wave, pa_devices)
    print(f"hv_peak_v = {peak.volts:.4f}")
    print(f"hv_peak_device: {peak.device} {peak.pair} at {t[peak.index] * 1e9:.2f} ns")
    print(f"tank_min_v = {wave['tank'].min():.4f}")


def report(t, wave, devices, pa_devices, gate, vdd, t_enable=T_ENABLE, phase=True):
    # Ratings are printed only from a run that sent its PRBS5 period, because
    # an idle clipper never clips and would read low.
    locks = records.zero_crossings(t, wave["lock"], "rising", vdd / 2)
    if locks.size == 0:
        print("LOCK never rose, so no data was sent")
        print(f"bit_errors = {prbs.PERIOD}")
        return
    print(f"lock_ns = {(locks[0] - t_enable) * 1e9:.2f}")

    frames = records.zero_crossings(t, wave["frame"], "rising", vdd / 2)
    if frames.size == 0:
        print(f"bit_errors = {prbs.PERIOD}")
        return
    t_frame = frames[0]

    # Bit windows from the switch gate's own edges
    edges = np.concatenate([records.zero_crossings(t, wave[gate], direction, vdd / 2)
                            for direction in ("rising", "falling")])
    edges = np.sort(edges[edges > t_frame])
    if edges.size < 2:
        print("the switch never moved after the data started")
        print(f"bit_errors = {prbs.PERIOD}")
        return
    phase = timing.grid_phase(edges, BIT)
    first = t_frame + ((phase - t_frame) % BIT)
    window_start = first + TANK_PERIOD / 8
    count = prbs.PERIOD + MAX_LAG
    if window_start + count * BIT > t[-1]:
        # As when LOCK never rises: no whole PRBS5 period was sent within the run
        print(f"LOCK rose too late: the PRBS5 period's windows end at "
              f"{(window_start + count * BIT) * 1e9:.1f} ns, after the record's {t[-1] * 1e9:.1f} ns")
        print(f"bit_errors = {prbs.PERIOD}")
        return
    energies = energy.bit_energies(t, wave["ant"], window_start, BIT, count)
    sent = prbs.prbs5(prbs.PERIOD)
    received = energy.decide_bits(energies)
    errors = energy.bit_errors(received, sent, MAX_LAG)
    print(f"bit_errors = {errors.errors}")
    print_ratings(t, wave, devices, pa_devices)
    if errors.lag is None:
        return
    aligned = energies[errors.lag:errors.lag + prbs.PERIOD]
    onoff = energy.on_off_db(aligned, sent, after_change=False)
    print(f"on_off_db = {onoff.db:.2f}")
    print(f"on_off_bits: weakest 1 is bit {onoff.one}, strongest 0 is bit {onoff.zero}")

    start = window_start + errors.lag * BIT
    stop = start + prbs.PERIOD * BIT
    fraction = energy.band_fraction(t, wave["ant"], t_start=start, t_stop=stop)
    print(f"band_fraction = {fraction:.4f}")

    # All ones after the PRBS5 period
    ones_start = stop + 2 * BIT
    ones_stop = ones_start + ONES_BITS * BIT
    if ones_stop > t[-1]:
        print(f"no power figure: the all-ones stretch ends at {ones_stop * 1e9:.1f} ns, "
              f"after the record's {t[-1] * 1e9:.1f} ns (LOCK rose late)")
    else:
        inside = (t >= ones_start) & (t <= ones_stop)
        supply = -integrate(wave["supply"][inside], t[inside]) / (ones_stop - ones_start)
        power = vdd * supply
        print(f"power_mw = {power * 1e3:.4f}")
        ones_energy = energy.bit_energies(t, wave["ant"], ones_start, ones_stop - ones_start, 1)[0]
        in_band = ones_energy * energy.band_fraction(t, wave["ant"], t_start=ones_start, t_stop=ones_stop)
        print(f"efficiency_pct = {100 * in_band / (ones_stop - ones_start) / power:.4f}")

    if phase:
        print_phase(t, wave, gate, vdd, locks[0])


def print_phase(t, wave, gate, vdd, t_from):
    """Switch gate's lead to the tank current's next rising zero crossing after
    t_from, the worst single edge of each polarity."""
    rises = timing.tank_rises(t, wave["tank_current"], after=t_from)
    leads = timing.switch_lead(t, wave[gate], rises, vdd / 2)
    worst = timing.polarity_errors(timing.phase_error(leads.leads), leads.rising)
    closing = leads.leads[leads.rising]
    opening = leads.leads[~leads.rising]
    print(f"lead_closing_ps = {closing.min() * 1e12:.1f} to {closing.max() * 1e12:.1f}")
    print(f"lead_opening_ps = {opening.min() * 1e12:.1f} to {opening.max() * 1e12:.1f}")
    print(f"phase_rising_ps = {worst.rising * 1e12:.1f}")
    print(f"phase_falling_ps = {worst.falling * 1e12:.1f}")
    print(f"phase_error_ps = {worst.worst * 1e12:.1f}")


# The record ends once the PRBS5 period, the largest lag and the all-ones
# stretch after it are in, or at t_stop if LOCK comes late.
RECORD = """stop when v(lock) > {half}
tran 2p {t_stop} 0 10p
let t_now = time[length(time) - 1]
if t_now < {t_stop} - 1e-12
  let t_end = t_now + {record_after_lock}
  delete all
  stop when time > $&t_end
  resume
end"""

CLIPPER_GATE = "GATE"
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
INSTANCE = """xwp vdd 0 rf_in bit_clk data en ibias tank clip ant lock
+ {code_ports} wetpulse"""

# reltol is 1e-3, as in the dll bench: about twice as fast as 1e-4, with the
# same figures at typical to the digits printed (design notes 4.13).
# A 10 Gohm shunt from every node (0.1 nA at the rail) lets the operating
# point converge at slow, where gmin and source stepping both failed.
OPTIONS = "rshunt=1e10"

if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"top bench failed: {error}", file=sys.stderr)
        sys.exit(1)
