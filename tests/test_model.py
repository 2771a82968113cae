# ==================================================================
# test_model.py  Level and noise model on known cases
# ==================================================================

import math

import numpy as np
import pytest

from daysine import blocksim, model
from daysine.levels import STEPS

UNIT = 53e-15
COUNTS = {1: 127, 2: 23, 3: 7, 4: 39}
STEP_UNITS = (196, 69, 46, 39)


def ideal_blocks(gain=1e9, temperature=300.0):
    output = np.linspace(-1.4, 1.4, 141)
    frequency = np.logspace(1, 9, 81)
    open_loop = 4000.0 / (1 + 1j * frequency / 4e3)
    return model.Blocks(
        temperature=temperature,
        unit={(5.0, 5.0): UNIT, (12.0, 12.0): 295e-15},
        sigma={(5.0, 5.0): 1e-3, (12.0, 12.0): 4e-4},
        transfer1=(output, -output / gain), transfer2=(output, -output / gain),
        frequency=frequency, gain1=open_loop,
        test_load=3e-12, gate=0.0, gate2=0.0, reset_charge=0.0, slew1=20e-6, slew2=20e-6)


def ideal_stage(counts=COUNTS, cin=44):
    """The stage's array as bare units on the nets of the drawn cell."""
    caps = model.Capacitances(nodes=[])
    for side in "pn":
        for name in (f"x{side}", f"v1{side}", f"b{side}"):
            caps.nodes.append(name)
        for group, units in counts.items():
            caps.nodes += [f"a{group}{side}", f"b{group}{side}"]
            caps.units += [(f"a{group}{side}", f"b{group}{side}", 5.0, 5.0)] * units
        caps.units += [(f"x{side}", f"b{side}", 5.0, 5.0)] * cin
    caps.nodes.append("vss")
    return caps


def analytic_levels():
    steps = [0, 1, 2, 3, 3, 2, 1, 0]
    return np.array([(1 if k < 8 else -1) * 0.6 * 44 / STEP_UNITS[steps[k % 8]] for k in range(STEPS)])


# ------------------------------------------------------------------
# Stage 1
# ------------------------------------------------------------------

def test_rounding_alone_gives_the_unit_count_levels():
    stage = model.stage1(ideal_stage(), ideal_blocks(), 2e-12, terms=())
    assert np.allclose(stage.levels, analytic_levels(), rtol=1e-9)
    errors, amplitude = model.level_errors(stage.levels)
    assert np.max(np.abs(errors)) == pytest.approx(0.1045, abs=5e-4)
    assert amplitude == pytest.approx(0.690, abs=1e-3)


def test_doubled_group_is_caught_by_agreement():
    simulated = model.stage1(ideal_stage({**COUNTS, 3: 14}), ideal_blocks(), 2e-12, terms=()).levels
    difference, _ = model.agreement(analytic_levels(), simulated)
    assert difference > 0.5


def test_reversed_half_is_caught_by_agreement():
    simulated = analytic_levels()
    simulated[8:] *= -1
    with pytest.raises(model.ModelError):
        model.agreement(analytic_levels(), simulated)


def test_finite_gain_lowers_small_feedback_steps_most():
    stage = model.stage1(ideal_stage(), ideal_blocks(gain=1000.0), 2e-12, terms=("gain",))
    ratio = stage.levels / analytic_levels()
    # error 1/(A beta): beta is 196/240 at step 0 and 39/83 at step 3
    assert 1 - ratio[0] == pytest.approx(240 / 196 / 1000, rel=0.02)
    assert 1 - ratio[3] == pytest.approx(83 / 39 / 1000, rel=0.02)


def test_ota_input_capacitance_adds_to_the_gain_error():
    blocks = ideal_blocks(gain=1000.0)
    blocks.gate = 1e-12
    stage = model.stage1(ideal_stage(), blocks, 2e-12, terms=("gain",))
    ratio = stage.levels / analytic_levels()
    assert 1 - ratio[3] == pytest.approx((83 * UNIT + 1e-12) / (39 * UNIT) / 1000, rel=0.02)


