# ------------------------------------------------------------------------------
# netlists.py : subcircuit ports and device terminals from SPICE text
# ------------------------------------------------------------------------------
import re
from collections import namedtuple

Device = namedtuple("Device", "name model drain gate source")


def _cards(text):
    """Lines with continuations joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and cards:
            cards[-1] += " " + line.lstrip()[1:]
        else:
            cards.append(line.strip())
    return cards


def subcircuit(text, name):
    """Ports and body cards of .subckt name."""
    ports, body, inside = None, [], False
    for card in _cards(text):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(card)
    if ports is None:
        raise ValueError(f"no .subckt {name} in the netlist")
    raise ValueError(f".subckt {name} has no .ends")


def mos_devices(text, name, models=("sg13_lv_nmos", "sg13_lv_pmos")):
    """Kit MOS instances of the given models inside .subckt name."""
    _, body = subcircuit(text, name)
    found = []
    for card in body:
        words = [word for word in card.split() if "=" not in word]
        if words[0][0] in "xX" and len(words) >= 6 and words[5].lower() in models:
            found.append(Device(words[0], words[5].lower(), words[1], words[2], words[3]))
    return found


def instance_nets(text, instance, cell, cell_text=None):
    """Map of a cell's ports to the nets that instance connects them to."""
    for card in _cards(text):
        words = card.split()
        if words[0].lower() == instance.lower():
            nets = [word for word in words[1:] if "=" not in word]
            if not nets or nets[-1].lower() != cell.lower():
                raise ValueError(f"{instance} is not an instance of {cell}")
            nets = nets[:-1]
            ports, _ = subcircuit(cell_text if cell_text is not None else text, cell)
            if len(nets) != len(ports):
                raise ValueError(f"{instance} connects {len(nets)} nets to {len(ports)} ports of {cell}")
            return dict(zip((port.lower() for port in ports), nets))
    raise ValueError(f"no instance {instance} in the netlist")


def node_path(node, ports, prefix):
    """ngspice name of a node seen from inside an instance: a port maps to the outer net."""
    outer = ports.get(node.lower())
    if outer is not None:
        return outer
    if re.fullmatch(r"(?i)0|gnd", node):
        return "0"
    return f"{prefix}.{node}"
