"""The drawn array as the simulations see it: units and wiring capacitance of the
extracted cdac_array, read from the netlist that signoff gives every bench.

Each `cap_cmim` line is one unit on its own (the extraction keeps the 512 units a
side as separate instances); a unit with both plates on vss is a dummy. Each `C`
line is wiring: between a group's bus and the top plate it adds to that group's
capacitance, between the top plate and any other net it is part of Cp, and
between two buses or a bus and vss it moves no charge onto the top plate.
A resistor off the top plate and the buses only ties the substrate to ground.
A line this reader does not know is an error, never skipped.
"""

import re
from dataclasses import dataclass

GROUPS = ("b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bd")   # C8 .. C0, CD
NOMINAL_UNITS = (256, 128, 64, 32, 16, 8, 4, 2, 1, 1)
PORTS = ("top",) + GROUPS + ("vss",)

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    """The netlist does not hold a cdac_array this reader can account for."""


def spice_number(text):
    """A SPICE number with its scale suffix ('2.5u', '3.72027e-14', '1meg')."""
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


@dataclass
class Array:
    """One side's array: unit areas a group (um^2), wiring to the top plate (F)."""
    unit_areas: dict      # group -> list of unit areas W*L in um^2, one a unit
    wire_to_top: dict     # group -> bus-to-top wiring capacitance, F
    cp_wire: float        # top plate to every other net (vss, substrate), F
    dummies: int

    def units(self, group):
        return len(self.unit_areas[group])


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_array(path, name="cdac_array"):
    """Read subcircuit `name` from the netlist at `path` into an Array."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as err:
        raise NetlistError(f"{path}: cannot read the netlist ({err.strerror})") from None
    body, ports, inside = [], None, False
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            if ports is not None:
                raise NetlistError(f"{path}: subcircuit {name} defined twice")
            ports = [w for w in words[2:] if "=" not in w]
            inside = True
        elif head == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {name}")
    if inside:
        raise NetlistError(f"{path}: subcircuit {name} has no .ends (truncated)")
    if tuple(ports) != PORTS:
        raise NetlistError(f"{path}: {name} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")

    unit_areas = {g: [] for g in GROUPS}
    wire_to_top = {g: 0.0 for g in GROUPS}
    cp_wire, dummies = 0.0, 0
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x" and len(words) >= 4 and words[3] == "cap_cmim":
            params = dict(w.lower().split("=", 1) for w in words[4:] if "=" in w)
            if set(params) - {"w", "l", "m"} or not {"w", "l"} <= set(params):
                raise NetlistError(f"{path}: unit with parameters this reader does not know: {line!r}")
            if spice_number(params.get("m", "1")) != 1:
                raise NetlistError(f"{path}: a unit with m > 1 shares one mismatch draw: {line!r}")
            area = spice_number(params["w"]) * spice_number(params["l"]) * 1e12
            plate, bottom = words[1], words[2]
            if plate == "vss" and bottom == "vss":
                dummies += 1
            elif plate == "top" and bottom in unit_areas:
                unit_areas[bottom].append(area)
            else:
                raise NetlistError(f"{path}: a unit between {plate} and {bottom}: {line!r}")
        elif kind == "c" and len(words) >= 4:
            a, b, value = words[1], words[2], spice_number(words[3])
            if value < 0:
                raise NetlistError(f"{path}: negative capacitance: {line!r}")
            nets = {a, b}
            if "top" in nets and len(nets) == 2:
                other = (nets - {"top"}).pop()
                if other in wire_to_top:
                    wire_to_top[other] += value
                else:
                    cp_wire += value
            # bus to bus, bus to vss or substrate: no charge on the top plate
        elif kind == "r" and len(words) >= 4 and not {"top", *GROUPS} & set(words[1:3]):
            spice_number(words[3])
            # the substrate tied to ground: off the top plate and the buses, no charge moved
        else:
            raise NetlistError(f"{path}: a line in {name} this reader does not know: {line!r}")
    for group, n in zip(GROUPS, NOMINAL_UNITS):
        if len(unit_areas[group]) != n:
            raise NetlistError(f"{path}: group {group} has {len(unit_areas[group])} units, expected {n}")
    return Array(unit_areas, wire_to_top, cp_wire, dummies)
