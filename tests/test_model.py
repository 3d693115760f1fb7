"""Tests of the readout model and its block-run readers"""

import pathlib

import numpy as np
import pytest

from seacap import blocks, model, ngspice

CASES = pathlib.Path(__file__).parent / "cases" / "model"
FS = model.SAMPLE_RATE_HZ


def parameters(gain=2e4, cf=1.268e-12, csum=9.6e-12, sh_gain=1.0, charge=0.0):
    levels = np.array([0.2, 0.55, 0.9])
    return model.Parameters(vp=1.0, vn=0.1, vcm=0.55, temperature_c=27, cf=cf, csum=csum, ota_levels=levels,
                            ota_gain=np.full(3, gain, dtype=float), hold_capacitance=1e-12, hold_parasitic=5e-15,
                            sh_gain=sh_gain, injected_charge=charge)


def flat(level, top):
    """A white one-sided density up to top, on a log grid."""
    frequency = np.geomspace(1.0, top, 400)
    return frequency, np.full(frequency.size, level)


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


# noise

def test_ktc_of_one_picofarad():
    print("model: kT/C", flush=True)
    assert model.ktc(1e-12, 26.85) == pytest.approx(64.36e-6, rel=1e-3)
    terms = model.ktc_terms(9.6e-12, 1.2e-12, 1e-12, 0.0, 26.85)
    assert terms["ktc_s1"] == pytest.approx(np.sqrt(1.380649e-23 * 300 * 9.6e-12) / 1.2e-12, rel=1e-6)
    assert terms["ktc_s2"] == pytest.approx(np.sqrt(1.380649e-23 * 300 / 1.2e-12), rel=1e-6)
    assert terms["ktc_sh"] == pytest.approx(64.36e-6, rel=1e-3)


def test_white_samples_give_the_specification_density():
    print("model: 1.27 mV rms of white samples is -106 dBV/rtHz", flush=True)
    assert model.density_dbv(model.white_density(1.27e-3)) == pytest.approx(-106.0, abs=0.05)
    assert model.equivalent_rms(model.white_density(0.8e-3)) == pytest.approx(0.8e-3)


def test_white_noise_sampled_once_folds_to_two_sigma_squared_over_fs():
    print("model: white noise folded to a known density", flush=True)
    level, top = 1e-15, 10e6
    frequency, density = flat(level, top)
    sigma_squared = level * top
    folded = model.sampled_density(frequency, np.zeros_like(density), density)
    assert folded == pytest.approx(2 * sigma_squared / FS, rel=0.02)
    assert model.sampled_once(frequency, density) == pytest.approx(2 * sigma_squared / FS, rel=0.02)


def test_white_noise_in_both_phases_counts_twice():
    print("model: white noise in both phases", flush=True)
    level, top = 1e-15, 10e6
    frequency, density = flat(level, top)
    folded = model.sampled_density(frequency, density, density)
    assert folded == pytest.approx(4 * level * top / FS, rel=0.02)


def test_reset_only_noise_is_frozen_once_in_either_order():
    print("model: unequal phases in both orders", flush=True)
    frequency, small = flat(1e-15, 10e6)
    large = 3 * small
    forward = model.sampled_density(frequency, large, small)
    backward = model.sampled_density(frequency, small, large)
    assert forward == pytest.approx(2 * (1 + 3) * 1e-15 * 10e6 / FS, rel=0.03)
    assert backward == pytest.approx(forward, rel=0.03)


@pytest.mark.parametrize("at", [100.0, 1e3, 10e3, 40e3])
def test_flicker_noise_is_cancelled_by_the_cds_factor(at):
    print(f"model: 1/f noise at {at:g} Hz", flush=True)
    frequency = np.geomspace(1.0, FS - at - 1e3, 2000)
    flicker = 1e-9 / frequency
    folded = model.sampled_density(frequency, flicker, flicker, at=at)
    expected = 1e-9 / at * 4 * np.sin(np.pi * at / FS / 2) ** 2
    assert folded == pytest.approx(expected, rel=0.01)
    assert model.cds_transfer(at) == pytest.approx(4 * np.sin(np.pi * at / FS / 2) ** 2)


def test_cds_removes_flicker_at_100_hz():
    print("model: CDS suppression at 100 Hz", flush=True)
    assert 10 * np.log10(model.cds_transfer(100.0)) == pytest.approx(-52.2, abs=0.1)


def test_noise_terms_add_the_hold_phase():
    print("model: noise terms", flush=True)
    frequency, density = flat(1e-15, 10e6)
    zero = np.zeros_like(density)
    alone = model.noise_terms(model.NoiseSpectra(frequency, zero, density, zero))
    both = model.noise_terms(model.NoiseSpectra(frequency, zero, density, density))
    assert both["density"] == pytest.approx(2 * alone["density"], rel=1e-6)
    assert both["sh"] == pytest.approx(both["ph2"]) and both["ph1_reset"] == pytest.approx(0, abs=1e-12)


def test_dynamic_range_of_a_full_scale_sine():
    print("model: dynamic range", flush=True)
    density = model.white_density(1.27e-3)
    expected = 20 * np.log10(0.71e-3 * 350 / np.sqrt(2) / np.sqrt(density))
    assert model.dynamic_range_db(0.71e-3, density) == pytest.approx(expected)
    assert expected == pytest.approx(90.8, abs=0.1)


def test_a_bad_spectrum_fails():
    print("model: bad spectra", flush=True)
    frequency, density = flat(1e-15, 1e6)
    with pytest.raises(model.ModelError):
        model.spectrum_at(frequency[::-1], density, [100.0])
    with pytest.raises(model.ModelError):
        model.spectrum_at(frequency, -density, [100.0])


# readers of ngspice output

def test_values_of_a_log():
    print("blocks: values of the capacitance log", flush=True)
    values = blocks.read_values((CASES / "capacitance.log").read_text(), ["csum", "cf", "chold", "chsum"])
    assert values["csum"] == pytest.approx(9.34422e-12) and values["cf"] == pytest.approx(1.26729e-12)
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


def test_spectrum_file():
    print("blocks: noise spectrum file", flush=True)
    frequency, density = blocks.read_spectrum(CASES / "spectrum.txt")
    assert frequency.size == 201 and frequency[0] == 1.0
    assert np.sqrt(density[0]) == pytest.approx(1.04e-7)
    assert density[-1] == pytest.approx((1e-7 / 1e5 + 4e-9) ** 2, rel=1e-5)


def test_a_garbled_or_missing_spectrum_fails(tmp_path):
    print("blocks: garbled, missing and empty spectra", flush=True)
    with pytest.raises(ngspice.SimulationError, match="not a row of numbers"):
        blocks.read_spectrum(CASES / "spectrum_garbled.txt")
    with pytest.raises(ngspice.SimulationError, match="not a noise spectrum"):
        blocks.read_spectrum(CASES / "spectrum_nan.txt")
    with pytest.raises(ngspice.SimulationError, match="missing"):
        blocks.read_spectrum(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ngspice.SimulationError, match="fewer than two"):
        blocks.read_spectrum(tmp_path / "empty.txt")


def test_signoff_variables_are_needed(monkeypatch):
    print("blocks: SIGNOFF_ variables", flush=True)
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_"):
        blocks.from_signoff()
