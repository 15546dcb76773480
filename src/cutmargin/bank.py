# ============================================================================
#  bank.py   decks of many cell instances under one sweep
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from cutmargin import CutmarginError
from cutmargin.spice import logical_lines

GROUND   = ("0", "gnd")
ELEMENTS = "xrc"
PROBE    = re.compile(r"(?i)\b([vi])\(\s*([^()]*?)\s*\)")
SETTING  = re.compile(r"(?i)@(\w+)\[")
LET      = re.compile(r"(?i)^\s*let\s+(\w+)\s*=\s*(.*)$")
WRDATA   = re.compile(r"(?i)^(\s*wrdata\s+)(\S+)(.*)$")
ALTER    = re.compile(r"(?i)^(\s*alter\s+)(\w+)(.*)$")
NODESET  = re.compile(r"(?i)\bv\(\s*(\w+)\s*\)")


@dataclass(frozen=True)
class Bank:
    """A deck of count instances, and for each instance the column names it
    writes against those of the single deck."""
    circuit:  str
    control:  tuple
    columns:  tuple


def suffix(name, instance):
    return f"{name}_{instance}"


def output_name(name, instance):
    return f"instance{instance}_{name}"


def checked_count(count):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise CutmarginError(f"a bank holds one cell instance or more, not {count!r}")
    return count


# ----------------------------------------------------------------------------
#  Circuit
# ----------------------------------------------------------------------------

def element_nodes(words):
    """Node positions of a top-level element: two for R and C, all but the subcircuit for X."""
    kind = words[0][0].lower()
    if kind in "rc":
        return [1, 2]
    plain = [index for index, word in enumerate(words) if index and "=" not in word]
    if len(plain) < 2:
        raise CutmarginError(f"the instance line '{' '.join(words)}' names no subcircuit")
    return plain[:-1]


def bank_circuit(circuit, count):
    """Every element but the line sources repeated once an instance on nets of its own.

    A line source stays single, so that a sweep or alter of it reaches every
    instance, and each instance takes it through a 0 V source of its own,
    which carries that instance's current alone.
    """
    entries, inside = [], 0
    sources, elements, nets = set(), set(), set()
    for number, line in enumerate(logical_lines(circuit)):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            inside += 1
        elif first == ".ends":
            inside -= 1
            entries.append(("text", line))
            continue
        if number == 0 or inside or not words or first.startswith("*"):
            entries.append(("text", line))
        elif first.startswith("."):
            entries.append(("dot", line))
        elif first[0] == "v":
            if len(words) < 4:
                raise CutmarginError(f"the source line '{line}' has no value")
            if words[2].lower() not in GROUND:
                raise CutmarginError(f"source {words[0]} returns to {words[2]}, a banked line returns to ground")
            sources.add(first)
            nets.add(words[1].lower())
            entries.append(("source", line))
        elif first[0] in ELEMENTS:
            elements.add(first)
            nets.update(words[index].lower() for index in element_nodes(words)
                        if words[index].lower() not in GROUND)
            entries.append(("element", line))
        else:
            raise CutmarginError(f"a bank repeats X, R and C elements and line sources, not '{line}'")
    if inside:
        raise CutmarginError("a subcircuit of the deck has no .ends")
    taken = sources | elements | nets
    clash = [suffix(name, k) for name in taken for k in range(count) if suffix(name, k) in taken]
    if clash:
        raise CutmarginError(f"the deck already has {clash[0]}, an instance's own name")
    lines = []
    for kind, line in entries:
        words = line.split()
        if kind == "text":
            lines.append(line)
        elif kind == "dot":
            lines.extend(bank_dot(line, nets, count))
        elif kind == "source":
            lines.append(line)
            lines.extend(f"{suffix(words[0], k)} {suffix(words[1], k)} {words[1]} 0" for k in range(count))
        else:
            positions = element_nodes(words)
            for k in range(count):
                copy = list(words)
                copy[0] = suffix(words[0], k)
                for index in positions:
                    if words[index].lower() not in GROUND:
                        copy[index] = suffix(words[index], k)
                lines.append(" ".join(copy))
    return "\n".join(lines) + "\n", sources, elements, nets


