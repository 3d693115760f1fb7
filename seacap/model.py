"""Readout model"""

import dataclasses

import numpy as np

BOLTZMANN = 1.380649e-23
SAMPLE_RATE_HZ = 128e3
FULL_SCALE_FF = 350.0
NOISE_FREQUENCY_HZ = 100.0

# Mismatch of one cap_cmim unit, sigma(dC/C) = CMIM_MISMATCH / sqrt(area in um^2). The kit's
# capacitors_mod_mismatch.lib scales each capacitor by 1 + (agauss(1, 0.01) - 1) / sqrt(l * w).
CMIM_MISMATCH = 0.01
CF_UNIT_SIDE_UM = 14.48
CF_UNITS = 4
TRIM_UNIT_AREA_UM2 = 1.14 * 1.15


class ModelError(ValueError):
    """The model was given parameters that it cannot use."""


@dataclasses.dataclass
class Parameters:
    """Everything the model needs, from block simulations at one corner. Capacitances in F, voltages in V."""

    vp: float
    vn: float
    vcm: float
    temperature_c: float
    cf: float
    csum: float
    ota_levels: np.ndarray
    ota_gain: np.ndarray
    hold_capacitance: float
    hold_parasitic: float
    sh_gain: float
    injected_charge: float = 0.0

    @property
    def beta(self):
        """PH2 feedback factor CF / Csum."""
        return self.cf / self.csum

    @property
    def sh_beta(self):
        return self.hold_capacitance / (self.hold_capacitance + self.hold_parasitic)


# charge transfer

def loop_gain_factor(gain, beta):
    """Closed-loop gain error of a feedback amplifier, 1 / (1 + 1 / (A beta))."""
    gain = np.asarray(gain, dtype=float)
    if np.any(gain <= 0) or beta <= 0:
        raise ModelError("the open-loop gain and the feedback factor must be positive")
    return 1.0 / (1.0 + 1.0 / (gain * beta))


def ideal_output(dc_ff, vp, vn, vcm, cf):
    """CDS charge balance of the readout paper (section II.B, Eq. (10)): VCM + (VP - VN) dC / CF."""
    return vcm + (vp - vn) * np.asarray(dc_ff, dtype=float) * 1e-15 / cf


def ota_input_error(levels, gain, start, output):
    """Input of the OTA needed to move its output from start to output, the integral of dV / A(V)."""
    levels = np.asarray(levels, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if levels.size != gain.size or levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise ModelError("the gain needs two or more rising output levels")
    grid = np.linspace(min(start, output), max(start, output), 65)
    inverse = 1.0 / np.interp(grid, levels, gain)
    area = float(np.sum((inverse[1:] + inverse[:-1]) / 2 * np.diff(grid)))
    return area if output >= start else -area


def transfer(dc_ff, parameters, iterations=8):
    """Held output for each dC, with the OTA's gain at the output level it reaches and the S/H's own gain.

    The PH2 charge balance is CF (Vout - VCM) = (VP - VN) dC - Csum e, where e is the OTA input error
    at Vout. It is solved by fixed-point iteration from the ideal output.
    """
    p = parameters
    outputs = []
    for value in np.atleast_1d(np.asarray(dc_ff, dtype=float)):
        charge = (p.vp - p.vn) * value * 1e-15
        output = p.vcm + charge / p.cf
        for _ in range(iterations):
            error = ota_input_error(p.ota_levels, p.ota_gain, p.vcm, output)
            output = p.vcm + (charge - p.csum * error) / p.cf
        outputs.append(p.vcm + p.sh_gain * (output - p.vcm) - p.injected_charge / p.cf)
    return np.array(outputs)


def sensitivity(parameters):
    """Small-signal slope in V/fF: (VP - VN) / CF, the loop gain factor at VCM, and the S/H gain."""
    p = parameters
    gain = float(np.interp(p.vcm, p.ota_levels, p.ota_gain))
    return (p.vp - p.vn) * 1e-15 / p.cf * float(loop_gain_factor(gain, p.beta)) * p.sh_gain


def sh_gain(gain, hold_capacitance, hold_parasitic):
    """Gain of the flip-around S/H, Ch / (Ch + Cp) taken as its feedback factor."""
    return float(loop_gain_factor(gain, hold_capacitance / (hold_capacitance + hold_parasitic)))


# offset and spread

def injection_offset(charge, cf):
    """Output offset in V from the charge that S1 leaves on the summing node when it opens."""
    return -charge / cf


def unit_mismatch(area_um2):
    """Sigma of dC / C of one cap_cmim of the given area."""
    if area_um2 <= 0:
        raise ModelError("a capacitor needs a positive area")
    return CMIM_MISMATCH / np.sqrt(area_um2)


def gain_spread():
    """Sigma of the sensitivity from CF, four independent units."""
    return unit_mismatch(CF_UNIT_SIDE_UM ** 2) / np.sqrt(CF_UNITS)


def trim_spread_ff(units, unit_ff):
    """Sigma in fF of the charge of a trim code that switches the given number of full units."""
    return np.sqrt(units) * unit_ff * unit_mismatch(TRIM_UNIT_AREA_UM2)


# noise

def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15)


def ktc(capacitance, temperature_c):
    """rms voltage of kT/C."""
    if capacitance <= 0:
        raise ModelError("kT/C needs a positive capacitance")
    return float(np.sqrt(thermal_voltage(temperature_c) / capacitance))


