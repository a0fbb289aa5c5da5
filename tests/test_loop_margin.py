# ------------------------------------------------------------------------------
# test_loop_margin.py : loop bench margin, line gain and detector zero
# ------------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "loop_bench", Path(__file__).resolve().parents[1] / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

FREQUENCY = np.logspace(3, 10, 561)


def integrator(unity):
    """Inverting integrator from the detector input to VCTL, unity gain at unity Hz."""
    return -unity / (1j * FREQUENCY)


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------


def test_integrator_margin_is_ninety_less_the_latency():
    margin, crossing = loop.margin(FREQUENCY, integrator(4e6), 1.0, 1.0)
    assert crossing == pytest.approx(4e6, rel=1e-3)
    assert margin == pytest.approx(90 - 360 * 4e6 * loop.LATENCY, abs=0.05)


def test_double_gain_doubles_the_crossing():
    _, single = loop.margin(FREQUENCY, integrator(4e6), 1.0, 1.0)
    _, double = loop.margin(FREQUENCY, integrator(4e6), 2.0, 1.0)
    assert double / single == pytest.approx(2, rel=1e-3)


def test_extra_pole_costs_its_phase():
    pole = 4e6
    response = integrator(4e6) * np.sqrt(2) / (1 + 1j * FREQUENCY / pole)
    margin, crossing = loop.margin(FREQUENCY, response, 1.0, 1.0)
    assert crossing == pytest.approx(pole, rel=1e-3)
    assert margin == pytest.approx(45 - 360 * pole * loop.LATENCY, abs=0.1)


def test_loop_below_unity_fails():
    with pytest.raises(loop.SimulationError):
        loop.margin(FREQUENCY, integrator(4e6) * 1e-9, 1.0, 1.0)


def test_truncated_sweep_fails():
    with pytest.raises(loop.SimulationError):
        loop.margin(FREQUENCY[:100], integrator(4e6)[:100], 1.0, 1.0)


def test_latency_is_one_bit_clock():
    assert loop.LATENCY == pytest.approx(loop.BIT)


# ------------------------------------------------------------------------------
# Line gain and operating points
# ------------------------------------------------------------------------------


def peaked_line(centre=0.63, width=0.08, swing=300e-12):
    """Delay falling through swing with its steepest slope, swing / width, at centre."""
    vctl = np.linspace(0.45, 0.95, 201)
    return vctl, 2e-9 - swing * np.tanh((vctl - centre) / width)


def test_highest_gain_found_at_its_vctl():
    vctl, delay = peaked_line()
    points = loop.operating_points(vctl, delay)
    level, gain = points["highest_gain"]
    assert level == pytest.approx(0.63, abs=2e-3)
    assert gain == pytest.approx(300e-12 / 0.08, rel=1e-3)


def test_range_ends_read_their_own_slope():
    vctl, delay = peaked_line()
    points = loop.operating_points(vctl, delay)
    for name, edge in (("low_end", 0.45), ("high_end", 0.95)):
        level, gain = points[name]
        step = vctl[1] - vctl[0]
        assert level == pytest.approx(edge + step / 2 * (1 if edge < 0.7 else -1), abs=1e-9)
        assert gain == pytest.approx(300e-12 / 0.08 / np.cosh((level - 0.63) / 0.08) ** 2, rel=1e-3)
    assert "lowest_gain" not in points


def test_interior_minimum_is_placed_too():
    vctl = np.linspace(0.4, 1.0, 61)
    delay = 1e-9 * ((vctl - 0.7) ** 3 / 3 + 0.01 * vctl)
    points = loop.operating_points(vctl, delay)
    level, gain = points["lowest_gain"]
    assert level == pytest.approx(0.705, abs=1e-9) or level == pytest.approx(0.695, abs=1e-9)
    assert gain == pytest.approx(1e-9 * (0.005 ** 2 + 0.01), rel=1e-2)


def test_gain_sign_does_not_matter():
    vctl, delay = peaked_line()
    _, rising = loop.line_gain(vctl, -delay)
    _, falling = loop.line_gain(vctl, delay)
    assert np.allclose(rising, falling)


def test_unsorted_sweep_fails():
    with pytest.raises(loop.SimulationError):
        loop.line_gain([0.5, 0.7, 0.6], [1e-9, 2e-9, 3e-9])


# ------------------------------------------------------------------------------
# Filters taken from the detector's netlist
# ------------------------------------------------------------------------------


def test_filters_renamed_for_the_bench(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("""
.subckt other VDD VSS
XRA1 a FA VSS rppd w=1u l=1u m=1 b=0
.ends
.subckt phase_detector VDD VSS a b FA FB
XCAC DRIVE dg cap_cmim w=3.2u l=3.2u m=1
XRA1 a FA VSS rppd w=0.5u l=38u m=1 b=0
XCA FA VSS cap_cmim w=25.6u l=25.6u m=1
XRB1 b rb1 VSS rppd w=0.5u l=38u m=1 b=0
XRB2 FB VSS VSS rppd w=0.5u l=38u m=1 b=0
XMOAP a ab VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1
.ends
""")
    lines = loop.filters(netlist).splitlines()
    assert lines == [
        "XRA1 a fa 0 rppd w=0.5u l=38u m=1 b=0",
        "XCA fa 0 cap_cmim w=25.6u l=25.6u m=1",
        "XRB1 b flt_rb1 0 rppd w=0.5u l=38u m=1 b=0",
        "XRB2 fb 0 0 rppd w=0.5u l=38u m=1 b=0",
    ]


# ------------------------------------------------------------------------------
# Detector zero and slope
# ------------------------------------------------------------------------------


def wrapped_detector(skew, sign=1.0):
    """Filter difference of an ideal detector whose P edge sits skew after the reference."""
    def diff(header, netlist, folder, lead):
        interval = (lead - skew) % loop.TANK
        return sign * 1.2 / loop.BIT * (interval - loop.TANK / 4)
    return diff


@pytest.mark.parametrize("skew", [-200e-12, -60e-12, 0.0, 110e-12, 250e-12])
def test_detector_zero_found_on_either_side(monkeypatch, skew):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(loop, "detector", wrapped_detector(skew))
    slope, zero = loop.detector_gain(None, None, None)
    assert slope == pytest.approx(1.2 / loop.BIT, rel=1e-6)
    assert zero == pytest.approx(loop.TANK / 4 + skew, abs=1e-15)


def test_swapped_detector_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(loop, "detector", wrapped_detector(0.0, sign=-1.0))
    with pytest.raises(loop.SimulationError):
        loop.detector_gain(None, None, None)


def test_flat_detector_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(loop, "detector", lambda header, netlist, folder, lead: 0.01)
    with pytest.raises(loop.SimulationError):
        loop.detector_gain(None, None, None)
