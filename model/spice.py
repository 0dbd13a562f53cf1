# Deck writing and ngspice runs
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=")
ASSIGNMENT_ITEM = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s]+)")
LIBRARY = re.compile(r"^\s*\.lib\s+\S+\s+\S+", re.IGNORECASE)
FAILURE = re.compile(r"^\s*error\b|\berror:|\bmeas\w*\b.*\bfail|singular matrix|timestep too small"
                     r"|simulation\(s\) aborted|iteration limit|no convergence", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def defined_subcircuits(text):
    return {match.group(1).lower() for line in text.splitlines() if (match := SUBCKT.match(line))}


def flatten(path, provided, depth=0):
    """Inline a deck's includes, dropping the kit's library and the cells that the netlist provides."""
    path = Path(path)
    if depth > 8:
        raise SimulationError(f"includes nested too deep at {path}")
    lines = []
    for line in path.read_text().splitlines():
        if LIBRARY.match(line):
            continue
        match = INCLUDE.match(line)
        if match:
            target = (path.parent / os.path.expandvars(match.group(1).strip("'\""))).resolve()
            if not target.is_file():
                raise SimulationError(f"{path}: include not found: {target}")
            text = target.read_text()
            if defined_subcircuits(text) & provided:
                continue
            lines.extend(flatten(target, provided, depth + 1))
            continue
        lines.append(line)
    return lines


def mismatch_header(header_text, seed):
    """Turn the corner's header into one with mismatch on and its own seed."""
    text = re.sub(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\d+", ".param MC_MM_SWITCH=1", header_text)
    if "MC_MM_SWITCH=1" not in text:
        raise SimulationError("header has no MC_MM_SWITCH parameter")
    if re.search(r"(?im)^\.option\s+.*\bseed\s*=", text):
        text = re.sub(r"(?im)^(\.option\s+.*\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text)
    else:
        text += f"\n.option seed={seed}\n"
    return text


def header_parameters(header_text):
    return {name.lower() for line in header_text.splitlines() if PARAM.match(line)
            for name in ASSIGNMENT.findall(line)}


def drop_parameters(lines, names):
    """Remove a deck's own values of the parameters that the corner's header sets, such as vdd."""
    kept = []
    for line in lines:
        if PARAM.match(line):
            items = ASSIGNMENT_ITEM.findall(line)
            assignments = [item for item in items if item[0].lower() not in names]
            if not assignments:
                continue
            if len(assignments) < len(items):
                line = ".param " + " ".join(f"{name}={value}" for name, value in assignments)
        kept.append(line)
    return kept


def write_deck(template, folder, header_text, netlist_text):
    """Write a template as a runnable deck: title, header, cells, then the template's body."""
    template = Path(template)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = flatten(template, defined_subcircuits(netlist_text))
    body = body[:1] + drop_parameters(body[1:], header_parameters(header_text))
    title, rest = body[0], body[1:]
    deck = folder / template.name
    deck.write_text("\n".join([title, header_text.rstrip(), netlist_text.rstrip(), *rest]) + "\n")
    return deck


def parse_figures(text, expected):
    """Read 'name = number' lines; every expected name must be there once and finite."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"garbled value for {name}: {value!r}") from None
        if not math.isfinite(number):
            raise SimulationError(f"non-finite value for {name}: {value}")
        figures[name] = number
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SimulationError(f"missing from the simulation output: {', '.join(missing)}")
    return figures


def run_deck(deck, expected, timeout=900):
    """Run ngspice in the deck's folder and return the expected figures."""
    deck = Path(deck)
    spiceinit = deck.parent / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                            text=True, timeout=timeout)
    log = deck.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    check_log(result.stdout + result.stderr, f"{deck} (see {log})")
    return parse_figures(result.stdout, expected)


def check_log(text, where):
    """Fail on the first ngspice error, failed measure or convergence failure in a log."""
    for line in text.splitlines():
        if FAILURE.search(line) and not FIGURE.match(line):
            raise SimulationError(f"{where}: {line.strip()}")


def read_raw(path):
    """Read a real binary ngspice raw file into a dict of arrays."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [entry.split()[1] for entry in header[index + 1:] if entry.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise SimulationError(f"{path}: complex data, a real plot was expected")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    if len(names) != count:
        raise SimulationError(f"{path}: {len(names)} names for {count} variables")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != count * points:
        raise SimulationError(f"{path}: {values.size} values for {count} x {points}")
    table = values.reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}
