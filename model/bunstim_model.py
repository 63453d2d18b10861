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
REGULATION_TICKS = 10
SHORT_TIME = 27 * TICK
WINDOW_STROBES = (5.5 * TICK, 6.5 * TICK, 7.5 * TICK)  # after MEAS rises at tick 52
DRAIN_TIME = 8 * TICK  # MEAS falls at the latch, tick 60
NOMINAL_RESISTANCE = 1e3
NOMINAL_CAPACITANCE = 10e-9
SHORT_BAND = (3, 4)
SETTLED_BAND = 25e-3
STEPS = 24
GRID = np.linspace(-12.0, 12.0, 4801)  # starting residuals of the tabulated phases

# IMPEDANCE-MEASUREMENT MODE
PROBE_CURRENT = 20e-6
PROBE_TIME = 23 * TICK  # PRB and MEAS high from the probe's first tick up to its latch
PROBE_STROBES = (20.5 * TICK, 21.5 * TICK, 22.5 * TICK)
SETTLE_TIME = 160 * TICK
PROBE_SHORT_TIME = 100 * TICK
SMALL_ELECTRODE_TICKS = {6: 6, 7: 4}  # regulation of codes 001, 010, 101, 110 by band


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
    thresholds: np.ndarray  # residual thresholds 1 to 7 as the chain reads STIM - RET, volts
    threshold_covariance: np.ndarray  # of the thresholds across chips, volts squared
    noise_store: float  # rms, shared by the three decisions of a window
    noise_strobe: float  # rms, of each decision alone
    probe_current: float
    tables: dict = field(default_factory=dict, repr=False)  # phase maps by current, load, phase and time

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
                thresholds=thresholds(chain["taps"], float(chain["mid"]), float(chain["gain"]),
                                      float(chain["preamp_offset"])),
                threshold_covariance=np.array(chain["threshold_covariance"], dtype=float),
                noise_store=float(parameters["noise_store_rms"]),
                noise_strobe=float(parameters["noise_strobe_rms"]),
                probe_current=float(parameters["i_probe"]),
            )
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"parameters: {error!r}") from None
        if len(channel.high_currents) != 8 or len(channel.low_currents) != 8:
            raise ModelError("parameters: seven code currents a range are needed")
        values = [channel.vhv, channel.r_top, channel.r_short, channel.mismatch, channel.mismatch_charge,
                  channel.modulation_share, channel.regulation_share, channel.drain_current,
                  channel.drain_conductance, channel.noise_store, channel.noise_strobe, channel.probe_current,
                  *channel.high_currents, *channel.low_currents, *channel.thresholds]
        if not len(channel.sink_voltage) == len(channel.sink_cathodic) == len(channel.sink_anodic) >= 2:
            raise ModelError("parameters: the sink curves differ in length")
        curves = np.concatenate([channel.sink_voltage, channel.sink_cathodic, channel.sink_anodic,
                                 channel.threshold_covariance.ravel()])
        if not all(math.isfinite(value) for value in values) or not np.all(np.isfinite(curves)):
            raise ModelError("parameters: a value is not finite")
        if channel.noise_store < 0 or channel.noise_strobe < 0:
            raise ModelError("parameters: negative noise")
        if channel.probe_current <= 0:
            raise ModelError("parameters: the probe current must be positive")
        covariance = channel.threshold_covariance
        if covariance.shape != (7, 7) or not np.allclose(covariance, covariance.T, rtol=1e-9, atol=1e-15):
            raise ModelError("parameters: the threshold covariance must be a symmetric 7 by 7 matrix")
        if np.linalg.eigvalsh(covariance).min() < -1e-9 * max(covariance.max(), 1e-30):
            raise ModelError("parameters: the threshold covariance has a negative variance")
        return channel


def scalar_or_array(value, like):
    return float(value) if np.ndim(like) == 0 else value


# OUTPUT STAGE
def dac_current(channel, code, high_range):
    """I = I(code) as measured for the range at the curve voltage, so the DAC's gain error is kept."""
    currents = np.array(channel.high_currents if high_range else channel.low_currents)
    return scalar_or_array(currents[np.asarray(code, dtype=int)], code)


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
    sign = -1.0 if anodic else 1.0
    series = channel.r_top + load.resistance
    low = np.zeros_like(GRID)
    high = np.full_like(GRID, 2.0 * target + 1e-9)
    for _ in range(40):
        middle = 0.5 * (low + high)
        excess = sink_compliance(channel, target, channel.vhv - middle * series + sign * GRID, anodic) - middle
        low = np.where(excess > 0, middle, low)
        high = np.where(excess > 0, high, middle)
    return 0.5 * (low + high)


