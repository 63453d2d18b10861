#!/usr/bin/env python3
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402


def draw(table_path, png, title):
    """Electrode current, and STIM, RET and the capacitor voltage, of a channel run."""
    table = measure.load(table_path)
    time_us = table["time"] * 1e6
    figure, (current, voltage) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    current.plot(time_us, measure.column(table, "ielectrode") * 1e3, linewidth=0.8)
    current.set_ylabel("I(STIM) (mA)")
    current.set_title(title)
    voltage.plot(time_us, measure.column(table, "v(stim)"), linewidth=0.8, label="STIM")
    voltage.plot(time_us, measure.column(table, "v(ret)"), linewidth=0.8, label="RET")
    voltage.plot(time_us, measure.column(table, "v(e)") - measure.column(table, "v(ret)"),
                 linewidth=0.8, label="across 10 nF")
    voltage.set_ylabel("V")
    voltage.set_xlabel("time (us)")
    voltage.legend(loc="upper right", fontsize=8)
    for axis in (current, voltage):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="electrode current and voltage of a channel run")
    parser.add_argument("table")
    parser.add_argument("png")
    parser.add_argument("--title", default="bunstim channel, schematic, tt")
    arguments = parser.parse_args()
    draw(arguments.table, arguments.png, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
