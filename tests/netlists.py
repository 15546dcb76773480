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

def _ekv(params, w, l, ut, gate, drain):
    """ngspice expression of model.drain_current between the named voltages."""
    vds = f"v({drain})"
    vx = f"abs({vds})"
    pinch = f"((v({gate}) - min({vds}, 0) - ({params.vt0!r} - {params.eta!r} * {vx})) / {params.n!r})"
    forward = f"ln(1 + exp({pinch} / {2 * ut!r}))"
    reverse = f"ln(1 + exp(({pinch} - {vx}) / {2 * ut!r}))"
    specific = 2.0 * params.n * params.kp * (w / l) * ut * ut
    return (f"sgn({vds}) * {specific!r} * ({forward} * {forward} - {reverse} * {reverse})"
            f" * (1 + {params.lam!r} * {vx}) / (1 + {params.theta * 2.0 * params.n * ut!r} * {forward})")


def model_netlist(cell, sizes, params, ut):
    """The cell as a subcircuit of behavioural sources that carry the device model.

    params maps a device type to its model parameters; an NMOS conducts from
    drain to source, a PMOS from source to drain, both with the model's
    source-referred biases. A source has no conductance of its own, so every
    inner net gets 1 Tohm to ground, which keeps the matrix regular and draws
    picoamperes.
    """
    rows = [f".subckt {cell.name} " + " ".join(cell.ports)]
    inner = sorted({device[pin] for device in cell.devices.values() for pin in "dgs"} - set(cell.ports))
    rows += [f"RLEAK{net} {net} {cell.ground} 1e12" for net in inner]
    for name, device in cell.devices.items():
        w, l = sizes[name]
        d, g, s = device["d"], device["g"], device["s"]
        if device["type"] == "nfet_01v8":
            rows.append(f"B{name} {d} {s} I = {_ekv(params['nfet_01v8'], w, l, ut, f'{g},{s}', f'{d},{s}')}")
        else:
            rows.append(f"B{name} {s} {d} I = {_ekv(params['pfet_01v8'], w, l, ut, f'{s},{g}', f'{s},{d}')}")
    return "\n".join(rows + [".ends"]) + "\n"
