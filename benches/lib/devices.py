import re
from pathlib import Path
from typing import NamedTuple

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]")
PASSIVE = re.compile(r"sky130_fd_pr__(cap|res)_\w+")
GROUND = "0"


class DeviceError(Exception):
    pass


class Statement(NamedTuple):
    path: str
    line: int
    fields: list


class Subcircuit(NamedTuple):
    ports: list
    body: list


class Transistor(NamedTuple):
    name: str
    drain: str
    gate: str
    source: str
    bulk: str


class Capacitor(NamedTuple):
    name: str
    top: str
    bottom: str


def statements(text, path):
    joined = []
    for number, line in enumerate(text.split("\n"), start=1):
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise DeviceError(f"{path}:{number}: a continuation with nothing to continue")
            joined[-1].fields.extend(line[1:].split())
            continue
        joined.append(Statement(str(path), number, line.split()))
    return joined


def subcircuits(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DeviceError(f"cannot read {path} ({error.strerror})") from None
    found, open_names = {}, []
    for statement in statements(text, path):
        keyword = statement.fields[0]
        if keyword == ".subckt":
            if len(statement.fields) < 2:
                raise DeviceError(f"{path}:{statement.line}: .subckt without a name")
            name = statement.fields[1]
            if name in found:
                raise DeviceError(f"{path}:{statement.line}: {name} is defined twice")
            # parameters with their defaults follow the ports
            ports = [field for field in statement.fields[2:] if "=" not in field]
            if ports != statement.fields[2 : 2 + len(ports)]:
                raise DeviceError(f"{path}:{statement.line}: a port of {name} follows its parameters")
            found[name] = Subcircuit(ports, [])
            open_names.append(name)
        elif keyword == ".ends":
            if not open_names:
                raise DeviceError(f"{path}:{statement.line}: .ends outside a subcircuit")
            open_names.pop()
        elif not open_names:
            raise DeviceError(f"{path}:{statement.line}: '{keyword}' outside a subcircuit")
        else:
            found[open_names[-1]].body.append(statement)
    if open_names:
        raise DeviceError(f"{path}: {open_names[-1]} has no .ends")
    return found


def instance(statement):
    positional = [field for field in statement.fields if "=" not in field]
    if positional != statement.fields[: len(positional)] or len(positional) < 3:
        raise DeviceError(f"{statement.path}:{statement.line}: cannot read the instance '{' '.join(statement.fields)}'")
    return positional[0], positional[1:-1], positional[-1]


def connections(ports, nets, where):
    if len(ports) != len(nets):
        raise DeviceError(f"{where}: {len(nets)} nets for the {len(ports)} ports {' '.join(ports)}")
    return dict(zip(ports, nets))


def walk(cells, name, prefix, outside):
    found = []
    subcircuit = cells[name]
    for statement in subcircuit.body:
        element = statement.fields[0]
        where = f"{statement.path}:{statement.line}"

        # wire estimates, resistors and diodes carry no gate and no rated plate
        if element[0] in "crd" and len(statement.fields) >= 4:
            continue
        if element[0] != "x":
            raise DeviceError(f"{where}: cannot read the device line '{' '.join(statement.fields)}'")

        label, nets, model = instance(statement)
        probes = [outside.get(net, GROUND if net == GROUND else f"{prefix}.{net}") for net in nets]
        if TRANSISTOR.fullmatch(model):
            if len(nets) != 4:
                raise DeviceError(f"{where}: {label} has {len(nets)} terminals, not drain, gate, source and bulk")
            found.append(Transistor(f"{prefix}.{label}", *probes))
        elif MIM.fullmatch(model):
            if len(nets) != 2:
                raise DeviceError(f"{where}: {label} has {len(nets)} terminals, not two plates")
            found.append(Capacitor(f"{prefix}.{label}", *probes))
        elif PASSIVE.fullmatch(model):
            continue
        elif model in cells:
            inner = connections(cells[model].ports, probes, where)
            found += walk(cells, model, f"{prefix}.{label}", inner)
        else:
            raise DeviceError(f"{where}: {label} is a '{model}', which is neither a kit device nor a subcircuit here")
    return found


def top_nets(deck_text, top_cell, top_ports):
    lines = []
    for fields in (line.lower().split() for line in deck_text.split("\n")):
        if fields and fields[0] == "+" and lines:
            lines[-1] += fields[1:]
        elif fields and fields[0].startswith("+") and lines:
            lines[-1] += [fields[0][1:], *fields[1:]]
        elif fields:
            lines.append(fields)
    placed = [fields for fields in lines if fields[0].startswith("x") and fields[-1] == top_cell]
    if len(placed) != 1:
        raise DeviceError(f"the deck places {top_cell} {len(placed)} times, not once")
    label, nets = placed[0][0], placed[0][1:-1]
    return label, connections(top_ports, nets, f"the deck's {label}")


def elements(cell_dir, blocks, deck_text, top_cell="weylift", copies=None):
    # copies gives how often the top places each block, once unless it says otherwise
    cell_dir = Path(cell_dir)
    top = subcircuits(cell_dir / f"{top_cell}.spice")
    if top_cell not in top:
        raise DeviceError(f"{cell_dir / top_cell}.spice holds no subcircuit {top_cell}")
    label, bench_nets = top_nets(deck_text, top_cell, top[top_cell].ports)
    found = []
    for block in blocks:
        placements = [statement for statement in top[top_cell].body if statement.fields[-1] == block]
        expected = (copies or {}).get(block, 1)
        if len(placements) != expected:
            raise DeviceError(f"{top_cell} places {block} {len(placements)} times, not {'once' if expected == 1 else f'{expected} times'}")
        cells = subcircuits(cell_dir / f"{block}.spice")
        if block not in cells:
            raise DeviceError(f"{cell_dir / block}.spice holds no subcircuit {block}")
        for placement in placements:
            inner, nets, _ = instance(placement)
            probes = [bench_nets.get(net, GROUND if net == GROUND else f"{label}.{net}") for net in nets]
            outside = connections(cells[block].ports, probes, f"{top_cell}'s {inner}")
            found += walk(cells, block, f"{label}.{inner}", outside)
    return found


def transistors(cell_dir, blocks, deck_text, top_cell="weylift", copies=None):
    found = [item for item in elements(cell_dir, blocks, deck_text, top_cell, copies) if isinstance(item, Transistor)]
    if not found:
        raise DeviceError(f"no transistor found in {', '.join(blocks)}")
    return found


def capacitors(cell_dir, blocks, deck_text, top_cell="weylift", copies=None):
    found = [item for item in elements(cell_dir, blocks, deck_text, top_cell, copies) if isinstance(item, Capacitor)]
    if not found:
        raise DeviceError(f"no MIM capacitor found in {', '.join(blocks)}")
    return found


def nets(transistors):
    return sorted({net for device in transistors for net in device[1:] if net != GROUND})


def maxima(data, transistors):
    def voltage(net):
        return data[net] if net != GROUND else [0.0] * len(data["time"])

    worst_gate, worst_drain = None, None
    for device in transistors:
        source = voltage(device.source)
        gate = max(abs(g - s) for g, s in zip(voltage(device.gate), source))
        drain = max(abs(d - s) for d, s in zip(voltage(device.drain), source))
        if worst_gate is None or gate > worst_gate[0]:
            worst_gate = (gate, device.name)
        if worst_drain is None or drain > worst_drain[0]:
            worst_drain = (drain, device.name)
    return worst_gate, worst_drain


def mim_maximum(data, capacitors):
    def voltage(net):
        return data[net] if net != GROUND else [0.0] * len(data["time"])

    worst = None
    for capacitor in capacitors:
        across = max(abs(top - bottom) for top, bottom in zip(voltage(capacitor.top), voltage(capacitor.bottom)))
        if worst is None or across > worst[0]:
            worst = (across, capacitor.name)
    if worst is None:
        raise DeviceError("no MIM capacitor to measure")
    return worst
