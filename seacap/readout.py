"""Readout model benches and long records"""

import argparse
import pathlib
import resource
import sys

import numpy as np
from scipy import signal

from . import blocks, measure, model, ngspice

say = blocks.say


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def noise_figures(setting, capacitance=None):
    """Output density at 100 Hz and its terms, from the .noise runs at this corner."""
    blocks.resistor_noise_ratio(setting)
    capacitance = capacitance or blocks.capacitances(setting)
    spectra = blocks.spectra(setting, capacitance)
    terms = model.noise_terms(spectra)
    csum = capacitance["csum"] + blocks.PAD_CAPACITANCE
    terms |= model.ktc_terms(csum, capacitance["cf"], capacitance["chold"], capacitance["chsum"] - capacitance["chold"], setting.temp)
    return terms, spectra


PHASE_TITLES = {"ph1_reset": "PH1 reset", "ph2": "PH2", "sh": "S/H hold"}


def report_contributors(setting, terms, spectra, count=5):
    """The largest devices of each phase on stderr, as shares of its folded term."""
    labels = blocks.device_labels(spectra.names, setting.netlist.read_text())
    for phase, ranked in model.contributors(spectra, labels, count).items():
        shares = ", ".join(f"{label} {share * 100:.1f} %" for label, share in ranked) or "none"
        say(f"noise: {PHASE_TITLES[phase]} {terms[phase] * 1e6:.0f} uV, largest {shares}")


