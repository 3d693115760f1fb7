"""Tests of the readout model and its block-run readers"""

import pathlib
import shutil
import subprocess

import numpy as np
import pytest
from scipy import signal

from seacap import blocks, model, ngspice, readout

CASES = pathlib.Path(__file__).parent / "cases" / "model"
FS = model.SAMPLE_RATE_HZ

# fine time grid of the known answers: 16 points a period, so t2 = t1 + Ts/2 is 8 points on
GRID = 16
RATE = FS * GRID
STEP = 1 / RATE
PERIODS = 2 ** 18


def parameters(gain=2e4, cf=1.268e-12, csum=9.6e-12, sh_gain=1.0, charge=0.0):
    levels = np.array([0.2, 0.55, 0.9])
    return model.Parameters(vp=1.0, vn=0.1, vcm=0.55, temperature_c=27, cf=cf, csum=csum, ota_levels=levels,
                            ota_gain=np.full(3, gain, dtype=float), hold_capacitance=1e-12, hold_parasitic=5e-15,
                            sh_gain=sh_gain, injected_charge=charge)


def flat(level, top):
    """A white one-sided density up to top, on a log grid."""
    frequency = np.geomspace(1.0, top, 400)
    return frequency, np.full(frequency.size, level)


def db(value):
    return 10 * np.log10(value)


def fine_noise(density, generator, periods=PERIODS):
    """Gaussian noise of one-sided density density(f) on the fine grid, one row per period."""
    count = periods * GRID
    bins = np.fft.rfftfreq(count, STEP)
    shape = np.zeros(bins.size)
    shape[1:] = np.sqrt(density(bins[1:]) * RATE / 2)
    return np.fft.irfft(np.fft.rfft(generator.standard_normal(count)) * shape, count).reshape(periods, GRID)


def measured(samples, low=20.0, high=2000.0):
    """Bins from 20 Hz to 2 kHz and the one-sided density there of a sample sequence at fs.

    The band is wide so that the average settles to about 0.1 dB.
    """
    bins, density = signal.welch(samples, FS, nperseg=2048)
    band = (bins > low) & (bins < high)
    return bins[band], density[band]


def model_grid(periods=PERIODS):
    """The frequencies that the fine grid resolves, from its lowest bin to its Nyquist frequency."""
    return np.geomspace(FS / periods, RATE / 2, 3000)


def walk_density(current_density, frequency):
    """Spectrum of the charge that a white current leaves on a node that is never reset, on the grid."""
    return current_density * STEP ** 2 / (4 * np.sin(np.pi * frequency * STEP) ** 2)


# charge transfer

def test_positive_imbalance_raises_the_output():
    print("model: sign of dC", flush=True)
    output = model.transfer([-350, 0, 350], parameters())
    assert output[0] < 0.55 - 0.2 and output[2] > 0.55 + 0.2
    assert output[1] == pytest.approx(0.55, abs=1e-6)
    assert model.sensitivity(parameters()) > 0


def test_ideal_output_follows_the_charge_balance():
    print("model: OUT = VCM + (VP - VN) dC / CF", flush=True)
    assert model.ideal_output(350, 1.0, 0.1, 0.55, 1.268e-12) == pytest.approx(0.55 + 0.9 * 350e-15 / 1.268e-12)
    assert model.ideal_output(-100, 1.0, 0.1, 0.55, 1.268e-12) == pytest.approx(0.55 - 0.9 * 100e-15 / 1.268e-12)


def test_sensitivity_has_the_loop_gain_and_sh_gain():
    print("model: finite loop gain", flush=True)
    beta = 1.268 / 9.6
    expected = 0.9e-15 / 1.268e-12 / (1 + 1 / (1e3 * beta)) * 0.99
    assert model.sensitivity(parameters(gain=1e3, sh_gain=0.99)) == pytest.approx(expected, rel=1e-9)
    assert model.loop_gain_factor(1e4, 0.1) == pytest.approx(1 / 1.001)


def test_transfer_slope_matches_the_sensitivity():
    print("model: transfer against sensitivity", flush=True)
    p = parameters(gain=500)
    levels = np.linspace(-350, 350, 15)
    slope = np.polyfit(levels, model.transfer(levels, p), 1)[0]
    assert slope == pytest.approx(model.sensitivity(p), rel=1e-4)


