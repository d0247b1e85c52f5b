"""Project decks run by a command bench at signoff's corner, through its header and netlist."""

import os
import re
import subprocess
from pathlib import Path

STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)
_INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.I)
_END = re.compile(r"^\s*\.end\s*$", re.I)
_INSTANCE = re.compile(r"^\s*x\S*\s.*?\b(sky130_fd_sc_hd__\w+)\s*$", re.I)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open input file|^Undefined parameter")


class SimulationFailed(Exception):
    """An ngspice run that gave no usable result, with the log to read."""


def subcircuit_names(text):
    return {match[1].lower() for match in map(_SUBCKT.match, text.splitlines()) if match}


def inline(path, seen=()):
    """A deck's lines with its project includes inlined; kit includes (absolute paths) stay."""
    path = Path(path)
    if path in seen:
        raise ValueError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = _INCLUDE.match(line)
        if match and not os.path.isabs(match[1]):
            lines += inline(path.parent / match[1], seen + (path,))
        else:
            lines.append(line)
    return lines


def drop_subcircuits(lines, names):
    """Lines without the subcircuits that the netlist already defines."""
    kept = []
    dropping = False
    for line in lines:
        match = _SUBCKT.match(line)
        if match and match[1].lower() in names:
            dropping = True
        if not dropping:
            kept.append(line)
        elif _ENDS.match(line):
            dropping = False
    return kept


def standard_cells(lines, pdk_root):
    """The kit's subcircuits of each standard cell that the lines instantiate."""
    wanted = {match[1].lower() for match in map(_INSTANCE.match, lines) if match}
    if not wanted:
        return []
    library = Path(pdk_root, STANDARD_CELLS).read_text().splitlines()
    found = []
    copying = False
    for line in library:
        match = _SUBCKT.match(line)
        if match:
            copying = match[1].lower() in wanted
            if copying:
                wanted.discard(match[1].lower())
        if copying:
            found.append(line)
            if _ENDS.match(line):
                copying = False
    if wanted:
        raise ValueError(f"the kit has no standard cell {', '.join(sorted(wanted))}")
    return found


def assemble(deck, header, netlist, pdk_root, params=()):
    """One ngspice deck: title, header, netlist, the deck's own lines, and the corner's parameters again.

    The corner's .param lines are repeated after the deck, because a deck keeps its own defaults
    (vdd=1.8) and the later definition wins. params adds more .param lines after those.
    """
    header_text = Path(header).read_text()
    netlist_text = Path(netlist).read_text()
    lines = inline(deck)
    title, body = lines[0], lines[1:]
    body = [line for line in drop_subcircuits(body, subcircuit_names(netlist_text)) if not _END.match(line)]
    corner = [line for line in header_text.splitlines() if line.lower().startswith(".param ")]
    extra = [f".param {name}={value}" for name, value in params]
    return "\n".join([title, header_text, netlist_text, *standard_cells(body, pdk_root), *body,
                      *corner, *extra, ".end", ""])


def figures(text):
    """Every 'name = number' line of a log, the last of each name."""
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def run(deck, folder, environ=None, params=(), timeout=1800):
    """Run a project deck in folder at the corner of $SIGNOFF_HEADER and return its figures."""
    environ = os.environ if environ is None else environ
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not environ.get(name):
            raise SimulationFailed(f"${name} is not set")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = assemble(deck, environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], environ["PDK_ROOT"], params)
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environ,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"{deck} ran past {timeout} s; see {folder}/run.log") from None
    (folder / "run.log").write_text(done.stdout)
    errors = [line.strip() for line in done.stdout.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise SimulationFailed(f"{deck} failed: {reason}; see {folder}/run.log")
    return figures(done.stdout)
