# ----------------------------------------------------------------------------
# netlist.py               Devices of a cell found by connection
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

# Element inside each kit subcircuit, which ngspice names after the instance
# path. The kit's sg13_lv_* and rppd subcircuits hold exactly one of these in
# every branch of their .if blocks.
KIT_ELEMENTS = {
    "sg13_lv_nmos": "nsg13_lv_nmos",
    "sg13_lv_pmos": "nsg13_lv_pmos",
    "rppd":         "nr1",
}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(Exception):
    """A netlist is missing, garbled or lacks the cell asked for."""


@dataclass
class Device:
    """A kit device below an instance, with its pins on the cell's own nets."""
    path: str        # instance path from the top instance, e.g. xint1.xota.xmp1
    kind: str        # kit subcircuit, e.g. sg13_lv_pmos
    pins: tuple      # nets in the subcircuit's pin order

    @property
    def name(self):
        """The device's name in ngspice, as in @NAME[gm] and onoise_NAME."""
        element = KIT_ELEMENTS[self.kind]
        return f"{element[0]}.{self.path}.{element}"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def _lines(path, seen):
    """Logical lines of a SPICE file, lower case, with continuations joined and includes followed."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    if path.resolve() in seen:
        return
    seen.add(path.resolve())
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.split(" $ ")[0].rstrip().lower()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"{path} starts with a continuation line")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    for line in joined:
        words = line.split()
        if words[0] in (".include", ".inc"):
            target = Path(" ".join(words[1:]).strip("'\""))
            yield from _lines(target if target.is_absolute() else path.parent / target, seen)
        else:
            yield line


def read_subcircuits(path):
    """{name: (pins, element lines)} from a SPICE file and what it includes; the first definition wins."""
    subcircuits, current = {}, None
    for line in _lines(path, set()):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} starts inside {current[0]}")
            pins = tuple(word for word in words[2:] if "=" not in word)
            current = (words[1], pins, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            name, pins, elements = current
            subcircuits.setdefault(name, (pins, elements))
            current = None
        elif current is not None and not words[0].startswith("."):
            current[2].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

def _instance(words):
    """(nets, subcircuit) of an x line, whose parameters follow the subcircuit name."""
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise NetlistError(f"instance {words[0]} has no subcircuit")
    return positional[:-1], positional[-1]


def devices(subcircuits, cell, instance):
    """Every kit device below the instance of the cell, with nets named as inside the cell.

    Nets inside a lower subcircuit that are not its pins are named by their instance path, so that
    they never merge with the cell's own nets.
    """
    if cell not in subcircuits:
        raise NetlistError(f"the netlist holds no subcircuit {cell}")
    found = []

    def walk(name, path, netmap, depth):
        if depth > 20:
            raise NetlistError(f"subcircuit {name} nests too deep")
        pins, elements = subcircuits[name]
        for words in elements:
            if not words[0].startswith("x"):
                continue
            nets, child = _instance(words)
            nets = [netmap.get(net, net if depth == 0 or net == "0" else f"{path}.{net}") for net in nets]
            here = f"{path}.{words[0]}"
            if child in subcircuits:
                child_pins = subcircuits[child][0]
                if len(child_pins) != len(nets):
                    raise NetlistError(f"{here} has {len(nets)} nets where {child} has {len(child_pins)} pins")
                walk(child, here, dict(zip(child_pins, nets)), depth + 1)
            elif child in KIT_ELEMENTS:
                found.append(Device(here, child, tuple(nets)))

    walk(cell, instance, {}, 0)
    return found


def cell_devices(path, cell, instance, kinds):
    """Devices of these kit kinds below the instance, from the netlist at path."""
    return [device for device in devices(read_subcircuits(path), cell, instance) if device.kind in kinds]


# ----------------------------------------------------------------------------
# OTA inverters
# ----------------------------------------------------------------------------

OUTPUTS    = ("outp", "outn")
INPUT_GATE = {"outn": "gp", "outp": "gn"}
RAIL       = {"sg13_lv_nmos": "vss", "sg13_lv_pmos": "vdd"}
POLARITY   = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


def ota_inverters(found):
    """{(pair, polarity, output): [device names]} of the OTA inside a cell, found by gate and drain.

    pair is "input" (INV1 with gate gp on outn, INV2 with gate gn on outp), "diode" (INV4 and INV5,
    gate on their own output) or "cross" (INV3 and INV6, gate on the other output). Devices split into
    parallel pieces share a key. Source and drain may be written either way round.
    """
    roles = {}
    for device in found:
        if device.kind not in RAIL:
            continue
        drain, gate, source = device.pins[:3]
        rail = RAIL[device.kind]
        if source != rail:
            drain, source = source, drain
        if source != rail or drain not in OUTPUTS:
            continue
        if gate == INPUT_GATE[drain]:
            pair = "input"
        elif gate == drain:
            pair = "diode"
        elif gate in OUTPUTS:
            pair = "cross"
        else:
            raise NetlistError(f"{device.path} drives {drain} from {gate}, which is none of the OTA's inverters")
        roles.setdefault((pair, POLARITY[device.kind], drain), []).append(device.name)
    for pair in ("input", "diode", "cross"):
        for output in OUTPUTS:
            if (pair, "p", output) not in roles:
                raise NetlistError(f"no {pair} PMOS drives {output}")
    for output in OUTPUTS:
        if ("input", "n", output) not in roles:
            raise NetlistError(f"no input NMOS drives {output}")
    return roles


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

# A deck lists the MOS devices of a cell in a backquote:
#   python3 $ROOT/matin/netlist.py cells.spice integrator1 xint1
# prints their ngspice names on one line, or fails with nothing on stdout.
def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m matin.netlist NETLIST CELL INSTANCE", file=sys.stderr)
        return 2
    try:
        found = cell_devices(argv[0], argv[1], argv[2], MOS)
    except NetlistError as reason:
        print(f"netlist: {reason}", file=sys.stderr)
        return 1
    if not found:
        print(f"netlist: {argv[1]} holds no MOS device", file=sys.stderr)
        return 1
    print(" ".join(device.name for device in found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
