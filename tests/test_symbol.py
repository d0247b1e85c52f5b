import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

DIRECTIONS = {
    "inp": "in", "inn": "in", "clk": "in", "vrefp": "in", "vrefn": "in",
    "trim0": "in", "trim1": "in", "trim2": "in", "trim3": "in",
    "rtest_a": "inout", "rtest_b": "inout", "ctest_a": "inout", "ctest_b": "inout",
    "dout": "out", "vdd": "inout", "vss": "inout",
}


def spice_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(text, name):
    for line in spice_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise AssertionError(f"no .subckt {name}")


def instance_nodes(text, subckt):
    found = []
    for line in spice_lines(text):
        words = line.split()
        if len(words) > 2 and words[0][0].lower() == "x" and words[-1].lower() == subckt:
            found.append([word.lower() for word in words[1:-1]])
    assert len(found) == 1, f"{len(found)} instances of {subckt}"
    return found[0]


def port_mismatches(nodes, ports):
    mismatches = [(index, port, node) for index, (port, node) in enumerate(zip(ports, nodes)) if port != node]
    for index in range(min(len(nodes), len(ports)), max(len(nodes), len(ports))):
        mismatches.append((index, ports[index] if index < len(ports) else None,
                           nodes[index] if index < len(nodes) else None))
    return mismatches


def symbol_pins(text):
    pins = []
    for line in text.splitlines():
        if line.startswith("B 5 "):
            name = re.search(r"\bname=(\S+)", line)
            direction = re.search(r"\bdir=(\S+)", line)
            assert name and direction, line
            pins.append((name.group(1).rstrip("}"), direction.group(1).rstrip("}")))
    return pins


def modulator_ports():
    return subckt_ports((ROOT / "cells/modulator.spice").read_text(), "modulator")


# comparison

def test_comparison_passes_equal_lists():
    ports = modulator_ports()
    assert port_mismatches(list(ports), ports) == []


def test_comparison_reports_two_swapped_pins():
    ports = modulator_ports()
    swapped = list(ports)
    swapped[1], swapped[13] = swapped[13], swapped[1]
    assert port_mismatches(swapped, ports) == [(1, "inn", "dout"), (13, "dout", "inn")]
    assert port_mismatches(ports, swapped) == [(1, "dout", "inn"), (13, "inn", "dout")]


def test_comparison_reports_missing_and_extra_nodes():
    ports = modulator_ports()
    assert port_mismatches(ports[:-1], ports) == [(15, "vss", None)]
    assert port_mismatches(ports + ["spare"], ports) == [(16, None, "spare")]


def test_instance_line_parsing():
    netlist = "* title\nxdut a b\n+ c cell\nx2 a b other\n"
    assert instance_nodes(netlist, "cell") == ["a", "b", "c"]
    assert subckt_ports(".subckt cell a b\n+ c w=1\n.ends\n", "cell") == ["a", "b", "c"]


# symbol

def test_symbol_pins_follow_port_table():
    pins = symbol_pins((ROOT / "cells/modulator.sym").read_text())
    assert [name for name, _ in pins] == modulator_ports()
    assert dict(pins) == DIRECTIONS


def test_testbench_netlist_matches_subckt(tmp_path):
    xschem = shutil.which("xschem")
    assert xschem, "xschem not found on PATH"

    # The kemdelta root on the symbol path resolves cells/modulator.sym and its .include.
    command = [xschem, "-n", "-s", "-q", "-x", "-r", "--tcl", f"append XSCHEM_LIBRARY_PATH :{ROOT}",
               "-o", str(tmp_path), "-N", "modulator_tb.spice", str(ROOT / "benches/modulator_tb.sch")]
    run = subprocess.run(command, cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    netlist_file = tmp_path / "modulator_tb.spice"
    assert netlist_file.is_file() and netlist_file.stat().st_size > 0, run.stdout + run.stderr
    netlist = netlist_file.read_text()

    assert port_mismatches(instance_nodes(netlist, "modulator"), modulator_ports()) == []

    # An empty .subckt from a symbol without its definition would shadow the real one.
    assert f".include {ROOT / 'cells/modulator.spice'}" in netlist
    assert not re.search(r"^\.subckt\s+modulator\b", netlist, re.IGNORECASE | re.MULTILINE)
