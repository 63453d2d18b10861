#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

TICK = 0.5e-6
CYCLE = 90 * TICK
FIRST_CATHODIC = 2.25e-6  # fifth rising clock edge of the harness
LATCH_READ = 60.5 * TICK  # just after the latch edge of tick 60
CYCLE_END = 89.5 * TICK  # middle of the last tick, before the next cathodic edge
ELECTRODE_FARAD = 10e-9


class MeasureError(Exception):
    pass


# TABLES
def read_columns(path):
    """Columns of an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def load(path):
    """A transient table: its first column is time, and time never runs backwards."""
    table = read_columns(path)
    if next(iter(table)) != "time":
        raise MeasureError(f"{path}: header does not start with time")
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


def at(table, name, time):
    times = table["time"]
    if time < times[0] or time > times[-1]:
        raise MeasureError(f"{time:g} s lies outside the table ({times[0]:g} to {times[-1]:g} s)")
    return float(np.interp(time, times, column(table, name)))


def average(table, name, start, stop):
    times = table["time"]
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"average from {start:g} to {stop:g} s lies outside the table")
    grid = np.union1d(times[(times > start) & (times < stop)], [start, stop])
    values = np.interp(grid, times, column(table, name))
    return float(np.trapezoid(values, grid) / (stop - start))


# FIGURES
def residual(table, time):
    return at(table, "v(e)", time) - at(table, "v(ret)", time)


def latched_code(table, time):
    half_rail = at(table, "v(vddd)", time) / 2
    bits = [at(table, f"v(q{bit})", time) > half_rail for bit in (2, 1, 0)]
    return 4 * bits[0] + 2 * bits[1] + bits[2]


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)


def cycle_figures(table, cycles, first=FIRST_CATHODIC, farad=ELECTRODE_FARAD):
    figures = {}
    charges = []
    for number in range(1, cycles + 1):
        start = first + (number - 1) * CYCLE
        left = residual(table, start + CYCLE_END)
        figures[f"code_{number}"] = latched_code(table, start + LATCH_READ)
        figures[f"res_{number}_mv"] = left * 1e3
        charges.append(left * farad * 1e12)
        figures[f"q_left_{number}_pc"] = charges[-1]
    figures["q_left_max_pc"] = abs(worst(charges))
    figures["res_max_mv"] = abs(worst(charges)) / (farad * 1e9)
    figures["res_mv"] = figures[f"res_{cycles}_mv"]
    return figures


def settled(table, when, start):
    """Charge left at a time, and the lowest STIM from a start time to the end."""
    times = table["time"]
    if start < times[0] or start >= times[-1]:
        raise MeasureError(f"{start:g} s lies outside the table")
    stim = np.append(column(table, "v(stim)")[times > start], at(table, "v(stim)", start))
    return {
        "q_after_pc": residual(table, when) * ELECTRODE_FARAD * 1e12,
        "stim_min_v": float(stim.min()),
    }


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def in_run_folder(path):
    folder = os.environ.get("SIGNOFF_DIR")
    return os.path.join(folder, path) if folder and not os.path.isabs(path) else path


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the whole-channel benches")
    commands = parser.add_subparsers(dest="command", required=True)
    cycles = commands.add_parser("cycles", help="codes and charge left after each cycle")
    cycles.add_argument("table")
    cycles.add_argument("--cycles", type=int, required=True)
    cycles.add_argument("--first", type=float, default=FIRST_CATHODIC,
                        help="time of the train's first cathodic edge")
    cycles.add_argument("--farad", type=float, default=ELECTRODE_FARAD,
                        help="electrode capacitance, for the charges")
    idle = commands.add_parser("idle", help="average supply current in two spans")
    idle.add_argument("table")
    idle.add_argument("--idle", type=float, nargs=2, required=True, metavar=("FROM", "TO"))
    idle.add_argument("--window", type=float, nargs=2, required=True, metavar=("FROM", "TO"))
    after = commands.add_parser("after", help="charge left at a time and the lowest STIM")
    after.add_argument("table")
    after.add_argument("--at", type=float, required=True)
    after.add_argument("--since", type=float, default=0.0)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "cycles":
            table = load(in_run_folder(arguments.table))
            if arguments.first < 0 or arguments.farad <= 0:
                raise MeasureError("the train's start must not be negative, nor the capacitance zero")
            print_figures(cycle_figures(table, arguments.cycles, arguments.first, arguments.farad))
        elif arguments.command == "after":
            table = load(in_run_folder(arguments.table))
            print_figures(settled(table, arguments.at, arguments.since))
        else:
            table = load(in_run_folder(arguments.table))
            print_figures({
                "i_idle_ua": average(table, "supply", *arguments.idle) * 1e6,
                "i_window_ua": average(table, "supply", *arguments.window) * 1e6,
            })
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
