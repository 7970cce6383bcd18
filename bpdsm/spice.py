# =============================================================================
# spice.py      ngspice runs, wrdata files and netlist walks
# =============================================================================
"""Running ngspice from command benches and reading what it wrote."""

import fcntl
import hashlib
import os
import re
import shutil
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

    Any error line fails the run, except those matching a pattern in allowed. Where
    BPDSM_MEMO names a folder, a run whose deck is the same as one already run there
    (see deck_key) takes that run's log and output files instead of running again.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    memo = os.environ.get("BPDSM_MEMO")
    if not memo:
        code = _ngspice(folder, name)
    else:
        memo = Path(memo)
        memo.mkdir(parents=True, exist_ok=True)
        key = deck_key(deck, folder)
        with open(memo / f"{key}.lock", "w") as lock:
            # a second bench with the same deck waits here for the first one's result
            fcntl.flock(lock, fcntl.LOCK_EX)
            code = _recall(memo / key, folder, name, deck)
            if code is None:
                code = _ngspice(folder, name)
                _keep(memo / key, folder, name, deck, code)
    text = (folder / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if FATAL.search(line) and not any(re.search(p, line) for p in allowed)]
    if code != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit code {code}"
        raise SimulationError(f"{name}: {detail} (see {folder / (name + '.log')})")
    return text


def _ngspice(folder, name):
    with open(folder / f"{name}.log", "w") as log:
        # d_cosim waits on a terminal, so stdin is closed
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return result.returncode


# -----------------------------------------------------------------------------
# Runs shared between benches
# -----------------------------------------------------------------------------
# Benches of one sign-off run simulate some decks more than once: the model and loop
# benches both time the DACs at a corner, and the model bench runs the offset ramps of
# the same mismatch samples as the offset bench. The key is the deck as ngspice reads
# it, so a run is shared only where ngspice would be given the same circuit, corner,
# seed and commands.
MEMO_VERSION = "1"
OUTPUT = re.compile(r"(?i)^\s*(?:wrdata|write)\s+(\S+)")


def deck_key(deck, folder="."):
    """Hash of a deck as ngspice reads it from folder.

    Project includes are read in, a relative one from folder as ngspice does (the kit's
    model libraries stay as named), comments
    and line continuations are dropped, and only the subcircuits that the deck places,
    directly or through others, are kept: a change to a cell that the deck does not
    use leaves the key as it was.
    """
    lines = _logical_lines(_inlined(deck, Path(folder)))
    top, bodies, uses = [], {}, {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            bodies[current], uses[current] = [line], set()
        elif keyword == ".ends" and current:
            bodies[current].append(".ends")
            current = None
        elif current:
            bodies[current].append(line)
            if keyword.startswith("x"):
                uses[current].add(_placed(words))
        else:
            top.append(line)
    lowered = [line.lower() for line in top]
    circuit = top[:lowered.index(".control")] if ".control" in lowered else top
    wanted, queue = set(), [_placed(line.split()) for line in circuit if line[0] in "xX"]
    while queue:
        cell = queue.pop()
        if cell in bodies and cell not in wanted:
            wanted.add(cell)
            queue.extend(uses[cell])
    text = "\n".join([MEMO_VERSION, *top] + [l for cell in sorted(wanted) for l in bodies[cell]])
    return hashlib.sha256(text.encode()).hexdigest()


def _placed(words):
    return [w for w in words[1:] if "=" not in w][-1].lower()


def _inlined(text, folder, depth=0):
    """Text with every .include of a file outside the kit replaced by that file."""
    if depth > 8:
        raise SimulationError("includes nest deeper than 8")
    kit = os.environ.get("PDK_ROOT", "/nonexistent")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith(kit):
            path = folder / words[1].strip("'\"")
            if not path.is_file():
                raise SimulationError(f"include {path} names no file")
            lines.append(_inlined(path.read_text(errors="replace"), folder, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def _outputs(deck):
    return [m.group(1) for m in map(OUTPUT.match, deck.splitlines()) if m]


def _recall(entry, folder, name, deck):
    """Copy a kept run into folder and return its exit code, or None if there is none."""
    code_file = entry / "exit_code"
    if not code_file.is_file():
        return None
    for output in _outputs(deck):
        # a failed run may have left some outputs unwritten, and they stay unwritten
        if (entry / Path(output).name).is_file():
            shutil.copyfile(entry / Path(output).name, folder / output)
    shutil.copyfile(entry / "log", folder / f"{name}.log")
    (folder / f"{name}.memo").write_text(f"log and outputs of an identical deck run before, kept in {entry}\n")
    return int(code_file.read_text())


def _keep(entry, folder, name, deck, code):
    """Keep a finished run: its log, outputs and exit code. A killed run is not kept."""
    outputs = _outputs(deck)
    if code < 0 or (code == 0 and not all((folder / o).is_file() for o in outputs)):
        return
    staging = entry.with_name(entry.name + ".new")
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir()
    for output in outputs:
        if (folder / output).is_file():
            shutil.copyfile(folder / output, staging / Path(output).name)
    shutil.copyfile(folder / f"{name}.log", staging / "log")
    (staging / "exit_code").write_text(str(code))
    shutil.rmtree(entry, ignore_errors=True)
    staging.rename(entry)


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
