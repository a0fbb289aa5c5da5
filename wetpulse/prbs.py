# ------------------------------------------------------------------------------
# prbs.py : PRBS5 pattern and its PWL data source
# ------------------------------------------------------------------------------
import numpy as np

from .records import finite, positive

PERIOD = 31


def prbs5(n, seed=0b11111):
    """n bits of the x^5 + x^3 + 1 sequence, first bit first.

    Stage k of the register is bit k - 1 of seed. Stages 5 and 3 are added
    modulo two and fed back into stage 1, and stage 5 is the output, so
    bit[k] = bit[k - 3] xor bit[k - 5].
    """
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise ValueError(f"n must be a positive integer, got {n!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed < 32:
        raise ValueError(f"seed must be a nonzero 5-bit integer, got {seed!r}")
    state = int(seed)
    bits = np.empty(int(n), dtype=np.int8)
    for k in range(int(n)):
        bits[k] = (state >> 4) & 1
        feedback = ((state >> 4) ^ (state >> 2)) & 1
        state = ((state << 1) | feedback) & 0b11111
    return bits


def bit_values(bits, name="bits"):
    """bits as an int8 array of 0 and 1, raising on anything else."""
    if bits is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(bits, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is garbled: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty sequence of bits")
    if not np.all((array == 0) | (array == 1)):
        bad = int(np.flatnonzero((array != 0) & (array != 1))[0])
        raise ValueError(f"{name} holds {array[bad]!r} at index {bad}, not a bit")
    return array.astype(np.int8)


def pwl_source(bits, bit_period, t_start, low, high, edge, name=None, nodes=None, per_line=4):
    """PWL text for ngspice that sends bits from t_start, one bit_period each.

    The source rests at low before t_start. Every change of level ramps
    linearly over edge, starting at the bit boundary. With name and nodes the
    text is a whole source line, otherwise just the pwl(...) value.
    """
    bits = bit_values(bits)
    bit_period = positive(bit_period, "bit_period")
    edge = positive(edge, "edge")
    if edge >= bit_period:
        raise ValueError(f"edge {edge:.3e} s must be shorter than bit_period {bit_period:.3e} s")
    t_start = finite(t_start, "t_start")
    if t_start < 0:
        raise ValueError("t_start must not be negative")
    low, high = finite(low, "low"), finite(high, "high")
    levels = (low, high)

    points = [(0.0, low)]
    previous = 0
    for k, bit in enumerate(bits):
        if bit != previous:
            boundary = t_start + k * bit_period
            points.append((boundary, levels[previous]))
            points.append((boundary + edge, levels[bit]))
            previous = bit
    if points[1:2] and points[1][0] == 0.0:
        points.pop(0)
    points.append((t_start + bits.size * bit_period, levels[previous]))

    pairs = [f"{time:.12g} {level:.6g}" for time, level in points]
    lines = ["  ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    text = "pwl(" + "\n+ ".join(lines) + ")"
    if name is None and nodes is None:
        return text
    if not name or not nodes or len(nodes) != 2:
        raise ValueError("a whole source line needs a name and two nodes")
    return f"{name} {nodes[0]} {nodes[1]} {text}"


def state_table(bits):
    """XSPICE d_state table that sends bits once an input rises, then ones.

    State 0 waits with both outputs low; on the first clock with the input
    high it sends the first bit with the frame output high, one bit a clock,
    and after the last bit it rests in a state that sends ones with the frame
    low.
    """
    bits = bit_values(bits)
    last = bits.size + 1
    lines = ["* data, frame; input: start", "0 0s 0s 0 -> 0", "0 0s 0s 1 -> 1"]
    for k, bit in enumerate(bits, start=1):
        lines += [f"{k} {bit}s 1s 0 -> {k + 1}", f"{k} {bit}s 1s 1 -> {k + 1}"]
    lines += [f"{last} 1s 0s 0 -> {last}", f"{last} 1s 0s 1 -> {last}"]
    return "\n".join(lines) + "\n"
