#!/usr/bin/env python3
# Devices and elements of a simulated netlist

import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Kit transistors and their terminal order
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
MOS_TERMINALS = ("d", "g", "s", "b")
KIT_FAMILIES = re.compile(r"sg13_(lv|hv)_")

GROUND = "0"
GROUND_NAMES = ("0", "gnd")

# Terminal counts of the primitive elements that may sit on a measured node
PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2, "e": 4, "g": 4, "k": 0}

# Kit subcircuits whose terminal current an inner element carries, as (inner element, terminal index)
# cap_cmim is R1 from PLUS to the capacitor, in every capacitor library of the kit.
KIT_CURRENTS = {"cap_cmim": ("r1", 0)}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: dict

    @property
    def family(self):
        return self.model[5:7]

    def net(self, terminal):
        return self.nets[terminal]


@dataclass(frozen=True)
class Element:
    name: str
    kind: str
    model: str
    nets: tuple


@dataclass
class Subcircuit:
    name: str
    ports: list
    cards: list


def logical_lines(path, kit_files, seen=()):
    # Yield (path, line) with continuations joined, comments dropped, includes followed
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    text = path.read_text(errors="replace")
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line[0] == "*":
            continue
        line = re.sub(r"\s+(\$\s|;).*", "", line)
        if line.startswith("+") and joined:
            joined[-1] = joined[-1] + " " + line[1:].strip()
        else:
            joined.append(line)

    control = False
    for line in joined:
        keyword = line.split()[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
            continue
        if control or keyword == ".end":
            continue
        match = re.match(r"""\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            other = Path(match[2])
            if not other.is_absolute():
                other = path.parent / other

            # Kit files hold models and the device subcircuits themselves
            if match[1].lower() == "lib" or "libs.tech" in other.parts or other.suffix == ".lib":
                kit_files.add(other)
            elif other.resolve() not in seen:
                yield from logical_lines(other, kit_files, (*seen, path.resolve()))
            continue
        yield path, line


def instance_fields(line):
    # Return (name, nets, model) of an X card
    head = re.split(r"(?i)\s+params:|\s+\S+\s*=|\s*\{", line, maxsplit=1)[0]
    words = head.split()
    if len(words) < 2:
        raise NetlistError(f"cannot read the instance '{line}'")
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def kit_subcircuits(kit_files):
    # Return the subcircuit names defined in the folders of the kit's model files
    names = set()
    for folder in sorted({path.parent for path in kit_files}):
        for path in sorted(folder.glob("*.lib")):
            names.update(name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text(errors="replace")))
    return names


def read_netlists(paths):
    # Return (subcircuits by name, top-level X cards, kit subcircuit names), first definition kept
    subcircuits = {}
    top = []
    current = None
    kit_files = set()
    for path in paths:
        for source, line in logical_lines(path, kit_files):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{source}: .subckt {words[1]} opens inside {current.name}")
                ports = [word.lower() for word in re.split(r"(?i)\s+params:|\s+\S+\s*=", line)[0].split()[2:]]
                current = Subcircuit(words[1].lower(), ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{source}: .ends without .subckt")
                subcircuits.setdefault(current.name, current)
                current = None
            elif keyword[0] == ".":
                continue
            elif KIT_FAMILIES.search(line.lower()) and keyword[0] in "mn":
                raise NetlistError(f"{source}: '{line}' is a kit transistor outside an X card")
            else:
                (top if current is None else current.cards).append(line)
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current.name} is not closed")
    return subcircuits, top, kit_subcircuits(kit_files)


def flatten(subcircuits, top, kit_names):
    # Return every leaf element below the top level, with the nets as ngspice names them
    elements = []
    unknown = []

    def walk(cards, prefix, mapping, trail):
        for card in cards:
            kind = card[0].lower()
            if kind != "x":
                words = card.split()
                count = PRIMITIVE_NODES.get(kind)
                nets = None if count is None else tuple(resolve(net.lower(), prefix, mapping) for net in words[1 : 1 + count])
                elements.append(Element(prefix + words[0].lower(), kind, "", nets))
                continue
            name, nets, model = instance_fields(card)
            resolved = tuple(resolve(net, prefix, mapping) for net in nets)
            if model in subcircuits:
                inner = subcircuits[model]
                if model in trail:
                    raise NetlistError(f"{model} instantiates itself")
                if len(inner.ports) != len(resolved):
                    raise NetlistError(
                        f"{prefix}{name} gives {len(resolved)} nets to {model}, which has {len(inner.ports)} ports"
                    )
                walk(inner.cards, f"{prefix}{name}.", dict(zip(inner.ports, resolved)), (*trail, model))
            elif model in kit_names or model in MOS_MODELS:
                elements.append(Element(prefix + name, "x", model, resolved))
            else:
                unknown.append(f"{prefix}{name} ({model})")

    def resolve(net, prefix, mapping):
        if net in GROUND_NAMES:
            return GROUND
        if net in mapping:
            return mapping[net]
        return prefix + net

    walk(top, "", {}, ())
    if unknown:
        raise NetlistError(f"no definition of {', '.join(unknown)}")
    return elements


def transistors(elements):
    # Return the kit transistors, and refuse any other device of their families
    devices = []
    others = []
    for element in elements:
        if element.model in MOS_MODELS:
            if len(element.nets) != len(MOS_TERMINALS):
                raise NetlistError(f"{element.name} ({element.model}) has {len(element.nets)} terminals, not 4")
            devices.append(Device(element.name, element.model, dict(zip(MOS_TERMINALS, element.nets))))
        elif KIT_FAMILIES.match(element.model):
            others.append(f"{element.name} ({element.model})")
    if others:
        raise NetlistError(f"no stress rule for {', '.join(others)}")
    return devices


def elements_on(elements, net, outside):
    # Return the elements with a terminal on net, less those below the instance outside
    found = []
    for element in elements:
        if element.name.startswith(outside + "."):
            continue
        if element.nets is None:
            raise NetlistError(f"cannot tell the nets of {element.name}")
        if net in element.nets:
            found.append(element)
    return found


def leaving_current(element, net):
    # Return (vector, sign): the ngspice current vector and the sign that gives the current from net into the element
    if element.kind == "x":
        if element.model not in KIT_CURRENTS:
            raise NetlistError(f"no current reading for {element.name} ({element.model})")
        inner, terminal = KIT_CURRENTS[element.model]
        vector = f"@{inner[0]}.{element.name}.{inner}[i]"
    elif element.kind in "rcl":
        terminal = 0
        head, _, tail = element.name.rpartition(".")
        vector = f"@{element.kind}.{head}.{tail}[i]" if head else f"@{tail}[i]"
    else:
        raise NetlistError(f"no current reading for {element.name}")
    if element.nets.count(net) != 1:
        raise NetlistError(f"{element.name} has {element.nets.count(net)} terminals on {net}")
    return vector, 1.0 if element.nets[terminal] == net else -1.0


def kit_devices(paths):
    devices = transistors(flatten(*read_netlists(paths)))
    if not devices:
        raise NetlistError(f"no kit transistor in {', '.join(str(path) for path in paths)}")
    return devices


def port_reading(paths, net, outside):
    # Return [(vector, sign)] whose sum is the current from net into every element outside the instance
    elements = elements_on(flatten(*read_netlists(paths)), net, outside)
    if not elements:
        raise NetlistError(f"nothing outside {outside} is on {net}")
    return [leaving_current(element, net) for element in elements]


def probe_nets(devices):
    # Return every terminal net but ground, in a stable order
    return list(dict.fromkeys(net for device in devices for net in device.nets.values() if net != GROUND))


def write_probe_list(deck, output):
    devices = kit_devices([deck])
    nets = probe_nets(devices)
    lines = ["* stress probes", ".control", "set stress_nets = ( " + " ".join(nets) + " )", ".endc", ""]
    Path(output).write_text("\n".join(lines))
    counts = {family: sum(device.family == family for device in devices) for family in ("lv", "hv")}
    print(f"# stress probes: {counts['lv']} sg13_lv and {counts['hv']} sg13_hv devices on {len(nets)} nets")


def main(arguments):
    if len(arguments) != 2:
        print("usage: tulip_netlist.py DECK OUTPUT", file=sys.stderr)
        return 2
    try:
        write_probe_list(*arguments)
    except NetlistError as error:
        # ngspice voids the run on a line that begins with Error
        print(f"Error: stress probes: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
