#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import bunstim_model as model  # noqa: E402
import measure  # noqa: E402

BOLTZMANN = 1.380649e-23
FIRST_CATHODIC = 2.25e-6  # fifth rising clock edge of the channel harness
READ_TICK = 59.5  # the last strobe of the window
LATCH_TICK = 60.5  # Q holds the window's code
STOP_TICK = 61.5
CURVE_VOLTAGE = 2.5  # code currents are taken here, inside compliance at every corner
PROBE_VOLTAGE = 0.05  # STIM while the probe runs into a nominal electrode

# The chain stores its offset 2.75 to 3.75 us before the strobes, which removes what is
# slower than about 50 kHz, so the noise band starts there.
NOISE_BAND = (50e3, 100e6)
# The store switches' noise on XP and XN is read up to far above their own corner, so it
# sums to the kT/C that their opening freezes on the store capacitors.
STORE_BAND = (50e3, 100e9)
PREAMP_DEVICE = "msky130_fd_pr__nfet_01v8_lvt"  # the preamplifier's input pair

# Same settings as signoff's own runs; the command bench runs ngspice itself.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


# NGSPICE OUTPUT
def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        return measure.read_columns(path)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


FIGURE = re.compile(r"^\s*([A-Za-z][\w.\[\]()#-]*)\s*=\s*(\S+)\s*$")


def read_figures(path, section=None):
    """Every 'name = number' line of a log, or of the lines after 'section NAME' up to the next
    section; a later line overrides an earlier one."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such log")
    figures = {}
    inside = section is None
    with open(path, errors="replace") as handle:
        for line in handle:
            if line.startswith("section "):
                inside = section is None or line.split(None, 1)[1].strip() == section
                continue
            match = FIGURE.match(line)
            if not inside or not match:
                continue
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return figures


def require(figures, names, where):
    values = []
    for name in names:
        if name not in figures:
            raise BenchError(f"{where}: no figure {name}")
        if not math.isfinite(figures[name]):
            raise BenchError(f"{where}: {name} is not finite")
        values.append(figures[name])
    return values


# A co-simulation that failed to load leaves ngspice running with no logic and exiting 0.
def check_log(path):
    with open(path, errors="replace") as log:
        for line in log:
            lowered = line.lower()
            if "unable to open" in lowered:
                raise BenchError(f"ngspice could not open a file in {path}: {line.strip()}")
            if "mismatched" in lowered:
                raise BenchError(f"co-simulation ports do not match in {path}: {line.strip()}")
            if line.startswith("Error") or "simulation(s) aborted" in lowered or "timestep too small" in lowered:
                raise BenchError(f"ngspice reported an error in {path}: {line.strip()}")
            # nan in the noise summary is the 5 V switch trap, which the estimate replaces
            if re.search(r"=\s*-?nan\b", lowered) and "noise_total" not in lowered:
                raise BenchError(f"a figure is nan in {path}: {line.strip()}")


def simulate(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"ngspice exited with {status} on {deck}")
    check_log(log_path)
    return log_path


# DECKS
def subckt_ports(netlist, cell):
    with open(netlist) as handle:
        text = handle.read().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"{netlist}: no subcircuit {cell}")
    return [port for port in match.group(1).split() if "=" not in port]


def instance(netlist, cell, name, nets=None):
    """An instance whose nets are named as the cell's ports, VSS as ground, unless renamed."""
    nets = {"VSS": "0", **(nets or {})}
    ports = subckt_ports(netlist, cell)
    return f"{name} " + " ".join(nets.get(port, port.lower()) for port in ports) + f" {cell}"


def header(environment, title):
    return (f"* {title}\n.include {environment['header']}\n.include {environment['netlist']}\n")


LINES = ("range", "st0", "st1", "st2", "stor", "stpm", "tops", "topr", "bots", "botr", "shs", "shr", "ben")


def output_stage(environment, levels):
    """Supplies, reference, control lines, H-bridge, DAC and array, at DC."""
    netlist = environment["netlist"]
    ports = subckt_ports(netlist, "bunstim_dac")
    lines = [line for line in LINES if line != "ben" or "BEN" in ports]
    text = ["VHV vhv 0 {vhv}", "VDDA vdda 0 {vdd}", "VDDD vddd 0 {vdd}", "VRAIL rail 0 3.3", "IREF rail iref 50u",
            "* At DC a kit buffer only copies its input, so the lines are driven directly."]
    for line in lines:
        text.append(f"VP_{line.upper()} {line} 0 dc {levels.get(line, 0.0) * environment['vdd']:g}")
    text.append(instance(netlist, "bunstim_hbridge", "XBR"))
    text.append(instance(netlist, "bunstim_dac", "XDAC"))
    text.append(instance(netlist, "bunstim_array", "XARR"))
    return "\n".join(text) + "\n"


def alter(line, level, vdd):
    return f"alter vp_{line} dc = {level * vdd:g}"


def code_lines(code, vdd):
    return [alter(f"st{bit}", (code >> bit) & 1, vdd) for bit in range(3)]


