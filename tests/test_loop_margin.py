# ------------------------------------------------------------------------------
# test_loop_margin.py : loop bench margin and detector zero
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


def test_integrator_margin_is_ninety_less_the_sampling_delay():
    margin, crossing = loop.margin(FREQUENCY, integrator(4e6), 1.0, 1.0)
    assert crossing == pytest.approx(4e6, rel=1e-3)
    assert margin == pytest.approx(90 - 360 * 4e6 * loop.BIT / 2, abs=0.05)


def test_double_gain_doubles_the_crossing():
    _, single = loop.margin(FREQUENCY, integrator(4e6), 1.0, 1.0)
    _, double = loop.margin(FREQUENCY, integrator(4e6), 2.0, 1.0)
    assert double / single == pytest.approx(2, rel=1e-3)


def test_extra_pole_costs_its_phase():
    pole = 4e6
    response = integrator(4e6) * np.sqrt(2) / (1 + 1j * FREQUENCY / pole)
    margin, crossing = loop.margin(FREQUENCY, response, 1.0, 1.0)
    assert crossing == pytest.approx(pole, rel=1e-3)
    assert margin == pytest.approx(45 - 360 * pole * loop.BIT / 2, abs=0.1)


def test_loop_below_unity_fails():
    with pytest.raises(loop.SimulationError):
        loop.margin(FREQUENCY, integrator(4e6) * 1e-9, 1.0, 1.0)


def test_truncated_sweep_fails():
    with pytest.raises(loop.SimulationError):
        loop.margin(FREQUENCY[:100], integrator(4e6)[:100], 1.0, 1.0)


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
