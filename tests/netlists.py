# ============================================================================
#  netlists.py   netlists and run folders for the bench tests
# ============================================================================


def typed_netlist(cell, sizes):
    """The cell as a subcircuit of kit devices, one line a device."""
    rows = [f".subckt {cell.name} " + " ".join(cell.ports)]
    for name, device in cell.devices.items():
        w, l = sizes[name]
        rows.append(f"X{name} {device['d']} {device['g']} {device['s']} {device['b']} "
                    f"sky130_fd_pr__{device['type']} w={w} l={l}")
    return "\n".join(rows + [".ends"]) + "\n"


def bench_folder(monkeypatch, folder, netlist, header="* no device models\n", vdd=1.8):
    """A run folder with header and netlist, and the variables signoff sets."""
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    for name, value in (("SIGNOFF_HEADER", folder / "header.spice"),
                        ("SIGNOFF_NETLIST", folder / "cells.spice"),
                        ("SIGNOFF_DIR", folder), ("SIGNOFF_VDD", vdd)):
        monkeypatch.setenv(name, str(value))


# ----------------------------------------------------------------------------
#  Model devices
# ----------------------------------------------------------------------------

def _ekv(name, params, w, l, ut, gate, drain, body):
    """ngspice lines of model.drain_current between the named voltages.

    The inner quantities of the model sit on nodes of behavioural voltage
    sources, since one expression that spells each of them out wherever it
    is used grows so long that ngspice takes minutes over a sweep.
    """
    from cutmargin.model import KNEE_WIDTH, SURFACE

    def softplus(x):
        # The Newton steps pass through voltages where exp would overflow
        return f"({x} > 40 ? {x} : ln(1 + exp({x})))"

    vds = f"v({drain})"
    vx = f"abs({vds})"
    root, n, drive, pinch, forward, reverse = (f"{part}_{name}" for part in
                                                ("root", "n", "drive", "pinch", "forward", "reverse"))
    return [
        f"B{root} {root} 0 V = sqrt(max({SURFACE!r} + v({body}) + min({vds}, 0), {0.1 * SURFACE!r}))",
        f"B{n} {n} 0 V = {params.n!r} - {0.5 * params.gamma!r} * ({1.0 / SURFACE ** 0.5!r} - 1 / v({root}))",
        f"B{drive} {drive} 0 V = v({gate}) - min({vds}, 0) - {params.vt0!r}"
        f" - {params.gamma!r} * (v({root}) - {SURFACE ** 0.5!r}) + {params.eta!r} * {vx}",
        f"B{pinch} {pinch} 0 V = v({drive}) / v({n}) - {params.steep * KNEE_WIDTH!r}"
        f" * {softplus(f'({params.knee!r} - v({drive})) / {KNEE_WIDTH!r}')}",
        f"B{forward} {forward} 0 V = {softplus(f'v({pinch}) / {2 * ut!r}')}",
        f"B{reverse} {reverse} 0 V = "
        f"{softplus(f'(v({pinch}) - ({params.bulk!r} + {1.0 - params.bulk!r} / (1 + v({forward}))) * {vx}) / {2 * ut!r}')}",
        f"sgn({vds}) * {2.0 * params.kp * (w / l) * ut * ut!r} * v({n})"
        f" * (v({forward}) * v({forward}) - v({reverse}) * v({reverse}))"
        f" * (1 + {params.lam!r} * {vx}) / (1 + {params.theta * 2.0 * ut!r} * v({n}) * v({forward}))",
    ]


def model_netlist(cell, sizes, params, ut):
    """The cell as a subcircuit of behavioural sources that carry the device model.

    params maps a device type to its model parameters; an NMOS conducts from
    drain to source, a PMOS from source to drain, both with the model's
    source-referred biases, and each junction is a resistor from its
    diffusion to the body. A source has no conductance of its own, so without
    junctions every inner net gets 1 Tohm to ground, which keeps the matrix
    regular and draws picoamperes.
    """
    rows = [f".subckt {cell.name} " + " ".join(cell.ports)]
    junctions = any(value.junction > 0.0 for value in params.values())
    if not junctions:
        inner = sorted({device[pin] for device in cell.devices.values() for pin in "dgs"} - set(cell.ports))
        rows += [f"RLEAK{net} {net} {cell.ground} 1e12" for net in inner]
    for name, device in cell.devices.items():
        w, l = sizes[name]
        d, g, s, b = device["d"], device["g"], device["s"], device["b"]
        if device["type"] == "nfet_01v8":
            *inner, current = _ekv(name, params["nfet_01v8"], w, l, ut, f"{g},{s}", f"{d},{s}", f"{s},{b}")
            rows += inner + [f"B{name} {d} {s} I = {current}"]
        else:
            *inner, current = _ekv(name, params["pfet_01v8"], w, l, ut, f"{s},{g}", f"{s},{d}", f"{b},{s}")
            rows += inner + [f"B{name} {s} {d} I = {current}"]
        conductance = params[device["type"]].junction
        if conductance > 0.0:
            rows += [f"RJD{name} {d} {b} {1.0 / conductance!r}", f"RJS{name} {s} {b} {1.0 / conductance!r}"]
    return "\n".join(rows + [".ends"]) + "\n"
