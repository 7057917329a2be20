import numpy as np


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "".join(f"{value: .8e} " for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def two_pole_loop(freq, dc_gain, poles):
    s = 1j * np.asarray(freq)
    gain = np.full(s.shape, dc_gain, dtype=complex)
    for pole in poles:
        gain /= 1 + s / pole
    return gain