def sink_deck(environment):
    vdd, vhv = environment["vdd"], environment["vhv"]
    control = ["set wr_singlescale", "set wr_vecnames"]

    # compliance curves at code 111, high range
    control += code_lines(7, vdd) + [alter("bots", 1, vdd), f"dc vstim 0 {vhv:g} 0.2",
                                     "wrdata sink_cathodic.txt i(vstim)"]
    control += [alter("bots", 0, vdd), alter("botr", 1, vdd), f"dc vret 0 {vhv:g} 0.2",
                "wrdata sink_anodic.txt i(vret)", alter("botr", 0, vdd), alter("bots", 1, vdd)]

    # code currents at the curve voltage
    for high_range, name in ((1, "high"), (0, "low")):
        control.append(alter("range", high_range, vdd))
        for code in range(1, 8):
            control += code_lines(code, vdd) + ["op", "let current = -i(vstim) * 1e6",
                                                f'echo "i_{name}_c{code}_ua = $&current"']
        control += code_lines(0, vdd)
        for line, figure in (("stor", "or"), ("stpm", "pm")):
            control += [alter(line, 1, vdd), "op", "let current = -i(vstim) * 1e6",
                        f'echo "i_{figure}_{name}_ua = $&current"', alter(line, 0, vdd)]

    # switches on at 100 mV
    control += [alter("range", 1, vdd), alter("bots", 0, vdd), alter("tops", 1, vdd), f"alter vstim dc = {vhv - 0.1:g}",
                "op", "let resistance = 0.1 / i(vstim)", 'echo "r_top_ohm = $&resistance"', alter("tops", 0, vdd),
                alter("shr", 1, vdd), "alter vret dc = 0.1", "op", "let resistance = -0.1 / i(vret)",
                'echo "r_short_ohm = $&resistance"']

    # impedance probe into STIM with the bridge open
    control += [alter("shr", 0, vdd), f"alter vstim dc = {PROBE_VOLTAGE:g}", f"alter vprb dc = {vdd:g}", "op",
                "let current = i(vstim) * 1e6", 'echo "i_probe_ua = $&current"']

    return (header(environment, "bunstim model: output stage at DC")
            + output_stage(environment, {"range": 1, "ben": 1})
            + "* stand-ins for the op-amp and comparator bias diodes\nRBOP vdda ibop 100k\nRBCMP vdda ibcmp 100k\n"
            + "VDDM vddm 0 {vdd}\nVCHEN chen 0 {vdd}\nVPRB prb 0 0\n"
            + instance(environment["netlist"], "bunstim_probe", "Xprobe") + "\n"
            + f"VSTIM stim 0 dc {CURVE_VOLTAGE:g}\nVRET ret 0 dc {CURVE_VOLTAGE:g}\n"
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def transient_deck(environment, title, stimulus, driven, parameters=""):
    """The output stage through kit buffers into the nominal electrode, the lines in driven
    fed by the stimulus file and the others held at DC."""
    netlist = environment["netlist"]
    ports = subckt_ports(netlist, "bunstim_dac")
    lines = [line for line in LINES if line != "ben" or "BEN" in ports]
    held = {"range": "{vdd}", "ben": "{vdd}"}
    text = [parameters, "VHV vhv 0 {vhv}", "VDDA vdda 0 {vdd}", "VDDD vddd 0 {vdd}", "VRAIL rail 0 3.3",
            "IREF rail iref 50u"]
    text += [f"VP_{line.upper()} p_{line} 0 {held.get(line, 0)}" for line in lines if line not in driven]
    text += [f"XB_{line.upper()} p_{line} 0 0 vddd vddd {line} sky130_fd_sc_hd__buf_2" for line in lines]
    text += [instance(netlist, "bunstim_hbridge", "XBR"), instance(netlist, "bunstim_dac", "XDAC"),
             instance(netlist, "bunstim_array", "XARR"),
             "* stand-ins for the op-amp and comparator bias diodes", "RBOP vdda ibop 100k", "RBCMP vdda ibcmp 100k",
             "RLOAD stim e 1k", "CLOAD e ret 10n", f".include {ROOT}/model/{stimulus}"]
    return header(environment, title) + "\n".join(text) + "\n.end\n"


def pulse_deck(environment, code, modulated):
    title = f"bunstim model: one pulse of the output stage, high range, code {code:03b}"
    parameters = (f".param code={code} pm={int(modulated)}\n"
                  ".param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}")
    driven = ("st0", "st1", "st2", "stpm", "tops", "topr", "bots", "botr", "shs", "shr")
    return transient_deck(environment, title + (", modulated" if modulated else ""), "phase.spice", driven, parameters)


def regulation_deck(environment):
    title = "bunstim model: one anodic offset regulation of the output stage, high range"
    return transient_deck(environment, title, "regulation.spice", ("stor", "botr", "tops", "shs", "shr"))


def chain_deck(environment):
    netlist, vdd = environment["netlist"], environment["vdd"]
    taps = [f"T{number}" for number in range(1, 8)]
    # One unit of a drawn pair has the pair's gm over id, which is all that the gain needs.
    preamp = gate_device(netlist, "bunstim_comparator", PREAMP_DEVICE[1:], "XP", "PA")
    text = [output_stage(environment, {"range": 1, "ben": 1, "shr": 1}),
            f".include {ROOT}/spice/bunstim_subtractor.spice",
            "VCHEN chen 0 {vdd}", "VMEAS meas 0 {vdd}", "VCCLK cclk 0 0",
            "* The comparator's own MEAS pin is low, so it stores with its inputs on MID.",
            "VCMEAS cmeas 0 0"]
    text += [f"V{tap} {tap.lower()} 0 dc 0" for tap in taps]
    text += ["Xsub vddm 0 stim ret meas chen ibop sub bunstim_subtractor",
             instance(netlist, "bunstim_ladder", "Xladder", {"EN": "chen"}),
             instance(netlist, "bunstim_comparator", "Xcmp",
                      {"INP": "tap", "INN": "sub", "CLK": "cclk", "EN": "chen", "MEAS": "cmeas", "IB": "ibcmp",
                       "OUT": "comp"}),
             "VDDM vddm 0 {vdd}",
             "* electrode: the residual as a source in series, RET on its short switch",
             "RSTIM stim e 1k", "VRES e ret dc 0 ac 0", "IINJ 0 ret dc 0 ac 0"]

    control = ["set wr_singlescale", "set wr_vecnames",
               "dc vres -0.1 0.1 0.01", "wrdata chain_dc.txt v(sub) i(vres)", "op",
               'echo "v_stim = $&v(stim)"', 'echo "v_es = $&v(xsub.xnet.es)"', 'echo "v_inn = $&v(xsub.inn)"',
               'echo "v_ret = $&v(ret)"', 'echo "v_er = $&v(xsub.xnet.er)"', 'echo "v_inp = $&v(xsub.inp)"',
               'echo "v_vcm = $&v(xsub.xnet.vcm)"', 'echo "v_mid = $&v(mid)"',
               'echo "v_pa = $&v(xcmp.pa)"', 'echo "v_pb = $&v(xcmp.pb)"',
               f"let preamp_gm = @m.xcmp.{preamp}.{PREAMP_DEVICE}[gm]",
               f"let preamp_id = @m.xcmp.{preamp}.{PREAMP_DEVICE}[id]",
               'echo "preamp_gm = $&preamp_gm"', 'echo "preamp_id = $&preamp_id"']

    # taps with the comparator comparing, since its store switch ties TAP to MID
    control.append(f"alter vcmeas dc = {vdd:g}")
    for number, tap in enumerate(taps, start=1):
        control += [f"alter v{tap.lower()} dc = {vdd:g}", "op", f'echo "v_tap{number} = $&v(tap)"',
                    f"alter v{tap.lower()} dc = 0"]
    control.append("alter vcmeas dc = 0")
    band = f"dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}"
    control += ['echo "section subtractor"', f"noise v(sub) vres {band} 1", "print all",
                'echo "section preamplifier"', f"noise v(xcmp.pa, xcmp.pb) vres {band} 1", "print all",
                'echo "section store"',
                f"noise v(xcmp.xp, xcmp.xn) vres dec 10 {STORE_BAND[0]:g} {STORE_BAND[1]:g} 1", "print all",
                'echo "section end"',
                "alter @iinj[acmag] = 1", f"ac {band}",
                "let transimpedance = mag(v(sub))", "wrdata chain_ret_ac.txt transimpedance"]
    return (header(environment, "bunstim model: measurement chain at DC, noise and RET injection")
            + "\n".join(text) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")


# Whole-channel cycles that the fit never used: another code, a load near compliance and a
# preset residual. Each runs one cycle up to the latch, since agree_mv reads the window.
HELD_OUT = {
    "c101": {"code": 5, "residual": 0.0, "load": 1.0, "about": "code 101 from 0 mV"},
    "k1p4": {"code": 7, "residual": 0.0, "load": 1.4, "about": "code 111 from 0 mV at 1.4 times the load"},
    "m40": {"code": 7, "residual": -0.040, "load": 1.0, "about": "code 111 from -40 mV"},
}


def channel_deck(environment, name, case):
    stop = FIRST_CATHODIC + STOP_TICK * model.TICK
    load = model.Load.scaled(case["load"])
    title = f"bunstim model: whole channel, one pulse, {case['about']}, high range"
    return (header(environment, title)
            + f".include {ROOT}/spice/bunstim.spice\n"
            + f".param code={case['code']} high_range=1 residual={case['residual']:g} en_off=1\n"
            + f".include {ROOT}/benches/channel_harness.spice\n"
            + f'.model bunstim_seq_cosim d_cosim(simulation="{ROOT}/build/vl/bunstim_seq_vl.so")\n'
            + ".control\n"
            + f"alter rel = {load.resistance:.6g}\nalter cel = {load.capacitance:.6g}\n"
            + "save v(e) v(ret) v(q2) v(q1) v(q0) v(vddd)\n"
            + f"tran 20n {stop * 1e6:.3f}u\nset wr_singlescale\nset wr_vecnames\n"
            + f"wrdata {name}.txt v(e) v(ret) v(q2) v(q1) v(q0) v(vddd)\n.endc\n.end\n")


# FIGURES
def sink_parameters(folder, log):
    figures = read_figures(log)
    cathodic = read_table(os.path.join(folder, "sink_cathodic.txt"))
    anodic = read_table(os.path.join(folder, "sink_anodic.txt"))
    voltage = list(cathodic.values())[0]
    if not np.allclose(voltage, list(anodic.values())[0]):
        raise BenchError("sink curves are on different voltage grids")
    names = [f"i_{name}_c{code}_ua" for name in ("high", "low") for code in range(1, 8)]
    names += ["i_or_high_ua", "i_pm_high_ua", "i_or_low_ua", "i_pm_low_ua", "r_top_ohm", "r_short_ohm", "i_probe_ua"]
    require(figures, names, log)
    return figures, {
        "voltage": voltage.tolist(),
        "cathodic": (-list(cathodic.values())[1]).tolist(),
        "anodic": (-list(anodic.values())[1]).tolist(),
        "curve_voltage": CURVE_VOLTAGE,
    }


def chain_parameters(folder, log, temperature, vdd, r_short, netlist):
    figures = read_figures(log)
    table = read_table(os.path.join(folder, "chain_dc.txt"))
    residual, output, drain = (list(table.values())[index] for index in range(3))
    slope = np.polyfit(residual, output, 1)[0]
    gain = -float(slope)
    taps = require(figures, [f"v_tap{number}" for number in range(1, 8)], log)
    v_stim, v_es, v_inn, v_ret, v_er, v_inp, v_vcm, v_mid, v_pa, v_pb = require(
        figures, ["v_stim", "v_es", "v_inn", "v_ret", "v_er", "v_inp", "v_vcm", "v_mid", "v_pa", "v_pb"], log)
    opamp_offset = v_inp - v_inn
    preamp_gm, preamp_id = require(figures, ["preamp_gm", "preamp_id"], log)
    preamp_gain = preamp_gm * (vdd - v_pa) / preamp_id
    preamp_offset = (v_pb - v_pa) / preamp_gain
    drain_current = float(np.interp(0.0, residual, drain))
    drain_conductance = float(np.polyfit(residual, drain, 1)[0])

    terms = noise_terms(read_figures(log, "subtractor"))
    preamp_terms = noise_terms(read_figures(log, "preamplifier"))
    if not terms or not preamp_terms:
        raise BenchError(f"{log}: no noise terms")
    ac = read_table(os.path.join(folder, "chain_ret_ac.txt"))
    frequency, transimpedance = (list(ac.values())[index] for index in range(2))
    kt4 = 4 * BOLTZMANN * (temperature + 273.15)
    switches = {
        # input switches in series with their own R1 strings: 4kT Ron scales the strings' terms
        "input_stim": (r"xsub\.xnet\.xmss\.", r"xsub\.xnet\.xr1s\[", (v_stim - v_es) / (v_es - v_inn)),
        "input_ret": (r"xsub\.xnet\.xmsr\.", r"xsub\.xnet\.xr1r\[", (v_ret - v_er) / (v_er - v_inp)),
    }
    replacements = {}
    for label, (switch, string, ratio) in switches.items():
        string_terms = [value for name, value in terms.items() if re.search(string, name)]
        replacements[label] = (switch, series_switch_noise(string_terms, ratio))
    replacements["ret_short"] = (shunt_switch_pattern(netlist, "bunstim_hbridge", "RET", "xbr"),
                                 shunt_switch_noise(kt4, r_short, frequency, transimpedance))
    noise = noise_estimate(terms, replacements)

    # The preamplifier is read while it stores, with both inputs on MID, which holds the
    # subtractor's noise off it. The store switches are open at the strobe, so their terms
    # leave it and come back as the kT/C that the store freezes.
    store = store_switch_pattern(netlist)
    preamp = noise_estimate(preamp_terms, {"store_switches": (store, 0.0)})
    noise["preamp_output"] = preamp["output"]
    noise["left_out"] += [name for name in preamp["left_out"] if name not in noise["left_out"]]
    noise["store_output"] = store_noise(noise_terms(read_figures(log, "store")), store)
    noise.update({"gain": gain, "opamp_offset": opamp_offset, "drain_current": drain_current,
                  "drain_conductance": drain_conductance, "taps": taps, "mid": v_mid,
                  "preamp_gain": preamp_gain, "preamp_offset": preamp_offset, "id_over_gm": preamp_id / preamp_gm})
    return noise


def cell_elements(netlist, cell):
    """Instances of one subcircuit as (name, nets, model, parameters), nets in lower case.

    Continuation lines are joined, and parameters keep those whose value is a plain number
    (an expression in quotes or braces is dropped).
    """
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"{netlist}: {error}")
    elements, inside = [], False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = re.sub(r"'[^']*'|\{[^}]*\}", "x", line).split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside or fields[0][0] not in "xXmM":
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        parameters = {}
        for field in fields[1:]:
            key, _, value = field.partition("=")
            try:
                parameters[key.lower()] = float(value)
            except ValueError:
                continue
        if len(positional) >= 3:
            elements.append((fields[0].lower(), [net.lower() for net in positional[:-1]], positional[-1], parameters))
    return elements


def cell_devices(netlist, cell):
    """Transistors of one subcircuit as (name, nets, model), nets in lower case.

    Drawn cells come extracted, with devices named X0, X1, ... and fingers or units as
    devices of their own, so a device is found by its nets and model, never by its name.
    """
    devices = [(name, nets, model) for name, nets, model, _ in cell_elements(netlist, cell) if len(nets) == 4]
    if not devices:
        raise BenchError(f"{netlist}: no devices of {cell}")
    return devices


def shunt_switch_pattern(netlist, cell, electrode, instance):
    """Noise-term pattern of every 5 V NMOS from an electrode to VSS in a cell (the RET short's fingers)."""
    names = [re.escape(name) for name, nets, model in cell_devices(netlist, cell)
             if FIVE_VOLT_NMOS.search(model) and {nets[0], nets[2]} == {electrode.lower(), "vss"}]
    if not names:
        raise BenchError(f"{netlist}: no 5 V NMOS from {electrode} to VSS in {cell}")
    return rf"{instance}\.(?:{'|'.join(names)})\."


def store_switch_pattern(netlist):
    """Noise-term pattern of the comparator's store switches, those from MID to XP or XN."""
    names = [re.escape(name) for name, nets, _ in cell_devices(netlist, "bunstim_comparator")
             if {nets[0], nets[2]} in ({"mid", "xp"}, {"mid", "xn"})]
    if len(names) < 2:
        raise BenchError(f"{netlist}: no store switch from MID to each of XP and XN")
    return rf"xcmp\.(?:{'|'.join(names)})\."


def store_noise(terms, pattern):
    """v = sqrt(sum v_i^2) of the store switches' terms on XP - XN: kT/C of both store nodes."""
    matched = [value for name, value in terms.items() if re.search(pattern, name)]
    if not matched or not all(math.isfinite(value) and value >= 0 for value in matched):
        raise BenchError("the store switches have no finite noise on XP - XN")
    return math.sqrt(sum(value ** 2 for value in matched))


def gate_device(netlist, cell, model, gate, drain):
    """The first device of a model with this gate and this drain or source (one unit of a pair)."""
    for name, nets, device_model in cell_devices(netlist, cell):
        if device_model == model and nets[1] == gate.lower() and drain.lower() in (nets[0], nets[2]):
            return name
    raise BenchError(f"{netlist}: no {model} with gate {gate} on {drain} in {cell}")


FIVE_VOLT_NMOS = re.compile(r"nfet_g5v0d10v5$")


def series_switch_noise(string_terms, resistance_ratio):
    """v_sw = sqrt(R_on / R_string * sum(v_segment^2)), since a switch in series with a string shares its transfer."""
    if not string_terms:
        raise BenchError("no noise term of the string beside a switch")
    return math.sqrt(abs(resistance_ratio) * sum(value ** 2 for value in string_terms))


def shunt_switch_noise(kt4, resistance, frequency, transimpedance):
    """v_sw = sqrt(4kT / R_on * integral |Z|^2 df), the switch's Norton current through the transimpedance Z."""
    if resistance <= 0 or len(frequency) < 2:
        raise BenchError("a shunt switch needs a positive resistance and a transimpedance curve")
    return math.sqrt(kt4 / resistance * np.trapezoid(np.asarray(transimpedance) ** 2, frequency))


NOISE_TOTAL = re.compile(r"^onoise_total[._](.+)$")
NOISE_PART = re.compile(r"(\.(id|1overf|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rs|rg)|_thermal|_1overf)$")


def noise_terms(figures):
    """Each device's rms output noise from ngspice's noise summary, without its parts."""
    return {match.group(1): value for name, value in figures.items()
            if (match := NOISE_TOTAL.match(name)) and not NOISE_PART.search(name)}


# The kit gives a fully-on nfet_g5v0d10v5 nan thermal noise. Those in the measurement path
# are replaced by 4kT Ron; the others drive the gates of open switches and are left out and listed.
FIVE_VOLT_DEVICE = r"nfet_g5v0d10v5$"


def noise_estimate(terms, replacements):
    """Total output noise with each matched switch term replaced.

    terms: rms output noise of every device from ngspice's summary; replacements:
    label -> (pattern, rms). Fails on nan outside a 5 V device, on a switch that no
    term matches, and on a negative total.
    """
    raw_power = 0.0
    left_out = []
    for name, value in terms.items():
        if not math.isfinite(value):
            if any(re.search(pattern, name) for pattern, _ in replacements.values()):
                continue
            if re.search(FIVE_VOLT_DEVICE, name):
                left_out.append(name)
                continue
            raise BenchError(f"noise term {name} is not finite")
        raw_power += value * abs(value)
    corrected_power = raw_power
    raw_terms = {}
    for label, (pattern, rms) in replacements.items():
        matched = [value for name, value in terms.items() if re.search(pattern, name)]
        if not matched:
            raise BenchError(f"no noise term matches the switch {label}")
        if not math.isfinite(rms) or rms < 0:
            raise BenchError(f"replacement of {label} is not a finite positive rms")
        raw = sum(value * abs(value) for value in matched if math.isfinite(value))
        raw_terms[label] = raw if all(math.isfinite(value) for value in matched) else math.nan
        corrected_power += rms ** 2 - (raw if math.isfinite(raw) else 0.0)
    if not math.isfinite(corrected_power) or corrected_power < 0 or raw_power < 0:
        raise BenchError("noise total is negative or not finite")
    return {
        "raw_output": math.sqrt(raw_power),
        "output": math.sqrt(corrected_power),
        "switch_raw": {label: math.copysign(math.sqrt(abs(value)), value) for label, value in raw_terms.items()},
        "switch_corrected": {label: rms for label, (_, rms) in replacements.items()},
        "left_out": left_out,
    }


# THRESHOLD SPREAD
# The matching coefficients are those of the models that signoff's header includes,
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice: sw_mm_vth0_<device>
# gives sigma(dVth) = A / sqrt(W L mult) with W and L in um, and the poly resistor's body
# and head take sw_mm_sky130_fd_pr__res_high_po / sqrt(W L mult) and
# sw_mm_sky130_fd_pr__res_generic_po_head / sqrt(W mult). The MOS coefficients equal those of
# libs.tech/ngspice, but its res_high_po body coefficient (0.0317) is not the one simulated.
NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
HIGH_PO_LENGTH = 0.247  # leff = l + 0.247 and a head of width w + 0.1558, as the kit's high_po body
HIGH_PO_HEAD_WIDTH = 0.1558


def kit_matching(header_path):
    """Matching coefficients, high_po sheet and head resistance from the model files that the header includes."""
    try:
        with open(header_path) as handle:
            includes = re.findall(r"^\.include\s+\"?([^\s\"]+)", handle.read(), re.MULTILINE | re.IGNORECASE)
        files = {os.path.basename(path): path for path in includes}
        sheet = next(path for name, path in files.items() if name.startswith("parameters_res_"))
        texts = {}
        for key, path in (("models_global.spice", files["models_global.spice"]),
                          ("models_resistors.spice", files["models_resistors.spice"]), ("sheet", sheet)):
            with open(path) as handle:
                texts[key] = handle.read()
    except (OSError, KeyError, StopIteration) as error:
        raise BenchError(f"{header_path}: the kit's model files are not all included ({error})") from None
    matching = {"vth0": {model: float(value) for model, value in
                         re.findall(rf"sw_mm_vth0_(\w+)\s*=\s*{NUMBER}", texts["models_global.spice"])}}
    patterns = {
        "body": ("models_global.spice", rf"sw_mm_sky130_fd_pr__res_high_po\s*=\s*{NUMBER}"),
        "head": ("models_global.spice", rf"sw_mm_sky130_fd_pr__res_generic_po_head\s*=\s*{NUMBER}"),
        "sheet": ("sheet", rf"sw_sky130_fd_pr__res_high_po_rs\s*=\s*\{{\s*{NUMBER}"),
        "head_ohm": ("models_resistors.spice", rf"subckt\s+sky130_fd_pr__res_high_po\s[^$]*?rhead_ps\s*=\s*{NUMBER}"),
    }
    for key, (text, pattern) in patterns.items():
        match = re.search(pattern, texts[text])
        if not match:
            raise BenchError(f"{header_path}: no {key} of the high_po resistor in the kit's model files")
        matching[key] = float(match.group(1))
    if not matching["vth0"]:
        raise BenchError(f"{header_path}: no threshold matching coefficient in the kit's model files")
    return matching


def size(parameters, key, where):
    if key not in parameters or parameters[key] <= 0:
        raise BenchError(f"{where}: no positive {key}")
    return parameters[key]


def mos_offset(matching, name, model, parameters):
    """sigma(dVth) = A / sqrt(W L mult) of one device."""
    if model not in matching["vth0"]:
        raise BenchError(f"{name}: the kit gives {model} no threshold matching coefficient")
    area = size(parameters, "w", name) * size(parameters, "l", name) * parameters.get("mult", 1.0)
    return matching["vth0"][model] / math.sqrt(area)


def resistor_spread(matching, name, model, parameters):
    """(R, sigma_R) of one high_po resistor: R = R_sheet (l + 0.247) / w + R_head / (w + 0.1558)."""
    width = parameters.get("w")
    suffix = re.search(r"res_high_po_(\d)p(\d+)$", model)
    if width is None and suffix:
        width = float(f"{suffix.group(1)}.{suffix.group(2)}")
    if "res_high_po" not in model or not width:
        raise BenchError(f"{name}: {model} is not a high_po resistor of known width")
    length = size(parameters, "l", name)
    mult = parameters.get("mult", 1.0)
    body = matching["sheet"] * (length + HIGH_PO_LENGTH) / width
    head = matching["head_ohm"] / (width + HIGH_PO_HEAD_WIDTH)
    spread = math.hypot(body * matching["body"] / math.sqrt(width * length * mult),
                        head * matching["head"] / math.sqrt(width * mult))
    return (body + head) / mult, spread / mult


def pair_side(elements, matching, gate, drain):
    """sigma(dVth) of one side of a pair, its units weighted by width: sum (w_i / W)^2 sigma_i^2."""
    units = [(name, model, parameters) for name, nets, model, parameters in elements
             if len(nets) == 4 and nets[1] == gate and drain in (nets[0], nets[2])]
    if not units:
        raise BenchError(f"no transistor with gate {gate} on {drain}")
    total = sum(size(parameters, "w", name) for name, _, parameters in units)
    return math.sqrt(sum((parameters["w"] / total * mos_offset(matching, name, model, parameters)) ** 2
                         for name, model, parameters in units))


def resistors(elements, matching):
    return [(nets[0], nets[1], *resistor_spread(matching, name, model, parameters))
            for name, nets, model, parameters in elements if "res_" in model]


def series_chain(parts, start, end):
    """(R, sigma_R) of the one chain of resistors in series from start to end.

    Every node on the way must join exactly two resistors; a branch or two routes fail.
    """
    degree = {}
    for a, b, _, _ in parts:
        degree[a], degree[b] = degree.get(a, 0) + 1, degree.get(b, 0) + 1
    routes = []
    for first in (index for index, (a, b, _, _) in enumerate(parts) if start in (a, b)):
        total, variance, node, index = 0.0, 0.0, start, first
        while True:
            a, b, resistance, spread = parts[index]
            total, variance = total + resistance, variance + spread ** 2
            previous, node = node, b if node == a else a
            if node == end:
                routes.append((total, math.sqrt(variance)))
                break
            if degree[node] != 2 or node == start:
                break
            index = next(number for number, (c, d, _, _) in enumerate(parts)
                         if node in (c, d) and number != index)
    if len(routes) != 1:
        raise BenchError(f"the resistors from {start} to {end} are not one series chain")
    return routes[0]


def node_voltages(parts, top, bottom):
    """Nodal solution of a resistor network with top at 1 and bottom at 0."""
    nodes = sorted({node for a, b, _, _ in parts for node in (a, b)} - {top, bottom})
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    source = np.zeros(len(nodes))
    for a, b, resistance, _ in parts:
        for here, there in ((a, b), (b, a)):
            if here in index:
                conductance[index[here], index[here]] += 1 / resistance
                if there in index:
                    conductance[index[here], index[there]] -= 1 / resistance
                elif there == top:
                    source[index[here]] += 1 / resistance
    try:
        values = np.linalg.solve(conductance, source)
    except np.linalg.LinAlgError:
        raise BenchError("the resistor string has a floating node") from None
    return {top: 1.0, bottom: 0.0} | {node: float(values[index[node]]) for node in nodes}


def string_spread(elements, matching, vdd, gain):
    """d(V_k) for each string resistor at one sigma: -(dV_tap,k - dV_mid) VDDM / G, as rows."""
    parts = resistors(elements, matching)
    degree = {}
    for a, b, _, _ in parts:
        degree[a], degree[b] = degree.get(a, 0) + 1, degree.get(b, 0) + 1
    ends = [node for node, count in degree.items() if count == 1]
    tops = [node for node in ends if any(node in nets and "vddm" in nets for _, nets, _, _ in elements)]
    if len(ends) != 2 or len(tops) != 1:
        raise BenchError("the threshold string needs two ends, one of them switched to VDDM")
    top, bottom = tops[0], next(node for node in ends if node != tops[0])
    taps = []
    for number in range(1, 8):
        found = {nets[0] if nets[2] == "tap" else nets[2] for _, nets, _, _ in elements
                 if len(nets) == 4 and nets[1] == f"t{number}" and "tap" in (nets[0], nets[2])}
        if len(found) != 1:
            raise BenchError(f"tap T{number} does not select one node of the string")
        taps.append(found.pop())

    def levels(network):
        voltages = node_voltages(network, top, bottom)
        return np.array([-(voltages[tap] - voltages["mid"]) * vdd / gain for tap in taps])

    nominal = levels(parts)
    rows = []
    for number, (a, b, resistance, spread) in enumerate(parts):
        changed = list(parts)
        changed[number] = (a, b, resistance * (1 + 1e-6), spread)
        rows.append((levels(changed) - nominal) / (resistance * 1e-6) * spread)
    return np.array(rows)


def threshold_spread(netlist, matching, vdd, gain, id_over_gm, preamp_gain, levels):
    """Covariance of the seven thresholds across chips, referred to the electrode.

    The preamplifier's pair, its loads ((dR / R) I_D / g_m) and the latch over the
    preamplifier's gain shift every threshold alike. The latch's cross-coupled devices are
    taken at the weight of its input pair, which bounds their share from above; the string's resistors move each tap
    against MID; the ratio R2 / R1 of the STIM side scales every threshold. The op-amp's
    offset is stored, so it does not appear.
    """
    comparator = cell_elements(netlist, "bunstim_comparator")
    pair = math.hypot(pair_side(comparator, matching, "xp", "pa"), pair_side(comparator, matching, "xn", "pb"))
    loads = resistors(comparator, matching)
    load = math.hypot(*(spread / resistance for resistance, spread in
                        (series_chain(loads, side, "vddm") for side in ("pa", "pb")))) * id_over_gm
    latch = math.hypot(pair_side(comparator, matching, "pa", "xa"), pair_side(comparator, matching, "pb", "xb"),
                       *(mos_offset(matching, name, model, parameters) for name, nets, model, parameters in comparator
                         if len(nets) == 4 and {nets[1], nets[0]} == {"la", "lb"} or
                         len(nets) == 4 and {nets[1], nets[2]} == {"la", "lb"}))
    common = math.sqrt(pair ** 2 + load ** 2 + (latch / preamp_gain) ** 2) / gain

    string = string_spread(cell_elements(netlist, "bunstim_ladder"), matching, vdd, gain)
    network = resistors(cell_elements(netlist, "bunstim_diffnet"), matching)
    ratio = math.hypot(*(spread / resistance for resistance, spread in
                         (series_chain(network, "es", "inn"), series_chain(network, "inn", "out"))))
    levels = np.asarray(levels, dtype=float)
    covariance = common ** 2 * np.ones((7, 7)) + string.T @ string + ratio ** 2 * np.outer(levels, levels)
    parts = {"pair": pair / gain, "load": load / gain, "latch": latch / preamp_gain / gain, "common": common,
             "string": float(np.sqrt(np.diag(string.T @ string)).max()), "ratio": ratio}
    return covariance, parts


def decision_noise(subtractor, preamplifier, store, gain):
    """(v_store, v_strobe) referred to the electrode: sqrt(v_sub^2 + v_kTC^2) / G and sqrt(v_sub^2 + v_pre^2) / G.

    The store and each strobe sample the subtractor (a correlated double sample, whose
    white part counts twice in power), and the store also freezes kT/C of its capacitors.
    """
    values = (subtractor, preamplifier, store)
    if not all(math.isfinite(value) and value >= 0 for value in values) or not gain > 0:
        raise BenchError("a noise part is negative or not finite")
    return math.hypot(subtractor, store) / gain, math.hypot(subtractor, preamplifier) / gain


def phase_parameters(log, names=("vc_before", "vc_gap", "vc_after")):
    return require(read_figures(log), names, log)


def channel_figures(path):
    """Residual read at the last strobe and the latched code, from one whole-channel cycle."""
    table = read_table(path)
    if "time" not in table:
        raise BenchError(f"{path} has no time column")
    for tick in (READ_TICK, LATCH_TICK):
        if not table["time"][0] <= FIRST_CATHODIC + tick * model.TICK <= table["time"][-1]:
            raise BenchError(f"{path} ends before tick {tick}")

    def value(name, tick):
        return float(np.interp(FIRST_CATHODIC + tick * model.TICK, table["time"], table[name]))

    half = value("v(vddd)", LATCH_TICK) / 2
    bits = [value(f"v(q{bit})", LATCH_TICK) > half for bit in (2, 1, 0)]
    return value("v(e)", READ_TICK) - value("v(ret)", READ_TICK), 4 * bits[0] + 2 * bits[1] + bits[2]


def agreement(cases):
    """agree_mv: the worst |model - transistors| of the read residual over the held-out cases."""
    if not cases:
        raise BenchError("no held-out case to compare")
    differences = [abs(model_read - transistor_read) for model_read, transistor_read in cases.values()]
    if not all(math.isfinite(difference) for difference in differences):
        raise BenchError("a held-out residual is not finite")
    return max(differences) * 1e3


def environment_settings():
    settings = {}
    for key, name in (("folder", "SIGNOFF_DIR"), ("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST")):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set; run this through signoff")
        settings[key] = value
    with open(settings["header"]) as handle:
        text = handle.read()
    for key in ("vdd", "vhv"):
        match = re.search(rf"^\.param\s+{key}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise BenchError(f"{settings['header']}: no parameter {key}")
        settings[key] = float(match.group(1))
    match = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"{settings['header']}: no temperature")
    settings["temp"] = float(match.group(1))
    return settings


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main():
    try:
        environment = environment_settings()
        folder = environment["folder"]
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)

        # BLOCK RUNS
        sink_figures, sink = sink_parameters(folder, simulate(folder, "model_sink", sink_deck(environment)))
        pulses = {code: phase_parameters(simulate(folder, f"model_pulse_c{code}", pulse_deck(environment, code, False)))
                  for code in (7, 1)}
        modulated = phase_parameters(simulate(folder, "model_pulse_c7_pm", pulse_deck(environment, 7, True)))
        regulated = phase_parameters(simulate(folder, "model_regulation", regulation_deck(environment)),
                                     ("vc_before", "vc_after"))
        chain = chain_parameters(folder, simulate(folder, "model_chain", chain_deck(environment)),
                                 environment["temp"], environment["vdd"], sink_figures["r_short_ohm"],
                                 environment["netlist"])
        matching = kit_matching(environment["header"])
        levels = [(chain["mid"] - tap) / chain["gain"] for tap in chain["taps"]]
        covariance, spread = threshold_spread(environment["netlist"], matching, environment["vdd"], chain["gain"],
                                              chain["id_over_gm"], chain["preamp_gain"], levels)

        subtractor = chain["output"]
        preamplifier = chain["preamp_output"] / chain["preamp_gain"]
        noise_store, noise_strobe = decision_noise(subtractor, preamplifier, chain["store_output"], chain["gain"])
        parameters = {
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "vhv": environment["vhv"], "vdd": environment["vdd"], "temp": environment["temp"],
            "r_top_ohm": sink_figures["r_top_ohm"], "r_short_ohm": sink_figures["r_short_ohm"],
            "sink": sink,
            "i_high": [sink_figures[f"i_high_c{code}_ua"] * 1e-6 for code in range(1, 8)],
            "i_low": [sink_figures[f"i_low_c{code}_ua"] * 1e-6 for code in range(1, 8)],
            "i_or_high": sink_figures["i_or_high_ua"] * 1e-6, "i_pm_high": sink_figures["i_pm_high_ua"] * 1e-6,
            "i_or_low": sink_figures["i_or_low_ua"] * 1e-6, "i_pm_low": sink_figures["i_pm_low_ua"] * 1e-6,
            "i_probe": sink_figures["i_probe_ua"] * 1e-6,
            "chain": {key: chain[key] for key in ("gain", "opamp_offset", "preamp_offset", "drain_current",
                                                  "drain_conductance", "taps", "mid")}
            | {"threshold_covariance": covariance.tolist()},
            "noise_store_rms": noise_store, "noise_strobe_rms": noise_strobe,
            "phase": {f"c{code}": dict(zip(("before", "gap", "after"), values)) for code, values in pulses.items()}
            | {"c7_modulated": dict(zip(("before", "gap", "after"), modulated)),
               "regulation": dict(zip(("before", "after"), regulated))},
        }

        # PHASE MISMATCH
        # The net charge of the output stage's own pulses at codes 111 and 001 that the sink
        # curves do not explain, split into a fixed charge and a share of the phase charge.
        # The sink curves alone first, with no mismatch and whole shares.
        parameters.update(mismatch=0.0, mismatch_charge=0.0, modulation_share=1.0, regulation_share=1.0)
        channel = model.Channel.from_parameters(parameters)
        load = model.Load()
        unexplained = {}
        for code, (before, _, after) in pulses.items():
            target = model.dac_current(channel, code, True)
            curve_only, _ = model.phase_charge(channel, before, target, model.PHASE_TIME, load, False)
            curve_only, _ = model.phase_charge(channel, curve_only, target, model.PHASE_TIME, load, True)
            unexplained[code] = ((after - curve_only) * load.capacitance, target * model.PHASE_TIME)
        (net_full, charge_full), (net_unit, charge_unit) = unexplained[7], unexplained[1]
        parameters["mismatch"] = (net_full - net_unit) / (charge_full - charge_unit)
        parameters["mismatch_charge"] = net_full - parameters["mismatch"] * charge_full

        # MODULATION SHARE
        # What the pulse-modulation group adds to a code-111 pulse, against the sink curves.
        target = model.dac_current(channel, 7, True)
        extra = parameters["i_pm_high"]
        effects = []
        for (before, _, after), current in ((pulses[7], target), (modulated, target + extra)):
            curve_only, _ = model.phase_charge(channel, before, current, model.PHASE_TIME, load, False)
            curve_only, _ = model.phase_charge(channel, curve_only, target, model.PHASE_TIME, load, True)
            effects.append((after - before, curve_only - before))
        measured = effects[1][0] - effects[0][0]
        parameters["modulation_share"] = measured / (effects[1][1] - effects[0][1])

        # REGULATION SHARE
        before, after = regulated
        curve_only, _ = model.phase_charge(channel, before, parameters["i_or_high"], model.REGULATION_TICKS * model.TICK,
                                          load, True)
        parameters["regulation_share"] = (after - before) / (curve_only - before)
        with open(os.path.join(folder, "params.json"), "w") as handle:
            json.dump(parameters, handle, indent=1)
        channel = model.Channel.from_parameters(parameters)

        # MODEL AGAINST TRANSISTORS
        held_out, figures = {}, {}
        for name, case in HELD_OUT.items():
            load = model.Load.scaled(case["load"])
            record, _ = model.cycle(channel, case["residual"], case["code"], True, load)
            simulate(folder, f"model_{name}", channel_deck(environment, name, case))
            read, code = channel_figures(os.path.join(folder, f"{name}.txt"))
            held_out[name] = (record.read, read)
            figures.update({
                f"agree_{name}_mv": abs(record.read - read) * 1e3,
                f"res_{name}_model_mv": record.read * 1e3,
                f"res_{name}_transistor_mv": read * 1e3,
                f"code_{name}_model": record.code,
                f"code_{name}_transistor": code,
            })
        figures = {"agree_mv": agreement(held_out)} | figures
        figures.update({
            "mismatch_pct": parameters["mismatch"] * 100,
            "mismatch_fixed_pc": parameters["mismatch_charge"] * 1e12,
            "pm_effect_mv": measured * 1e3,
            "pm_share": parameters["modulation_share"],
            "or_effect_mv": (regulated[1] - regulated[0]) * 1e3,
            "or_share": parameters["regulation_share"],
            "pulse_net_mv": (pulses[7][2] - pulses[7][0]) * 1e3,
            "pulse_net_c1_mv": (pulses[1][2] - pulses[1][0]) * 1e3,
        })
        figures.update({f"i_high_c{code}_ua": sink_figures[f"i_high_c{code}_ua"] for code in range(1, 8)})
        figures.update({f"i_low_c{code}_ua": sink_figures[f"i_low_c{code}_ua"] for code in range(1, 8)})
        figures.update({name: sink_figures[name] for name in ("i_or_high_ua", "i_pm_high_ua", "i_or_low_ua",
                                                                "i_pm_low_ua", "r_top_ohm", "r_short_ohm")})
        figures.update({
            "chain_gain": chain["gain"],
            "opamp_offset_mv": chain["opamp_offset"] * 1e3,
            "drain_na": chain["drain_current"] * 1e9,
            "preamp_gain": chain["preamp_gain"],
            "preamp_offset_mv": chain["preamp_offset"] * 1e3,
        })
        figures.update({f"thr{number}_mv": level * 1e3 for number, level in
                        enumerate(model.electrode_thresholds(channel, model.Load()), start=1)})
        sigma = np.sqrt(np.diag(covariance))
        figures.update({f"sigma_thr{number}_mv": value * 1e3 for number, value in enumerate(sigma, start=1)})
        figures.update({
            "sigma_thr_mv": float(sigma.max()) * 1e3,
            "sigma_pair_mv": spread["pair"] * 1e3,
            "sigma_load_mv": spread["load"] * 1e3,
            "sigma_latch_mv": spread["latch"] * 1e3,
            "sigma_string_mv": spread["string"] * 1e3,
            "sigma_ratio_pct": spread["ratio"] * 100,
            "i_probe_ua": sink_figures["i_probe_ua"],
            "noise_raw_uv": math.hypot(chain["raw_output"], preamplifier) / chain["gain"] * 1e6,
            "noise_subtractor_uv": subtractor / chain["gain"] * 1e6,
            "noise_preamp_uv": preamplifier / chain["gain"] * 1e6,
            "noise_ktc_uv": chain["store_output"] / chain["gain"] * 1e6,
            "noise_store_uv": parameters["noise_store_rms"] * 1e6,
            "noise_strobe_uv": parameters["noise_strobe_rms"] * 1e6,
            "noise_rms_uv": math.hypot(parameters["noise_store_rms"], parameters["noise_strobe_rms"]) * 1e6,
        })
        notes = []
        for label in chain["switch_raw"]:
            raw = chain["switch_raw"][label]
            if math.isfinite(raw):
                figures[f"noise_{label}_raw_uv"] = raw / chain["gain"] * 1e6
            else:
                notes.append(f"the raw noise term of the {label.replace('_', ' ')} switch is nan")
            figures[f"noise_{label}_uv"] = chain["switch_corrected"][label] / chain["gain"] * 1e6
        figures["noise_left_out"] = len(chain["left_out"])
        notes += [f"noise term left out, nan from a 5 V device outside the path: {name}" for name in chain["left_out"]]
        print_figures(figures)
        for note in notes:
            print(note)
        print("noise_rms_uv is an estimate from .noise of the subtractor, the comparator's preamplifier and its "
              "store switches, referred to the electrode, for one decision, with each 5 V switch in the path taken "
              "as 4kT Ron from its operating point")
        print("sigma_thr_mv is the model's threshold spread from the devices' areas and the kit's matching "
              "coefficients, not a mismatch simulation")
    except (BenchError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