def test_gain_that_falls_at_the_ends_bends_the_transfer():
    print("model: OTA gain over the output range", flush=True)
    p = parameters()
    p.ota_levels = np.array([0.2, 0.55, 0.9])
    p.ota_gain = np.array([50.0, 5000.0, 50.0])
    levels = np.linspace(-350, 350, 15)
    output = model.transfer(levels, p)
    residual = output - np.polyval(np.polyfit(levels, output, 1), levels)
    assert abs(residual[0]) > 1e-5 and residual[0] == pytest.approx(-residual[-1])
    assert 0.99 * 0.9 * 350e-15 / 1.268e-12 < output[-1] - 0.55 < 0.9 * 350e-15 / 1.268e-12


def test_input_error_of_constant_gain():
    print("model: OTA input error", flush=True)
    assert model.ota_input_error([0.2, 0.9], [1e3, 1e3], 0.55, 0.75) == pytest.approx(0.2 / 1e3)
    assert model.ota_input_error([0.2, 0.9], [1e3, 1e3], 0.55, 0.35) == pytest.approx(-0.2 / 1e3)
    with pytest.raises(model.ModelError):
        model.ota_input_error([0.9, 0.2], [1e3, 1e3], 0.55, 0.75)


def test_injection_offset_has_the_opposite_sign_of_the_charge():
    print("model: S1 injection", flush=True)
    assert model.injection_offset(-1.268e-15, 1.268e-12) == pytest.approx(1e-3)
    assert model.transfer([0], parameters(charge=1.268e-15))[0] == pytest.approx(0.55 - 1e-3, abs=1e-7)


def test_mismatch_from_the_kit_figure():
    print("model: cap_cmim mismatch", flush=True)
    assert model.unit_mismatch(100.0) == pytest.approx(0.001)
    assert model.gain_spread() == pytest.approx(0.01 / 14.48 / 2)
    assert model.trim_spread_ff(4, 2.15) == pytest.approx(2 * 2.15 * 0.01 / np.sqrt(1.14 * 1.15))


# noise: known answers from noise sampled on a fine time grid

def test_white_noise_sampled_once_is_two_sigma_squared_over_fs():
    print("model: white noise seen in one phase, against its samples", flush=True)
    sigma = 1e-3
    level = 2 * sigma ** 2 / RATE
    grid = fine_noise(lambda f: np.full(f.size, level), np.random.default_rng(11))
    expected = 2 * sigma ** 2 / FS
    bins, density = measured(grid[:, 0])
    assert db(density.mean()) == pytest.approx(db(expected), abs=0.5)
    _, far = measured(grid[:, 0], 30e3, 50e3)
    assert db(far.mean()) == pytest.approx(db(expected), abs=0.5)
    frequency = model_grid()
    for at in (100.0, 40e3):
        folded = model.sampled_once(frequency, np.full(frequency.size, level), at)
        assert db(folded) == pytest.approx(db(expected), abs=0.05)