def cds_transfer(frequency, sample_rate=SAMPLE_RATE_HZ):
    """|H|^2 of CDS with the two samples half a period apart, 4 sin^2(pi f Ts / 2) (readout paper, Eq. (12))."""
    return 4 * np.sin(np.pi * np.asarray(frequency, dtype=float) / sample_rate / 2) ** 2


def white_density(sigma, sample_rate=SAMPLE_RATE_HZ):
    """One-sided density of white samples of rms sigma, 2 sigma^2 / fs, in V^2/Hz."""
    return 2 * sigma ** 2 / sample_rate


def spectrum_at(frequency, density, points):
    """One-sided density at the points, interpolated in log-log, and zero outside the spectrum."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size != density.size or frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("a spectrum needs two or more rising, positive frequencies")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("a noise density must be finite and not negative")
    points = np.asarray(points, dtype=float)
    inside = (points >= frequency[0]) & (points <= frequency[-1])
    values = np.zeros_like(points)
    floor = np.log(np.maximum(density, 1e-300))
    values[inside] = np.exp(np.interp(np.log(points[inside]), np.log(frequency), floor))
    return values


def aliases(frequency, top, sample_rate=SAMPLE_RATE_HZ):
    """Every |f + k fs| up to top, for k over the integers."""
    count = int(np.ceil(top / sample_rate)) + 1
    k = np.arange(count)
    return np.concatenate([k * sample_rate + frequency, (k + 1) * sample_rate - frequency])


def sampled_density(frequency, reset, transfer_density, at=NOISE_FREQUENCY_HZ, sample_rate=SAMPLE_RATE_HZ):
    """One-sided density at `at` of the sampled sequence y[n] = v_transfer(t_n) - v_reset(t_n - Ts/2).

    reset and transfer_density are one-sided densities on the frequency grid, already referred to the
    output. Their common part (the smaller of the two) is taken as one source seen in both phases, so
    it cancels at low frequency by 4 sin^2(pi f Ts / 2) as in Eq. (12) of the readout paper, while
    sampling folds every alias f + k fs down to `at`. What only the reset phase has is frozen once.
    What only the transfer phase has is sampled once where it is fast, but where it is slow it is a
    current integrating on the summing node, which S1 clears every period, so it takes the CDS factor
    too (at most 1). Cross terms of independent sources alternate in sign from one alias to the next
    and cancel in the sum.
    """
    points = aliases(at, frequency[-1], sample_rate)
    first = spectrum_at(frequency, reset, points)
    second = spectrum_at(frequency, transfer_density, points)
    common = np.minimum(first, second)
    cds = cds_transfer(points, sample_rate)
    return float(np.sum(common * cds + (first - common) + (second - common) * np.minimum(cds, 1.0)))


def sampled_once(frequency, density, at=NOISE_FREQUENCY_HZ, sample_rate=SAMPLE_RATE_HZ):
    """One-sided density at `at` of a spectrum sampled in one phase, every alias folded down.

    Its slow part is cancelled by the CDS of the phase before, so it takes min(4 sin^2(pi f Ts / 2), 1).
    """
    points = aliases(at, frequency[-1], sample_rate)
    weight = np.minimum(cds_transfer(points, sample_rate), 1.0)
    return float(np.sum(spectrum_at(frequency, density, points) * weight))


def equivalent_rms(density, sample_rate=SAMPLE_RATE_HZ):
    """rms of white samples with this one-sided density."""
    return float(np.sqrt(density * sample_rate / 2))


def density_dbv(density):
    if density <= 0:
        raise ModelError("a noise density must be positive")
    return 10 * np.log10(density)


def dynamic_range_db(sensitivity_v_per_ff, density, full_scale_ff=FULL_SCALE_FF):
    """Full-scale sine rms over the noise in 1 Hz."""
    return 20 * np.log10(abs(sensitivity_v_per_ff) * full_scale_ff / np.sqrt(2) / np.sqrt(density))


@dataclasses.dataclass
class NoiseSpectra:
    """One-sided output-referred densities in V^2/Hz on one frequency grid.

    reset: the summing-node charge over CF, frozen when S1 opens (PH1).
    transfer: the charge on the S/H summing node over Ch, frozen when its reset switch opens at the
    end of PH2, which holds the charge amplifier's output.
    hold: OUT while the S/H holds (PH1), read at its end.
    """

    frequency: np.ndarray
    reset: np.ndarray
    transfer: np.ndarray
    hold: np.ndarray


def noise_terms(spectra, at=NOISE_FREQUENCY_HZ):
    """Output density at `at` in V^2/Hz, and its terms as the rms of white samples in V."""
    s = spectra
    return {
        "density": sampled_density(s.frequency, s.reset, s.transfer, at) + sampled_once(s.frequency, s.hold, at),
        "ph1_reset": equivalent_rms(sampled_once(s.frequency, s.reset, at)),
        "ph2": equivalent_rms(sampled_once(s.frequency, s.transfer, at)),
        "sh": equivalent_rms(sampled_once(s.frequency, s.hold, at)),
    }


def ktc_terms(csum, cf, hold_capacitance, hold_parasitic, temperature_c):
    """Textbook kT/C of each sampling event, referred to the output in V rms.

    S1 opening freezes the charge of kT/C on Csum, which reaches the output times Csum / CF. S2 opening
    leaves that of CF. The S/H reset switch freezes kT/C on its summing node, times (Ch + Cp) / Ch.
    """
    hold_total = hold_capacitance + hold_parasitic
    return {
        "ktc_s1": ktc(csum, temperature_c) * csum / cf,
        "ktc_s2": ktc(cf, temperature_c),
        "ktc_sh": ktc(hold_total, temperature_c) * hold_total / hold_capacitance,
    }
