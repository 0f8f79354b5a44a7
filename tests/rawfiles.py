import numpy as np


def write_raw(path, voltages, time=None, wrap=True):
    """An ngspice binary raw file of node voltages, one point unless a time vector is given."""
    names, columns = [], []
    if time is not None:
        names.append("time")
        columns.append(np.asarray(time, dtype=float))
    points = 1 if time is None else len(time)
    for node, values in voltages.items():
        names.append(f"v({node})" if wrap else node)
        columns.append(np.broadcast_to(np.asarray(values, dtype=float), (points,)))
    table = np.column_stack(columns)
    plot = "Operating Point" if time is None else "Transient Analysis"
    lines = ["Title: case", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    return path