def phase_map(channel, target, duration, load, anodic):
    """dVc/dt = +/- I(Vc) / C over the phase from every residual of the grid (midpoint steps).

    Returns the residual at the end and the lowest I / I_target on the way.
    """
    key = (target, duration, load.resistance, load.capacitance, anodic)
    if key not in channel.tables:
        currents = sink_table(channel, target, load, anodic)
        sign = 1.0 if anodic else -1.0
        step = duration / STEPS
        residual = GRID.copy()
        lowest = np.ones_like(GRID)
        for _ in range(STEPS):
            first = np.interp(residual, GRID, currents)
            second = np.interp(residual + sign * first * step / (2 * load.capacitance), GRID, currents)
            lowest = np.minimum(lowest, np.minimum(first, second) / target)
            residual = residual + sign * second * step / load.capacitance
        channel.tables[key] = (residual, lowest)
    return channel.tables[key]


def phase_charge(channel, residual, target, duration, load, anodic):
    """Vc after a phase or regulation of the sink, and the lowest I / I_target in it.

    A ratio well under one means that the sink left compliance. Targets and times may
    differ from train to train.
    """
    start = np.asarray(residual, dtype=float)
    targets, durations, anodics = np.broadcast_arrays(np.asarray(target, dtype=float),
                                                      np.asarray(duration, dtype=float),
                                                      np.asarray(anodic, dtype=bool))
    targets, durations, anodics = (np.broadcast_to(value, start.shape) for value in (targets, durations, anodics))
    end = start.copy()
    lowest = np.ones(start.shape)
    for current, length, side in set(zip(targets.flat, durations.flat, anodics.flat)):
        if current <= 0 or length <= 0:
            continue
        chosen = (targets == current) & (durations == length) & (anodics == side)
        ends, lows = phase_map(channel, float(current), float(length), load, bool(side))
        end[chosen] = np.interp(start[chosen], GRID, ends)
        lowest[chosen] = np.interp(start[chosen], GRID, lows)
    return scalar_or_array(end, residual), scalar_or_array(lowest, residual)


def phase_mismatch(channel, target, load):
    """dVc = (Q_0 + m I_target T_phase) / C: net charge of a pulse beyond what the sink curves give."""
    return (channel.mismatch_charge + channel.mismatch * target * PHASE_TIME) / load.capacitance


# MEASUREMENT
def chain_current(channel, residual):
    """I = I_0 + g Vc: the subtractor's reference side draws this through STIM while MEAS is high."""
    return channel.drain_current + channel.drain_conductance * residual


def chain_drain(channel, residual, duration, load):
    """dVc = (I_0 + g Vc) t / C."""
    return chain_current(channel, residual) * duration / load.capacitance


def readings(channel, residual, load, strobes, source=0.0):
    """STIM - RET at each strobe: Vc(t) + (I_s + I_chain) R, with Vc(t) = Vc + (I_s + I_chain) t / C.

    I_s is the probe current, zero in a window. RET sits on its short switch, whose drop
    the subtractor does not see because it reads RET itself.
    """
    residual = np.asarray(residual, dtype=float)[..., None]
    current = source + chain_current(channel, residual)
    electrode = residual + current * np.asarray(strobes) / load.capacitance
    return electrode + (source + chain_current(channel, electrode)) * load.resistance


def thresholds(taps, mid, gain, preamp_offset):
    """V_k = (V_mid - V_tap,k) / G - V_os,pre / G.

    The chain stores its offset on the coupling capacitors ahead of the preamplifier, with
    its inputs at VSS, so the op-amp's offset drops out and the preamplifier's stays.
    V_os,pre is (V_PB - V_PA) / A_pre with both inputs equal, which acts as XP - XN.
    """
    if len(taps) != 7 or gain <= 0:
        raise ModelError("thresholds: seven taps and a positive gain are needed")
    return np.array([(mid - float(tap)) / gain - preamp_offset / gain for tap in taps])


THRESHOLD_STROBE = (2, 1, 2, 0, 2, 1, 2)  # decision that weighs each threshold in the search


