# =============================================================================
# rawfile.py    writer of small ngspice ASCII raw files
# =============================================================================

import numpy as np


def raw_text(vectors, plotname="Transient Analysis", complex_values=False):
    names = list(vectors)
    columns = [np.atleast_1d(np.asarray(vectors[name])) for name in names]
    points = max(len(column) for column in columns)

    # constants are padded with zeros, as ngspice does
    padded = []
    for column in columns:
        full = np.zeros(points, dtype=column.dtype)
        full[:len(column)] = column
        padded.append(full)

    lines = ["Title: * synthetic", "Date: Thu Jan  1 00:00:00  2026", f"Plotname: {plotname}",
             f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, column in enumerate(padded):
            value = column[point]
            if complex_values:
                text = f"{complex(value).real:.15e},{complex(value).imag:.15e}"
            else:
                text = f"{float(value):.15e}"
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
        lines.append("")
    return "\n".join(lines) + "\n"


def write_raw(path, vectors, plotname="Transient Analysis", complex_values=False):
    path.write_text(raw_text(vectors, plotname, complex_values))
    return path