def test_parasitic_across_feedback_moves_the_level():
    caps = ideal_stage()
    caps.fixed[("a3p", "b3p")] = 10e-15
    caps.fixed[("a3n", "b3n")] = 10e-15
    stage = model.stage1(caps, ideal_blocks(), 2e-12, terms=())
    # step 2 has groups 3 and 4 selected, 46 units plus 10 fF
    assert stage.levels[2] == pytest.approx(0.6 * 44 * UNIT / (46 * UNIT + 10e-15), rel=1e-9)
    assert stage.levels[3] == pytest.approx(0.6 * 44 / 39, rel=1e-9)


def test_mismatch_draws_are_fixed_by_seed():
    first = model.stage1(ideal_stage(), ideal_blocks(), 2e-12, rng=np.random.default_rng(3), terms=())
    again = model.stage1(ideal_stage(), ideal_blocks(), 2e-12, rng=np.random.default_rng(3), terms=())
    other = model.stage1(ideal_stage(), ideal_blocks(), 2e-12, rng=np.random.default_rng(4), terms=())
    assert np.array_equal(first.levels, again.levels)
    assert not np.array_equal(first.levels, other.levels)


# ------------------------------------------------------------------
# Stage 2
# ------------------------------------------------------------------

def test_stage2_gives_seven_quarters_with_an_ideal_amplifier():
    stage = model.Stage2(sampling=7 * 295e-15, feedback=4 * 295e-15, hold=4 * 295e-15, summing=0.0)
    assert model.stage2_level(stage, ideal_blocks(), 0.5) == pytest.approx(0.875, rel=1e-6)


def test_stage2_compression_follows_the_transfer():
    blocks = ideal_blocks()
    output = blocks.transfer2[0]
    # gain 1000 up to 1 V of output, then 100
    needed = -np.where(np.abs(output) < 1.0, output / 1000, np.sign(output) * (1e-3 + (np.abs(output) - 1.0) / 100))
    blocks.transfer2 = (output, needed)
    stage = model.Stage2(sampling=7e-12, feedback=4e-12, hold=4e-12, summing=0.0)
    small = model.stage2_level(stage, blocks, 0.2) / 0.35
    large = model.stage2_level(stage, blocks, 0.68) / 1.19
    assert 1 - small == pytest.approx(11 / 4 / 1000 + 1 / 1000, rel=0.05)
    assert 1 - large > 2 * (1 - small)


def test_stage2_is_pinned_at_the_end_of_its_swing():
    blocks = ideal_blocks()
    output = np.linspace(-1.3, 1.3, 131)
    blocks.transfer2 = (output, -output / 1000)
    stage = model.Stage2(sampling=7e-12, feedback=4e-12, hold=4e-12, summing=0.0)
    assert model.stage2_level(stage, blocks, 1.0) == pytest.approx(1.3, rel=2e-3)
    assert model.stage2_level(stage, blocks, -1.0) == pytest.approx(-1.3, rel=2e-3)


def test_stage2_reads_the_code_from_the_netlist():
    path = blocksim.ROOT / "spice" / "daysine_ampstage.spice"
    caps = model.flatten(model.read_subcircuits([path]), "daysine_ampstage")
    blocks = ideal_blocks()
    assert model.stage2_caps(caps, blocks, code=7).sampling == pytest.approx(7 * 295e-15)
    assert model.stage2_caps(caps, blocks, code=2).sampling == pytest.approx(2 * 295e-15)
    assert model.stage2_caps(caps, blocks).feedback == pytest.approx(4 * 295e-15)


# ------------------------------------------------------------------
# Noise and figures
# ------------------------------------------------------------------

def test_ktc_of_one_picofarad():
    assert math.sqrt(model.ktc(300.0, 1e-12)) == pytest.approx(64.36e-6, rel=1e-3)
    assert model.ktc(300.0, 2e-12) == pytest.approx(model.ktc(300.0, 1e-12) / 2)


def one_pole(frequency, density, bandwidth):
    return density / (1 + 1j * frequency / bandwidth)


def test_white_noise_through_one_pole_is_its_noise_bandwidth():
    frequency = np.logspace(1, 12, 221)
    power = model.sampled_power(frequency, [one_pole(frequency, 10e-9, 1e6)])
    assert power == pytest.approx(100e-18 * math.pi / 2 * 1e6, rel=0.01)


def test_one_source_sampled_twice_adds_in_amplitude():
    # a pole far below 1/SPACING keeps the two samples nearly equal
    frequency = np.logspace(1, 9, 161)
    slow = one_pole(frequency, 10e-9, 1e3)
    alone = model.sampled_power(frequency, [slow])
    same = model.sampled_power(frequency, [slow, slow], [0.0, model.SPACING])
    opposite = model.sampled_power(frequency, [slow, -slow], [0.0, model.SPACING])
    assert same == pytest.approx(4 * alone, rel=0.02)
    assert opposite < 0.02 * alone


