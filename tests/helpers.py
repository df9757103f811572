import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "bazra_meas", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def write_s2p(path, freq, s):
    lines = ["!2-port S-parameter file", "!Title: measurement test case", "# Hz S RI R 50",
             "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"]
    for f, matrix in zip(freq, s):
        values = [f]
        for i, j in ((0, 0), (1, 0), (0, 1), (1, 1)):
            values += [matrix[i, j].real, matrix[i, j].imag]
        lines.append(" " + "  ".join(f"{value: .6e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def two_port(s11, s21, s12, s22):
    return np.array([[s11, s12], [s21, s22]], complex)


def write_wrdata(path, time, columns):
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "".join(f"{value: .8e}  " for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def write_raw(path, time, vectors):
    """An ngspice binary raw file of one real transient plot, as the control command write makes it."""
    names = ["time", *vectors]
    header = ["Title: measurement test case", "Date: none", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(names)]
    data = np.column_stack([time, *vectors.values()]).astype("<f8")
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
