# ============================================================================
#  netlists.py   cell netlists typed out for the tests
# ============================================================================


def typed_netlist(cell, sizes):
    """The cell as a subcircuit of kit devices, one line a device."""
    rows = [f".subckt {cell.name} " + " ".join(cell.ports)]
    for name, device in cell.devices.items():
        w, l = sizes[name]
        rows.append(f"X{name} {device['d']} {device['g']} {device['s']} {device['b']} "
                    f"sky130_fd_pr__{device['type']} w={w} l={l}")
    return "\n".join(rows + [".ends"]) + "\n"