def cpu_seconds():
    """CPU time of this process and of every ngspice run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def noise_bench():
    setting = blocks.from_signoff()
    terms, spectra = noise_figures(setting)
    report_contributors(setting, terms, spectra)
    density = terms["density"]
    say(f"noise: {np.sqrt(density) * 1e6:.2f} uV/rtHz at 100 Hz, {model.equivalent_rms(density) * 1e6:.0f} uV rms of white samples")
    show("density_dbv", model.density_dbv(density))
    for name in ("ph1_reset", "ph2", "sh", "ktc_s1", "ktc_s2", "ktc_sh"):
        show(f"{name}_uv", terms[name] * 1e6)
    show("cpu_s", cpu_seconds())


def model_bench():
    setting = blocks.from_signoff()
    parameters, capacitance = blocks.parameters(setting)
    sensitivity = model.sensitivity(parameters)
    terms, _ = noise_figures(setting, capacitance)

    # transistor transfer of the same corner
    levels, held = blocks.transistor_transfer(setting)
    transistor, _ = measure.fit_line(levels, held)
    say(f"model: {sensitivity * 1e3:.5f} mV/fF, transistors {transistor * 1e3:.5f} mV/fF over {levels.size} levels")
    show("sensitivity_mv_per_ff", sensitivity * 1e3)
    show("transistor_sensitivity_mv_per_ff", transistor * 1e3)
    show("sensitivity_error_pct", abs(sensitivity / transistor - 1) * 100)
    show("dynamic_range_db", model.dynamic_range_db(sensitivity, terms["density"]))
    show("noise_density_dbv", model.density_dbv(terms["density"]))
    show("injection_offset_mv", model.injection_offset(parameters.injected_charge, parameters.cf) * 1e3)
    show("gain_spread_pct", model.gain_spread() * 100)
    show("cpu_s", cpu_seconds())


# long records through the model

RECORD_FOLDER = pathlib.Path("build/model")


def transfer_record(corner):
    """The transfer over many dC levels through the model, with its nonlinearity."""
    setting = blocks.by_hand(corner, RECORD_FOLDER / corner)
    parameters, _ = blocks.parameters(setting)
    levels = np.linspace(-model.FULL_SCALE_FF, model.FULL_SCALE_FF, 141)
    output = model.transfer(levels, parameters)
    slope, intercept = measure.fit_line(levels, output)
    nonlinearity = measure.nonlinearity_pct(levels, output, model.FULL_SCALE_FF)
    table = RECORD_FOLDER / f"transfer_{corner}.csv"
    np.savetxt(table, np.column_stack([levels, output]), delimiter=",", header="dc_ff,out_v", comments="")
    print(f"model transfer at {corner}: {levels.size} levels, schematic blocks", flush=True)
    print(f"  CF {parameters.cf * 1e15:.1f} fF, Csum {parameters.csum * 1e15:.1f} fF, beta {parameters.beta:.4f}")
    print(f"  OTA gain {20 * np.log10(parameters.ota_gain.min()):.1f} to {20 * np.log10(parameters.ota_gain.max()):.1f} dB, S/H gain {parameters.sh_gain:.6f}")
    print(f"  sensitivity {slope * 1e3:.5f} mV/fF (small signal {model.sensitivity(parameters) * 1e3:.5f}), offset {(intercept - parameters.vcm) * 1e3:.3f} mV")
    print(f"  nonlinearity {nonlinearity:.5f} % of full scale")
    print(f"  gain spread {model.gain_spread() * 100:.4f} % (1 sigma, CF), trim LSB spread {model.trim_spread_ff(1, 2.15):.4f} fF (1 sigma)")
    print(f"  wrote {table}", flush=True)


# points a period of the record's time grid, with the two sampling instants half a period apart
RECORD_GRID = 16
SECOND_INSTANT = RECORD_GRID // 2


def record_processes(spectra):
    """The record's noise processes: each summed spectrum, and the instants that see it with their signs.

    An instant is a point of the time grid: 0 is t1 (S1 opens), SECOND_INSTANT is t2 (the S/H samples)
    and RECORD_GRID is t3 (OUT is read, at the next t1). Each device's noise that two consecutive
    instants both see, up to the smaller of their spectra, is one process seen at both, and a charge
    that integrates on a floating node is the difference of its node's process between the instants.
    Devices are independent, so their processes of one kind add up.
    """
    s = spectra
    amplifier = np.minimum(s.reset, s.transfer)
    sample_hold = np.minimum(s.transfer - amplifier, s.hold)
    first, second, third = 0, SECOND_INSTANT, RECORD_GRID
    return [
        (amplifier.sum(axis=0), ((first, -1), (second, 1))),
        (sample_hold.sum(axis=0), ((second, -1), (third, 1))),
        (s.total("transfer_charge"), ((first, -1), (second, 1))),
        (s.total("hold_charge"), ((second, -1), (third, 1))),
        ((s.reset - amplifier).sum(axis=0), ((first, 1),)),
        ((s.transfer - amplifier - sample_hold).sum(axis=0), ((second, 1),)),
        ((s.hold - sample_hold).sum(axis=0), ((third, 1),)),
    ]


def grid_density(frequency, density, rate, bins, coarse=257):
    """One-sided density at the bins of a stationary process sampled at rate.

    Sampling folds the spectrum above rate / 2 onto the grid, at |f + m rate| for every m. The aliases
    beyond m = 0 are smooth in f, so they are summed on a coarse grid and interpolated.
    """
    top = frequency[-1]
    count = int(np.ceil(top / rate)) + 1
    m = np.arange(1, count)[:, None]
    fine = np.linspace(0, rate / 2, coarse)
    folded = (model.spectrum_at(frequency, density, (m * rate + fine).ravel()).reshape(m.size, coarse).sum(axis=0)
              + model.spectrum_at(frequency, density, (m * rate - fine).ravel()).reshape(m.size, coarse).sum(axis=0))
    return model.spectrum_at(frequency, density, bins) + np.interp(bins, fine, folded)


def synthesise(frequency, density, count, rate, generator):
    """A stationary Gaussian record of count points at rate with the given one-sided density."""
    bins = np.fft.rfftfreq(count, 1 / rate)
    shape = np.sqrt(grid_density(frequency, density, rate, bins) * rate / 2)
    shape[0] = 0.0
    return np.fft.irfft(np.fft.rfft(generator.standard_normal(count)) * shape, count)


def sampled_record(spectra, periods, seed=1):
    """Output noise of each period, drawn on the time grid from the raw spectra and sampled at t1, t2, t3."""
    generator = np.random.default_rng(seed)
    rate = model.SAMPLE_RATE_HZ * RECORD_GRID
    output = np.zeros(periods)
    for density, instants in record_processes(spectra):
        if not np.any(density > 0):
            continue
        grid = synthesise(spectra.frequency, density, periods * RECORD_GRID, rate, generator).reshape(periods, RECORD_GRID)
        for instant, sign in instants:
            # t3 is the first point of the next period
            output += sign * (np.roll(grid[:, 0], -1) if instant == RECORD_GRID else grid[:, instant])
    return output


def spectrum_record(corner, seconds=2.0, signal_hz=None, seed=1):
    """A long output record of a full-scale sine through the model with noise drawn from the .noise spectra."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    setting = blocks.by_hand(corner, RECORD_FOLDER / corner)
    parameters, capacitance = blocks.parameters(setting)
    terms, spectra = noise_figures(setting, capacitance)
    fs = model.SAMPLE_RATE_HZ
    count = int(2 ** np.round(np.log2(seconds * fs)))
    signal_hz = signal_hz or 503 * fs / count

    # noise sampled in the time domain from the raw spectra
    noise = sampled_record(spectra, count, seed)

    # full-scale sine through the model's transfer
    time = np.arange(count) / fs
    imbalance = model.FULL_SCALE_FF * np.sin(2 * np.pi * signal_hz * time)
    table = np.linspace(-model.FULL_SCALE_FF, model.FULL_SCALE_FF, 281)
    output = np.interp(imbalance, table, model.transfer(table, parameters)) + noise

    # averaged one-sided density of the record, and of what is left once the sine is fitted out
    # A segment mean taken out of a sine of unwhole periods leaks into the lowest bins, so only the
    # record's own mean is taken out.
    bins, density = signal.welch(output - output.mean(), fs, window="blackmanharris", nperseg=count // 16, detrend=False)
    basis = np.column_stack([np.sin(2 * np.pi * signal_hz * time), np.cos(2 * np.pi * signal_hz * time), np.ones(count)])
    residual = output - basis @ np.linalg.lstsq(basis, output, rcond=None)[0]
    _, floor = signal.welch(residual, fs, window="blackmanharris", nperseg=count // 16, detrend=False)
    measured = float(np.mean(floor[(bins > 50) & (bins < 200)]))
    sine_rms = model.FULL_SCALE_FF * model.sensitivity(parameters) / np.sqrt(2)

    # the model's folded density over the band of the plot
    grid = np.geomspace(1.0, fs / 2, 120)
    parts = model.phase_parts(spectra)
    folded = np.array([sum(model.fold(spectra.frequency, once.sum(axis=0), shared.sum(axis=0), at) for once, shared in parts.values())
                       for at in grid])

    print(f"model spectrum at {corner}: {count} samples at {fs / 1e3:g} kHz, {signal_hz:.2f} Hz full-scale sine, schematic blocks", flush=True)
    print(f"  noise drawn from the raw .noise spectra of {len(spectra.names)} devices on a grid of {RECORD_GRID} points a period, sampled at t1, t2 and t3")
    print(f"  model density at 100 Hz {model.density_dbv(terms['density']):.2f} dBV/rtHz, record 50 to 200 Hz with the sine fitted out {model.density_dbv(measured):.2f} dBV/rtHz")
    print(f"  terms: PH1 reset {terms['ph1_reset'] * 1e6:.0f} uV, PH2 {terms['ph2'] * 1e6:.0f} uV, S/H hold {terms['sh'] * 1e6:.0f} uV")
    print(f"  dynamic range {model.dynamic_range_db(model.sensitivity(parameters), terms['density']):.2f} dB, full-scale sine {sine_rms * 1e3:.1f} mV rms")

    # plot
    figure, axes = plt.subplots(figsize=(7, 4.2))
    shown = bins > 0
    axes.semilogx(bins[shown], 10 * np.log10(density[shown]), lw=0.6, color="0.55", label="output record, full-scale sine and noise")
    axes.semilogx(grid, 10 * np.log10(folded), lw=1.6, color="C0", label="model, sampled and folded by CDS")
    raw = spectra.frequency <= fs / 2
    axes.semilogx(spectra.frequency[raw], 10 * np.log10(spectra.total("transfer")[raw]), lw=1.0, ls="--", color="C1", label="PH2 .noise before CDS and sampling")
    axes.axhline(-106, color="C3", lw=0.8, ls=":", label="specification, -106 dBV/rtHz")
    axes.set_xlim(1, fs / 2)
    axes.set_ylim(-140, -60)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("density (dBV/rtHz)")
    axes.set_title(f"Seacap output noise, make model-spectrum at {corner} (schematic blocks)", fontsize=10)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    plot = pathlib.Path("doc/plots/noise_spectrum.png")
    figure.savefig(plot, dpi=110)
    print(f"  wrote {plot}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("job", choices=["model", "noise", "transfer", "spectrum"])
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    arguments = parser.parse_args(argv)
    try:
        if arguments.job == "model":
            model_bench()
        elif arguments.job == "noise":
            noise_bench()
        elif arguments.job == "transfer":
            transfer_record(arguments.corner)
        else:
            spectrum_record(arguments.corner)
    except (ngspice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"{arguments.job}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