def electrode_thresholds(channel, load, levels=None):
    """The residual at MEAS's rise that each decision reads as its threshold, at this load.

    Readings are affine in the residual, so V_k = (L_k - r_k(0)) / (r_k(1) - r_k(0)).
    """
    levels = channel.thresholds if levels is None else np.asarray(levels)
    offset = readings(channel, 0.0, load, WINDOW_STROBES)[list(THRESHOLD_STROBE)]
    slope = readings(channel, 1.0, load, WINDOW_STROBES)[list(THRESHOLD_STROBE)] - offset
    return (levels - offset) / slope


def chip_offsets(channel, chips, seed):
    """Threshold offsets of each chip, drawn once from the covariance of the thresholds."""
    values, vectors = np.linalg.eigh(channel.threshold_covariance)
    root = vectors * np.sqrt(np.clip(values, 0.0, None))
    return np.random.default_rng(seed).standard_normal((chips, 7)) @ root.T


def decision_noise(channel, rng, shape):
    """v_n,i = v_store + v_strobe,i for the three decisions of a window.

    The store and each strobe sample the chain (a correlated double sample), and the
    store also freezes kT/C of its capacitors, so every decision of a window shares v_store.
    """
    store = rng.normal(0.0, channel.noise_store, shape) if channel.noise_store else np.zeros(shape)
    strobe = rng.normal(0.0, channel.noise_strobe, (*shape, 3)) if channel.noise_strobe else np.zeros((*shape, 3))
    return store[..., None] + strobe


def classify(readings, levels):
    """Binary search of the sequencer: Q2 against threshold 4, Q1 against 2 + 4 Q2, Q0 against 1 + 4 Q2 + 2 Q1.

    Each decision reads its own strobe's value.
    """
    values = np.asarray(readings, dtype=float)
    if values.ndim == 0 or values.shape[-1] != 3:
        values = np.repeat(values[..., None], 3, axis=-1)
    levels = np.broadcast_to(np.asarray(levels, dtype=float), (*values.shape[:-1], 7))
    q2 = values[..., 0] > levels[..., 3]
    q1 = values[..., 1] > np.take_along_axis(levels, (1 + 4 * q2)[..., None], -1)[..., 0]
    q0 = values[..., 2] > np.take_along_axis(levels, (4 * q2 + 2 * q1)[..., None], -1)[..., 0]
    code = 4 * q2 + 2 * q1 + q0
    return int(code) if np.ndim(code) == 0 else code


# ACTIONS
def electrode_short(residual, channel, load, duration=SHORT_TIME):
    """Vc(t) = Vc exp(-t / ((R + 2 R_short) C)), both electrodes to VSS (13.5 us in a cycle)."""
    tau = (load.resistance + 2 * channel.r_short) * load.capacitance
    return residual * math.exp(-duration / tau)


def offset_regulation(channel, residual, code, high_range, load, ticks=REGULATION_TICKS):
    """dVc = -/+ k I_or T_or / C, against the sign of the residual (codes 001, 010 anodic; 101, 110 cathodic).

    k is the regulation share, the charge of one regulation of the output stage against
    what its DC current gives.
    """
    current = channel.regulation_current[high_range] * channel.regulation_share
    return phase_charge(channel, residual, current, np.asarray(ticks) * TICK, load, np.asarray(code) < 4)


def regulation_ticks(code, band):
    """10 ticks, or 6 and 4 for codes 001, 010, 101, 110 in bands 110 and 111 (a small electrode)."""
    code, band = np.asarray(code), np.asarray(band)
    inner = (code != 0) & (code != 7)
    ticks = np.where(band == 7, SMALL_ELECTRODE_TICKS[7], SMALL_ELECTRODE_TICKS[6])
    return np.where(small_electrode(band) & inner, ticks, REGULATION_TICKS)


def small_electrode(band):
    """Bands 110 and 111 of a measured train; -1 stands for a train without the mode."""
    return np.asarray(band) >= 6


def pulse_modulation(code, band=-1):
    """Code 111 owes k I_pm to the next cathodic phase (+1) and code 000 to the next anodic one (-1).

    k is the modulation share. On a small electrode an offset regulation takes its place.
    """
    code = np.asarray(code)
    owed = np.where(code == 7, 1, np.where(code == 0, -1, 0)) * ~small_electrode(band)
    return int(owed) if owed.ndim == 0 else owed


def action_name(code, band=-1):
    if code in SHORT_BAND:
        return "short"
    return "modulate" if pulse_modulation(code, band) else "regulate"


