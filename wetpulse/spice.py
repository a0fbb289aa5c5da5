# ------------------------------------------------------------------------------
# spice.py : ngspice runs for command benches
# ------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import numpy as np

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FAILURES = re.compile(r"(?im)^(error|.*timestep too small|.*singular matrix|.*no such vector|"
                      r".*could not find|.*unknown (sub)?circuit|.*fatal)")


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, netlist and folder that signoff hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / 'osdi' / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath {Path.cwd()} )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name, limit_steps=None):
    """Run one deck in batch mode; return the log, raise on any simulator error."""
    folder = Path(folder)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                               stderr=subprocess.STDOUT, env={**os.environ, "HOME": str(folder)})
    text = log.read_text(errors="replace")
    bad = FAILURES.search(text)
    if code != 0 or bad:
        reason = bad.group(0) if bad else f"exit code {code}"
        raise SimulationError(f"{name}: ngspice failed ({reason.strip()}), see {log}")
    return text


def measures(log, names):
    """Values of .meas or echo lines 'name = value' in a log; a missing or failed one raises."""
    found = {}
    for name in names:
        match = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise SimulationError(f"measurement {name} is missing or failed")
        found[name] = float(match[-1])
    return found


def read_wrdata(path, columns):
    """wrdata writes time and value pairs for each vector: return time and the value columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]