def test_delay_decorrelates_a_wide_source():
    frequency = np.logspace(1, 11, 201)
    wide = one_pole(frequency, 10e-9, 100e6)
    alone = model.sampled_power(frequency, [wide])
    assert model.sampled_power(frequency, [wide, -wide], [0.0, model.SPACING]) == pytest.approx(2 * alone, rel=0.02)


def test_equivalent_keeps_the_density_and_takes_the_phase():
    frequency = np.logspace(1, 9, 81)
    transfer = -3.0 / (1 + 1j * frequency / 1e6)
    density = np.full(frequency.size, 20e-9)
    spectrum = model.equivalent(density, transfer)
    assert np.allclose(np.abs(spectrum), 20e-9)
    assert np.allclose(np.angle(spectrum), np.angle(transfer))
    # the input node's sample, at a third of the output, scales with it
    inner = model.equivalent(density, transfer, transfer / 3)
    assert np.allclose(inner, spectrum / 3)


def test_hold_keeps_three_quarters_of_white_samples_in_band():
    x = np.linspace(0, 0.5, 100001)
    assert model.hold_fraction() == pytest.approx(2 * np.trapezoid(np.sinc(x) ** 2, x), rel=1e-6)
    assert 0.77 < model.hold_fraction() < 0.78


def test_snr_follows_noise_power():
    levels = np.sin((np.arange(STEPS) + 0.5) * math.pi / 8)
    first = model.snr_db(levels, 1e-6)
    assert model.snr_db(levels, 2e-6) == pytest.approx(first - 10 * math.log10(2))
    assert first == pytest.approx(10 * math.log10((np.sinc(1 / 16)) ** 2 / 2 / 1e-6), abs=1e-6)
    with pytest.raises(model.ModelError):
        model.snr_db(levels, 0.0)


def test_sampled_snr_matches_a_sampled_record():
    # an ADC's record: 4096 periods of the 16 levels with white noise of known variance
    rng = np.random.default_rng(7)
    periods = 4096
    amplitude, sigma = 0.6, 400e-6
    levels = amplitude * np.sin((np.arange(STEPS) + 0.5) * math.pi / 8)
    record = np.tile(levels, periods) + sigma * rng.standard_normal(STEPS * periods)
    spectrum = np.abs(np.fft.rfft(record)) ** 2
    signal = spectrum[periods]
    noise = spectrum.sum() - signal - spectrum[0] / 2 - spectrum[-1] / 2
    measured = 10 * math.log10(signal / noise)
    assert model.sampled_snr_db(levels, sigma ** 2) == pytest.approx(measured, abs=0.1)
    assert model.sampled_snr_db(levels, sigma ** 2) == pytest.approx(10 * math.log10(amplitude ** 2 / 2 / sigma ** 2), abs=1e-9)
    assert abs(model.sampled_snr_db(levels, 2 * sigma ** 2) - measured) > 2.9
    with pytest.raises(model.ModelError):
        model.sampled_snr_db(levels, 0.0)


def test_held_white_sequence_keeps_its_band_share():
    # white samples at 1 MS/s, each held for the whole step, on a 32 times finer grid
    rng = np.random.default_rng(11)
    fine = 32
    samples = rng.standard_normal(1 << 15)
    held = np.repeat(samples, fine)
    spectrum = np.abs(np.fft.rfft(held)) ** 2
    edge = samples.size // 2
    share = (spectrum[:edge].sum() + spectrum[edge] / 2) / (spectrum.sum() - spectrum[-1] / 2)
    assert share == pytest.approx(model.hold_fraction(), abs=0.01)


def test_held_reading_is_the_better_one_for_white_samples():
    levels = np.sin((np.arange(STEPS) + 0.5) * math.pi / 8)
    noise = model.Noise({"a": 1e-7}, {}, 1e-7)
    held = model.snr_db(levels, noise.in_band)
    sampled = model.sampled_snr_db(levels, noise.variance)
    assert held - sampled == pytest.approx(10 * math.log10(np.sinc(1 / 16) ** 2 / model.hold_fraction()), abs=1e-9)
    assert sampled < held


