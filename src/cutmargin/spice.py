# ============================================================================
#  spice.py   netlist edits and guarded ngspice runs
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

from cutmargin import CutmarginError

# ngspice skips a bad alterparam or a missing model, gives up on a point that
# does not converge, and halts a transient at its step ceiling, each with one
# of these words, and still exits 0, so any of them fails the run.
LOG_FAULTS = re.compile(r"error|warning|skipped|not found|failed|aborted|interrupted|too small"
                        r"|transient op|condition met", re.IGNORECASE)

# Iteration limits of an operating point, a DC point and a transient point
ITERATION_LIMITS = {"itl1": 100, "itl2": 50, "itl4": 10}

# A run that passes its iteration and step limits ends long before this; the
# clock only guards against a hang outside them.
WALL_LIMIT = 1800.0

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
""" + "".join(f"option {name}={value}\n" for name, value in ITERATION_LIMITS.items())

# In HSPICE compatibility ngspice solves each point of a DC sweep from a
# fresh operating point, some 12 iterations a point against 2 when it starts
# from the point before, so banks sweep without it. The nominal curves of the
# two agree within 0.2 mV, but the two draw different mismatch for one seed.
BANK_SPICEINIT = SPICEINIT.replace("set ngbehavior=hsa\n", "")


class SimulationError(CutmarginError):
    """An ngspice run that cannot be read as a result."""


# ----------------------------------------------------------------------------
#  Netlists
# ----------------------------------------------------------------------------

def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    code = "\n".join(line for line in text.splitlines() if not line.startswith("*"))
    left = re.findall(r"@[A-Z_]+@", code)
    if left:
        raise CutmarginError(f"placeholder {left[0]} of the deck was left unfilled")
    return text


def read_template(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CutmarginError(f"{path}: cannot read the deck ({error.strerror})") from None


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def expose_nodes(text, cell, nodes):
    """The netlist with inner nets of a subcircuit added to its port list."""
    lines = logical_lines(text)
    header = [i for i, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt"
              and line.split()[1].lower() == cell.lower()]
    if len(header) != 1:
        raise CutmarginError(f"{len(header)} definitions of subcircuit {cell}, expected 1")
    start = header[0]
    end = next((i for i in range(start + 1, len(lines))
                if lines[i].split()[:1] and lines[i].split()[0].lower() == ".ends"), None)
    if end is None:
        raise CutmarginError(f"subcircuit {cell} has no .ends")
    fields = lines[start].split()
    ports = [field for field in fields[2:] if "=" not in field]
    params = [field for field in fields[2:] if "=" in field]
    body = set()
    for line in lines[start + 1:end]:
        if line and line[0] not in "*.":
            body.update(token.lower() for token in line.split()[1:] if "=" not in token)
    for node in nodes:
        if node.lower() in (port.lower() for port in ports):
            raise CutmarginError(f"net {node} is already a port of {cell}")
        if node.lower() not in body:
            raise CutmarginError(f"net {node} is not in subcircuit {cell}")
    lines[start] = " ".join([fields[0], fields[1], *ports, *nodes, *params])
    return "\n".join(lines) + "\n", ports


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def run_ngspice(deck, folder, outputs, wall_limit=WALL_LIMIT, spiceinit=SPICEINIT):
    """Run one deck in its own folder and return the log text.

    Every output is removed first and must exist afterwards, so a sweep that
    did not run can never be read from an earlier file.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    deck_path = folder / "deck.spice"
    deck_path.write_text(deck)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log_path = folder / "ngspice.out"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=wall_limit)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck_path}: ngspice still ran after {wall_limit:g} s") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited {result.returncode}, see {log_path}")
    faults = [line for line in log.splitlines() if LOG_FAULTS.search(line)]
    if faults:
        raise SimulationError(f"{deck_path}: {faults[0].strip()} (see {log_path})")
    for name in outputs:
        if not (folder / name).is_file():
            raise SimulationError(f"{deck_path}: no output {name}, see {log_path}")
    return log