def test_white_noise_in_both_phases_takes_the_cds_factor():
    print("model: white noise seen at t1 and t2, against its samples", flush=True)
    sigma = 1e-3
    level = 2 * sigma ** 2 / RATE
    grid = fine_noise(lambda f: np.full(f.size, level), np.random.default_rng(12))
    bins, density = measured(grid[:, GRID // 2] - grid[:, 0])
    frequency = model_grid()
    spectrum = np.full(frequency.size, level)
    folded = np.mean([model.sampled_density(frequency, spectrum, spectrum, at) for at in bins])
    assert db(folded) == pytest.approx(db(density.mean()), abs=0.5)
    assert db(folded) == pytest.approx(db(4 * sigma ** 2 / FS), abs=0.05)
    assert model.sampled_difference(frequency, spectrum) == pytest.approx(model.sampled_density(frequency, spectrum, spectrum), rel=1e-9, abs=0)


def test_flicker_noise_in_both_phases_is_cancelled_at_100_hz():
    print("model: 1/f noise seen at t1 and t2, against its samples", flush=True)
    corner = 1e-9
    grid = fine_noise(lambda f: corner / f, np.random.default_rng(13))
    bins, density = measured(grid[:, GRID // 2] - grid[:, 0])
    frequency = model_grid()
    flicker = corner / frequency
    folded = np.mean([model.sampled_density(frequency, flicker, flicker, at) for at in bins])
    assert db(folded) == pytest.approx(db(density.mean()), abs=0.5)
    assert db(folded) < db(corner / 100) - 15


def test_charge_of_a_current_integrates_only_from_t1_to_t2():
    print("model: current integrated on a node reset at t1, against its samples", flush=True)
    sigma = 1e-9
    current = fine_noise(lambda f: np.full(f.size, 2 * sigma ** 2 / RATE), np.random.default_rng(14))
    charge = current[:, 1:GRID // 2 + 1].sum(axis=1) * STEP
    bins, density = measured(charge)
    frequency = model_grid()
    node = walk_density(2 * sigma ** 2 / RATE, frequency)
    folded = np.mean([model.sampled_difference(frequency, node, at) for at in bins])
    assert db(folded) == pytest.approx(db(density.mean()), abs=0.5)
    assert db(folded) == pytest.approx(db(2 * (GRID // 2) * (sigma * STEP) ** 2 / FS), abs=0.05)
    # sampled once, the node's spectrum at 100 Hz would count in full
    assert db(model.sampled_once(frequency, node)) > db(folded) + 20


def composite(generator, periods=PERIODS):
    """Six devices, each seen at the instants of its kind, on the fine grid, and their output samples.

    amplifier: white and 1/f at t1 and t2. switch: white at t1. sample_hold: white and 1/f at t2 and t3.
    leak: a current integrated from t1 to t2. reset_leak: a current integrated from t2 to t3.
    buffer: white at t3.
    """
    white = 2 * (0.4e-3) ** 2 / RATE
    flicker = 3e-10
    current = 2 * 300.0 ** 2 / RATE
    wide = lambda f: white + flicker / f
    narrow = lambda f: white / 4 + flicker / 3 / f
    amplifier = fine_noise(wide, generator, periods)
    switch = fine_noise(lambda f: np.full(f.size, white), generator, periods)
    sample_hold = fine_noise(narrow, generator, periods)
    leak = fine_noise(lambda f: np.full(f.size, current), generator, periods)
    reset_leak = fine_noise(lambda f: np.full(f.size, current), generator, periods)
    buffer = fine_noise(lambda f: np.full(f.size, white / 2), generator, periods)

    # t1 is point 0, t2 point GRID / 2 and t3 point 0 of the next period
    after = lambda grid: np.roll(grid[:, 0], -1)
    half = GRID // 2
    output = (amplifier[:, half] - amplifier[:, 0] + switch[:, 0]
              + after(sample_hold) - sample_hold[:, half]
              + leak[:, 1:half + 1].sum(axis=1) * STEP
              + (reset_leak[:, half + 1:].sum(axis=1) + after(reset_leak)) * STEP
              + after(buffer))

    frequency = model_grid(periods)
    zero = np.zeros(frequency.size)
    spectra = model.NoiseSpectra(
        frequency, ["amplifier", "switch", "sample_hold", "leak", "reset_leak", "buffer"],
        reset=[wide(frequency), zero + white, zero, zero, zero, zero],
        transfer=[wide(frequency), zero, narrow(frequency), zero, zero, zero],
        transfer_charge=[zero, zero, zero, walk_density(current, frequency), zero, zero],
        hold=[zero, zero, narrow(frequency), zero, zero, zero + white / 2],
        hold_charge=[zero, zero, zero, zero, walk_density(current, frequency), zero],
    )
    return output, spectra


def test_devices_fold_by_the_instants_that_see_them():
    print("model: six kinds of device, against their samples", flush=True)
    output, spectra = composite(np.random.default_rng(15))
    bins, density = measured(output)
    folded = np.mean([model.noise_terms(spectra, at)["density"] for at in bins])
    assert db(folded) == pytest.approx(db(density.mean()), abs=0.5)


def test_terms_add_up_to_the_density():
    print("model: the squares of the terms make the density", flush=True)
    frequency = np.geomspace(1.0, 10e6, 400)
    flicker = 1e-9 / frequency + 1e-15
    spectra = model.NoiseSpectra(frequency, ["amplifier", "sample_hold"], reset=[flicker, 0 * flicker],
                                 transfer=[flicker, flicker / 3], hold=[0 * flicker, flicker / 2],
                                 transfer_charge=[flicker / 100, 0 * flicker], hold_charge=[0 * flicker, flicker / 50])
    terms = model.noise_terms(spectra)
    squares = terms["ph1_reset"] ** 2 + terms["ph2"] ** 2 + terms["sh"] ** 2
    assert model.white_density(np.sqrt(squares)) == pytest.approx(terms["density"], rel=1e-12, abs=0)
    parts = model.noise_parts(spectra)
    assert sum(float(values.sum()) for values in parts.values()) == pytest.approx(terms["density"], rel=1e-12, abs=0)


def test_white_noise_sampled_once_counts_in_full_at_every_alias():
    print("model: white noise sampled once, against 2 sigma^2 / fs", flush=True)
    level, top = 1e-15, 10e6
    frequency, density = flat(level, top)
    sigma_squared = level * top
    assert db(model.sampled_once(frequency, density)) == pytest.approx(db(2 * sigma_squared / FS), abs=0.05)
    zero = np.zeros_like(density)
    alone = model.noise_terms(model.NoiseSpectra(frequency, ["hold"], hold=density))
    assert alone["sh"] == pytest.approx(np.sqrt(sigma_squared), rel=0.01, abs=0)
    assert alone["ph1_reset"] == 0 and alone["ph2"] == 0 and alone["density"] == pytest.approx(2 * sigma_squared / FS, rel=0.02, abs=0)
    reset = model.noise_terms(model.NoiseSpectra(frequency, ["switch"], reset=density, transfer=zero))
    assert reset["ph1_reset"] == pytest.approx(np.sqrt(sigma_squared), rel=0.01, abs=0)


def test_aliases_above_the_summed_band_enter_as_their_integral():
    print("model: aliases up to 10 GHz", flush=True)
    level, top = 1e-18, 10e9
    frequency, density = flat(level, top)
    assert top > model.SUMMED_ALIASES * FS
    assert db(model.sampled_once(frequency, density)) == pytest.approx(db(2 * level * top / FS), abs=0.02)
    assert db(model.sampled_difference(frequency, density)) == pytest.approx(db(4 * level * top / FS), abs=0.02)
    power_law = 1e-6 / frequency ** 2
    assert db(model.band_power(frequency, power_law, 1e3)) == pytest.approx(db(1e-6 * (1 / 1e3 - 1 / top)), abs=0.01)
    assert db(model.band_power(frequency, 1e-9 / frequency, 10.0)) == pytest.approx(db(1e-9 * np.log(top / 10)), abs=0.01)


def test_the_shared_part_is_the_smaller_spectrum_in_either_order():
    print("model: unequal phases in both orders", flush=True)
    frequency, small = flat(1e-15, 10e6)
    large = 3 * small
    expected = 2 * (1 + 3) * 1e-15 * 10e6 / FS
    forward = model.sampled_density(frequency, large, small)
    backward = model.sampled_density(frequency, small, large)
    assert db(forward) == pytest.approx(db(expected), abs=0.1)
    assert db(backward) == pytest.approx(db(expected), abs=0.1)
    for reset, transfer, larger, smaller in ((large, small, "ph1_reset", "ph2"), (small, large, "ph2", "ph1_reset")):
        parts = model.noise_parts(model.NoiseSpectra(frequency, ["a"], reset=reset, transfer=transfer))
        assert db(parts[larger][0] + parts[smaller][0]) == pytest.approx(db(expected), abs=0.1)
        assert db(parts[larger][0] - parts[smaller][0]) == pytest.approx(db(2 * 2e-15 * 10e6 / FS), abs=0.1)
    flicker = 1e-9 / frequency
    split = model.sampled_once(frequency, flicker) + model.sampled_difference(frequency, flicker)
    assert model.sampled_density(frequency, flicker, 2 * flicker) == pytest.approx(split, rel=1e-9, abs=0)
    assert model.sampled_density(frequency, 2 * flicker, flicker) == pytest.approx(split, rel=1e-9, abs=0)
    assert db(split) == pytest.approx(db(1e-11), abs=0.2)


@pytest.mark.parametrize("at", [100.0, 1e3, 10e3, 40e3])
def test_flicker_noise_is_cancelled_by_the_cds_factor(at):
    print(f"model: 1/f noise at {at:g} Hz", flush=True)
    frequency = np.geomspace(1.0, FS - at - 1e3, 2000)
    flicker = 1e-9 / frequency
    folded = model.sampled_density(frequency, flicker, flicker, at=at)
    expected = 1e-9 / at * 4 * np.sin(np.pi * at / FS / 2) ** 2
    assert db(folded) == pytest.approx(db(expected), abs=0.05)
    assert db(model.cds_transfer(at)) == pytest.approx(db(4 * np.sin(np.pi * at / FS / 2) ** 2), abs=1e-9)


def test_cds_removes_flicker_at_100_hz():
    print("model: CDS suppression at 100 Hz", flush=True)
    assert 10 * np.log10(model.cds_transfer(100.0)) == pytest.approx(-52.2, abs=0.1)


def test_contributors_rank_devices_in_either_order():
    print("model: contributors, unequal devices in both orders", flush=True)
    frequency, density = flat(1e-15, 10e6)
    for names in (["a", "b"], ["b", "a"]):
        spectra = model.NoiseSpectra(frequency, names, reset=[density, 3 * density], transfer=[0 * density, 0 * density])
        ranked = model.contributors(spectra)["ph1_reset"]
        assert [label for label, _ in ranked] == [names[1], names[0]]
        assert [share for _, share in ranked] == pytest.approx([0.75, 0.25], abs=1e-9)
    spectra = model.NoiseSpectra(frequency, ["x1", "x2", "x3"], reset=[density, density, 4 * density],
                                 transfer=[density, density, 4 * density], hold=[density, 0 * density, 0 * density])
    ranked = model.contributors(spectra, {"x1": "finger", "x2": "finger"})
    assert ranked["ph1_reset"][0][0] == "x3" and ranked["ph1_reset"][1] == ("finger", pytest.approx(1 / 3, abs=1e-9))
    assert ranked["sh"] == [("finger", pytest.approx(1.0, abs=1e-12)), ("x3", 0.0)]


def test_dynamic_range_of_a_full_scale_sine():
    print("model: dynamic range", flush=True)
    density = model.white_density(1.27e-3)
    expected = 20 * np.log10(0.71e-3 * 350 / np.sqrt(2) / np.sqrt(density))
    assert model.dynamic_range_db(0.71e-3, density) == pytest.approx(expected)
    assert expected == pytest.approx(90.8, abs=0.1)


def test_ktc_of_one_picofarad():
    print("model: kT/C", flush=True)
    assert model.ktc(1e-12, 26.85) == pytest.approx(64.36e-6, rel=1e-3, abs=0)
    terms = model.ktc_terms(9.6e-12, 1.2e-12, 1e-12, 0.0, 26.85)
    assert terms["ktc_s1"] == pytest.approx(np.sqrt(1.380649e-23 * 300 * 9.6e-12) / 1.2e-12, rel=1e-6, abs=0)
    assert terms["ktc_s2"] == pytest.approx(np.sqrt(1.380649e-23 * 300 / 1.2e-12), rel=1e-6, abs=0)
    assert terms["ktc_sh"] == pytest.approx(64.36e-6, rel=1e-3, abs=0)


def test_white_samples_give_the_specification_density():
    print("model: 1.27 mV rms of white samples is -106 dBV/rtHz", flush=True)
    assert model.density_dbv(model.white_density(1.27e-3)) == pytest.approx(-106.0, abs=0.05)
    assert model.equivalent_rms(model.white_density(0.8e-3)) == pytest.approx(0.8e-3, rel=1e-9, abs=0)


def test_a_bad_spectrum_fails():
    print("model: bad spectra", flush=True)
    frequency, density = flat(1e-15, 1e6)
    with pytest.raises(model.ModelError, match="rising"):
        model.spectrum_at(frequency[::-1], density, [100.0])
    with pytest.raises(model.ModelError, match="not negative"):
        model.spectrum_at(frequency, -density, [100.0])
    with pytest.raises(model.ModelError, match="finite"):
        model.sampled_once(frequency, np.where(frequency > 1e3, np.nan, density))
    with pytest.raises(model.ModelError, match="does not fit"):
        model.sampled_once(frequency, density[:-1])
    with pytest.raises(model.ModelError, match="cannot be folded"):
        model.fold(frequency, density, np.array([density, density]))
    with pytest.raises(model.ModelError, match="nothing"):
        model.fold(frequency)
    with pytest.raises(model.ModelError, match="shape"):
        model.NoiseSpectra(frequency, ["a", "b"], reset=density)
    with pytest.raises(model.ModelError, match="distinct"):
        model.NoiseSpectra(frequency, ["a", "a"], reset=[density, density])


# the long record's noise, drawn on its own time grid from the raw spectra

def test_grid_density_folds_the_band_above_the_grid():
    print("readout: spectrum of a process sampled on the record grid", flush=True)
    rate = 2.048e6
    frequency, density = flat(1e-15, 3.5 * rate - 1.0)
    bins = np.array([1e3, 100e3, 900e3])
    assert db(readout.grid_density(frequency, density, rate, bins)) == pytest.approx(db(np.full(3, 7e-15)), abs=0.01)
    low = readout.grid_density(frequency, 1e-9 / frequency, rate, np.array([100.0]))
    assert db(low[0]) == pytest.approx(db(1e-11), abs=0.1)
    with pytest.raises(model.ModelError, match="not negative"):
        readout.grid_density(frequency, -density, rate, bins)
    with pytest.raises(model.ModelError, match="rising"):
        readout.synthesise(frequency[::-1], density, 1024, rate, np.random.default_rng(1))


def test_synthesised_noise_has_the_requested_density():
    print("readout: synthesised record against its density", flush=True)
    frequency = np.geomspace(1.0, 1e6, 300)
    wanted = 1e-15 + 1e-11 / frequency
    record = readout.synthesise(frequency, wanted, 2 ** 18, 2e6, np.random.default_rng(3))
    bins, density = signal.welch(record, 2e6, nperseg=2 ** 12)
    for low, high in ((1e3, 3e3), (100e3, 300e3)):
        band = (bins > low) & (bins < high)
        expected = np.mean(model.spectrum_at(frequency, wanted, bins[band]))
        assert db(density[band].mean()) == pytest.approx(db(expected), abs=0.5)


def test_record_matches_the_model_for_each_kind_of_device():
    print("readout: record drawn from device spectra, against the model", flush=True)
    _, spectra = composite(np.random.default_rng(16), periods=2 ** 16)
    output = readout.sampled_record(spectra, 2 ** 16, seed=4)
    bins, density = measured(output)
    folded = np.mean([model.noise_terms(spectra, at)["density"] for at in bins])
    assert db(density.mean()) == pytest.approx(db(folded), abs=0.5)


def test_record_shares_the_smaller_spectrum_in_either_order():
    print("readout: record processes, unequal phases in both orders", flush=True)
    frequency, density = flat(1e-15, 10e6)
    for reset, transfer in ((density, 2 * density), (2 * density, density)):
        spectra = model.NoiseSpectra(frequency, ["a"], reset=reset, transfer=transfer)
        processes = readout.record_processes(spectra)
        shared, instants = processes[0]
        assert shared == pytest.approx(density, rel=1e-12, abs=0) and instants == ((0, -1), (readout.SECOND_INSTANT, 1))
        alone = [spectrum for spectrum, instants in processes if len(instants) == 1 and np.any(spectrum > 0)]
        assert len(alone) == 1 and alone[0] == pytest.approx(density, rel=1e-12, abs=0)


def test_contributors_are_reported_by_phase(tmp_path, capsys):
    print("readout: contributors on stderr", flush=True)
    frequency, density = flat(1e-15, 10e6)
    spectra = model.NoiseSpectra(frequency, ["xca.x1", "xca.x2", "rvcm"], reset=[density, density, 3 * density])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt seacap_ca a b\nX1 d g s VSS sg13_lv_nmos w=1u\nX2 d g s VSS sg13_lv_nmos w=1u\n.ends\n")
    setting = blocks.Setting("tt", 1.2, 27, 1.0, 0.1, tmp_path / "header.spice", netlist, tmp_path)
    terms = model.noise_terms(spectra)
    readout.report_contributors(setting, terms, spectra)
    lines = capsys.readouterr().err.splitlines()
    assert lines[0].startswith("noise: PH1 reset ") and lines[0].endswith("largest rvcm 60.0 %, xca sg13_lv_nmos d g s 40.0 %")
    assert lines[1:] == ["noise: PH2 0 uV, largest none", "noise: S/H hold 0 uV, largest none"]


# readers of ngspice output

# readers of ngspice output


def test_values_of_a_log():
    print("blocks: values of the capacitance log", flush=True)
    values = blocks.read_values((CASES / "capacitance.log").read_text(), ["csum", "cf", "chold", "chsum"])
    assert values["csum"] == pytest.approx(9.34422e-12, rel=1e-6, abs=0) and values["cf"] == pytest.approx(1.26729e-12, rel=1e-6, abs=0)
    assert values["chold"] < values["chsum"]


def test_a_garbled_log_fails():
    print("blocks: garbled capacitance log", flush=True)
    with pytest.raises(ngspice.SimulationError, match="cf"):
        blocks.read_values((CASES / "capacitance_garbled.log").read_text(), ["csum", "cf"])


@pytest.mark.parametrize("reader, text, names, error", [
    (blocks.read_values, "csum = 1e-11\n", ["csum", "gain0"], "no value for gain0"),
    (blocks.read_values, "cf = 1e-12\ncf = 2e-12\n", ["cf"], "twice"),
    (blocks.read_values, "cf = nan\n", ["cf"], "not finite"),
    (blocks.read_steps, "ctr_step = 0.5 - 0.4\nctr_step = 0.5 - 0.4\n", ["ctr"], "steps of ctr"),
    (blocks.read_steps, "ctr_step = 0.5 - oops\n", ["ctr"], "not a number"),
    (blocks.read_steps, "f_step = 0.5 - 0.4\n", ["ctr"], "0 steps of ctr"),
])
def test_a_missing_doubled_or_garbled_value_fails(reader, text, names, error):
    print(f"blocks: {reader.__name__} refuses {text.strip()!r}", flush=True)
    with pytest.raises(ngspice.SimulationError, match=error):
        reader(text, names)


def test_steps_of_the_injection_log():
    print("blocks: injection steps", flush=True)
    steps = blocks.read_steps((CASES / "injection.log").read_text(), ["ctr", "f", "top", "bot"])
    assert steps["ctr"] == pytest.approx(-0.15e-3) and steps["top"] == 0
    assert steps["f"] == pytest.approx(-1e-6)


@pytest.fixture(scope="module")
def noise_rawfiles(tmp_path_factory):
    """The rawfiles by device and in total that ngspice writes for the divider of noise_case.sp."""
    print("blocks: ngspice on the noise case", flush=True)
    folder = tmp_path_factory.mktemp("noise_case")
    shutil.copy(CASES / "noise_case.sp", folder)
    done = subprocess.run(["ngspice", "-b", "noise_case.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "noise_devices.raw", folder / "noise_total.raw"


def test_noise_rawfile_by_device(noise_rawfiles):
    print("blocks: noise rawfile of a divider, by device", flush=True)
    frequency, names, table = blocks.read_noise(noise_rawfiles[0])
    assert names == ["r1", "x1"] and frequency[0] == 1e3 and frequency.size == 16
    thermal = 4 * model.thermal_voltage(27)
    # 1k to a 3k load: 1k thermal noise times (3/4)^2, and 3k times (1/4)^2
    assert db(table[0, 0]) == pytest.approx(db(thermal * 562.5), abs=0.01)
    assert db(table[1, 0]) == pytest.approx(db(thermal * 187.5), abs=0.01)
    assert blocks.device_name("n.xca.xota.xm1.nsg13_lv_nmos") == "xca.xota.xm1"
    assert blocks.device_name("r.xca.xcf.xc1.r1") == "xca.xcf.xc1" and blocks.device_name("rvcm") == "rvcm"


def write_raw(path, names, values, flags="real"):
    header = [f"Title: * case", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(values, dtype="<f8").tobytes())
    return path


def test_a_garbled_or_missing_noise_rawfile_fails(tmp_path, noise_rawfiles):
    print("blocks: garbled, truncated, missing and incomplete rawfiles", flush=True)
    good = noise_rawfiles[0].read_bytes()
    (tmp_path / "short.raw").write_bytes(good[:-8])
    (tmp_path / "text.raw").write_bytes(b"Title: * case\nnot a rawfile\n")
    names = ["frequency", "onoise_spectrum", "onoise_r1", "onoise_r1_thermal"]
    cases = [
        (tmp_path / "absent.raw", "missing"),
        (tmp_path / "short.raw", "bytes of data"),
        (tmp_path / "text.raw", "not an ngspice rawfile"),
        (write_raw(tmp_path / "complex.raw", names, [[1e3, 1e-9, 1e-9, 1e-9]], "complex"), "real binary"),
        (noise_rawfiles[1], "no spectrum by device"),
        (write_raw(tmp_path / "apart.raw", names, [[1e3, 2e-9, 1e-9, 1e-9], [2e3, 2e-9, 1e-9, 1e-9]]), "add up"),
        (write_raw(tmp_path / "nan.raw", names, [[1e3, 1e-9, np.nan, 1e-9], [2e3, 1e-9, 1e-9, 1e-9]]), "not a noise spectrum"),
        (write_raw(tmp_path / "falling.raw", names, [[2e3, 1e-9, 1e-9, 1e-9], [1e3, 1e-9, 1e-9, 1e-9]]), "not a noise spectrum"),
        (write_raw(tmp_path / "ac.raw", ["time", "v(out)"], [[0.0, 1.0], [1.0, 1.0]]), "not a noise spectrum"),
    ]
    for path, error in cases:
        with pytest.raises(ngspice.SimulationError, match=error):
            blocks.read_noise(path)


def test_extracted_devices_are_labelled_by_their_nodes():
    print("blocks: labels of extracted devices", flush=True)
    netlist = """* cells
.subckt seacap_ca VDD VSS CTR
X7 xota_x1 CTR xota_tail VSS sg13_lv_nmos ad=0.85p
+ w=2.5u l=1.5u
X8 xota_x1 CTR xota_tail VSS sg13_lv_nmos w=2.5u l=1.5u
X0 xota_v1 xota_nz VSS rppd l=90u w=0.5u b=0
.ends
.subckt seacap_sh VDD VSS
XOTA VDD VSS a b c ibias pd pdb seacap_sh_ota
.ends
.subckt seacap_sh_ota VDD VSS INP INN OUT IBIAS PD PDB
X3 d d VDD VDD sg13_lv_pmos w=3u l=3u
.ends
"""
    names = ["xca.x7", "xca.x8", "xca.x0", "xca.x9", "xca.xota.xm1", "xsh.xota.x3", "xfoo.x1", "rvcm"]
    labels = blocks.device_labels(names, netlist)
    assert labels["xca.x7"] == labels["xca.x8"] == "xca sg13_lv_nmos xota_x1 ctr xota_tail"
    assert labels["xca.x0"] == "xca rppd xota_v1 xota_nz vss"
    assert labels["xsh.xota.x3"] == "xsh.xota sg13_lv_pmos d d vdd"
    assert set(labels) == {"xca.x7", "xca.x8", "xca.x0", "xsh.xota.x3"}


def test_noise_decks_take_the_integration_out_and_refuse_klu(tmp_path):
    print("blocks: noise decks", flush=True)
    header = tmp_path / "header.spice"
    header.write_text(".option method=gear\n")
    setting = blocks.Setting("tt", 1.2, 27, 1.0, 0.1, header, tmp_path / "cells.spice", tmp_path)
    capacitance = {"csum": 9.6e-12, "cf": 1.2e-12, "ctop": 3.9e-12, "cbot": 3.9e-12, "chold": 1e-12, "chsum": 1.01e-12}
    first = blocks.noise_deck(setting, "ph1", capacitance).splitlines()
    second = blocks.noise_deck(setting, "ph2", capacitance).splitlines()
    assert "EVHOLD2 vholda 0 qhold 0 1" in first and "EVTRANSFER2 vtransfera 0 qsum 0 -1" in second
    assert "Eq11 q1 q1a ctr 0 8.83333333" in first and "Eqsum1 qsum qsuma ctr 0 8.83333333" in second
    assert [line for line in first if line.startswith("noise ")] == [
        f"noise v({node}) vvcm dec 20 1 1e+10 1" for node in ("q1", "vhold", "qhold")]
    assert "write transfer_charge.raw" in second and not any("klu" in line.lower() for line in first + second)
    header.write_text(".option klu method=gear\n")
    with pytest.raises(ngspice.SimulationError, match="KLU"):
        blocks.noise_deck(setting, "ph2", capacitance)


def test_signoff_variables_are_needed(monkeypatch):
    print("blocks: SIGNOFF_ variables", flush=True)
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_"):
        blocks.from_signoff()
