#!/usr/bin/env python3
import argparse
import csv
import os
import sys

import numpy as np

import bunstim_model as model

LOADS = tuple(round(0.2 * step, 1) for step in range(1, 14))  # 0.2 to 2.6 times the nominal load
STARTS = tuple(np.linspace(-0.100, 0.100, 9))  # residuals placed before the first cycle
CHIPS = 200
CYCLES = 40
SETTLED_WINDOW = 21  # a chip converges when every start reads within 25 mV in windows 21 to 40
THIRD_WINDOW = 3
FIELDS = ("corner", "load", "mode", "converged", "third", "chips", "band", "code")


class SweepError(Exception):
    pass


def converged_chips(channel, factor, mode, offsets, starts=STARTS, cycles=CYCLES, seed=1):
    """For each chip, whether every start reads within 25 mV in windows 21 to 40, and from window 3 on.

    High range and code 111; with the mode on the code in use follows the chip's own band.
    """
    chips, count = offsets.shape[0], len(starts)
    trains = model.run(channel, np.tile(starts, chips), cycles, load=model.Load.scaled(factor),
                       offsets=np.repeat(offsets, count, axis=0), mode=mode, seed=seed)
    return tuple(np.all(model.settled_from(trains.reads, window).reshape(chips, count), axis=1)
                 for window in (SETTLED_WINDOW, THIRD_WINDOW))


def sweep(channel, corner, chips=CHIPS, loads=LOADS, seed=1):
    """One row a load and mode: chips that converge, and the band and code of the nominal chip."""
    offsets = model.chip_offsets(channel, chips, seed)
    rows = []
    for factor in loads:
        measured = model.probe(channel, model.Load.scaled(factor))
        for mode in (False, True):
            code = model.code_in_use(7, measured.band, True)[0] if mode else 7
            settled, third = converged_chips(channel, factor, mode, offsets, seed=seed)
            rows.append({"corner": corner, "load": factor, "mode": "on" if mode else "off",
                         "converged": int(settled.sum()), "third": int(third.sum()), "chips": chips,
                         "band": f"{measured.band:03b}" if mode else "", "code": f"{code:03b}"})
    return rows


def write_rows(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def read_rows(path):
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no sweep table")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != FIELDS:
            raise SweepError(f"{path}: columns are not {', '.join(FIELDS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                row.update(load=float(row["load"]), converged=int(row["converged"]), third=int(row["third"]),
                           chips=int(row["chips"]))
            except (TypeError, ValueError):
                raise SweepError(f"{path}:{number}: not a number") from None
            if row["mode"] not in ("off", "on") or not 0 <= row["converged"] <= row["chips"] \
                    or not 0 <= row["third"] <= row["chips"]:
                raise SweepError(f"{path}:{number}: no mode, or more chips converge than were simulated")
            rows.append(row)
    if not rows:
        raise SweepError(f"{path}: no rows")
    return rows


def by_load(rows, corners):
    """Each load with the mode-off and mode-on rows of every corner, in the corners' order."""
    found = {(row["corner"], row["load"], row["mode"]): row for row in rows}
    for factor in sorted({row["load"] for row in rows}):
        pairs = []
        for corner in corners:
            off, on = found.get((corner, factor, "off")), found.get((corner, factor, "on"))
            if off is None or on is None:
                raise SweepError(f"{corner} has no row at {factor} times the load")
            pairs.append((off, on))
        yield factor, pairs


def print_table(rows):
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    print(f"chips of {rows[0]['chips']} whose every start reads within 25 mV in windows {SETTLED_WINDOW} to {CYCLES}, "
          f"and [from window {THIRD_WINDOW} on], mode off / on (code in use with the mode)")
    print("load_k  " + "  ".join(f"{corner:>32s}" for corner in corners))
    for factor, pairs in by_load(rows, corners):
        cells = [f"{off['converged']:>3d} / {on['converged']:>3d} [{off['third']:>3d} / {on['third']:>3d}] "
                 f"({on['code']})" for off, on in pairs]
        print(f"{factor:6.1f}  " + "  ".join(f"{cell:>32s}" for cell in cells))


def plot(rows, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    corners = list(dict.fromkeys(row["corner"] for row in rows))
    loads = sorted({row["load"] for row in rows})
    labels = [(corner, mode) for mode in ("off", "on") for corner in corners]
    found = {(row["corner"], row["load"], row["mode"]): row for row in rows}
    share = np.array([[found[(corner, factor, mode)]["converged"] / found[(corner, factor, mode)]["chips"]
                       for factor in loads] for corner, mode in labels])
    figure, axis = pyplot.subplots(figsize=(7.0, 0.45 * len(labels) + 1.2), dpi=100)
    axis.imshow(share, vmin=0, vmax=1, cmap="RdYlGn", aspect="auto")
    for row, (corner, mode) in enumerate(labels):
        for column, factor in enumerate(loads):
            axis.text(column, row, str(found[(corner, factor, mode)]["converged"]), ha="center", va="center",
                      fontsize=7)
    axis.set_xticks(range(len(loads)), [f"{factor:g}" for factor in loads], fontsize=8)
    axis.set_yticks(range(len(labels)), [f"{corner}, mode {mode}" for corner, mode in labels], fontsize=8)
    axis.set_xlabel("load, times nominal (R times k, C divided by k)", fontsize=8)
    axis.set_title(f"Chips of {rows[0]['chips']} whose every start from -100 to +100 mV reads within 25 mV\n"
                   f"in windows {SETTLED_WINDOW} to {CYCLES}, high range, code 111 (model)", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="convergence of simulated chips over load, mode off and on")
    parser.add_argument("parameters", nargs="*", help="params.json of the model bench, one a corner")
    parser.add_argument("--chips", type=int, default=CHIPS)
    parser.add_argument("--out", help="CSV table to write, or to read when no parameters are given")
    parser.add_argument("--plot", help="PNG of the convergence map")
    arguments = parser.parse_args(argv)
    try:
        if arguments.parameters:
            rows = []
            for path in arguments.parameters:
                channel = model.load_parameters(path)
                corner = os.path.basename(os.path.dirname(os.path.abspath(path)))
                rows += sweep(channel, corner, arguments.chips)
            if arguments.out:
                write_rows(rows, arguments.out)
        elif arguments.out:
            rows = read_rows(arguments.out)
        else:
            raise SweepError("give parameter files or a table to read")
        print_table(rows)
        if arguments.plot:
            plot(rows, arguments.plot)
    except (model.ModelError, SweepError) as error:
        print(f"load sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
