"""Read a SPICE netlist just enough to instantiate a cell by port name and list its MOSFETs."""
from dataclasses import dataclass
from pathlib import Path

NFET_MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list


def _logical_lines(text):
    """Join '+' continuation lines and drop comments, keeping SPICE case-insensitivity in mind."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckt(path, cell):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    lines = _logical_lines(path.read_text())
    body, ports, inside = [], None, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports = [w for w in words[2:] if "=" not in w]
            inside = True
        elif inside and head == ".ends":
            break
        elif inside:
            body.append(words)
    if ports is None:
        raise NetlistError(f"{path} defines no .subckt {cell}")
    devices = []
    for words in body:
        # X-instance of a kit MOSFET: Xname d g s b model W=.. L=..; extracted decks may use M-lines too.
        nodes = [w for w in words[1:] if "=" not in w]
        if words[0][0].lower() in "xm" and len(nodes) == 5 and nodes[4].lower() in NFET_MODELS:
            devices.append(Device(words[0], *nodes))
    if not devices:
        raise NetlistError(f".subckt {cell} in {path} contains no kit MOSFET instances")
    return Subckt(cell, ports, devices)
