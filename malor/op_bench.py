"""Operating-point testbench: power, output common mode and the buffer's device margins, on any netlist of the buffer."""

import re

from . import breaks, deck
from .data import BadInput, emit, main_guard

CELL = "malor_buffer"
SCHEMATIC = deck.ROOT / "cells" / f"{CELL}.spice"
TEMPLATE = deck.BENCHES / "op.sp"
PARTS = [deck.BENCHES / "lib" / "fixture.spice", deck.BENCHES / "lib" / "photodiode.spice"]
INSTANCE = "xafe.xbuf"  # path of the buffer below each copy of the fixture
COPIES = ("hi", "lo", "z", "one")
DEVICES = ("xcsp", "xcsn", "xfn", "xsa", "xsb", "xst", "xskn", "xskp")
WIDTH_TOLERANCE = 0.01  # as LVS, after fingers are merged

# Figures and how many values the deck prints of each
FIGURES = {"power_mw": 2, "out_cm_v": 4, "cs_margin_v": 1, "cs_margin_zero_v": 1, "servo_pair_margin_v": 6,
           "sink_margin_one_v": 2, "follower_ua": 2}
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)


# FINDING THE DEVICES
class Device:
    """One MOS line of the buffer: drain, gate, source, body, model and total width (w times m)."""

    def __init__(self, element):
        self.name = element.name.lower()
        self.drain, self.gate, self.source, self.body = (node.lower() for node in element.nodes)
        self.model = element.rest[0].lower()
        values = {key.lower(): value for key, _, value in (word.partition("=") for word in element.rest[1:])}
        try:
            self.width = float(values["w"]) * float(values.get("m", 1))
        except (KeyError, ValueError):
            raise BadInput(f"{element.name} has no readable w or m") from None

    def signature(self):
        return self.model, self.gate, self.body, frozenset((self.drain, self.source))


