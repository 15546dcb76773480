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