# IMPEDANCE-MEASUREMENT MODE
def code_limit(band, high_range):
    """Largest code for the band: 111, 111, 100, 011 in bands 100 to 111 at high range,
    111 in each of them at low range, and 000 below 0 mV."""
    band = np.asarray(band)
    high = np.select([band == 6, band == 7], [4, 3], 7)
    limit = np.where(band < 4, 0, high if high_range else 7)
    return int(limit) if limit.ndim == 0 else limit


def code_in_use(code, band, high_range):
    """min(CODE, limit); a band below 0 mV also raises IMERR."""
    used = np.minimum(code, code_limit(band, high_range))
    error = np.asarray(band) < 4
    return (int(used), bool(error)) if used.ndim == 0 else (used, error)


@dataclass
class Probe:
    band: object
    readings: object  # STIM - RET at the three strobes
    end: object  # Vc when the probe stops
    left: object  # Vc after the 100 ticks of short


def probe(channel, load, levels=None, noise=0.0, before=0.0):
    """The mode's measurement ahead of a train.

    Both shorts close for 160 ticks, which discharges what a train left. The probe then
    sources I_P into STIM for 23 ticks with RET on its short, MEAS high from its first
    tick, and the search strobes at 20.5, 21.5 and 22.5 ticks, so STIM - RET =
    Vc + I_P (R + t / C) plus the chain's part. Both shorts then close for 100 ticks.
    """
    levels = channel.thresholds if levels is None else levels
    start = electrode_short(np.asarray(before, dtype=float), channel, load, SETTLE_TIME)
    values = readings(channel, start, load, PROBE_STROBES, channel.probe_current)
    band = classify(values + noise, levels)
    end = start + (channel.probe_current + chain_current(channel, start)) * PROBE_TIME / load.capacitance
    left = electrode_short(end, channel, load, PROBE_SHORT_TIME)
    return Probe(band, values, scalar_or_array(end, before), scalar_or_array(left, before))


# CYCLE
@dataclass
class Cycle:
    code: int
    action: str
    read: float  # Vc at the last strobe
    end: float
    compliance: float


@dataclass
class Trains:
    reads: np.ndarray  # cycles by trains
    codes: np.ndarray
    ends: np.ndarray
    compliance: np.ndarray
    band: np.ndarray  # -1 without the mode
    code: np.ndarray  # code in use
    error: np.ndarray
    start: np.ndarray  # residual as the first cycle starts


def step(channel, residual, code, high_range, load, owed, noise, levels, band):
    """One 45 us cycle of every train: cathodic, gap, anodic, window and action.

    residual, code, owed and band hold one value a train, noise three (one a decision)
    and levels seven. Returns the read residual, latched code, residual at the end,
    lowest sink ratio and the modulation owed to the next cycle.
    """
    target = dac_current(channel, code, high_range)
    extra = channel.modulation_current[high_range] * channel.modulation_share
    residual, cathodic = phase_charge(channel, residual, target + extra * (owed > 0), PHASE_TIME, load, False)
    residual, anodic = phase_charge(channel, residual, target + extra * (owed < 0), PHASE_TIME, load, True)
    residual = residual + phase_mismatch(channel, target, load)

    values = readings(channel, residual, load, WINDOW_STROBES)
    read = residual + chain_drain(channel, residual, WINDOW_STROBES[-1], load)
    latched = classify(values + noise, levels)
    residual = residual + chain_drain(channel, residual, DRAIN_TIME, load)

    lowest = np.minimum(cathodic, anodic)
    shorted = (latched == 3) | (latched == 4)
    owed = pulse_modulation(latched, band)
    regulated = ~shorted & (owed == 0)
    after, regulation = offset_regulation(channel, residual, latched, high_range, load,
                                          np.where(regulated, regulation_ticks(latched, band), 0))
    residual = np.where(shorted, electrode_short(residual, channel, load), after)
    return read, latched, residual, np.minimum(lowest, regulation), owed


