# ==================================================================
# model.py  Level error and noise model of the macro
# ==================================================================

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import integrate, optimize

from . import blocksim
from .levels import STEPS, WaveError, analyse, fit_sine, harmonic_rejection

BOLTZMANN = 1.380649e-23

# groups s1 to s4 selected in steps 0 to 7 of each half period
SELECT = ((1, 1, 1, 1), (0, 1, 1, 1), (0, 0, 1, 1), (0, 0, 0, 1),
          (0, 0, 0, 1), (0, 0, 1, 1), (0, 1, 1, 1), (1, 1, 1, 1))
GROUPS = 4

# bench and clock
REFERENCE = 0.6            # refp - refn, V
CODE = 7                   # amplitude code of the macro rows
TRANSFER = 480e-9          # p2 up to the level strobe
SPACING = 500e-9           # p1 sample to the p2 sample of the same step
PIN_LOAD = 1e-12           # each output pin
NOISE_FROM = 10.0          # lowest noise frequency, Hz
FINE = 200001              # points of the grid that delayed noise is integrated on
BAND = 500e3               # SNR band, Hz
CLOCK = 1e6

# fixed mismatch draws of the harmonic row
SEEDS = tuple(range(1, 33))

# instances of the closed-loop noise run, and its selects of steps 0 to 3
STAGE1_INSTANCE = "xs"
STAGE2_INSTANCE = "xa"
LOOP_SELECTS = 4
LIVE_SUPPLY = 10e-6        # least analog supply current of a live operating point
LIVE_SHARE = 0.8           # least share of the largest in every state

# ------------------------------------------------------------------
# OTA2 internals
# ------------------------------------------------------------------
# Devices of the OTA2 instance of the block run that the model reads.
# The deck's OTA2 sections name the same OTA.
OTA2_TAIL = "@m.xo2.xmt.msky130_fd_pr__pfet_01v8[id]"
OTA2_INPUTS = ("@m.xo2.xmip.msky130_fd_pr__pfet_01v8_lvt",)


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Capacitances of a netlist
# ------------------------------------------------------------------

@dataclass
class Capacitances:
    """MIM units and fixed capacitors of one flattened cell, by node pair."""
    nodes: list
    units: list = field(default_factory=list)       # (node a, node b, w, l)
    fixed: dict = field(default_factory=dict)       # (node a, node b) -> F

    def index(self):
        return {name: number for number, name in enumerate(self.nodes)}


def _parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ModelError(f"capacitor value {text!r} is not a number")
    return float(match[1]) * scale.get(match[2], 1.0)


