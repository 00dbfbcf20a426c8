import os
import re
import subprocess
from pathlib import Path

import numpy as np

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


# runs share the folder, so the file is written before any of them rather than under a running ngspice
def write_init(directory):
    Path(directory).mkdir(parents=True, exist_ok=True)
    init = Path(directory) / ".spiceinit"
    if not init.exists() or init.read_text() != SPICEINIT:
        init.write_text(SPICEINIT)


def run(deck, name, directory):
    directory = Path(directory)
    write_init(directory)
    deck_path = directory / f"{name}.sp"
    log_path = directory / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=directory,
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path}")
    check_log(text, str(log_path))
    return text


def check_log(text, source="log"):
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "search failed" in lowered or "simulation(s) aborted" in lowered:
            raise SimulationError(f"{source}: {line.strip()}")


def figures(text, names, source="log"):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    values = {name: found[name] for name in names}
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise SimulationError(f"{source}: no finite value for {', '.join(bad)}")
    return values


def read_columns(path):
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise SimulationError(f"waveform file {path} holds too few points")
    return data


def kit_header(seed=None):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if seed is None:
        return f".include {header}\n.include {netlist}\n"

    # the kit draws its mismatch from the header's seed, and a later .option seed is ignored
    lines = Path(header).read_text().splitlines()
    seeded = [line for line in lines if line.lower().startswith(".option seed")]
    if len(seeded) != 1:
        raise SimulationError(f"{header} holds no single .option seed line")
    lines = [f".option seed={seed}" if line in seeded else line for line in lines]
    return "\n".join(lines) + f"\n.include {netlist}\n"
