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


def check_spectrum(frequency, density):
    """The grid and the densities as arrays, densities one row per source. A bad spectrum fails."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("a spectrum needs two or more rising, positive frequencies")
    if density.shape[-1:] != frequency.shape or density.ndim > 2:
        raise ModelError(f"a spectrum of {density.shape[-1:]} points does not fit a grid of {frequency.size}")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("a noise density must be finite and not negative")
    return frequency, density


def spectrum_at(frequency, density, points):
    """One-sided density at the points, interpolated in log-log, and zero outside the spectrum.

    density may hold one row per source, and the result then holds the same rows.
    """
    frequency, density = check_spectrum(frequency, density)
    points = np.asarray(points, dtype=float)
    inside = (points >= frequency[0]) & (points <= frequency[-1])
    values = np.zeros(density.shape[:-1] + points.shape)
    logs = np.log(np.maximum(density, 1e-300))
    place = np.log(points[inside])
    grid = np.log(frequency)
    index = np.clip(np.searchsorted(grid, place) - 1, 0, grid.size - 2)
    fraction = (place - grid[index]) / (grid[index + 1] - grid[index])
    values[..., inside] = np.exp(logs[..., index] * (1 - fraction) + logs[..., index + 1] * fraction)
    # between two zeros the spectrum stays zero
    values[..., inside] *= (density[..., index] > 0) | (density[..., index + 1] > 0)
    return values


def band_power(frequency, density, start):
    """Integral of the log-log interpolated density from start to the top of the spectrum, per row."""
    frequency, density = check_spectrum(frequency, density)
    if start >= frequency[-1]:
        return np.zeros(density.shape[:-1])
    edges = frequency if start <= frequency[0] else np.concatenate([[start], frequency[frequency > start]])
    values = np.maximum(spectrum_at(frequency, density, edges), 1e-300)
    low, high = values[..., :-1], values[..., 1:]
    ratio = np.log(edges[1:] / edges[:-1])
    slope = np.log(high / low) / ratio
    # each interval is a power law f^slope, whose integral has a closed form
    near = np.abs(slope + 1) < 1e-6
    power = np.where(near, low * edges[:-1] * ratio, (high * edges[1:] - low * edges[:-1]) / np.where(near, 1.0, slope + 1))
    return np.where((low > 1e-300) | (high > 1e-300), power, 0.0).sum(axis=-1)


# Aliases are summed one by one up to this many sample rates. Above that every spectrum is smooth
# over many aliases, so it enters as its integral, at 2 / fs aliases a hertz.
SUMMED_ALIASES = 1000


def aliases(frequency, top, sample_rate=SAMPLE_RATE_HZ):
    """Every |f + k fs| up to top, for k over the integers."""
    count = int(np.ceil(top / sample_rate)) + 1
    k = np.arange(count)
    points = np.concatenate([k * sample_rate + frequency, (k + 1) * sample_rate - frequency])
    return np.sort(points[points <= top])


def fold(frequency, once=None, shared=None, at=NOISE_FREQUENCY_HZ, sample_rate=SAMPLE_RATE_HZ):
    """One-sided density at `at` of noise sampled at fs, every alias f + k fs folded down.

    once is seen at one instant of each period, so each alias takes weight 1. shared is one process
    seen at two instants Ts/2 apart and differenced, so each alias takes the CDS factor. Either may
    hold one row per source, and the result then holds one density per row.
    """
    parts = [np.asarray(part, dtype=float) for part in (once, shared) if part is not None]
    if not parts:
        raise ModelError("nothing to fold")
    shape = parts[0].shape
    once = np.zeros(shape) if once is None else np.asarray(once, dtype=float)
    shared = np.zeros(shape) if shared is None else np.asarray(shared, dtype=float)
    if once.shape != shared.shape:
        raise ModelError(f"spectra of shapes {once.shape} and {shared.shape} cannot be folded together")
    frequency, _ = check_spectrum(frequency, once)
    check_spectrum(frequency, shared)

    # aliases one by one
    split = SUMMED_ALIASES * sample_rate
    points = aliases(at, min(frequency[-1], split), sample_rate)
    weight = cds_transfer(points, sample_rate)
    total = spectrum_at(frequency, once, points).sum(axis=-1) + spectrum_at(frequency, shared, points) @ weight

    # the rest as an integral, where the CDS factor averages 2
    total = total + 2 / sample_rate * (band_power(frequency, once, split) + 2 * band_power(frequency, shared, split))
    return float(total) if total.ndim == 0 else total


def sampled_once(frequency, density, at=NOISE_FREQUENCY_HZ, sample_rate=SAMPLE_RATE_HZ):
    """Density at `at` of a spectrum sampled once a period, with weight 1 at every alias."""
    return fold(frequency, once=density, at=at, sample_rate=sample_rate)


def sampled_difference(frequency, density, at=NOISE_FREQUENCY_HZ, sample_rate=SAMPLE_RATE_HZ):
    """Density at `at` of v(t + Ts/2) - v(t) sampled once a period, the CDS factor at every alias.

    This is also the charge that a noise current leaves on a floating node between the two instants,
    with density the spectrum of that node when it never resets.
    """
    return fold(frequency, shared=density, at=at, sample_rate=sample_rate)


def sampled_density(frequency, reset, transfer_density, at=NOISE_FREQUENCY_HZ, sample_rate=SAMPLE_RATE_HZ):
    """One-sided density at `at` of y[n] = v_transfer(t_n) - v_reset(t_n - Ts/2).

    The part that both spectra share (the smaller of the two) is one source seen at both instants, so
    it takes the CDS factor. The rest of each is independent and sampled once, with weight 1.
    """
    common = np.minimum(reset, transfer_density)
    return fold(frequency, once=(np.asarray(reset) - common) + (np.asarray(transfer_density) - common),
                shared=common, at=at, sample_rate=sample_rate)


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


VIEWS = ("reset", "transfer", "transfer_charge", "hold", "hold_charge")


@dataclasses.dataclass
class NoiseSpectra:
    """One-sided output-referred densities in V^2/Hz, one row per device, on one frequency grid.

    reset: the summing-node charge over CF in PH1, frozen when S1 opens (t1).
    transfer: the S/H summing-node charge over Ch in PH2, frozen when its reset switch opens (t2),
    less the summing-node charge below.
    transfer_charge: the summing-node charge over CF in PH2. A current into CTR integrates on it only
    from t1 to t2, because S1 resets it in PH1.
    hold: OUT in hold, read at the end of PH1 (t3), less the S/H charge below.
    hold_charge: the S/H summing-node charge over Ch in hold, which integrates from t2 to t3.
    A view left out is zero. One-dimensional views are taken as a single device.
    """

    frequency: np.ndarray
    names: list
    reset: np.ndarray = None
    transfer: np.ndarray = None
    transfer_charge: np.ndarray = None
    hold: np.ndarray = None
    hold_charge: np.ndarray = None

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.names = list(self.names)
        if not self.names or len(set(self.names)) != len(self.names):
            raise ModelError("the spectra need one distinct name for each device")
        shape = (len(self.names), self.frequency.size)
        for view in VIEWS:
            value = getattr(self, view)
            value = np.zeros(shape) if value is None else np.atleast_2d(np.asarray(value, dtype=float))
            if value.shape != shape:
                raise ModelError(f"the {view} spectra have shape {value.shape}, not {shape}")
            check_spectrum(self.frequency, value)
            setattr(self, view, value)

    def total(self, view):
        return getattr(self, view).sum(axis=0)


def phase_parts(spectra):
    """Each phase's noise, device by device, as what one instant sees alone and what two instants share.

    A device that the reset and the transfer both see (the charge amplifier's OTA) is one process at t1
    and t2, up to the smaller of its two spectra. What the transfer and the hold both see (the S/H's
    own OTA, which the flip-around cancels the same way) is one process at t2 and t3. A shared part
    is split evenly between its two phases, and each integrated charge goes to the phase that holds
    the floating node.
    """
    s = spectra
    amplifier = np.minimum(s.reset, s.transfer)
    sample_hold = np.minimum(s.transfer - amplifier, s.hold)
    return {
        "ph1_reset": (s.reset - amplifier, amplifier / 2),
        "ph2": (s.transfer - amplifier - sample_hold, (amplifier + sample_hold) / 2 + s.transfer_charge),
        "sh": (s.hold - sample_hold, sample_hold / 2 + s.hold_charge),
    }


def noise_parts(spectra, at=NOISE_FREQUENCY_HZ):
    """Folded density at `at` of each phase, one value per device."""
    return {phase: fold(spectra.frequency, once, shared, at) for phase, (once, shared) in phase_parts(spectra).items()}


PHASES = ("ph1_reset", "ph2", "sh")


def noise_terms(spectra, at=NOISE_FREQUENCY_HZ):
    """Output density at `at` in V^2/Hz, and each phase's term as the rms of white samples in V.

    The squares of the terms add up to the density, 2 (ph1_reset^2 + ph2^2 + sh^2) / fs.
    """
    parts = noise_parts(spectra, at)
    terms = {phase: equivalent_rms(float(parts[phase].sum())) for phase in PHASES}
    terms["density"] = float(sum(parts[phase].sum() for phase in PHASES))
    return terms


def contributors(spectra, labels=None, count=5, at=NOISE_FREQUENCY_HZ):
    """The largest devices of each phase, as (label, share of that phase's folded density).

    A phase without noise has none. labels maps a device name to the label it is reported under, and
    devices with one label add up.
    """
    labels = labels or {}
    found = {}
    for phase, values in noise_parts(spectra, at).items():
        total = float(values.sum())
        found[phase] = []
        if total <= 0:
            continue
        grouped = {}
        for name, value in zip(spectra.names, values):
            label = labels.get(name, name)
            grouped[label] = grouped.get(label, 0.0) + float(value)
        ranked = sorted(grouped.items(), key=lambda item: -item[1])[:count]
        found[phase] = [(label, value / total) for label, value in ranked]
    return found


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
