# ============================================================================
#  shifts.py   threshold shifts as gate sources of a netlist
# ============================================================================

import math
from dataclasses import dataclass

from cutmargin import CutmarginError
from cutmargin.spice import logical_lines

MODEL_PREFIX = "sky130_fd_pr__"
SOURCE       = "vshift_{name}"
GATE         = "gate_{name}"
PARAMETER    = "dvt_{name}"


@dataclass(frozen=True)
class Device:
    """A named device of the cell, its line in the netlist and its size in um."""
    name:     str
    kind:     str
    instance: str
    w:        float
    l:        float


# ----------------------------------------------------------------------------
#  Device map
# ----------------------------------------------------------------------------

def _subcircuit(lines, cell):
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise CutmarginError(f"{len(starts)} definitions of subcircuit {cell}, expected 1")
    end = next((index for index in range(starts[0] + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise CutmarginError(f"subcircuit {cell} has no .ends")
    return starts[0], end


def _size(words, key, line):
    found = [word.split("=", 1)[1] for word in words if word.lower().startswith(f"{key}=")]
    try:
        return float(found[0])
    except (IndexError, ValueError):
        raise CutmarginError(f"the device line '{line}' has no plain {key}=") from None


def device_map(text, cell):
    """Each device line of the cell's subcircuit matched to its named device.

    An extracted netlist numbers its devices and may swap drain and source,
    so a line is matched by its type, gate, body and the pair of drain and
    source nets. The map must be one to one.
    """
    lines = logical_lines(text)
    start, end = _subcircuit(lines, cell.name)
    wanted = {name: (entry["type"], entry["g"].lower(), entry["b"].lower(),
                     frozenset((entry["d"].lower(), entry["s"].lower())))
              for name, entry in cell.devices.items()}
    found, taken = {}, {}
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or words[0][0] in "*.":
            continue
        models = [word for word in words if word.lower().startswith(MODEL_PREFIX)]
        if not models:
            continue
        if words[0][0].lower() != "x" or len(words) < 6 or words[5] != models[0]:
            raise CutmarginError(f"the device line '{lines[index]}' is not 'X d g s b model ...'")
        kind = models[0][len(MODEL_PREFIX):].lower()
        drain, gate, source, body = (word.lower() for word in words[1:5])
        key = (kind, gate, body, frozenset((drain, source)))
        names = [name for name, terminals in wanted.items() if terminals == key]
        if len(names) != 1:
            raise CutmarginError(f"the device {words[0]} ({kind}, gate {gate}, body {body}, "
                                 f"channel {drain} to {source}) matches {len(names)} devices of {cell.name}")
        if names[0] in found:
            raise CutmarginError(f"the devices {taken[names[0]]} and {words[0]} both match {names[0]} "
                                 f"of {cell.name}")
        found[names[0]] = Device(names[0], kind, words[0], _size(words, "w", lines[index]),
                                 _size(words, "l", lines[index]))
        taken[names[0]] = words[0]
    missing = [name for name in cell.devices if name not in found]
    if missing:
        raise CutmarginError(f"no device of the netlist matches {', '.join(missing)} of {cell.name}")
    return [found[name] for name in cell.devices]


# ----------------------------------------------------------------------------
#  Gate sources
# ----------------------------------------------------------------------------

def gate_offset(kind, shift):
    """Voltage of the gate source from the outer to the inner gate that
    raises the device's threshold magnitude by shift volts."""
    if kind.startswith("nfet"):
        return shift
    if kind.startswith("pfet"):
        return -shift
    raise CutmarginError(f"no threshold shift of a {kind}")


def shifted_netlist(text, cell):
    """The netlist with each device's gate behind a source of value {dvt_NAME}.

    Each dvt_NAME is a parameter of the subcircuit, 0 by default, and the
    source's sign follows the device type, so that a positive value raises
    the magnitude of the threshold of an NMOS and a PMOS alike.
    """
    devices = {device.instance: device for device in device_map(text, cell)}
    lines = logical_lines(text)
    start, end = _subcircuit(lines, cell.name)
    nets = {word.lower() for line in lines[start:end] for word in line.split()[1:] if "=" not in word}
    for device in devices.values():
        if GATE.format(name=device.name.lower()) in nets:
            raise CutmarginError(f"the net {GATE.format(name=device.name.lower())} is already in {cell.name}")
    result = lines[:start]
    result.append(lines[start] + " " + " ".join(f"{PARAMETER.format(name=name.lower())}=0"
                                                for name in cell.devices))
    for line in lines[start + 1:end]:
        words = line.split()
        device = devices.get(words[0]) if words else None
        if device is None:
            result.append(line)
            continue
        inner = GATE.format(name=device.name.lower())
        sign = "" if gate_offset(device.kind, 1.0) > 0 else "-"
        result.append(f"{SOURCE.format(name=device.name.lower())} {words[2]} {inner} "
                      f"{{{sign}{PARAMETER.format(name=device.name.lower())}}}")
        result.append(" ".join([words[0], words[1], inner, *words[3:]]))
    result += lines[end:]
    return "\n".join(result) + "\n"


def instance_name(circuit, subcircuit):
    """Name of the one instance of subcircuit in a deck's circuit."""
    names = [line.split()[0] for line in logical_lines(circuit)
             if line.split() and line.split()[0][0] in "xX" and line.split()[-1].lower() == subcircuit.lower()]
    if len(names) != 1:
        raise CutmarginError(f"{len(names)} instances of {subcircuit} in the deck, expected 1")
    return names[0].lower()


def alter_lines(instance, devices, shifts):
    """Control lines that set each device's threshold shift, in volts, without a reset."""
    if len(shifts) != len(devices):
        raise CutmarginError(f"{len(shifts)} shifts for {len(devices)} devices")
    lines = []
    for device, shift in zip(devices, shifts):
        try:
            value = gate_offset(device.kind, float(shift))
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise CutmarginError(f"the shift of {device.name} is '{shift}', no finite number")
        lines.append(f"alter v.{instance}.{SOURCE.format(name=device.name.lower())} dc = {value:.6e}")
    return lines
