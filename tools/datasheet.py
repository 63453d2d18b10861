#!/usr/bin/env python3
import argparse
import csv
import datetime
import json
import os
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
import plot_channel  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bunstim_model  # noqa: E402
import load_sweep as sweeps  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CORNERS = ("tt", "ss_cold", "ff_hot")
TAPS = (("m75", -75), ("m50", -50), ("m25", -25), ("0", 0), ("p25", 25), ("p50", 50), ("p75", 75))
CODES = range(1, 8)


class DatasheetError(Exception):
    pass


# SIGNOFF TABLES
def read_values(path):
    """Rows of signoff's spec/values.csv as (row, corner, where, value, unit)."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file; run the signoff configuration first")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {header}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected 5")
            try:
                value = float(fields[2])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
            corner = fields[1].replace(",", " ").split()[0] if fields[1].strip() else ""
            rows.append((fields[0], corner, fields[1], value, fields[3]))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def values_of(rows, row, corner=None):
    found = [value for name, where, _, value, _ in rows if name == row and (corner is None or where == corner)]
    if not found:
        raise DatasheetError(f"no value of row {row}" + (f" at {corner}" if corner else ""))
    return found


def three_sigma(rows, row, corner):
    """Mean and three sigma of a 3sigma row, from the two bounds that signoff writes (mean -+ 3 sigma)."""
    bounds = values_of(rows, row, corner)
    if len(bounds) != 2:
        raise DatasheetError(f"row {row} at {corner} has {len(bounds)} values, expected the two bounds")
    low, high = sorted(bounds)
    return (low + high) / 2, (high - low) / 2


def threshold_spread(rows):
    """Mean error and three sigma of every tap at every corner, in mV."""
    spread = {}
    for corner in CORNERS:
        row = "thr_{}" if corner == "tt" else "thr_{}_corners"
        spread[corner] = [three_sigma(rows, row.format(tap), corner) for tap, _ in TAPS]
    return spread


def read_table(path):
    """Rows of signoff's spec/table.md, each a dict of its columns."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no table")
    names = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for needed in ("Row", "Limit", "Worst", "Unit", "Where", "Status"):
        if needed not in names:
            raise DatasheetError(f"{path}: no column {needed}")
    table = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(names):
            raise DatasheetError(f"{path}: a row has {len(cells)} cells, header has {len(names)}")
        table.append(dict(zip(names, cells)))
    return table