def flat_loop(density=30e-9, bandwidth=3e6):
    """Closed-loop spectra of an ideal OTA: one source, one pole, the stage's noise gains."""
    frequency = np.logspace(1, 10, 181)
    shape = density / (1 + 1j * frequency / bandwidth)
    return model.LoopNoise(frequency, reset=[shape] * model.LOOP_SELECTS, transfer=[shape] * model.LOOP_SELECTS,
                           amplify=3 * shape, amplify_input=shape, hold=1.2 * shape)


def test_noise_rises_with_temperature_and_a_noisier_ota():
    caps = ideal_stage()
    stage2 = model.Stage2(sampling=7 * 295e-15, feedback=4 * 295e-15, hold=4 * 295e-15, summing=35e-15)
    quiet = ideal_blocks()
    stage = model.stage1(caps, quiet, stage2.sampling, terms=())
    base = model.noise_estimate(stage, stage2, quiet, flat_loop(), 1.75)
    hot = model.noise_estimate(stage, stage2, ideal_blocks(temperature=600.0), flat_loop(), 1.75)
    loud = model.noise_estimate(stage, stage2, quiet, flat_loop(density=60e-9), 1.75)
    assert hot.terms["CS sampling"] == pytest.approx(2 * base.terms["CS sampling"])
    assert loud.terms["OTA2 amplify and hold"] == pytest.approx(4 * base.terms["OTA2 amplify and hold"])
    assert base.variance == pytest.approx(sum(base.terms.values()))


def test_ota2_phases_add_and_the_autozero_cancels():
    caps = ideal_stage()
    stage2 = model.Stage2(sampling=7 * 295e-15, feedback=4 * 295e-15, hold=4 * 295e-15, summing=0.0)
    blocks = ideal_blocks()
    stage = model.stage1(caps, blocks, stage2.sampling, terms=())
    # poles far below 1/SPACING: both samples of each OTA see the same noise
    loop = flat_loop(bandwidth=1e3)
    noise = model.noise_estimate(stage, stage2, blocks, loop, 1.75)
    parts = noise.parts
    together = (math.sqrt(parts["OTA2 amplify"]) + math.sqrt(parts["OTA2 hold"])) ** 2
    assert noise.terms["OTA2 amplify and hold"] == pytest.approx(together, rel=0.03)
    # a reset sample k times the transfer sample cancels it: C_total over CF is the weight
    weights = stage.summing / stage.feedback_cap
    loop.transfer = [loop.reset[select] * weights[select] for select in range(model.LOOP_SELECTS)]
    cancelled = model.noise_estimate(stage, stage2, blocks, loop, 1.75)
    assert cancelled.terms["OTA1 with CDS"] < 0.02 * cancelled.parts["OTA1 transfer"]
    # the same with a swapped sign doubles in amplitude
    loop.transfer = [-spectrum for spectrum in loop.transfer]
    doubled = model.noise_estimate(stage, stage2, blocks, loop, 1.75)
    assert doubled.terms["OTA1 with CDS"] == pytest.approx(4 * doubled.parts["OTA1 transfer"], rel=0.03)


@pytest.mark.parametrize("bad", [0, 1])
def test_worst_rejection_is_found_in_either_order(bad):
    angle = (np.arange(STEPS) + 0.5) * math.pi / 8
    clean = np.sin(angle)
    distorted = np.sin(angle) + 0.01 * np.sin(3 * angle)
    sets = [clean, clean]
    sets[bad] = distorted
    rejection, order, index = model.worst_rejection(sets)
    assert index == bad and order == 3
    assert rejection == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("step", [2, 13])
def test_agreement_reports_the_worst_step_in_either_half(step):
    levels = analytic_levels()
    shifted = levels.copy()
    shifted[step] += 0.003
    difference, worst = model.agreement(levels, shifted)
    assert worst == step
    assert difference > 0.2


# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------

def test_missing_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a b\nC1 a b 1f\n.ends other\n")
    with pytest.raises(model.ModelError):
        model.flatten(model.read_subcircuits([path]), "daysine_sinestep")
    with pytest.raises(model.ModelError):
        model.read_subcircuits([tmp_path / "absent.spice"])


