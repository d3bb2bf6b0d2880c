# ==============================================================================
# hierarchy.py  devices of a subcircuit, flattened with their nets
# ==============================================================================

import dataclasses
import pathlib

from nonivo import decks
from nonivo.ngspice import SimulationError


class HierarchyError(SimulationError):
    pass


@dataclasses.dataclass
class Device:
    path: str       # instance names from the top, joined by dots (xstage0.xinj)
    model: str
    nets: tuple     # in the top subcircuit's names; inner nets as path.net


def subcircuits(text):
    """name -> (ports, instance lines) for every .subckt in a netlist's text."""
    try:
        found = decks.subcircuits(text)
    except decks.DeckError as error:
        raise HierarchyError(str(error)) from None
    table = {}
    for name, lines in found.items():
        words = [line.split("$")[0].lower().split() for line in lines]
        ports = [word for word in words[0][2:] if "=" not in word]
        instances = [[word for word in line if "=" not in word] for line in words[1:-1] if line and line[0][0] == "x"]
        table[name] = (ports, instances)
    return table


def flatten(netlist, top):
    """Every leaf instance (a model the netlist does not define) reached from top."""
    table = subcircuits(pathlib.Path(netlist).read_text())
    if top.lower() not in table:
        raise HierarchyError(f"{netlist} has no subcircuit {top}")

    devices = []

    def walk(name, mapping, prefix, depth):
        if depth > 20:
            raise HierarchyError(f"subcircuit {name} nests more than 20 deep")
        ports, instances = table[name]
        for words in instances:
            instance, nets, model = words[0], words[1:-1], words[-1]
            path = f"{prefix}{instance}"
            local = tuple(mapping.get(net, net if net in ("0", "gnd") else f"{prefix}{net}") for net in nets)
            if model in table:
                inner_ports = table[model][0]
                if len(inner_ports) != len(local):
                    raise HierarchyError(f"{path} gives {len(local)} nets to {model}, which has {len(inner_ports)} ports")
                walk(model, dict(zip(inner_ports, local)), f"{path}.", depth + 1)
            else:
                devices.append(Device(path, model, local))

    ports = table[top.lower()][0]
    walk(top.lower(), {port: port for port in ports}, "", 0)
    return devices


def find(devices, model, gate, ends):
    """Devices of a model with this gate net and drain and source on the two nets of ends, either way round."""
    wanted = set(ends)
    chosen = [device for device in devices
              if device.model == model and len(device.nets) >= 3
              and device.nets[1] == gate and {device.nets[0], device.nets[2]} == wanted]
    if not chosen:
        raise HierarchyError(f"no {model} with gate {gate} between {' and '.join(sorted(wanted))}")
    return chosen
