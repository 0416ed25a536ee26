# Waveform files for tests

import numpy as np


def write_wrdata(path, time, columns):
    """Write columns as ngspice's wrdata does after set wr_vecnames and wr_singlescale."""
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    lines = [" ".join(f"{name:<24}" for name in names)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
