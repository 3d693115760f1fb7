"""Plots of a sign-off run"""

import argparse
import pathlib
import re
import sys
import tomllib

import numpy as np

from . import measure, ngspice, post

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "seacap.limits.toml"

# trim carries: the code before each binary carry, and the limit of the largest step in fF
CARRIES = [(1 << bit) - 1 for bit in range(7)]
TRIM_UNIT_LIMIT_FF = 2.0

# plot size in inches and resolution, which keep every picture under about 100 kB
SIZE = (6.4, 5.2)
DPI = 80


class PlotError(RuntimeError):
    """A run folder does not hold what a plot needs."""


def corner_order():
    """Corner names in the order of the limits file."""
    try:
        corners = tomllib.loads(LIMITS.read_text())["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise PlotError(f"{LIMITS} gives no corners: {error}") from error
    return [corner["name"] for corner in corners]


def run_folders(signoff, bench, corners=None):
    """The run folder of a bench at each corner that the sign-off folder holds, in corner order."""
    spec = pathlib.Path(signoff) / "spec" / bench
    if not spec.is_dir():
        raise PlotError(f"{spec} is missing: the folder holds no run of the {bench} bench")
    folders = {folder.name: folder for folder in spec.iterdir() if folder.is_dir()}
    order = corners or corner_order()
    found = [(corner, folders[corner]) for corner in order if corner in folders]
    if not found:
        raise PlotError(f"{spec} holds no run at {', '.join(order)}")
    return found


def deck_vdd(folder):
    """The supply of a run, from the .param line that signoff wrote into its deck."""
    deck = pathlib.Path(folder) / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck} is missing")
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", deck.read_text())
    if not match:
        raise PlotError(f"{deck} sets no vdd")
    return float(match[1])


def residual_pct(x, y, full_scale):
    """Deviation of each point from the least-squares line, in % of the fitted output change over full_scale."""
    slope, intercept = measure.fit_line(x, y)
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)

    # a flat record fits to a slope of rounding noise, not to zero
    if full_scale <= 0 or abs(slope * full_scale) <= 1e-9 * np.max(np.abs(y)):
        raise measure.MeasurementError("a flat line or an empty full scale has no residual in % of full scale")
    return (y - (slope * x + intercept)) / abs(slope * full_scale) * 100


def cancelled_by_code(time, vectors, vdd):
    """Sensitivity in V/fF and the imbalance in fF that each trim code cancels at dC = 0, signed like dC."""
    slope, levels = post.trim_levels(time, vectors, vdd)
    cancelled = {key[1]: (value - levels[(0.0, 0)]) / slope for key, value in levels.items() if key[0] == 0.0 and key[1]}
    return slope, dict(sorted(cancelled.items()))


def carry_steps(cancelled):
    """Each carry step in fF (2^k - 1 to 2^k, as bit k's weight less the weights below it) for each sign, in the
    direction of the code, so a step that moves with the code is positive."""
    steps = {}
    for sign in (1, -1):
        missing = [sign * (1 << bit) for bit in range(7) if sign * (1 << bit) not in cancelled]
        if missing:
            raise measure.MeasurementError(f"the trim record has no level with code {missing[0]}")
        weights = [sign * cancelled[sign * (1 << bit)] for bit in range(7)]
        steps[sign] = [weights[bit] - sum(weights[:bit]) for bit in range(7)]
    return steps


def axes(rows, columns=1, **options):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    return pyplot.subplots(rows, columns, figsize=SIZE, **options)


def save(figure, path, run, what):
    """Title the figure with its run and write it."""
    figure.suptitle(f"Seacap {what}\n{run}", fontsize=10)
    figure.tight_layout()
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    from matplotlib import pyplot

    pyplot.close(figure)
    print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)