def run(channel, start, cycles, code=7, high_range=True, load=None, offsets=None, mode=False, seed=1,
        before=0.0):
    """Trains from each start (and each chip's threshold offsets), with or without the mode.

    With the mode on every train is measured first, and a start is placed on the
    electrode after the probe's short, on top of what the probe left.
    """
    load = load or Load()
    start = np.atleast_1d(np.asarray(start, dtype=float))
    offsets = np.zeros((start.size, 7)) if offsets is None else np.broadcast_to(offsets, (start.size, 7))
    levels = channel.thresholds + offsets
    rng = np.random.default_rng(seed)
    probe_noise = decision_noise(channel, rng, (start.size,))
    window_noise = decision_noise(channel, rng, (cycles, start.size))
    if mode:
        measured = probe(channel, load, levels, probe_noise, before)
        band = np.asarray(measured.band)
        used, error = code_in_use(code, band, high_range)
        residual = start + measured.left
    else:
        band = np.full(start.size, -1)
        used, error = np.full(start.size, code), np.zeros(start.size, dtype=bool)
        residual = start.copy()
    first = residual.copy()

    owed = np.zeros(start.size, dtype=int)
    reads, codes, ends, compliance = (np.empty((cycles, start.size)) for _ in range(4))
    for number in range(cycles):
        reads[number], codes[number], residual, compliance[number], owed = step(
            channel, residual, used, high_range, load, owed, window_noise[number], levels, band)
        ends[number] = residual
    return Trains(reads, codes.astype(int), ends, compliance, band, used, error, first)


def train(channel, residual, cycles, code_setting=7, high_range=True, load=None, seed=1, mode=False):
    trains = run(channel, residual, cycles, code_setting, high_range, load, mode=mode, seed=seed)
    band = int(trains.band[0])
    return [Cycle(int(trains.codes[number, 0]), action_name(int(trains.codes[number, 0]), band),
                  float(trains.reads[number, 0]), float(trains.ends[number, 0]), float(trains.compliance[number, 0]))
            for number in range(cycles)]


def cycle(channel, residual, code_setting, high_range, load, owed=0, noise=0.0, band=-1):
    """One cycle of one train with the nominal thresholds. Returns the cycle and the owed modulation."""
    read, latched, end, lowest, owed = step(channel, np.array([residual], dtype=float), code_setting, high_range,
                                            load, np.array([owed]), np.full((1, 3), noise), channel.thresholds,
                                            np.array([band]))
    code = int(latched[0])
    return Cycle(code, action_name(code, band), float(read[0]), float(end[0]), float(lowest[0])), int(owed[0])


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


def settled_from(reads, window=3, band=SETTLED_BAND):
    """True for each train whose reads stay within the band from the given window on (counted from 1)."""
    if reads.shape[0] < window:
        raise ModelError(f"a train of {reads.shape[0]} cycles has no window {window}")
    return np.all(np.abs(reads[window - 1:]) <= band, axis=0)


# COMMAND LINE
def load_parameters(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no parameter file")
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    if not isinstance(parameters, dict):
        raise ModelError(f"{path}: not a parameter set")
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


def print_probes(channel, factors=(0.2, 1.0, 2.6)):
    print("\nprobe, nominal thresholds, no noise")
    print("load_k  stim_ret_mv (three strobes)  band  code_high  code_low  imerr  left_pc")
    for factor in factors:
        load = Load.scaled(factor)
        measured = probe(channel, load)
        high, error = code_in_use(7, measured.band, True)
        low, _ = code_in_use(7, measured.band, False)
        values = " ".join(f"{value * 1e3:7.2f}" for value in measured.readings)
        print(f"{factor:6.1f}  {values:>27s}  {measured.band:03b}   {high:03b}        {low:03b}       "
              f"{int(error)}      {measured.left * load.capacitance * 1e12:7.2f}")


def print_loads(channel, residual, cycles):
    print(f"\nload sweep from {residual * 1e3:g} mV, {cycles} cycles, high range, code 111, nominal thresholds")
    print("load_k  r_ohm  c_nf   mode  code  result                     cycles  last_mv  lowest_sink")
    for factor in np.round(np.arange(0.2, 2.61, 0.2), 2):
        load = Load.scaled(factor)
        for mode in (False, True):
            records = train(channel, residual, cycles, load=load, mode=mode)
            code = run(channel, residual, 1, load=load, mode=mode).code[0]
            settled, verdict, lowest = convergence(records)
            count = "-" if settled is None else str(settled)
            print(f"{factor:6.1f}  {load.resistance:5.0f}  {load.capacitance * 1e9:5.2f}  {'on' if mode else 'off':>4s}  "
                  f"{code:03b}   {verdict:<25s}  {count:>6s}  {records[-1].read * 1e3:7.2f}  {lowest:11.3f}")


def benchmark(channel, cycles):
    start = time.perf_counter()
    train(channel, 0.0, cycles)
    elapsed = time.perf_counter() - start
    print(f"\nbenchmark: {cycles} cycles of one train in {elapsed:.2f} s")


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
        print_probes(channel)
        print_loads(channel, residual, arguments.train)
        benchmark(channel, arguments.benchmark)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
