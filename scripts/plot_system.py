# ------------------------------------------------------------------------------
# plot_system.py    Power-up waveforms of the system bench to PNG
# ------------------------------------------------------------------------------
"""Plot vstore, vldo and pgood from the wave file that benches/system.sp writes."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_waves(path):
    """Columns of an ngspice wrdata file: time and value pairs per vector."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        rows.append([float(field) for field in fields])
    if not rows:
        raise SystemExit(f"{path}: no data")
    return rows


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_system.py RUN_FOLDER OUT.png")
    rows = read_waves(Path(sys.argv[1]) / "system_waves.txt")
    time_us = [row[0] * 1e6 for row in rows]
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    for column, label in ((1, "vstore"), (3, "vldo"), (5, "pgood")):
        axis.plot(time_us, [row[column] for row in rows], label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("EUCRAD power-up at -10 dBm, typical (extracted core)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
