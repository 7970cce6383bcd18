# =============================================================================
# spice.py      ngspice runs, wrdata files and netlist walks
# =============================================================================
"""Running ngspice from command benches and reading what it wrote."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


FATAL = re.compile(r"(?i)(^error|\berror:|timestep too small|"
                   r"simulation interrupted|aborted|no such vector|"
                   r"could not find|unknown subckt|unable to)")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def header_lines():
    """The corner header and cell netlists that signoff hands a command bench."""
    lines = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(key)
        if not path or not Path(path).is_file():
            raise SimulationError(f"{key} is not set or names no file")
        lines.append(f".include {path}")
    return lines


def run(deck, folder, name, allowed=()):
    """Write a deck, run ngspice in batch mode on it, and return its log text.

    Any error line fails the run, except those matching a pattern in allowed.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    code = _ngspice(folder, name)
    text = (folder / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if FATAL.search(line) and not any(re.search(p, line) for p in allowed)]
    if code != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit code {code}"
        raise SimulationError(f"{name}: {detail} (see {folder / (name + '.log')})")
    return text


def _ngspice(folder, name):
    """Run one deck and note its CPU time, user plus system, in the folder's cpu.txt."""
    with open(folder / f"{name}.log", "w") as log:
        # d_cosim waits on a terminal, so stdin is closed
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(folder / "cpu.txt", "a") as cpu:
        cpu.write(f"{name} {usage.ru_utime + usage.ru_stime:.1f}\n")
    return process.returncode


def measures(log):
    """name = value lines of an ngspice log, as a dictionary of floats."""
    found = {}
    for match in re.finditer(r"^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return found


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale.

    Returns a dictionary with 'time' (or the scale) and one array per name.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {len(names) + 1}")
    columns = {"scale": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, index + 1]
    return columns


# -----------------------------------------------------------------------------
# Netlist walk
# -----------------------------------------------------------------------------
def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_subckts(text):
    """Subcircuit definitions of a netlist: name -> (ports, instance lines)."""
    subckts, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends" and current:
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current and not keyword.startswith("."):
            current[2].append(words)
    return subckts


def devices(text, top, models, instance, port_nodes):
    """Every instance of a kit device inside one instance of a subcircuit.

    The bench places top as instance (such as xcore) on port_nodes. Yields
    (path, model, nodes), where nodes are ngspice vector names such as xcore.xres.net3.
    """
    subckts = parse_subckts(text)
    models = {m.lower() for m in models}

    def walk(cell, prefix, mapping):
        ports, lines = subckts[cell]
        for words in lines:
            name = words[0].lower()
            if not name.startswith("x"):
                continue
            args = [w for w in words[1:] if "=" not in w]
            target = args[-1].lower()
            nodes = [resolve(n.lower(), prefix, mapping) for n in args[:-1]]
            if target in models:
                yield prefix + name, target, nodes
            elif target in subckts:
                inner = dict(zip([p.lower() for p in subckts[target][0]], nodes))
                yield from walk(target, prefix + name + ".", inner)

    def resolve(node, prefix, mapping):
        if node in mapping:
            return mapping[node]
        if node in ("0", "gnd"):
            return "0"
        return prefix + node

    top = top.lower()
    if top not in subckts:
        raise SimulationError(f"subcircuit {top} not found")
    ports = [p.lower() for p in subckts[top][0]]
    if len(ports) != len(port_nodes):
        raise SimulationError(f"{top} has {len(ports)} ports, the bench gives {len(port_nodes)}")
    yield from walk(top, instance.lower() + ".", dict(zip(ports, [n.lower() for n in port_nodes])))
