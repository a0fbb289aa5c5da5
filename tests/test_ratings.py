# ------------------------------------------------------------------------------
# test_ratings.py : device terminal peaks and netlist parsing
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from wetpulse.netlists import Device, instance_nets, mos_devices, node_path, subcircuit
from wetpulse.ratings import terminal_peak

CELL = """** a clipper-like cell
.subckt cell VDD VSS CLIP OUT
XM1 CLIP CLIP MID VSS sg13_lv_nmos w=50u l=0.13u ng=10 m=1
XM2 MID MID VSS VSS sg13_lv_nmos w=50u
+ l=0.13u ng=10 m=1
XM3 OUT GATE CLIP VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XR1 OUT VSS VSS rppd w=0.5e-6 l=4e-6 m=1 b=0
XC1 OUT VSS cap_cmim w=3u l=3u $ 14 fF, wire to the core
.ends
"""
TOP = """.subckt top VDD VSS ANT
xclip VDD VSS net_clip ANT cell
.ends
"""


def test_devices_and_their_nodes():
    devices = mos_devices(CELL, "cell")
    assert [d.name for d in devices] == ["XM1", "XM2"]
    assert devices[1] == Device("XM2", "sg13_lv_nmos", "MID", "MID", "VSS")


def test_missing_subcircuit_raises():
    with pytest.raises(ValueError, match="no .subckt"):
        subcircuit(CELL, "absent")
    with pytest.raises(ValueError, match="no .ends"):
        subcircuit(".subckt cell A B\nXM1 A B B B sg13_lv_nmos\n", "cell")


def test_instance_ports_map_to_outer_nets():
    ports = instance_nets(TOP, "xclip", "cell", CELL)
    assert ports == {"vdd": "VDD", "vss": "VSS", "clip": "net_clip", "out": "ANT"}
    assert node_path("CLIP", ports, "xtop.xclip") == "net_clip"
    assert node_path("MID", ports, "xtop.xclip") == "xtop.xclip.MID"
    with pytest.raises(ValueError, match="connects 2 nets to 4 ports"):
        instance_nets("xclip a b cell\n", "xclip", "cell", CELL)


def test_peak_finds_the_largest_pair_and_device():
    devices = [Device("M1", "sg13_lv_nmos", "d1", "g1", "s1"), Device("M2", "sg13_lv_nmos", "d2", "g2", "s2")]
    zero = np.zeros(5)
    waves = {"d1": np.array([0, 1.0, 0.2, 0, 0]), "g1": zero, "s1": zero,
             "d2": zero, "g2": np.array([0, 0, 0, -1.7, 0]), "s2": zero}
    peak = terminal_peak(waves, devices)
    assert peak.volts == pytest.approx(1.7)
    assert (peak.device, peak.index) == ("M2", 3)
    # the same two devices in the other order give the same worst
    assert terminal_peak(waves, devices[::-1]).volts == pytest.approx(1.7)
    # a smaller value second must not win
    waves["g2"] = np.array([0, 0, 0, -0.5, 0])
    waves["g1"] = np.full(5, 0.3)
    peak = terminal_peak(waves, devices)
    assert (peak.device, peak.pair, peak.volts) == ("M1", "vds", pytest.approx(1.0))


def test_peak_needs_every_node():
    devices = [Device("M1", "sg13_lv_nmos", "d", "g", "s")]
    with pytest.raises(ValueError, match="no voltage record for node s"):
        terminal_peak({"d": np.zeros(3), "g": np.zeros(3)}, devices)
    with pytest.raises(ValueError, match="samples"):
        terminal_peak({"d": np.zeros(3), "g": np.zeros(3), "s": np.zeros(4)}, devices)
    with pytest.raises(ValueError, match="not finite"):
        terminal_peak({"d": np.zeros(3), "g": np.array([0, np.nan, 0]), "s": np.zeros(3)}, devices)


def test_mos_count_through_levels():
    from wetpulse.netlists import mos_count
    text = CELL + TOP + ".subckt pair A B\nx1 A B cell\nx2 B A cell\nXM9 A A B B sg13_lv_pmos w=1u l=0.13u\n.ends\n"
    assert mos_count(text, "cell") == 3
    assert mos_count(text, "top") == 3
    assert mos_count(text, "pair") == 7
    with pytest.raises(ValueError, match="no .subckt absent"):
        mos_count(text + ".subckt bad A\nx1 A absent\n.ends\n", "bad")
    with pytest.raises(ValueError, match="holds itself"):
        mos_count(".subckt loop A\nx1 A loop\n.ends\n", "loop")
