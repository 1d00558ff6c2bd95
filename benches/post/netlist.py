"""Flat names of device terminals, resolved through the project's SPICE hierarchy."""

import re
from pathlib import Path

from common import ROOT
from hoyden_measure import MeasurementError

SOURCES = ("inductor", "power_stage", "pi_network", "hoyden_pa", "driver", "pa_unit",
           "bank_c1", "bank_c2", "bias")
KIT_PREFIX = "sky130_"


def _logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits():
    """Subcircuit name -> (ports, [(instance, nodes, master)])."""
    subcircuits = {}
    for name in SOURCES:
        path = ROOT / "spice" / f"{name}.spice"
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        current = None
        for line in _logical_lines(path):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif head.startswith(".ends"):
                current = None
            elif current and head.startswith("x"):
                fields = [word.lower() for word in words[1:] if "=" not in word]
                subcircuits[current][1].append((head, fields[:-1], fields[-1]))
    return subcircuits


def devices(subcircuits, master, path, nets, kinds):
    """Yield (instance path, model, terminal nets) of kit devices whose model matches kinds."""
    ports, instances = subcircuits[master]
    for instance, nodes, child in instances:
        full = [nets.get(node, f"{path}.{node}") for node in nodes]
        if child in subcircuits:
            yield from devices(subcircuits, child, f"{path}.{instance}",
                               dict(zip(subcircuits[child][0], full)), kinds)
        elif child.startswith(KIT_PREFIX) and re.search(kinds, child):
            yield f"{path}.{instance}", child, full


def amplifier_nets():
    """Top-level connection of the bench's xdut instance."""
    ports = ("rf_in rf_out vdd vss bias_en cell_en2 cell_en1 cell_en0 "
             "c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6").split()
    nets = {port: port for port in ports}
    nets["vss"] = "0"
    return nets


# Instances of the drawn cells in the amplifier. Once a cell simulates its extraction, the nets
# inside it are flat: xdut.xstage.xu0.gate becomes xdut.xstage.xu0_gate.
DRAWN = {"power_stage": "xdut.xstage.", "bank_c1": "xdut.xnet.xc1.", "bank_c2": "xdut.xnet.xc2."}
CONFIG = ROOT / "signoff" / "hoyden_pa.toml"


def extracted_cells():
    """Drawn cells that the models configuration simulates from their extraction."""
    text = CONFIG.read_text()
    cells = set()
    for block in re.split(r"^\[\[cell\]\]\s*$", text, flags=re.MULTILINE)[1:]:
        body = re.split(r"^\[", block, maxsplit=1, flags=re.MULTILINE)[0]
        name = re.search(r'^name\s*=\s*"(\w+)"', body, re.MULTILINE)
        if name and re.search(r"^(layout|extracted)\s*=", body, re.MULTILINE):
            cells.add(name.group(1))
    return cells


def flat(net, cells):
    for cell in cells:
        prefix = DRAWN[cell]
        if net.startswith(prefix):
            return prefix + net[len(prefix):].replace(".", "_")
    return net


def probe(net, cells=frozenset()):
    return None if net == "0" else f"v({flat(net, cells)})"


def extracted_device(cell, gate, other):
    """Instance name of the device in a cell's extraction whose gate and one diffusion are given."""
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing; run make layout")
    for line in _logical_lines(path):
        words = line.split()
        if words[0].lower().startswith("x") and len(words) > 5:
            drain, gate_net, source = (word.lower() for word in words[1:4])
            if gate_net == gate and other in (drain, source):
                return words[0].lower()
    raise MeasurementError(f"{path}: no device with gate {gate} on {other}")
