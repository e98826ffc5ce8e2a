from pathlib import Path

import numpy as np


def write_raw(path, names, columns, plotname="Noise Spectral Density Curves"):
    """A binary rawfile of one plot as ngspice 45 lays it out. The first column is the scale, and a
    complex column makes the plot complex."""
    values = np.column_stack([np.asarray(column) for column in columns])
    complex_plot = np.iscomplexobj(values)
    header = ["Title: * test deck", "Date: Thu Jan  1 00:00:00  1970", "Command: ngspice-45",
              f"Plotname: {plotname}", f"Flags: {'complex' if complex_plot else 'real'}",
              f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    body = values.astype("<c16" if complex_plot else "<f8").tobytes()
    Path(path).write_bytes(("\n".join(header) + "\n").encode() + body)