def read_subcircuits(paths):
    """Subcircuit bodies of SPICE files, continuation lines joined, by name."""
    cells = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise ModelError(f"cannot read {path}: {error}") from None
        lines = []
        for raw in text.splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1]
                cells[current] = {"ports": [word for word in words[2:] if "=" not in word], "cards": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current:
                cells[current]["cards"].append(words)
    return cells


def flatten(cells, top):
    """MIM units and capacitors of a cell, with nets named as at its top level."""
    if top not in cells:
        raise ModelError(f"subcircuit {top} is not in the netlist")
    found = Capacitances(nodes=[])
    names = {}

    def net(name):
        if name not in names:
            names[name] = len(found.nodes)
            found.nodes.append(name)
        return name

    def walk(cell, mapping, prefix, depth):
        if depth > 20:
            raise ModelError(f"subcircuit {top} nests too deep")

        def resolve(name):
            return mapping.get(name, prefix + name)

        for words in cells[cell]["cards"]:
            kind = words[0][0].upper()
            nets = [word for word in words[1:] if "=" not in word]
            if kind == "C" and len(nets) >= 3:
                a, b = resolve(nets[0]), resolve(nets[1])
                if a != b:
                    key = tuple(sorted((net(a), net(b))))
                    found.fixed[key] = found.fixed.get(key, 0.0) + _value(nets[2])
            elif kind == "X":
                master = nets[-1]
                pins = nets[:-1]
                if master == "sky130_fd_pr__cap_mim_m3_1":
                    values = _parameters(words)
                    a, b = resolve(pins[0]), resolve(pins[1])
                    copies = int(float(values.get("m", 1))) * int(float(values.get("mult", 1)))
                    for _ in range(copies):
                        found.units.append((net(a), net(b), float(values["w"]), float(values["l"])))
                elif master in cells:
                    inner = dict(zip(cells[master]["ports"], map(resolve, pins)))
                    walk(master, inner, f"{prefix}{words[0].lower()}.", depth + 1)

    walk(top, {port: port for port in cells[top]["ports"]}, "", 0)
    if not found.units:
        raise ModelError(f"{top} has no MIM capacitors")
    return found


# ------------------------------------------------------------------
# Block figures from the simulations
# ------------------------------------------------------------------

@dataclass
class Blocks:
    temperature: float          # K
    unit: dict                  # (w, l) -> F
    sigma: dict                 # (w, l) -> relative mismatch of one unit
    transfer1: tuple            # OTA1 output and input differential, V
    transfer2: tuple
    frequency: np.ndarray
    gain1: np.ndarray           # open-loop, complex
    test_load: float            # each output in the OTA runs
    gate: float                 # OTA1 input capacitance each side
    gate2: float                # OTA2 input capacitance each side
    reset_charge: float         # channel charge of the OTA1 reset switch
    slew1: float                # tail current of OTA1
    slew2: float


def transconductance(blocks, gain):
    """Gm of an OTA from its unity-gain frequency with the test load."""
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("open-loop gain never crosses unity in the simulated range")
    k = below[0]
    crossing = np.exp(np.interp(0.0, [math.log(magnitude[k]), math.log(magnitude[k - 1])],
                                [math.log(blocks.frequency[k]), math.log(blocks.frequency[k - 1])]))
    return 2 * math.pi * crossing * blocks.test_load


def needed_input(transfer, output):
    """OTA input differential that holds a differential output, from the DC transfer."""
    out, inp = transfer
    order = np.argsort(out)
    if not (out[order][0] <= output <= out[order][-1]):
        raise ModelError(f"output {output:.3f} V is outside the simulated transfer")
    return float(np.interp(output, out[order], inp[order]))


# ------------------------------------------------------------------
# Stage 1: charge transfer of one step
# ------------------------------------------------------------------

def unit_values(caps, blocks, rng=None):
    """Each MIM unit's capacitance, drawn with the kit's sigma when rng is given."""
    values = np.array([blocks.unit[(w, l)] for _, _, w, l in caps.units])
    if rng is not None:
        sigma = np.array([blocks.sigma[(w, l)] for _, _, w, l in caps.units])
        values = values * (1.0 + sigma * rng.standard_normal(values.size))
    return values


def coupling_matrix(caps, values):
    """Symmetric node-to-node capacitance of the cell."""
    index = caps.index()
    matrix = np.zeros((len(caps.nodes), len(caps.nodes)))
    for (a, b), value in caps.fixed.items():
        matrix[index[a], index[b]] += value
        matrix[index[b], index[a]] += value
    for (a, b, _, _), value in zip(caps.units, values):
        if a != b:
            matrix[index[a], index[b]] += value
            matrix[index[b], index[a]] += value
    return matrix


def stage1_sets(caps, select):
    """Node sets of the summing node, output, and input plate, each side."""
    index = caps.index()

    def nodes(names):
        missing = [name for name in names if name not in index]
        if missing:
            raise ModelError(f"nets {', '.join(missing)} are not in the stage netlist")
        return [index[name] for name in names]

    sets = {}
    for side in "pn":
        chosen = [group + 1 for group in range(GROUPS) if select[group]]
        sets["x" + side] = nodes([f"x{side}"] + [f"a{group}{side}" for group in chosen])
        sets["v" + side] = nodes([f"v1{side}"] + [f"b{group}{side}" for group in chosen])
        sets["b" + side] = nodes([f"b{side}"])
    return sets


def between(matrix, first, second):
    return float(matrix[np.ix_(first, second)].sum())


def total(matrix, nodes):
    inside = matrix[np.ix_(nodes, nodes)].sum()
    return float(matrix[nodes].sum() - inside)


def stage1_level(matrix, sets, polarity, gain, gate=0.0, charge=0.0):
    """Differential stage-1 level of one step from charge conservation on both summing nodes.

    The input plates fall from the reference to vcm, the output set rises
    from vcm to the level, and the summing nodes move by what the OTA
    needs: gain (V/V) with the output common mode held by the CMFB.
    charge is what the reset switch leaves on each summing node.
    """
    plate = {"p": -polarity * REFERENCE / 2, "n": polarity * REFERENCE / 2}
    system = np.zeros((4, 4))
    right = np.zeros(4)
    for row, side in enumerate("pn"):
        other = "n" if side == "p" else "p"
        x = sets["x" + side]
        system[row, row] = total(matrix, x) + gate
        system[row, 1 - row] = -between(matrix, x, sets["x" + other])
        system[row, 2] = -between(matrix, x, sets["vp"])
        system[row, 3] = -between(matrix, x, sets["vn"])
        right[row] = (between(matrix, x, sets["bp"]) * plate["p"]
                      + between(matrix, x, sets["bn"]) * plate["n"] + charge)
    system[2] = [0, 0, 1, 1]
    system[3] = [gain, -gain, 1, -1]
    dxp, dxn, v1p, v1n = np.linalg.solve(system, right)
    return v1p - v1n


def settling_factor(blocks, gm, slew, feedback, load, level):
    """Fraction of a step left after slewing and linear settling in the transfer."""
    tau = load / (feedback * gm)
    step = abs(level) / 2
    slewing = max(0.0, step / (slew / load) - tau)
    linear = max(TRANSFER - slewing, 0.0)
    return math.exp(-linear / tau)


@dataclass
class Stage1:
    levels: np.ndarray          # V differential, steps 0 to 15
    feedback: np.ndarray        # each step
    summing: np.ndarray         # total capacitance of each summing node, F
    feedback_cap: np.ndarray    # effective CF, F
    input_cap: np.ndarray       # effective Cin, F
    load: np.ndarray            # OTA1 load in the transfer, F


def stage1(caps, blocks, output_load, rng=None, terms=("gain", "injection", "settling")):
    """The 16 stage-1 levels with the chosen error terms; rounding and parasitics are always in."""
    values = unit_values(caps, blocks, rng)
    matrix = coupling_matrix(caps, values)
    gm = transconductance(blocks, blocks.gain1)
    small = -needed_input(blocks.transfer1, 0.05) + needed_input(blocks.transfer1, 0.0)
    gain0 = 0.05 / small if "gain" in terms else 1e12
    charge = -0.5 * blocks.reset_charge if "injection" in terms else 0.0

    levels, feedback, summing, cf, cin, load = [], [], [], [], [], []
    for step in range(STEPS):
        select = SELECT[step % 8]
        polarity = 1 if step < 8 else -1
        sets = stage1_sets(caps, select)
        gain = gain0
        level = stage1_level(matrix, sets, polarity, gain, blocks.gate, charge)
        if "gain" in terms:
            for _ in range(3):
                needed = needed_input(blocks.transfer1, level) - needed_input(blocks.transfer1, 0.0)
                gain = -level / needed if needed != 0 else gain0
                level = stage1_level(matrix, sets, polarity, gain, blocks.gate, charge)
        c_total = total(matrix, sets["xp"]) + blocks.gate
        c_feedback = between(matrix, sets["xp"], sets["vp"])
        beta = c_feedback / c_total
        c_load = output_load + total(matrix, sets["vp"]) - c_feedback + c_feedback * (1 - beta)
        if "settling" in terms:
            level *= 1.0 - settling_factor(blocks, gm, blocks.slew1, beta, c_load, level)
        levels.append(level)
        feedback.append(beta)
        summing.append(c_total)
        cf.append(c_feedback)
        cin.append(between(matrix, sets["xp"], sets["bp"]))
        load.append(c_load)
    return Stage1(*(np.array(item) for item in (levels, feedback, summing, cf, cin, load)))


# ------------------------------------------------------------------
# Stage 2 at code 7
# ------------------------------------------------------------------

@dataclass
class Stage2:
    sampling: float             # CS, each side, F
    feedback: float             # CF2
    hold: float                 # CH
    summing: float              # parasitic of the OTA2 input, F
    output: float = 0.0         # fixed capacitance on the OTA2 output, F


def stage2_caps(caps, blocks, rng=None, code=CODE):
    """CS of the code, CF and CH of the amplitude stage, averaged over both sides."""
    values = unit_values(caps, blocks, rng)
    found = {"cs": 0.0, "cf": 0.0, "ch": 0.0}
    pairs = {"cf": {("f1p", "f2p"), ("f1n", "f2n")}, "ch": {("h1p", "zp"), ("h1n", "zn")}}
    groups = [group for bit, group in enumerate((1, 2, 4)) if code >> bit & 1]
    pairs["cs"] = {(f"c2{group}{side}", f"c1{group}{side}") for group in groups for side in "pn"}
    for (a, b, _, _), value in zip(caps.units, values):
        for name, wanted in pairs.items():
            if (a, b) in wanted or (b, a) in wanted:
                found[name] += value / 2
    if min(found.values()) <= 0:
        raise ModelError("the amplitude stage netlist lacks CS, CF or CH")
    wire = sum(value for (a, b), value in caps.fixed.items() if "yp" in (a, b))
    output = sum(value for (a, b), value in caps.fixed.items() if "zp" in (a, b))
    return Stage2(found["cs"], found["cf"], found["ch"], wire + blocks.gate2, output)


def settle_on_transfer(balance, transfer):
    """Output where a charge balance is met on the OTA's transfer, or the transfer's end it is pinned at."""
    low, high = float(np.min(transfer[0])), float(np.max(transfer[0]))
    at_low, at_high = balance(low), balance(high)
    if at_low * at_high > 0:
        # the balance falls with the output, so a root beyond the swing
        # leaves the output pinned at the end it is driven to
        return high if at_high > 0 else low
    return optimize.brentq(balance, low, high, xtol=1e-9)


def stage2_level(stage, blocks, level, with_gain=True):
    """Held output of stage 2 in p2 for one stage-1 level, differential.

    Amplify (p1): CS gives its charge to CF while OTA2's input sits at what
    its output needs. Hold (p2): CH alone closes the loop from the OTA2
    input, which the parasitic there shares with.
    """
    ratio = stage.sampling / stage.feedback
    if not with_gain:
        return ratio * level
    transfer = blocks.transfer2
    spread = stage.sampling + stage.feedback + stage.summing

    def amplify(output):
        return stage.sampling * level + spread * needed_input(transfer, output) - stage.feedback * output

    output = settle_on_transfer(amplify, transfer)
    first = needed_input(transfer, output)

    def hold(held):
        second = needed_input(transfer, held)
        return output + second * (stage.hold + stage.summing) / stage.hold - stage.summing * first / stage.hold - held

    return settle_on_transfer(hold, transfer)


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

def ktc(temperature, capacitance):
    """Variance of the voltage that a sampling event leaves on a capacitance."""
    return BOLTZMANN * temperature / capacitance


def hold_fraction():
    """Share of a held white sample sequence that lies from DC to half the clock."""
    value, _ = integrate.quad(lambda x: np.sinc(x) ** 2, 0.0, 0.5)
    return 2.0 * value


def resample(frequency, spectrum, grid):
    """A smooth complex spectrum on a finer grid, magnitude log-log and phase unwrapped."""
    magnitude = np.abs(spectrum)
    if np.any(magnitude <= 0) or not np.all(np.isfinite(spectrum)):
        raise ModelError("a noise spectrum has zero or non-finite points")
    where = np.log(grid)
    known = np.log(frequency)
    return (np.exp(np.interp(where, known, np.log(magnitude)))
            * np.exp(1j * np.interp(where, known, np.unwrap(np.angle(spectrum)))))


def sampled_power(frequency, spectra, delays=None, low=NOISE_FROM):
    """Variance of a sample that adds noise spectra of one source, each taken a delay earlier.

    Each spectrum is complex, V/sqrt(Hz) with the phase of its transfer,
    so that the terms add in amplitude with their correlation.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or frequency[0] > low * (1 + 1e-9) or np.any(np.diff(frequency) <= 0):
        raise ModelError("noise spectrum does not cover the band")
    delays = [0.0] * len(spectra) if delays is None else delays
    grid = np.logspace(math.log10(low), math.log10(frequency[-1]), FINE)
    summed = sum(resample(frequency, spectrum, grid) * np.exp(-2j * math.pi * grid * delay)
                 for spectrum, delay in zip(spectra, delays))
    return float(integrate.trapezoid(np.abs(summed) ** 2, grid))


def equivalent(density, transfer, weight=None):
    """Noise at a sampled node as a complex spectrum, from its .noise density and the phase of its .ac transfer.

    The OTA's noise is taken as one source whose transfer to the node is
    the test current's. weight is the transfer of what is sampled, when
    that is not the node itself.
    """
    magnitude = np.abs(transfer)
    if np.any(magnitude <= 0):
        raise ModelError("the test current does not reach the noise output")
    return density * (transfer if weight is None else weight) / magnitude


@dataclass
class LoopNoise:
    """OTA noise from the closed-loop runs of each connection, complex, V/sqrt(Hz)."""
    frequency: np.ndarray
    reset: list                 # OTA1 at the summing node in p1, selects of steps 0 to 3
    transfer: list              # OTA1 at the stage-1 output in p2
    amplify: np.ndarray         # OTA2 at its output in p1
    amplify_input: np.ndarray   # the same source at the OTA2 input, same scale
    hold: np.ndarray            # OTA2 at the pins in p2


@dataclass
class Noise:
    terms: dict                 # name -> output variance of a sample, averaged over the steps, V^2
    parts: dict                 # each OTA connection alone, V^2
    variance: float             # every term in full, V^2

    @property
    def in_band(self):
        """What a held waveform keeps from DC to half the clock."""
        return hold_fraction() * self.variance


def noise_estimate(stage, s2, blocks, loop, output_gain):
    """Output noise of each level sample from every sampling event and both OTAs, differential."""
    temperature = blocks.temperature
    f = loop.frequency
    names = ("summing node reset", "reference sampling", "OTA1 with CDS", "CS sampling",
             "CF2 reset", "CH sampling", "OTA2 amplify and hold")
    terms = {name: [] for name in names}
    parts = {name: [] for name in ("OTA1 reset", "OTA1 transfer", "OTA2 amplify", "OTA2 hold")}

    # CH keeps the output less the OTA2 input times its share of the island
    kept = loop.amplify - (s2.summing / s2.hold) * loop.amplify_input
    ota2 = sampled_power(f, [loop.hold, kept], [0.0, SPACING])
    parts["OTA2 amplify"] = [sampled_power(f, [kept])]
    parts["OTA2 hold"] = [sampled_power(f, [loop.hold])]

    gain2 = s2.sampling / s2.feedback
    for step in range(STEPS):
        c_total = stage.summing[step]
        c_feedback = stage.feedback_cap[step]
        select = SELECT.index(SELECT[step % 8])
        # the reset sample leaves its charge on the summing node
        stored = -(c_total / c_feedback) * loop.reset[select]
        ota1 = sampled_power(f, [loop.transfer[select], stored], [0.0, SPACING])
        parts["OTA1 reset"].append(sampled_power(f, [stored]) * output_gain ** 2)
        parts["OTA1 transfer"].append(sampled_power(f, [loop.transfer[select]]) * output_gain ** 2)

        stage1 = {
            "summing node reset": 2 * temperature * BOLTZMANN * c_total / c_feedback ** 2,
            "reference sampling": 2 * temperature * BOLTZMANN * stage.input_cap[step] / c_feedback ** 2,
            "OTA1 with CDS": ota1,
        }
        for name, value in stage1.items():
            terms[name].append(value * output_gain ** 2)
        terms["CS sampling"].append(2 * ktc(temperature, s2.sampling) * gain2 ** 2)
        terms["CF2 reset"].append(2 * ktc(temperature, s2.feedback))
        terms["CH sampling"].append(2 * ktc(temperature, s2.hold))
        terms["OTA2 amplify and hold"].append(ota2)
    averaged = {name: float(np.mean(values)) for name, values in terms.items()}
    alone = {name: float(np.mean(values)) for name, values in parts.items()}
    return Noise(averaged, alone, sum(averaged.values()))


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def level_errors(levels):
    """Errors of 16 levels against their three-parameter sine, % of the fitted amplitude."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (STEPS,) or not np.all(np.isfinite(levels)):
        raise ModelError(f"{STEPS} finite levels are needed")
    amplitude, _, offset, fitted = fit_sine(levels)
    if amplitude <= 0 or amplitude < 0.5 * np.max(np.abs(levels - offset)):
        raise ModelError("levels do not follow one sine period (order or polarity wrong)")
    return 100.0 * (levels - fitted) / amplitude, amplitude


def agreement(model_levels, simulated_levels):
    """Largest difference of the two sets of level errors, % of FS, and the step where it is."""
    model_errors, _ = level_errors(model_levels)
    simulated_errors, _ = level_errors(simulated_levels)
    difference = np.abs(model_errors - simulated_errors)
    worst = int(np.argmax(difference))
    return float(difference[worst]), worst


def worst_rejection(level_sets):
    """Worst harmonic rejection over several sets of 16 levels, with the set and order that set it."""
    if not level_sets:
        raise ModelError("no level sets to judge")
    results = [harmonic_rejection(levels) for levels in level_sets]
    index = min(range(len(results)), key=lambda k: results[k][0])
    return results[index][0], results[index][1], index


def snr_db(output_levels, noise_power):
    """Fundamental of the held output over the in-band noise, dB."""
    if noise_power <= 0:
        raise ModelError("noise power must be positive")
    _, amplitude = level_errors(output_levels)
    signal = (amplitude * np.sinc(1.0 / STEPS)) ** 2 / 2
    return 10 * math.log10(signal / noise_power)


def sampled_snr_db(output_levels, variance):
    """Sine through the levels over the whole noise variance of each sample, dB.

    An ADC that takes one sample a step at the clock rate sees every
    variance in full from DC to half its rate, and no hold droop.
    """
    if variance <= 0:
        raise ModelError("noise variance must be positive")
    _, amplitude = level_errors(output_levels)
    return 10 * math.log10(amplitude ** 2 / 2 / variance)


# ------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------

def input_capacitance(log, devices):
    """Gate capacitance of the input devices on one side, each device and its copies."""
    return sum(blocksim.printed(log, f"{device}[cgg]") * blocksim.printed(log, f"{device}[m]")
               for device in devices)


def read_blocks(folder, log, temperature):
    folder = Path(folder)
    unit = {}
    sigma = {}
    coefficient = blocksim.printed(log, "@rmm[resistance]") * 1e-6
    area_cap = blocksim.printed(log, "@rca[resistance]") * 1e-18
    for name, size in (("i(vu1)", (5.0, 5.0)), ("i(vu2)", (12.0, 12.0))):
        current = blocksim.printed_complex(log, name)
        capacitance = abs(current.imag) / (2 * math.pi * 1e6)
        if capacitance <= 0:
            raise ModelError(f"unit {size} has no capacitance")
        unit[size] = capacitance
        # area as the model draws it, from capacitance over the area coefficient
        sigma[size] = coefficient / math.sqrt(capacitance / area_cap)
    out1, (o1, i1) = blocksim.table(folder / "ota1_dc.txt", 2)
    out2, (o2, i2) = blocksim.table(folder / "ota2_dc.txt", 2)
    frequency, (gain1,) = blocksim.table(folder / "ota_ac.txt", 1, complex_values=True)
    cgg = blocksim.printed(log, "@m.xmrs.msky130_fd_pr__nfet_01v8_lvt[cgg]")
    vth = blocksim.printed(log, "@m.xmrs.msky130_fd_pr__nfet_01v8_lvt[vth]")
    vdd = blocksim.printed(log, "v(vcm)") * 2
    return Blocks(
        temperature=temperature + 273.15,
        unit=unit, sigma=sigma,
        transfer1=(o1, i1), transfer2=(o2, i2),
        frequency=frequency, gain1=gain1,
        test_load=3e-12,
        gate=input_capacitance(log, ("@m.xo1.xmipa.msky130_fd_pr__pfet_01v8_lvt",
                                     "@m.xo1.xmipb.msky130_fd_pr__pfet_01v8_lvt")),
        gate2=input_capacitance(log, OTA2_INPUTS),
        reset_charge=cgg * max(vdd / 2 - vth, 0.0),
        slew1=abs(blocksim.printed(log, "@m.xo1.xmt.msky130_fd_pr__pfet_01v8[id]")),
        slew2=abs(blocksim.printed(log, OTA2_TAIL)),
    )


def ota_devices(cells, cell):
    """Which device names of a cell, as ngspice writes them below its instance, are its OTA.

    A schematic holds the OTA as an instance of its own. In a flat
    extracted netlist the OTA is every transistor on one of its inner
    nets, which carry its instance name, or on the bias input.
    """
    if cell not in cells:
        raise ModelError(f"subcircuit {cell} is not in the netlist")
    found = set()
    for words in cells[cell]["cards"]:
        nets = [word.lower() for word in words[1:] if "=" not in word]
        if words[0][0].upper() != "X" or not nets:
            continue
        if nets[-1].startswith("daysine_ota"):
            prefix = words[0].lower() + "."
            return lambda path: path.startswith(prefix)
        if "fet" in nets[-1] and any(net.startswith("xota_") or net == "ib" for net in nets[:-1]):
            found.add(words[0].lower())
    if not found:
        raise ModelError(f"no OTA devices found in {cell}")
    return found.__contains__


def ota_density(spectra, instance, keep):
    """Output noise density of the devices of one OTA, from a .noise plot with every device's share."""
    power = None
    for name, values in spectra.items():
        # a device's total has its noise generators as name.id, name.1overf and so on
        if not (name.startswith("onoise.") and name + ".id" in spectra):
            continue
        path = name.split(".")[2:-1]
        if path[0] == instance and keep(".".join(path[1:])):
            power = values ** 2 if power is None else power + values ** 2
    if power is None:
        raise ModelError(f"the noise run holds no OTA device of {instance}")
    return np.sqrt(power)


def check_supplies(log, names):
    """Every static state of the noise run must find the same live operating point."""
    supplies = {name: blocksim.printed(log, f"supply_{name}") for name in names}
    largest = max(supplies.values())
    dead = [name for name, value in supplies.items() if value < LIVE_SHARE * largest]
    if largest < LIVE_SUPPLY or dead:
        raise ModelError("the noise run found a dead operating point in "
                         + ", ".join(dead or supplies) + f" (largest supply {1e6 * largest:.1f} uA)")


def read_loop(folder, log, stage_cells, amp_cells):
    """OTA noise of each connection from the closed-loop .noise and .ac runs."""
    folder = Path(folder)
    names = ["amplify", "hold"] + [f"{phase}{select}" for phase in ("reset", "transfer")
                                   for select in range(LOOP_SELECTS)]
    check_supplies(log, names)
    stage_keep = ota_devices(stage_cells, "daysine_sinestep")
    amp_keep = ota_devices(amp_cells, "daysine_ampstage")
    frequency = None

    def connection(name, instance, keep, columns=1):
        nonlocal frequency
        spectra = blocksim.raw(folder / f"{name}_noise.raw")
        at, transfers = blocksim.table(folder / f"{name}_ac.txt", columns, complex_values=True)
        if "frequency" not in spectra or spectra["frequency"].shape != at.shape \
                or not np.allclose(spectra["frequency"], at):
            raise ModelError(f"{name}: noise and AC frequencies differ")
        if frequency is not None and not np.allclose(frequency, at):
            raise ModelError(f"{name}: frequencies differ from the other runs")
        frequency = at
        return ota_density(spectra, instance, keep), transfers

    reset, transfer = [], []
    for select in range(LOOP_SELECTS):
        density, (node,) = connection(f"reset{select}", STAGE1_INSTANCE, stage_keep)
        reset.append(equivalent(density, node))
        density, (node,) = connection(f"transfer{select}", STAGE1_INSTANCE, stage_keep)
        transfer.append(equivalent(density, node))
    density, (output, inner) = connection("amplify", STAGE2_INSTANCE, amp_keep, columns=2)
    amplify, amplify_input = equivalent(density, output), equivalent(density, output, inner)
    density, (pins,) = connection("hold", STAGE2_INSTANCE, amp_keep)
    return LoopNoise(frequency, reset, transfer, amplify, amplify_input, equivalent(density, pins))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Level error and noise model, run as the model bench.")
    parser.parse_args(arguments)
    try:
        corner = blocksim.Corner()
        folder, log = blocksim.run(blocksim.ROOT / "benches" / "model_blocks.sp", corner, "blocks")
        blocks = read_blocks(folder, log, corner.temp)

        cells = read_subcircuits([corner.netlist])
        stage_caps = flatten(cells, "daysine_sinestep")
        amp_cells = read_subcircuits([blocksim.ROOT / "spice" / "daysine_ampstage.spice"])
        amp_caps = flatten(amp_cells, "daysine_ampstage")
        s2 = stage2_caps(amp_caps, blocks)
        output_load = s2.sampling

        model = stage1(stage_caps, blocks, output_load)
        output = np.array([stage2_level(s2, blocks, level) for level in model.levels])

        draws = []
        for seed in SEEDS:
            rng = np.random.default_rng(seed)
            drawn = stage1(stage_caps, blocks, output_load, rng=rng)
            drawn_s2 = stage2_caps(amp_caps, blocks, rng=rng)
            draws.append([stage2_level(drawn_s2, blocks, level) for level in drawn.levels])
        rejection, order, seed_index = worst_rejection(draws)
        nominal_rejection, nominal_order = harmonic_rejection(output)

        loop_folder, loop_log = blocksim.run(blocksim.ROOT / "benches" / "model_noise.sp", corner, "noise")
        loop = read_loop(loop_folder, loop_log, cells, amp_cells)
        noise = noise_estimate(model, s2, blocks, loop, s2.sampling / s2.feedback)
        sampled = sampled_snr_db(output, noise.variance)
        held = snr_db(output, noise.in_band)
        ratio = min(sampled, held)

        wave_folder, _ = blocksim.run(blocksim.ROOT / "benches" / "sinestep.sp", corner, "stage1",
                                      extra=blocksim.SCHEMATICS)
        simulated = analyse(wave_folder / "wave.txt")
        difference, step = agreement(model.levels, simulated.levels)
    except (blocksim.SimulationError, ModelError, WaveError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    model_errors, amplitude = level_errors(model.levels)
    simulated_errors, _ = level_errors(simulated.levels)
    record = {
        "corner": corner.name,
        "model_levels": model.levels.tolist(),
        "model_errors_pct": model_errors.tolist(),
        "extracted_levels": simulated.levels.tolist(),
        "extracted_errors_pct": simulated_errors.tolist(),
        "output_levels": output.tolist(),
        "worst_draw_levels": list(map(float, draws[seed_index])),
        "noise_terms_v2": noise.terms,
        "noise_connections_v2": noise.parts,
        "noise_variance_v2": noise.variance,
        "noise_in_band_v2": noise.in_band,
        "harmonic_rejection_db": rejection,
        "snr_sampled_db": sampled,
        "snr_held_db": held,
        "snr_db": ratio,
        "agreement_pct": difference,
    }
    (corner.folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"Model at {corner.name}, noise an estimate from closed-loop .noise and kT/C")
    print("step  model %FS  extracted %FS")
    for k in range(STEPS):
        print(f"{k:4d}  {model_errors[k]:9.4f}  {simulated_errors[k]:13.4f}")
    print("noise terms of a level sample at the output, uV rms:")
    for name, value in noise.terms.items():
        print(f"  {name:22s} {1e6 * math.sqrt(value):7.1f}")
    print("each OTA connection alone, uV rms:")
    for name, value in noise.parts.items():
        print(f"  {name:22s} {1e6 * math.sqrt(value):7.1f}")
    print(f"harmonic_rejection_db = {rejection:.2f}")
    print(f"worst_harmonic = {order}")
    print(f"worst_seed = {SEEDS[seed_index]}")
    print(f"nominal_rejection_db = {nominal_rejection:.2f}")
    print(f"snr_sampled_db = {sampled:.2f}")
    print(f"snr_held_db = {held:.2f}")
    print(f"snr_db = {ratio:.2f}")
    print(f"noise_uv = {1e6 * math.sqrt(noise.variance):.1f}")
    print(f"noise_in_band_uv = {1e6 * math.sqrt(noise.in_band):.1f}")
    print(f"output_amplitude_v = {level_errors(output)[1]:.4f}")
    print(f"agreement_pct = {difference:.4f}")
    print(f"agreement_step = {step}")
    print(f"model_level_error_pct = {np.max(np.abs(model_errors)):.4f}")
    print(f"stage1_level_error_pct = {simulated.worst_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