def test_missing_nets_fail():
    caps = ideal_stage()
    caps.nodes.remove("b3n")
    caps.units = [unit for unit in caps.units if "b3n" not in unit]
    with pytest.raises(model.ModelError):
        model.stage1(caps, ideal_blocks(), 2e-12, terms=())


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "ota_ac.txt"
    path.write_text("1 2 3\n4 five 6\n")
    with pytest.raises(blocksim.SimulationError):
        blocksim.table(path, 1, complex_values=True)
    with pytest.raises(blocksim.SimulationError):
        blocksim.table(tmp_path / "absent.txt", 1)


def test_unprinted_value_fails():
    log = "i(vu1) = 0.0000000000e+00,-3.33e-07\nv(vcm) = nan\n"
    assert blocksim.printed_complex(log, "i(vu1)").imag == pytest.approx(-3.33e-7)
    with pytest.raises(blocksim.SimulationError):
        blocksim.printed(log, "i(vu2)")
    with pytest.raises(blocksim.SimulationError):
        blocksim.printed_complex(log, "v(vcm)")


def test_output_outside_the_transfer_fails():
    with pytest.raises(model.ModelError):
        model.needed_input(ideal_blocks().transfer2, 2.0)


def test_environment_is_required(tmp_path):
    with pytest.raises(blocksim.SimulationError):
        blocksim.Corner({"SIGNOFF_CORNER": "tt"})
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(tmp_path / "h"), "SIGNOFF_NETLIST": str(tmp_path / "n"),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}
    with pytest.raises(blocksim.SimulationError):
        blocksim.Corner(environ)


def noise_raw(path, names, points=3, body=None):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    values = np.arange(points * len(names), dtype="<f8") + 1.0 if body is None else body
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())


def test_noise_file_is_read_by_device(tmp_path):
    names = ["frequency", "onoise.m.xa.xota.xmt.msky", "onoise.m.xa.xota.xmt.msky.id",
             "onoise.m.xa.xmr.msky", "onoise.m.xa.xmr.msky.id"]
    noise_raw(tmp_path / "a.raw", names)
    spectra = blocksim.raw(tmp_path / "a.raw")
    assert np.allclose(spectra["frequency"], [1, 6, 11])
    density = model.ota_density(spectra, "xa", lambda path: path.startswith("xota."))
    assert np.allclose(density, [2, 7, 12])
    with pytest.raises(model.ModelError):
        model.ota_density(spectra, "xs", lambda path: True)


def test_missing_or_garbled_noise_file_fails(tmp_path):
    names = ["frequency", "onoise.m.xa.xota.xmt.msky"]
    with pytest.raises(blocksim.SimulationError):
        blocksim.raw(tmp_path / "absent.raw")
    noise_raw(tmp_path / "short.raw", names, body=np.ones(5))
    with pytest.raises(blocksim.SimulationError):
        blocksim.raw(tmp_path / "short.raw")
    noise_raw(tmp_path / "nan.raw", names, body=np.full(6, np.nan))
    with pytest.raises(blocksim.SimulationError):
        blocksim.raw(tmp_path / "nan.raw")
    (tmp_path / "text.raw").write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(blocksim.SimulationError):
        blocksim.raw(tmp_path / "text.raw")


def test_ota_devices_of_the_drawn_and_the_schematic_stage(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt flat xp v1p ib vss\n"
                    "X1 xota_tail xp xota_xp vss sky130_fd_pr__pfet_01v8_lvt w=1 l=1\n"
                    "X2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                    "X3 xp p1 v1p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n"
                    ".ends flat\n"
                    ".subckt drawn a b\nXOTA a b daysine_ota2\nXM a b a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends drawn\n")
    cells = model.read_subcircuits([path])
    flat = model.ota_devices(cells, "flat")
    assert flat("x1") and flat("x2") and not flat("x3")
    drawn = model.ota_devices(cells, "drawn")
    assert drawn("xota.xmt") and not drawn("xm")
    with pytest.raises(model.ModelError):
        model.ota_devices(cells, "absent")


@pytest.mark.parametrize("dead", ["hold", "reset2"])
def test_dead_operating_point_fails(dead):
    names = ["amplify", "hold", "reset2"]
    log = "".join(f"supply_{name} = {1.95e-08 if name == dead else 8.1e-05}\n" for name in names)
    with pytest.raises(model.ModelError, match=dead):
        model.check_supplies(log, names)
    model.check_supplies(log.replace("1.95e-08", "7.9e-05"), names)
    with pytest.raises(blocksim.SimulationError):
        model.check_supplies(log, names + ["transfer0"])
