#!/usr/bin/env python3
import argparse
import json
import math
import os
import sys
import time
from dataclasses import dataclass, field

import numpy as np

TICK = 0.5e-6
PHASE_TIME = 20 * TICK
REGULATION_TIME = 10 * TICK
SHORT_TIME = 27 * TICK
DRAIN_TO_READ = 7.5 * TICK  # MEAS rises at tick 52; the residual is read at tick 59.5
DRAIN_TIME = 8 * TICK  # MEAS falls at the latch, tick 60
NOMINAL_RESISTANCE = 1e3
NOMINAL_CAPACITANCE = 10e-9
SHORT_BAND = (3, 4)
SETTLED_BAND = 25e-3
STEPS = 24


class ModelError(Exception):
    pass


@dataclass
class Load:
    resistance: float = NOMINAL_RESISTANCE
    capacitance: float = NOMINAL_CAPACITANCE

    @classmethod
    def scaled(cls, factor):
        return cls(NOMINAL_RESISTANCE * factor, NOMINAL_CAPACITANCE / factor)


@dataclass
class Channel:
    vhv: float
    r_top: float
    r_short: float
    sink_voltage: np.ndarray  # compliance curve, code 111 high range
    sink_cathodic: np.ndarray
    sink_anodic: np.ndarray
    curve_voltage: float  # where the code currents below were taken
    high_currents: list  # codes 0 to 7
    low_currents: list
    regulation_current: dict  # by range, True for high
    modulation_current: dict
    modulation_share: float  # charge of a modulated phase's extra group against its DC current
    regulation_share: float  # charge of a regulation against its DC current
    mismatch: float  # net charge as a share of the phase charge, beyond the sink curves
    mismatch_charge: float  # and the fixed part of it, coulombs
    drain_current: float  # drawn by the subtractor through STIM, at zero residual
    drain_conductance: float
    thresholds: list  # residual thresholds 1 to 7, volts
    noise_rms: float
    tables: dict = field(default_factory=dict, repr=False)  # sink tables by current, load and phase

    @classmethod
    def from_parameters(cls, parameters):
        try:
            sink = parameters["sink"]
            chain = parameters["chain"]
            channel = cls(
                vhv=float(parameters["vhv"]),
                r_top=float(parameters["r_top_ohm"]),
                r_short=float(parameters["r_short_ohm"]),
                sink_voltage=np.array(sink["voltage"], dtype=float),
                sink_cathodic=np.array(sink["cathodic"], dtype=float),
                sink_anodic=np.array(sink["anodic"], dtype=float),
                curve_voltage=float(sink["curve_voltage"]),
                high_currents=[0.0] + [float(value) for value in parameters["i_high"]],
                low_currents=[0.0] + [float(value) for value in parameters["i_low"]],
                regulation_current={True: float(parameters["i_or_high"]), False: float(parameters["i_or_low"])},
                modulation_current={True: float(parameters["i_pm_high"]), False: float(parameters["i_pm_low"])},
                modulation_share=float(parameters["modulation_share"]),
                regulation_share=float(parameters["regulation_share"]),
                mismatch=float(parameters["mismatch"]),
                mismatch_charge=float(parameters["mismatch_charge"]),
                drain_current=float(chain["drain_current"]),
                drain_conductance=float(chain["drain_conductance"]),
                thresholds=thresholds(chain["taps"], chain["mid"], chain["gain"], chain["opamp_offset"],
                                      chain["preamp_offset"], stored=chain.get("stored", True)),
                noise_rms=float(parameters["noise_rms"]),
            )
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"parameters: {error!r}") from None
        if len(channel.high_currents) != 8 or len(channel.low_currents) != 8:
            raise ModelError("parameters: seven code currents a range are needed")
        values = [channel.vhv, channel.r_top, channel.r_short, channel.mismatch, channel.mismatch_charge,
                  channel.modulation_share, channel.regulation_share,
                  channel.drain_current,
                  channel.noise_rms, *channel.high_currents, *channel.low_currents, *channel.thresholds]
        if not len(channel.sink_voltage) == len(channel.sink_cathodic) == len(channel.sink_anodic) >= 2:
            raise ModelError("parameters: the sink curves differ in length")
        curves = np.concatenate([channel.sink_voltage, channel.sink_cathodic, channel.sink_anodic])
        if not all(math.isfinite(value) for value in values) or not np.all(np.isfinite(curves)):
            raise ModelError("parameters: a value is not finite")
        if channel.noise_rms < 0:
            raise ModelError("parameters: negative noise")
        return channel


# OUTPUT STAGE
def dac_current(channel, code, high_range):
    """I = I(code) as measured for the range at the curve voltage, so the DAC's gain error is kept."""
    return (channel.high_currents if high_range else channel.low_currents)[code]


def sink_compliance(channel, target, voltage, anodic=False):
    """I(V) = I_target * I_111(V) / I_111(V_curve): the code-111 curve scaled to the target current."""
    curve = channel.sink_anodic if anodic else channel.sink_cathodic
    reference = np.interp(channel.curve_voltage, channel.sink_voltage, curve)
    return target * np.interp(voltage, channel.sink_voltage, curve) / reference


