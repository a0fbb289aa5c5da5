# ------------------------------------------------------------------------------
# test_prbs.py : PRBS5 pattern and PWL data source
# ------------------------------------------------------------------------------
import re

import numpy as np
import pytest

from wetpulse.prbs import prbs5, pwl_source

BIT = 4.3716e-9


def test_prbs5_sequence():
    bits = prbs5(93)
    assert "".join(map(str, bits[:31])) == "1111100011011101010000100101100"
    assert np.array_equal(bits[:31], bits[31:62]) and np.array_equal(bits[:31], bits[62:])
    assert bits[:31].sum() == 16
    k = np.arange(5, 93)
    assert np.array_equal(bits[k], bits[k - 3] ^ bits[k - 5])


def test_prbs5_runs():
    text = "".join(map(str, prbs5(62)))
    assert "11111" in text and "111111" not in text
    assert "0000" in text and "00000" not in text


def test_prbs5_seed_shifts_the_sequence():
    reference = "".join(map(str, prbs5(62)))
    other = "".join(map(str, prbs5(31, seed=0b00001)))
    assert other in reference and other != reference[:31]


@pytest.mark.parametrize("n, seed", [(0, 1), (-3, 1), (2.5, 1), (10, 0), (10, 32), (10, True)])
def test_prbs5_bad_arguments_raise(n, seed):
    with pytest.raises(ValueError):
        prbs5(n, seed)


def parse(text):
    numbers = re.search(r"pwl\((.*)\)", text, re.S).group(1).replace("+", " ").split()
    pairs = np.array(numbers, dtype=float).reshape(-1, 2)
    return pairs[:, 0], pairs[:, 1]


def test_pwl_levels_and_edges():
    bits = prbs5(31)
    start, edge = 10e-9, 40e-12
    time, level = parse(pwl_source(bits, BIT, start, 0.0, 1.2, edge))
    assert np.all(np.diff(time) > 0)
    middles = start + BIT * (np.arange(31) + 0.5)
    assert np.allclose(np.interp(middles, time, level), 1.2 * bits)
    assert np.interp(start - 1e-12, time, level) == 0.0

    # the first 1 starts its ramp at the bit boundary and reaches its level one edge later
    assert np.interp(start + edge / 2, time, level) == pytest.approx(0.6)
    fall = start + 5 * BIT
    assert np.interp(fall + edge / 4, time, level) == pytest.approx(0.9)


def test_pwl_source_line():
    line = pwl_source([0, 1, 0], BIT, 0, 0, 1.2, 40e-12, name="VDATA", nodes=("data", "0"))
    assert line.startswith("VDATA data 0 pwl(")
    time, level = parse(line)
    assert time[0] == 0 and level[0] == 0 and time[-1] == pytest.approx(3 * BIT, abs=1e-15)


@pytest.mark.parametrize("bits, edge", [([], 40e-12), ([0, 2, 1], 40e-12), (None, 40e-12),
                                        ([0, 1], 0.0), ([0, 1], 5e-9)])
def test_pwl_bad_arguments_raise(bits, edge):
    with pytest.raises(ValueError):
        pwl_source(bits, BIT, 0, 0, 1.2, edge)


def test_state_table_sends_the_bits_in_order_after_start():
    from wetpulse.prbs import state_table
    table = state_table([1, 0, 0])
    rows = [line.split() for line in table.splitlines() if not line.startswith("*")]
    assert rows[0] == ["0", "0s", "0s", "0", "->", "0"]
    assert rows[1] == ["0", "0s", "0s", "1", "->", "1"]
    sent = [rows[2 * k][1] for k in range(1, 4)]
    assert sent == ["1s", "0s", "0s"]
    assert all(rows[2 * k][2] == "1s" for k in range(1, 4))
    assert rows[-1] == ["4", "1s", "0s", "1", "->", "4"]
    with pytest.raises(ValueError, match="not a bit"):
        state_table([1, 2])