def transfer(signoff, path, run, corners=None):
    """Held OUT against dC at each corner, with its deviation from the least-squares line."""
    curves = []
    for corner, folder in run_folders(signoff, "transfer", corners):
        print(f"plots: reading {folder / 'transfer.txt'}", flush=True)
        time, vectors = ngspice.read_wrdata(folder / "transfer.txt", post.COLUMNS["transfer"])
        x, y = post.transfer_levels(time, vectors)
        slope, intercept = measure.fit_line(x, y)
        curves.append((corner, x, y, slope, intercept, residual_pct(x, y, post.FULL_SCALE_FF)))
        print(f"plots: transfer at {corner}: {slope * 1e3:.4f} mV/fF, "
              f"largest residual {np.max(np.abs(curves[-1][5])):.4f} % of full scale", flush=True)

    # draw the curves and their residuals
    figure, (upper, lower) = axes(2, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    for corner, x, y, slope, _, residual in curves:
        upper.plot(x, y * 1e3, "o-", markersize=4, label=f"{corner}, {slope * 1e3:.4f} mV/fF")
        lower.plot(x, residual, "o-", markersize=4, label=corner)
    upper.set_ylabel("held OUT (mV)")
    upper.legend(fontsize=8)
    upper.grid(True)
    lower.set_xlabel("dC = CT - CB (fF)")
    lower.set_ylabel("residual (% of full scale)")
    lower.grid(True)
    save(figure, path, run, "transfer, whole circuit with the core extracted")
    return curves


def wakeup(signoff, path, run, corner="tt"):
    """OUT, PD, READY and HOLD against time at one corner; a run that saved no HOLD says so."""
    folder = dict(run_folders(signoff, "wakeup", [corner]))[corner]
    print(f"plots: reading {folder / 'wakeup.txt'}", flush=True)
    time, vectors = post.read_record(folder / "wakeup.txt", "wakeup")
    figures = post.wakeup(time, vectors)
    release = post.power_down_release(time, vectors)
    settled = release + figures["time_us"] * 1e-6

    # draw one panel for each signal
    names = ["out", "pd", "ready", "hold"]
    figure, panels = axes(len(names), sharex=True, gridspec_kw={"height_ratios": [3, 1, 1, 1]})
    for name, panel in zip(names, panels):
        if name in vectors:
            panel.plot(time * 1e6, vectors[name], linewidth=0.8)
        else:
            panel.text(0.5, 0.5, "HOLD was not saved in this run", ha="center", va="center", transform=panel.transAxes)
        panel.set_ylabel(name.upper() + (" (V)" if name == "out" else ""))
        panel.axvline(settled * 1e6, color="tab:red", linestyle="--", linewidth=0.8)
        panel.grid(True)
    panels[0].set_title(f"{corner}: OUT within 2 mV {figures['time_us']:.2f} us after PD release (dashed), "
                        f"READY after {figures['ready_clocks']} clocks", fontsize=8)
    panels[-1].set_xlabel("time (us)")
    save(figure, path, run, "wake-up at dC = +350 fF, COUNT = 6")
    return "hold" in vectors


def trim(signoff, path, run, corners=None):
    """Imbalance cancelled at each code, and each carry step, for both signs at each corner."""
    results = []
    for corner, folder in run_folders(signoff, "trim", corners):
        print(f"plots: reading {folder / 'trim.txt'}", flush=True)
        time, vectors = ngspice.read_wrdata(folder / "trim.txt", post.COLUMNS["trim"])
        _, cancelled = cancelled_by_code(time, vectors, deck_vdd(folder))
        steps = carry_steps(cancelled)
        results.append((corner, cancelled, steps))
        largest = max(abs(step) for values in steps.values() for step in values)
        print(f"plots: trim at {corner}: largest carry step {largest:.3f} fF, "
              f"full scale {cancelled.get(127, float('nan')):.1f} and {cancelled.get(-127, float('nan')):.1f} fF", flush=True)

    # draw the codes and the carry steps
    figure, (left, right) = axes(1, 2)
    labels = [f"{code} to {code + 1}" for code in CARRIES]
    for index, (corner, cancelled, steps) in enumerate(results):
        line = left.plot(list(cancelled), list(cancelled.values()), "o", markersize=4, label=corner)[0]
        for sign, marker in ((1, "o-"), (-1, "s--")):
            right.plot(np.arange(len(CARRIES)) + 0.1 * index, steps[sign], marker, markersize=4, color=line.get_color(),
                       label=f"{corner}, sign {'+' if sign > 0 else '-'}")
    left.set_xlabel("trim code (sign bit as minus)")
    left.set_ylabel("cancelled imbalance, as dC (fF)")
    left.legend(fontsize=8)
    left.grid(True)
    right.axhline(TRIM_UNIT_LIMIT_FF, color="tab:red", linewidth=0.8, label="trim_unit limit")
    right.axhline(0, color="black", linewidth=0.6)
    right.set_xticks(range(len(CARRIES)), labels, rotation=60, fontsize=7)
    right.set_ylabel("carry step (fF)")
    right.legend(fontsize=7)
    right.grid(True)
    save(figure, path, run, "trim array, cancelled imbalance and carry steps")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", help="sign-off folder, such as build/signoff/seacap")
    parser.add_argument("--run", required=True, help="the run that made the folder, as the plots name it")
    parser.add_argument("--out", default="doc/plots", help="folder of the pictures")
    options = parser.parse_args(argv)
    out = pathlib.Path(options.out)
    try:
        transfer(options.signoff, out / "transfer.png", options.run)
        if not wakeup(options.signoff, out / "wakeup_tt.png", options.run):
            print("plots: this run saved no HOLD, and the wake-up plot says so", flush=True)
        trim(options.signoff, out / "trim.png", options.run)
    except (PlotError, ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"plots: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