def sink_table(channel, target, load, anodic):
    """Current against residual Vc, solving I = I_sink(VHV - I (R_top + R) -/+ Vc) by bisection.

    The sink sits on STIM in a cathodic phase (V = VHV - I R + Vc) and on RET in an
    anodic one (V = VHV - I R - Vc).
    """
    residuals = np.linspace(-12.0, 12.0, 481)
    sign = -1.0 if anodic else 1.0
    series = channel.r_top + load.resistance
    low = np.zeros_like(residuals)
    high = np.full_like(residuals, 2.0 * target + 1e-9)
    for _ in range(40):
        middle = 0.5 * (low + high)
        excess = sink_compliance(channel, target, channel.vhv - middle * series + sign * residuals, anodic) - middle
        low = np.where(excess > 0, middle, low)
        high = np.where(excess > 0, high, middle)
    return residuals, 0.5 * (low + high)


def phase_charge(channel, residual, target, duration, load, anodic):
    """dVc/dt = +/- I(Vc) / C over the phase; returns the new Vc and the lowest I / I_target.

    A ratio well under one means that the sink left compliance.
    """
    if target <= 0:
        return residual, 1.0
    key = (target, load.resistance, anodic)
    if key not in channel.tables:
        channel.tables[key] = sink_table(channel, target, load, anodic)
    residuals, currents = channel.tables[key]
    sign = 1.0 if anodic else -1.0
    step = duration / STEPS
    lowest = 1.0
    for _ in range(STEPS):
        first = np.interp(residual, residuals, currents)
        second = np.interp(residual + sign * first * step / (2 * load.capacitance), residuals, currents)
        lowest = min(lowest, first / target, second / target)
        residual += sign * second * step / load.capacitance
    return residual, lowest


def phase_mismatch(channel, target, load):
    """dVc = (Q_0 + m I_target T_phase) / C: net charge of a pulse beyond what the sink curves give."""
    return (channel.mismatch_charge + channel.mismatch * target * PHASE_TIME) / load.capacitance


# MEASUREMENT
def chain_drain(channel, residual, duration, load):
    """dVc = (I_0 + g Vc) t / C: the subtractor's reference side draws through STIM."""
    return (channel.drain_current + channel.drain_conductance * residual) * duration / load.capacitance


def thresholds(taps, mid, gain, opamp_offset, preamp_offset, stored=True):
    """V_k = (V_mid - V_tap,k) / G, plus V_os,amp (1 + G) / G + V_os,pre / G when not stored.

    The chain stores its offset with its inputs at VSS before every window, so the
    op-amp and preamplifier offsets drop out of the stored comparison.
    """
    if len(taps) != 7 or gain <= 0:
        raise ModelError("thresholds: seven taps and a positive gain are needed")
    offset = 0.0 if stored else opamp_offset * (1 + gain) / gain + preamp_offset / gain
    return [(mid - tap) / gain + offset for tap in taps]


def classification_noise(channel, cycles, seed):
    """v_n ~ N(0, sigma_n) a window, sigma_n being the .noise estimate referred to the electrode."""
    if channel.noise_rms == 0:
        return np.zeros(cycles)
    return np.random.default_rng(seed).normal(0.0, channel.noise_rms, cycles)


def classify(residual, levels):
    """Binary search of the sequencer: Q2 against threshold 4, Q1 against 2 + 4 Q2, Q0 against 1 + 4 Q2 + 2 Q1."""
    q2 = residual > levels[3]
    q1 = residual > levels[1 + 4 * q2]
    q0 = residual > levels[4 * q2 + 2 * q1]
    return 4 * q2 + 2 * q1 + q0


# ACTIONS
def electrode_short(residual, channel, load):
    """Vc(t) = Vc exp(-t / ((R + 2 R_short) C)), both electrodes to VSS for 13.5 us."""
    tau = (load.resistance + 2 * channel.r_short) * load.capacitance
    return residual * math.exp(-SHORT_TIME / tau)


def offset_regulation(channel, residual, code, high_range, load):
    """dVc = -/+ k I_or T_or / C, against the sign of the residual (codes 001, 010 anodic; 101, 110 cathodic).

    k is the regulation share, the charge of one regulation of the output stage against
    what its DC current gives.
    """
    anodic = code < 4
    current = channel.regulation_current[high_range] * channel.regulation_share
    return phase_charge(channel, residual, current, REGULATION_TIME, load, anodic)


def pulse_modulation(code):
    """Code 111 adds k I_pm to the next cathodic phase and code 000 to the next anodic one.

    k is the modulation share, the charge that the group adds to a pulse of the output
    stage against what its DC current gives.
    """
    return {7: "cathodic", 0: "anodic"}.get(code)


def action_name(code):
    return {0: "modulate", 7: "modulate", 3: "short", 4: "short"}.get(code, "regulate")