def read_report(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file; run the signoff configuration first")
    with open(path) as handle:
        report = json.load(handle)
    for key in ("verdict", "checks", "figures"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    return report


def extracted_blocks(config):
    """The blocks that the channel's configuration runs from their layouts."""
    try:
        with open(config, "rb") as handle:
            cells = tomllib.load(handle).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{config}: {error}")
    names = [cell["name"] for cell in cells if cell.get("layout")]
    if not names:
        raise DatasheetError(f"{config}: no block has a layout key")
    return names


def drawn_block(runs, name):
    """A drawn block's own signoff report and rows table."""
    path = os.path.join(runs, name, "report.json")
    return {"report": read_report(path), "run": run_name(path),
            "table": read_table(os.path.join(runs, name, "spec", "table.md"))}


def model_channel(folder, corner):
    """The model's channel at a corner, from the params.json that the model bench wrote in its run."""
    path = os.path.join(folder, "spec", "model", corner, "params.json")
    try:
        return bunstim_model.load_parameters(path)
    except bunstim_model.ModelError as error:
        raise DatasheetError(str(error)) from None


def dac_currents(channel):
    """Phase current against code 1 to 7 in both ranges, in uA, from the model bench's block runs."""
    currents = {}
    for name, values in (("high", channel.high_currents), ("low", channel.low_currents)):
        if len(values) != 8:
            raise DatasheetError(f"{len(values)} {name}-range currents, expected codes 0 to 7")
        currents[name] = [float(values[code]) * 1e6 for code in CODES]
    return currents


def model_residuals(channel, start, cycles=3):
    """Residual at rest before the first cycle and after each, in mV."""
    records = bunstim_model.train(channel, start, cycles)
    return [start * 1e3] + [record.end * 1e3 for record in records]


def load_sweep(channel, start=0.085, cycles=400):
    sweep = []
    for factor in [round(0.2 * step, 1) for step in range(1, 14)]:
        records = bunstim_model.train(channel, start, cycles, load=bunstim_model.Load.scaled(factor))
        settled, verdict, lowest = bunstim_model.convergence(records)
        sweep.append({"k": factor, "converges": settled is not None, "cycles": settled, "verdict": verdict,
                      "lowest": lowest, "last_mv": records[-1].read * 1e3})
    return sweep


# PLOTS
def plot_electrode(table_path, png):
    plot_channel.draw(table_path, png, "Three pulses into 1 kOhm + 10 nF, tt (channel bench)")


def plot_full_scale(currents, png):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    for axis, name, unit in ((axes[0], "high", 200), (axes[1], "low", 50)):
        axis.plot(list(CODES), [code * unit for code in CODES], color="0.6", linewidth=0.8, label="ideal")
        for corner in CORNERS:
            axis.plot(list(CODES), currents[corner][name], marker="o", markersize=3, linewidth=0.8, label=corner)
        axis.set_title(f"{name} range ({unit} uA unit)")
        axis.set_xlabel("code")
        axis.set_ylabel("phase current (uA)")
    axes[0].legend(fontsize=8)
    save(figure, axes, png)


def plot_thresholds(spread, png):
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    offsets = {"tt": -3, "ss_cold": 0, "ff_hot": 3}
    for corner in CORNERS:
        means = [mean for mean, _ in spread[corner]]
        sigmas = [sigma for _, sigma in spread[corner]]
        taps = [threshold + offsets[corner] for _, threshold in TAPS]
        axis.errorbar(taps, means, yerr=sigmas, fmt="o", markersize=3, capsize=3, label=corner)
    axis.axhline(8, color="0.5", linewidth=0.8, linestyle="--")
    axis.axhline(-8, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xticks([threshold for _, threshold in TAPS])
    axis.set_xlabel("threshold (mV)")
    axis.set_ylabel("error, mean and 3 sigma (mV)")
    axis.set_title("Threshold error, 30 mismatch samples a corner (thresholds bench)")
    axis.legend(fontsize=8)
    save(figure, [axis], png)


def plot_residuals(transistors, model, png):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=True)
    for axis, start in zip(axes, ("p85", "m65")):
        for corner in CORNERS:
            line, = axis.plot(range(len(transistors[start][corner])), transistors[start][corner],
                              marker="o", markersize=3, linewidth=0.8, label=f"{corner}, transistors")
            if model.get(start, {}).get(corner):
                axis.plot(range(len(model[start][corner])), model[start][corner], linestyle="--",
                          marker="x", markersize=3, linewidth=0.8, color=line.get_color(), label=f"{corner}, model")
        axis.axhspan(-25, 25, color="0.92")
        axis.set_title(f"from {'+85' if start == 'p85' else '-65'} mV")
        axis.set_xlabel("cycle")
    axes[0].set_ylabel("residual at rest (mV)")
    axes[1].legend(fontsize=7)
    save(figure, axes, png)


def plot_convergence(sweep, png):
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    loads = [entry["k"] for entry in sweep]
    cycles = [entry["cycles"] if entry["converges"] else float("nan") for entry in sweep]
    axis.plot(loads, cycles, marker="o", markersize=3, linewidth=0.8)
    for entry in sweep:
        if not entry["converges"]:
            axis.axvspan(entry["k"] - 0.05, entry["k"] + 0.05, color="0.85")
    axis.set_xlabel("load factor k (R times k, C divided by k)")
    axis.set_ylabel("cycles to within 25 mV")
    axis.set_title("Model at tt from +85 mV, high range, code 111 (shaded: no convergence)")
    save(figure, [axis], png)


def save(figure, axes, png):
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    figure.savefig(png)
    plt.close(figure)


# TRANSISTOR RESIDUALS
def converge_residuals(folder, start, corner):
    path = os.path.join(folder, "spec", f"converge_{start}", corner, "cycles.txt")
    table = measure.load(path)
    first = measure.residual(table, measure.FIRST_CATHODIC - measure.TICK)
    figures = measure.cycle_figures(table, 3)
    return [first * 1e3] + [figures[f"res_{number}_mv"] for number in (1, 2, 3)]


# DOCUMENT
PINS = """| Pin | Direction | Level | Function |
|---|---|---|---|
| VHV | supply | 4.5 to 5.5 V | output stage |
| VDDA, VDDM, VDDD | supply | 1.8 V, 5% | DAC and drivers, measurement chain, logic |
| VSS | ground | 0 | common ground and electrode short |
| STIM, RET | analog | VSS to VHV between edges; at each anodic edge STIM falls below VSS for a few ns, forward-biasing the NMOS drains on it, and RET rises above VHV; after a short opens, a pin can stay below VSS for up to tens of microseconds | working and return electrodes |
| IREF | input | 50 uA into the pin | DAC reference |
| CLK | input | 2 MHz | sequencer clock |
| RST_N | input | low active | asynchronous reset, synchronised release |
| EN | input | high | runs cycles back to back |
| CODE[2:0] | input | | stimulation current, code times the unit |
| RANGE | input | 1 high, 0 low | 200 uA or 50 uA unit |
| Q[2:0], SPM1, SPM0, SPI | output | | latched code and decoded action |
| IMM | input | high | measures the electrode before a train that EN starts |
| IMCODE[2:0] | output | | code in use |
| IMERR | output | high | the probe read below 0 mV, and the train runs at code 000 |"""

CONDITIONS = """| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VHV | 4.5 | 5.0 | 5.5 | V |
| VDDA, VDDM, VDDD | 1.71 | 1.8 | 1.89 | V |
| Temperature | 0 | 27 | 70 | C |
| IREF | | 50 | | uA |
| CLK | | 2 | | MHz |
| Electrode load | | 1 kOhm + 10 nF | | |"""

TIMING = """| Time in cycle | Event |
|---|---|
| 0 to 10 us | cathodic phase |
| 10 to 15 us | gap, bridge open |
| 15 to 25 us | anodic phase |
| 26 to 30 us | RET grounded, residual read and classified (three strobes at 28.75, 29.25 and 29.75 us) |
| 30.5 to 44 us | action: electrode short for 13.5 us, or offset regulation steered from 31 to 36 us |
| next cycle | pulse modulation, if decoded, on one phase |"""


PROBE_TIMING = """| Tick after EN rises | Event |
|---|---|
| 2 | both shorts closed, IMCODE 000 |
| P - 4 to P - 1 | chain on, offset stored |
| P to P + 22 | probe on (20 uA into STIM), RET short closed, subtractor connected |
| P + 20, P + 21, P + 22 | the three decisions, with the probe still flowing |
| P + 23 | band latched onto Q[2:0], IMCODE and IMERR set, probe off |
| P + 24 to P + 123 | both shorts closed |
| P + 126 | first cathodic phase of the train |"""

BANDS = """| Band (Q) | Probe voltage | Z = R + T / C | Code limit, high range | Code limit, low range |
|---|---|---|---|---|
| 000 to 011 | below 0 mV | no probe current reached the electrode | 000, IMERR high | 000, IMERR high |
| 100 | 0 to 25 mV | under 1.25 kOhm | 111 | 111 |
| 101 | 25 to 50 mV | 1.25 to 2.5 kOhm | 111 | 111 |
| 110 | 50 to 75 mV | 2.5 to 3.75 kOhm | 100 | 111 |
| 111 | above 75 mV | above 3.75 kOhm | 011 | 111 |"""

def mode_sweep(channels):
    rows = []
    for corner in CORNERS:
        rows += sweeps.sweep(channels[corner], corner)
    return rows


def mode_sweep_table(rows):
    lines = ["| k | " + " | ".join(f"{corner}, off / on" for corner in CORNERS) + " | Code in use at tt |",
             "|---|" + "---|" * len(CORNERS) + "---|"]
    try:
        for factor, pairs in sweeps.by_load(rows, CORNERS):
            cells = [f"{off['converged']} / {on['converged']}" for off, on in pairs]
            lines.append(f"| {factor:.1f} | " + " | ".join(cells) + f" | {pairs[0][1]['code']} |")
    except sweeps.SweepError as error:
        raise DatasheetError(f"load sweep: {error}") from None
    return "\n".join(lines)


def mode_rows(table):
    """The results table's rows on the mode, which are the rows that name the probe."""
    picked = [row for row in table if "probe" in row["Row"]]
    if not picked:
        raise DatasheetError("the results table has no row on the impedance probe")
    return rows_table(picked)


def run_name(report_path):
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(report_path), datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def commit(runs):
    """The commit of the tree whose build folder holds the runs."""
    tree = os.path.abspath(os.path.join(runs, "..", ".."))
    result = subprocess.run(["git", "-C", tree, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError("git could not name the commit: " + result.stderr.strip())
    return result.stdout.strip()


def figure_of(report, row):
    key = f"spec.{row}"
    if key not in report["figures"]:
        raise DatasheetError(f"the report has no figure of row {row}")
    return report["figures"][key]


def rows_table(table):
    lines = ["| Row | Limit | Worst | Unit | Where | Status |", "|---|---|---|---|---|---|"]
    for row in table:
        lines.append("| {Row} | {Limit} | {Worst} | {Unit} | {Where} | {Status} |".format(**row))
    return "\n".join(lines)


def full_scale_table(currents):
    lines = ["| Code | " + " | ".join(f"high, {corner}" for corner in CORNERS) + " | "
             + " | ".join(f"low, {corner}" for corner in CORNERS) + " |",
             "|---|" + "---|" * (2 * len(CORNERS))]
    for index, code in enumerate(CODES):
        cells = [f"{currents[corner]['high'][index]:.1f}" for corner in CORNERS]
        cells += [f"{currents[corner]['low'][index]:.2f}" for corner in CORNERS]
        lines.append(f"| {code:03b} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def threshold_table(spread):
    lines = ["| Threshold (mV) | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for index, (_, threshold) in enumerate(TAPS):
        cells = [f"{spread[corner][index][0]:+.2f} +- {spread[corner][index][1]:.2f}" for corner in CORNERS]
        lines.append(f"| {threshold:+d} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def sweep_table(sweep):
    lines = ["| k | R (ohm) | C (nF) | Result | Cycles | Lowest sink current (share of target) |",
             "|---|---|---|---|---|---|"]
    for entry in sweep:
        cycles = str(entry["cycles"]) if entry["converges"] else "-"
        lines.append(f"| {entry['k']:.1f} | {1000 * entry['k']:.0f} | {10 / entry['k']:.2f} | {entry['verdict']} "
                     f"| {cycles} | {entry['lowest']:.3f} |")
    return "\n".join(lines)


# DRAWN BLOCKS
# Name, what its script draws, and what the channel's rows read from its extraction.
DRAWN = [
    ("bunstim_array", "The DAC and sink unit array is drawn by layout/bunstim_array.tcl as a common-centroid "
     "array of 441 units with a ring of dummies."),
    ("bunstim_hbridge", "The output stage is drawn by layout/bunstim_hbridge.tcl with its STIM and RET halves "
     "mirrored about one axis and the shared cascode on the axis."),
    ("bunstim_comparator", "The comparator is drawn by layout/bunstim_comparator.tcl with its input pair and "
     "loads common-centroid and its two store nodes drawn alike."),
]


def drawn_section(drawn):
    parts = []
    for name, text in DRAWN:
        block = drawn[name]
        parts.append(f"### {name}\n\n![{name}]({name}.png)\n\n{text} Its configuration ends in "
                     f"{block['report']['verdict']} in the run of {block['run']}.\n\n{rows_table(block['table'])}")
    return "\n\n".join(parts)


def render(context):
    report, table = context["report"], context["table"]
    figure = lambda row: figure_of(report, row)  # noqa: E731
    configurations = ", ".join(f"`signoff run signoff/{name}.toml` (verdict {context['drawn'][name]['report']['verdict']})"
                               for name, _ in DRAWN)
    source = (f"`signoff run signoff/bunstim.toml` (report of {context['run']}, verdict {report['verdict']}) "
              f"and {configurations}, on commit {context['commit']}")
    agree = figure("model_agreement")
    return f"""<!-- Generated by tools/datasheet.py (make datasheet) from the last signoff runs and the model. Do not edit. -->
# bunstim datasheet

bunstim is a biphasic current stimulator channel with hybrid charge balancing for an implantable facial-nerve stimulator, on SKY130. An H-bridge on 4.5 to 5.5 V drives the working electrode (STIM) against the return electrode (RET) with a 3-bit current DAC of 200 uA or 50 uA a step. After every pulse the channel measures the voltage left on the electrode, classifies it against seven thresholds from -75 to +75 mV, and removes it by electrode shorting, offset regulation (75 uA for 5 us against the residual's sign) or pulse modulation (80 uA added to one phase of the next pulse). The adjustment currents are quartered in the low range.

Every figure below comes from {source}. In the channel's runs {', '.join(context['extracted'])} run extracted (capacitance only), and every other block is simulated from its schematic with junction areas and estimated wire loads. The corners are tt (27 C, 1.8 V, VHV 5 V), ss_cold (0 C, 1.71 V, VHV 4.5 V, passives high) and ff_hot (70 C, 1.89 V, VHV 5.5 V, passives low).

## Pins

{PINS}

## Operating conditions

{CONDITIONS}

EN must stay low until VHV is inside 4.5 to 5.5 V, because below about 4 V the cathodic phase leaves compliance and every pulse adds charge. RST_N held low for at least 160 clock cycles (80 us) discharges any electrode state to under 1 mV through the short switches.

## Timing

One cycle is 90 clock cycles (45 us at 2 MHz). Every event falls on a clock edge.

{TIMING}

## Electrical characteristics

| Parameter | Value | Run |
|---|---|---|
| High-range full scale, code 111, VHV 4.5 V, worst corner | {figure('fs_high'):.4f} mA | dac_high, array extracted |
| Low-range full scale, code 111, worst corner | {figure('fs_low'):.1f} uA | dac_low |
| Offset-regulation current, high and low range, worst corner | {figure('adjust_or_high'):.1f} and {figure('adjust_or_low'):.2f} uA | dac_adjust |
| Pulse-modulation current, high and low range, worst corner | {figure('adjust_pm_high'):.1f} and {figure('adjust_pm_low'):.2f} uA | dac_adjust |
| Charge mismatch, high range, 20 mismatch samples a corner, worst | {figure('charge_mismatch'):.2f} % | balance |
| Largest charge left after a cycle, three pulses from 0 mV | {figure('channel'):.1f} pC | channel |
| Measurement-chain power while active, tt | {figure('chain_power'):.1f} uW | chain_power |
| Current with EN low after a train, worst corner | {figure('idle_current'):.2f} uA | idle |
| Op-amp phase margin with its load, worst corner | {figure('opamp_pm'):.1f} degrees | opamp_ac |
| Model against transistors, residual after one pulse, worst corner | {agree:.3f} mV | model |

Phase current against code, from the model bench's DC runs of the DAC, bridge and array (uA):

{full_scale_table(context['currents'])}

![Phase current against code](datasheet_fullscale.png)

Threshold error, mean and three sigma of 30 mismatch samples at each corner, input-referred (mV). The 8 mV limit holds on both sides.

{threshold_table(context['thresholds'])}

![Threshold errors](datasheet_thresholds.png)

## Waveforms

![Electrode current and voltage over three pulses](datasheet_electrode.png)

The channel bench at tt drives three pulses of code 111 in the high range into 1 kOhm + 10 nF from 0 mV. Each window latches code 100 and shorts the electrode.

![Residual over cycles](datasheet_residual.png)

From +85 mV the first window decodes 111 and the next pulse is modulated; from -65 mV it decodes 001 and offset regulation acts at once. Points are the residual at rest at the end of each cycle, from converge_p85 and converge_m65 on transistors and from the model with each corner's parameters.

## Load range

The model, with the parameters of its block runs at tt, runs 400 cycles from +85 mV at code 111 in the high range for loads of R times k and C divided by k. A train converges when every residual read after the given cycle stays within 25 mV. The sink keeps its current only while I R + I T / C + 0.5 V stays below VHV, so a load above about 1.6 times nominal needs a lower code than 111.

{sweep_table(context['sweep'])}

![Convergence over load](datasheet_convergence.png)

## Impedance-measurement mode

With IMM high when EN rises, the channel measures the electrode before the train and picks the code from it. A probe of 20 uA is sourced into STIM for one phase time while RET is held at VSS, so at the end of the probe STIM - RET is 20 uA times R + T / C, the impedance that sets the cathodic phase's compliance. The window's binary search classifies that voltage against the seven thresholds with the probe still flowing, and the band is held for the whole train. Each time CODE and RANGE are sampled, the code in use (IMCODE) is the smaller of CODE and the band's limit. A change of IMM during a train has no effect until EN rises again.

P is 162 after a reset, and 6 when both shorts have already been closed for 160 ticks (after a train, for example). A tick is 500 ns.

{PROBE_TIMING}

{BANDS}

In bands 110 and 111 offset regulation replaces pulse modulation (10 ticks), and the regulations of codes 001, 010, 101 and 110 last 6 ticks in band 110 and 4 ticks in band 111, because the adjustment charges are sized for 10 nF and overshoot a smaller capacitor.

Rows of the mode, from imm_probe (probe at 0.2, 1 and 2.6 times the nominal load, high range, CODE 111) and imm_p85 and imm_m65 (2.6 times the load, residual placed by a bench charge pulse after the probe's short, three cycles):

{mode_rows(table)}

The model, with each corner's parameters from the model bench, simulates 200 chips (threshold offsets drawn from the chain's device areas and the kit's matching coefficients), each from nine starts from -100 to +100 mV over 40 cycles at high range and CODE 111. The table gives how many chips read within 25 mV at every start in windows 21 to 40, with the mode off and on.

{mode_sweep_table(context['mode_sweep'])}

![Convergence over load, mode off and on](datasheet_imm_convergence.png)

## Full results table

{rows_table(table)}

## Layout

Every drawn block is judged alone in its own configuration (DRC, LVS, extraction and its rows), and the channel's rows run on its extraction, capacitance only.

{drawn_section(context['drawn'])}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet from the last signoff runs and the model")
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args(argv)
    folder = os.path.join(arguments.runs, "bunstim")
    try:
        report_path = os.path.join(folder, "report.json")
        rows = read_values(os.path.join(folder, "spec", "values.csv"))
        channels = {corner: model_channel(folder, corner) for corner in CORNERS}
        context = {
            "report": read_report(report_path),
            "drawn": {name: drawn_block(arguments.runs, name) for name, _ in DRAWN},
            "extracted": extracted_blocks(os.path.join(ROOT, "signoff", "bunstim.toml")),
            "table": read_table(os.path.join(folder, "spec", "table.md")),
            "run": run_name(report_path),
            "commit": commit(arguments.runs),
            "thresholds": threshold_spread(rows),
            "currents": {corner: dac_currents(channels[corner]) for corner in CORNERS},
            "sweep": load_sweep(channels["tt"]),
            "mode_sweep": mode_sweep(channels),
        }
        transistors, model = {}, {}
        for start, residual in (("p85", 0.085), ("m65", -0.065)):
            transistors[start] = {corner: converge_residuals(folder, start, corner) for corner in CORNERS}
            model[start] = {corner: model_residuals(channels[corner], residual) for corner in CORNERS}
        text = render(context)
        out = arguments.out
        plot_electrode(os.path.join(folder, "spec", "channel", "tt", "cycles.txt"),
                       os.path.join(out, "datasheet_electrode.png"))
        plot_full_scale(context["currents"], os.path.join(out, "datasheet_fullscale.png"))
        plot_thresholds(context["thresholds"], os.path.join(out, "datasheet_thresholds.png"))
        plot_residuals(transistors, model, os.path.join(out, "datasheet_residual.png"))
        plot_convergence(context["sweep"], os.path.join(out, "datasheet_convergence.png"))
        sweeps.plot(context["mode_sweep"], os.path.join(out, "datasheet_imm_convergence.png"))
    except (DatasheetError, measure.MeasureError, bunstim_model.ModelError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(out, "datasheet.md"), "w") as handle:
        handle.write(text)
    print(f"datasheet: {os.path.join(out, 'datasheet.md')} and six plots written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
