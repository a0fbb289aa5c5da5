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
        line = re.split(r";|\s\$(?:\s|$)", line)[0].rstrip()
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


def subcircuits(text):
    """Every .subckt of the text: name to body cards."""
    found, name, body = {}, None, []
    for card in _cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            name, body = words[1].lower(), []
        elif head == ".ends" and name is not None:
            found[name] = body
            name = None
        elif name is not None:
            body.append(card)
    return found


KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
KIT_PASSIVES = ("rsil", "rppd", "rhigh", "cap_cmim", "cap_rfcmim")


def mos_count(text, name, kit_models=KIT_MOS):
    """Kit MOS devices inside .subckt name, through every level below it."""
    cells = subcircuits(text)

    def count(cell, above):
        if cell in above:
            raise ValueError(f".subckt {cell} holds itself")
        if cell not in cells:
            raise ValueError(f"no .subckt {cell} in the netlists")
        total = 0
        for card in cells[cell]:
            words = [word for word in card.split() if "=" not in word]
            if words[0][0] not in "xX" or len(words) < 2:
                continue
            model = words[-1].lower()
            if model in kit_models:
                total += 1
            elif model in cells:
                total += count(model, above + (cell,))
            elif model not in KIT_PASSIVES:
                raise ValueError(f"no .subckt {model} in the netlists, which {cell} uses")
        return total

    return count(name.lower(), ())


def main(argv=None):
    """MOS count of every leaf netlist and of the top level, as a table."""
    import argparse
    from pathlib import Path

    parser = argparse.ArgumentParser(description="MOS devices of each leaf and of the top level")
    parser.add_argument("--leaves", default="build/netlist")
    parser.add_argument("--levels", nargs="*", default=["spice/dll.spice", "spice/wetpulse.spice"])
    parser.add_argument("--top", default="wetpulse")
    args = parser.parse_args(argv)

    leaves = sorted(Path(args.leaves).glob("*.spice"))
    text = "\n".join(path.read_text() for path in leaves + [Path(level) for level in args.levels])
    print("| Cell | MOS |")
    print("|---|---|")
    for path in leaves:
        print(f"| {path.stem} | {mos_count(text, path.stem)} |")
    print(f"| {args.top} (top level) | {mos_count(text, args.top)} |")


if __name__ == "__main__":
    main()
