import numpy as np


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + "".join(f"{value: .8e} " for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def two_pole_loop(freq, dc_gain, poles):
    s = 1j * np.asarray(freq)
    gain = np.full(s.shape, dc_gain, dtype=complex)
    for pole in poles:
        gain /= 1 + s / pole
    return gain


def write_raw(path, vectors, plot="Noise Spectral Density Curves"):
    """An ngspice ascii raw file of real vectors, given as (name, values)
    pairs with the scale first. A name may repeat, as ngspice writes it."""
    points = len(vectors[0][1])
    lines = [
        "Title: * synthetic",
        "Date: Thu Jan  1 00:00:00  2026",
        f"Plotname: {plot}",
        "Flags: real",
        f"No. Variables: {len(vectors)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [
        f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}"
        for index, (name, _) in enumerate(vectors)
    ]
    lines.append("Values:")
    for point in range(points):
        for index, (_, values) in enumerate(vectors):
            prefix = f" {point}" if index == 0 else ""
            lines.append(f"{prefix}\t{values[point]:.15e}")
    path.write_text("\n".join(lines) + "\n")