def mos_devices(text, subcircuit):
    """The MOS devices of one subcircuit, read with the loop-break parser."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if (match := breaks.SUBCKT.match(line)) and match.group(1).lower() == subcircuit), None)
    if start is None:
        raise BadInput(f"no subcircuit {subcircuit}")
    end = next((index for index in range(start + 1, len(lines)) if breaks.ENDS.match(lines[index])), None)
    if end is None:
        raise BadInput(f"subcircuit {subcircuit} has no .ends")
    found = []
    for _, _, line in breaks.logical_lines(lines[start + 1:end]):
        line = breaks.strip_comment(line)
        if not line or line.startswith("."):
            continue
        element = breaks.parse(line)
        if element.kind == "mos" and element.name[0].lower() == "x":
            found.append(Device(element))
    return found


def find_devices(schematic, netlist, names=DEVICES, subcircuit=CELL):
    """{schematic name: [(netlist name, orientation, model)]} for each named device.

    A netlist device belongs to a schematic device when model, gate, body and the unordered drain and source agree.
    Its orientation is +1 where its drain is the schematic's drain and -1 where the two are swapped.
    """
    drawn = {device.name: device for device in mos_devices(schematic, subcircuit)}
    present = mos_devices(netlist, subcircuit)
    found = {}
    for name in names:
        device = drawn.get(name.lower())
        if device is None:
            raise BadInput(f"{name} is not a MOS device of {subcircuit} in the schematic")
        if device.drain == device.source:
            raise BadInput(f"{name} has drain and source on one net, so its orientation is ambiguous")
        if twins := [other.name for other in drawn.values()
                     if other is not device and other.signature() == device.signature()]:
            raise BadInput(f"{name} matches ambiguously: {', '.join(twins)} has the same terminals and model")
        fingers = [item for item in present if item.signature() == device.signature()]
        if not fingers:
            raise BadInput(f"{name} ({device.model} d={device.drain} g={device.gate} s={device.source} "
                           f"b={device.body}) is not found in the netlist's {subcircuit}")
        width = sum(item.width for item in fingers)
        if abs(width - device.width) > WIDTH_TOLERANCE * device.width:
            raise BadInput(f"{name} matches ambiguously: {len(fingers)} devices of {width:g} um in all "
                           f"against w={device.width:g} in the schematic")
        found[name] = [(item.name, 1 if item.drain == device.drain else -1, item.model) for item in fingers]
    return found


# PROBES
def probe(path, finger, model, parameter):
    return f"@m.{path}.{finger}.m{model}[{parameter}]"


def probe_text(found, paths=None):
    """The save lines, and the let lines that give each device of each copy as one:

    NAME_COPY_vdsat, the largest Vdsat of its fingers; NAME_COPY_margin, the smallest Vds less Vdsat, with Vds taken
    in the schematic's orientation (ngspice gives [vds] of a PMOS as Vsd already); NAME_COPY_id, the sum of [id],
    which ngspice gives in the direction of conduction whichever way a finger is drawn.
    """
    paths = {copy: f"x{copy}.{INSTANCE}" for copy in COPIES} if paths is None else paths
    saves, lets = [], []
    for copy, path in paths.items():
        for name, fingers in found.items():
            stem = f"{name}_{copy}"
            for index, (finger, orientation, model) in enumerate(fingers):
                vds, vdsat, current = (probe(path, finger, model, parameter) for parameter in ("vds", "vdsat", "id"))
                saves.append(f"save {vds} {vdsat} {current}")
                sign = "" if orientation > 0 else "-"
                margin = f"{sign}{vds} - {vdsat}"
                if index == 0:
                    lets += [f"let {stem}_vdsat = {vdsat}", f"let {stem}_margin = {margin}",
                             f"let {stem}_id = {current}"]
                    continue
                lets += [f"let {stem}_vdsat = ({stem}_vdsat + {vdsat} + abs({stem}_vdsat - {vdsat})) / 2",
                         f"let {stem}_margin = ({stem}_margin + {margin} - abs({stem}_margin - ({margin}))) / 2",
                         f"let {stem}_id = {stem}_id + {current}"]
    return "\n".join(saves), "\n".join(lets)


# TESTBENCH
PLACEHOLDERS = ("${device_saves}", "${device_vectors}")


def filled(found, template=TEMPLATE, paths=None):
    """(title, body) of a deck with the device probes written in wherever its template asks.

    The decks' control language uses $ of its own, so the two placeholders are replaced as plain text.
    """
    lines = template.read_text().splitlines()
    end = next((index for index, line in enumerate(lines) if line.strip().lower() == ".end"), len(lines))
    body = "\n".join(lines[1:end])
    for placeholder in PLACEHOLDERS:
        if placeholder not in body:
            raise BadInput(f"{template}: no {placeholder}")
    saves, lets = probe_text(found, paths)
    body = body.replace(PLACEHOLDERS[0], saves).replace(PLACEHOLDERS[1], lets)
    if "${" in body:
        raise BadInput(f"{template}: an unknown placeholder is left")
    return lines[0], body


def figures(log, counts=FIGURES, bench="op"):
    """[(name, value)] of the figures in the order printed, each printed exactly as often as `counts` says."""
    values = [(match.group(1).lower(), float(match.group(2))) for line in log.splitlines()
              if (match := VALUE.match(line)) and match.group(1).lower() in counts]
    for name, count in counts.items():
        if (printed := sum(1 for found, _ in values if found == name)) != count:
            raise BadInput(f"the {bench} deck printed {name} {printed} times, not {count}")
    return values


def main():
    environment = deck.Environment()
    found = find_devices(SCHEMATIC.read_text(), environment.netlist.read_text())
    with open(environment.folder / "op_devices.txt", "w") as listing:
        for name, fingers in found.items():
            listing.write(f"{name}: " + " ".join(f"{finger}{'' if sign > 0 else '(swapped)'}"
                                                 for finger, sign, _ in fingers) + "\n")
    title, body = filled(found)
    log = deck.run(deck.assemble(title, PARTS, body, environment), environment.folder, "op")
    for name, value in figures(log):
        emit(name, value)


if __name__ == "__main__":
    main_guard(main)
