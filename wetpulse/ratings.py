# ------------------------------------------------------------------------------
# ratings.py : terminal voltage peaks of MOS devices
# ------------------------------------------------------------------------------
from collections import namedtuple

import numpy as np

from .records import values

Peak = namedtuple("Peak", "volts device pair index")


def terminal_peak(waves, devices):
    """Largest |VGS|, |VGD| or |VDS| of any device over the record.

    waves maps a node name to its voltage samples, all on one time base;
    devices carry drain, gate and source node names.
    """
    if not devices:
        raise ValueError("no devices to rate")
    length = None
    checked = {}
    for device in devices:
        for node in (device.drain, device.gate, device.source):
            if node not in waves:
                raise ValueError(f"no voltage record for node {node} of {device.name}")
            if node not in checked:
                checked[node] = values(waves[node], f"v({node})")
                if length is not None and checked[node].size != length:
                    raise ValueError(f"v({node}) has {checked[node].size} samples, others {length}")
                length = checked[node].size

    best = Peak(-1.0, None, None, None)
    for device in devices:
        drain, gate, source = (checked[n] for n in (device.drain, device.gate, device.source))
        for pair, difference in (("vgs", gate - source), ("vgd", gate - drain), ("vds", drain - source)):
            index = int(np.argmax(np.abs(difference)))
            volts = float(abs(difference[index]))
            if volts > best.volts:
                best = Peak(volts, device.name, pair, index)
    return best