# CYCLE
@dataclass
class Cycle:
    code: int
    action: str
    read: float
    end: float
    compliance: float


def cycle(channel, residual, code_setting, high_range, load, owed=None, noise=0.0):
    """One 45 us cycle: cathodic, gap, anodic, window and action. Returns the cycle and the owed modulation."""
    target = dac_current(channel, code_setting, high_range)
    extra = channel.modulation_current[high_range] * channel.modulation_share
    residual, cathodic = phase_charge(channel, residual, target + extra * (owed == "cathodic"), PHASE_TIME, load, False)
    residual, anodic = phase_charge(channel, residual, target + extra * (owed == "anodic"), PHASE_TIME, load, True)
    residual += phase_mismatch(channel, target, load)

    read = residual + chain_drain(channel, residual, DRAIN_TO_READ, load)
    code = classify(read + noise, channel.thresholds)
    residual += chain_drain(channel, residual, DRAIN_TIME, load)

    lowest = min(cathodic, anodic)
    if code in SHORT_BAND:
        residual = electrode_short(residual, channel, load)
    elif pulse_modulation(code) is None:
        residual, regulation = offset_regulation(channel, residual, code, high_range, load)
        lowest = min(lowest, regulation)
    return Cycle(code, action_name(code), read, residual, lowest), pulse_modulation(code)


def train(channel, residual, cycles, code_setting=7, high_range=True, load=None, seed=1):
    load = load or Load()
    noise = classification_noise(channel, cycles, seed)
    owed = None
    records = []
    for number in range(cycles):
        record, owed = cycle(channel, residual, code_setting, high_range, load, owed, float(noise[number]))
        records.append(record)
        residual = record.end
    return records


def convergence(records, band=SETTLED_BAND, compliance_floor=0.98):
    """First cycle from which every read residual stays inside the band, and why a train fails."""
    reads = np.array([record.read for record in records])
    outside = np.nonzero(np.abs(reads) > band)[0]
    settled = 0 if outside.size == 0 else int(outside[-1]) + 1
    lowest = min(record.compliance for record in records)
    if settled < len(records) - len(records) // 4:
        return settled + 1, "converges", lowest
    if lowest < compliance_floor:
        return None, "sink out of compliance", lowest
    tail = [record.code for record in records[-len(records) // 4:]]
    if len(set(tail)) > 1:
        return None, "limit cycle " + ",".join(f"{code:03b}" for code in sorted(set(tail))), lowest
    return None, "residual outside the band", lowest


# COMMAND LINE
def load_parameters(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no parameter file")
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    return Channel.from_parameters(parameters)


def residual_value(text):
    """A residual in the specification's units: 85m, -65m, 0."""
    scale = {"m": 1e-3, "u": 1e-6}.get(text[-1:], 1.0)
    number = text[:-1] if scale != 1.0 else text
    try:
        return float(number) * scale
    except ValueError:
        raise ModelError(f"residual {text!r} is not a number") from None


def print_cycles(channel, residual, cycles, load):
    print("cycle  code  action    residual_mv  charge_pc")
    for number, record in enumerate(train(channel, residual, cycles, load=load), start=1):
        print(f"{number:5d}  {record.code:03b}   {record.action:<8s}  {record.end * 1e3:11.3f}  "
              f"{record.end * load.capacitance * 1e12:9.2f}")


def print_loads(channel, residual, cycles):
    print(f"\nload sweep from {residual * 1e3:g} mV, {cycles} cycles, high range, code 111")
    print("load_k  r_ohm  c_nf   result                     cycles  last_mv  lowest_sink")
    for factor in np.round(np.arange(0.2, 2.61, 0.2), 2):
        load = Load.scaled(factor)
        records = train(channel, residual, cycles, load=load)
        settled, verdict, lowest = convergence(records)
        count = "-" if settled is None else str(settled)
        print(f"{factor:6.1f}  {load.resistance:5.0f}  {load.capacitance * 1e9:5.2f}  {verdict:<25s}  {count:>6s}  "
              f"{records[-1].read * 1e3:7.2f}  {lowest:11.3f}")


def benchmark(channel, cycles):
    start = time.perf_counter()
    train(channel, 0.0, cycles)
    elapsed = time.perf_counter() - start
    print(f"\nbenchmark: {cycles} cycles in {elapsed:.2f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="cycle model of the bunstim channel")
    parser.add_argument("parameters", help="params.json written by the model bench")
    parser.add_argument("--residual", default="0", help="starting residual, for example 85m")
    parser.add_argument("--cycles", type=int, default=8)
    parser.add_argument("--train", type=int, default=400, help="cycles in each load of the sweep")
    parser.add_argument("--benchmark", type=int, default=10000)
    arguments = parser.parse_args(argv)
    try:
        channel = load_parameters(arguments.parameters)
        residual = residual_value(arguments.residual)
        print_cycles(channel, residual, arguments.cycles, Load())
        print_loads(channel, residual, arguments.train)
        benchmark(channel, arguments.benchmark)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