def bank_dot(line, nets, count):
    """A nodeset or initial condition is set on each instance's node; other dot lines stay single."""
    word = line.split()[0].lower()
    if word not in (".nodeset", ".ic"):
        return [line]
    if any(name.lower() not in nets for name in NODESET.findall(line)):
        raise CutmarginError(f"'{line}' sets a node that no bank instance has")
    return [NODESET.sub(lambda found: f"v({suffix(found.group(1), k)})", line) for k in range(count)]


# ----------------------------------------------------------------------------
#  Control block
# ----------------------------------------------------------------------------

class Renamer:
    """Names of one instance in control lines: its nets, its 0 V line sources,
    its elements and the vectors made from them."""

    def __init__(self, sources, elements, nets):
        self.sources = sources
        self.elements = elements
        self.nets = nets
        self.vectors = set()

    def own(self, text):
        """True where text reads a net, a line current, an element or a vector of an instance."""
        for kind, inside in PROBE.findall(text):
            names = [name.strip().lower() for name in inside.split(",")]
            if kind.lower() == "v" and any(name in self.nets for name in names):
                return True
            if kind.lower() == "i" and any(name in self.sources or name in self.elements for name in names):
                return True
        if any(name.lower() in self.elements for name in SETTING.findall(text)):
            return True
        return any(re.search(rf"(?i)(?<![\w@$&]){re.escape(name)}\b", text) for name in self.vectors)

    def rename(self, text, instance):
        def probe(found):
            names = []
            for name in found.group(2).split(","):
                name = name.strip()
                kind = found.group(1).lower()
                mine = name.lower() in (self.nets if kind == "v" else self.sources | self.elements)
                names.append(suffix(name, instance) if mine else name)
            return f"{found.group(1)}({','.join(names)})"

        text = PROBE.sub(probe, text)
        text = SETTING.sub(lambda found: f"@{suffix(found.group(1), instance)}["
                           if found.group(1).lower() in self.elements else found.group(0), text)
        for name in self.vectors:
            text = re.sub(rf"(?i)(?<![\w@$&]){re.escape(name)}\b", suffix(name, instance), text)
        return text


def bank_control(control, count, renamer):
    """Control lines with each line that reads or sets an instance repeated once an instance.

    Each instance writes its own files, named by output_name, and the column
    names of each instance are returned against those of the single deck.
    """
    lines, columns = [], [{} for _ in range(count)]
    for line in control:
        altered = ALTER.match(line)
        made = LET.match(line)
        written = WRDATA.match(line)
        if altered and altered.group(2).lower() in renamer.elements:
            lines.extend(f"{altered.group(1)}{suffix(altered.group(2), k)}{altered.group(3)}" for k in range(count))
        elif made and renamer.own(made.group(2)):
            renamer.vectors.add(made.group(1).lower())
            lines.extend(renamer.rename(line, k) for k in range(count))
        elif written:
            for k in range(count):
                lines.append(f"{written.group(1)}{output_name(written.group(2), k)}"
                             f"{renamer.rename(written.group(3), k)}")
                columns[k].update({renamer.rename(word, k).lower(): word.lower()
                                   for word in written.group(3).split() if renamer.rename(word, k) != word})
        elif made or not renamer.own(line):
            lines.append(line)
        else:
            raise CutmarginError(f"the control line '{line.strip()}' reads a cell instance, which a bank "
                                 "cannot repeat")
    if not any(WRDATA.match(line) for line in control):
        raise CutmarginError("the deck writes no output, so no instance can be read")
    return lines, columns


def bank(circuit, control, count):
    """A deck of count instances from the circuit and control lines of a single deck."""
    count = checked_count(count)
    text, sources, elements, nets = bank_circuit(circuit, count)
    lines, columns = bank_control(control, count, Renamer(sources, elements, nets))
    return Bank(text, tuple(lines), tuple(columns))


# ----------------------------------------------------------------------------
#  Outputs
# ----------------------------------------------------------------------------

def restore_header(path, names):
    """Give an instance's wrdata table the column names of the single deck."""
    path = Path(path)
    if not path.is_file():
        return
    text = path.read_text()
    head, newline, rest = text.partition("\n")
    words = head.split()
    if any(word.lower() in names for word in words):
        path.write_text(" ".join(names.get(word.lower(), word) for word in words) + newline + rest)
