"""Figures of the whole-circuit benches from their waveforms"""

import argparse
import os
import pathlib
import sys

import numpy as np

from . import measure, ngspice

# read the held output this long before CLK falls
READ_BEFORE_S = 20e-9

# full scale of dC in fF
FULL_SCALE_FF = 350.0

# band of the wake-up time in V
WAKEUP_BAND_V = 2e-3

# COUNT that the pdpulse bench programs, the time after its count in which READY is judged, and
# the guard before a PD pulse, for READY and HOLD that start to move before PD reaches half swing
PDPULSE_COUNT = 6
RETURN_WINDOW_S = 0.3e-6
PD_EDGE_GUARD_S = 10e-9

COLUMNS = {
    "transfer": ["clk", "out", "dcff", "pd", "ready"],
    "wakeup": ["clk", "out", "pd", "ready", "hold"],
    "trim": ["clk", "out", "dcff", "trim_sign", *(f"trim{bit}" for bit in range(7))],
    "core": ["clk", "outca", "dcff"],
    "pdpulse": ["clk", "pd", "ready", "hold"],
}

# Records made before HOLD was saved lack the last column, and are still read for their figures.
EARLIER_COLUMNS = {"wakeup": ["clk", "out", "pd", "ready"]}


def read_record(path, bench):
    """The scale and vectors of a bench's record, in the columns of the bench or of its earlier version."""
    columns = COLUMNS[bench]
    earlier = EARLIER_COLUMNS.get(bench)
    if earlier and pathlib.Path(path).is_file():
        with open(path) as stream:
            first = next((line for line in stream if line.strip()), "")
        if len(first.split()) == 2 * len(earlier):
            columns = earlier
    return ngspice.read_wrdata(path, columns)


def reads(time, vectors):
    """Read moments, held output, and the moment inside the PH2 that made each sample."""
    clock = vectors["clk"]
    threshold = (clock.max() + clock.min()) / 2
    moments, held = measure.held_samples(time, clock, vectors["out"], threshold, READ_BEFORE_S)
    edges = measure.crossings(time, clock, threshold, -1)
    if edges.size < 2:
        raise measure.MeasurementError("the clock needs two falling edges to give its period")
    period = float(np.median(np.diff(edges)))

    # the sample read at the end of PH1 was taken in the middle of the PH2 before it
    taken = moments - 0.75 * period
    keep = taken >= time[0]
    return moments[keep], held[keep], taken[keep]


def transfer_levels(time, vectors):
    """dC of each level in fF and the last held output read at that level in V."""
    _, held, taken = reads(time, vectors)
    imbalance = np.round(measure.value_at(time, vectors["dcff"], taken), 3)
    levels = measure.last_of_each_level(imbalance, held)
    if len(levels) < 3:
        raise measure.MeasurementError(f"the transfer needs three or more dC levels, found {len(levels)}")
    return np.array([level for level, _ in levels]), np.array([value for _, value in levels])


def transfer(time, vectors):
    x, y = transfer_levels(time, vectors)
    if x.min() > -FULL_SCALE_FF or x.max() < FULL_SCALE_FF:
        raise measure.MeasurementError(f"the levels span {x.min():g} to {x.max():g} fF, short of full scale (+-{FULL_SCALE_FF:g} fF)")
    slope, _ = measure.fit_line(x, y)
    print(f"transfer: {len(x)} levels from {x.min():g} to {x.max():g} fF", flush=True)

    # READY with a count whose reversed bus gives another count
    ready = readiness(time, vectors, power_down_release(time, vectors))
    print(f"transfer: READY rose at clock edge {ready['clocks']}", flush=True)
    return {
        "sensitivity_mv_per_ff": slope * 1e3,
        "nonlinearity_pct": measure.nonlinearity_pct(x, y, FULL_SCALE_FF),
        "ready_clocks": ready["clocks"],
    }


def core(time, vectors):
    """Charge-amplifier output read just before CLK rises, at the end of the PH2 that integrated each dC.

    The last two reads hold one level after a full-scale step, and their difference is what the
    reset leaves of the sample before.
    """
    clock = vectors["clk"]
    threshold = (clock.max() + clock.min()) / 2
    moments = measure.crossings(time, clock, threshold, +1) - READ_BEFORE_S
    moments = moments[moments >= time[0]]
    if moments.size == 0:
        raise measure.MeasurementError("the clock has no rising edge to read at")
    output = measure.value_at(time, vectors["outca"], moments)
    imbalance = np.round(measure.value_at(time, vectors["dcff"], moments), 3)

    # reset memory: the record ends with a level held for two conversions after the other full scale
    if imbalance.size < 4 or imbalance[-1] != imbalance[-2] or abs(imbalance[-1] - imbalance[-3]) < FULL_SCALE_FF:
        raise measure.MeasurementError("the core record must end with one level held for two conversions after a step of full scale or more")
    memory = (output[-2] - output[-1]) * 1e3
    print(f"core: dC {imbalance[-1]:g} fF after {imbalance[-3]:g} fF reads {memory:+.4f} mV from the same level after itself", flush=True)
    output, imbalance = output[:-2], imbalance[:-2]
    levels = measure.last_of_each_level(imbalance, output)
    x = np.array([level for level, _ in levels])
    y = np.array([value for _, value in levels])
    if x.size < 3 or x.min() > -FULL_SCALE_FF or x.max() < FULL_SCALE_FF:
        raise measure.MeasurementError(f"the core needs three or more levels over +-{FULL_SCALE_FF:g} fF, found {x.size}")
    slope, intercept = measure.fit_line(x, y)
    if abs(slope) < 1e-5:
        raise measure.MeasurementError(f"OUTCA does not follow dC ({slope * 1e3:.2g} mV/fF)")
    print(f"core: {x.size} levels from {x.min():g} to {x.max():g} fF, {slope * 1e3:.4f} mV/fF at OUTCA", flush=True)

    # residual of each level from the line, in mV
    figures = {"nonlinearity_pct": measure.nonlinearity_pct(x, y, FULL_SCALE_FF), "reset_memory_mv": memory}
    for level, value in zip(x, y):
        residual = (value - (slope * level + intercept)) * 1e3
        print(f"core: dC {level:g} fF, OUTCA {value:.6f} V, residual {residual:+.4f} mV", flush=True)
        name = residual_name(level)
        if name in figures:
            raise measure.MeasurementError(f"the core holds dC = {level:g} fF twice, so its residual has no one name")
        figures[name] = residual
    return figures


def residual_name(level):
    """The figure name of a level's residual, such as residual_minus_262p5_mv for -262.5 fF."""
    sign = "minus_" if level < 0 else "plus_" if level > 0 else ""
    return f"residual_{sign}{abs(level):g}_mv".replace(".", "p")


def power_down_release(time, vectors):
    """The moment PD falls, which must happen exactly once in the record."""
    pd = vectors["pd"]
    releases = measure.crossings(time, pd, (pd.max() + pd.min()) / 2, -1)
    if releases.size != 1:
        raise measure.MeasurementError(f"the record needs exactly one power-down release, found {releases.size}")
    return releases[0]


def wakeup(time, vectors):
    release = power_down_release(time, vectors)
    moments, held, _ = reads(time, vectors)
    after = moments > release
    settled = measure.settling_time(moments[after], held[after], WAKEUP_BAND_V)
    print(f"wakeup: {after.sum()} reads after release, settled at {held[-1]:.4f} V", flush=True)

    # READY: low until the count ends, then high, with every later held sample settled
    ready = readiness(time, vectors, release)
    late = moments > ready["rise"]
    unsettled = int(np.sum(np.abs(held[late] - held[-1]) > WAKEUP_BAND_V))
    print(f"wakeup: READY rose at clock edge {ready['clocks']}, {late.sum()} reads after it, {unsettled} unsettled", flush=True)
    return {
        "time_us": (settled - release) * 1e6,
        "ready_clocks": ready["clocks"],
        "ready_falls": ready["falls"],
        "unsettled_after_ready": unsettled,
    }


def readiness(time, vectors, release):
    """When READY first rises after the release, as the count of CLK rising edges up to it, and its falls after that.

    READY must be low at the release, and must rise within the record.
    """
    clock, ready = vectors["clk"], vectors["ready"]
    clock_threshold = (clock.max() + clock.min()) / 2
    ready_threshold = clock_threshold
    if measure.value_at(time, ready, release)[0] > ready_threshold:
        raise measure.MeasurementError("READY is high at the power-down release")
    rises = measure.crossings(time, ready, ready_threshold, +1)
    rises = rises[rises > release]
    if rises.size == 0:
        raise measure.MeasurementError("READY never rose after the power-down release")
    rise = rises[0]
    edges = measure.crossings(time, clock, clock_threshold, +1)
    falls = measure.crossings(time, ready, ready_threshold, -1)
    return {
        "rise": rise,
        "clocks": int(np.sum((edges > release) & (edges <= rise))),
        "falls": int(np.sum(falls > rise)),
    }


def power_down_pulses(time, pd):
    """The (start, end) of each PD pulse after the power-down release, at half swing.

    PD must start high, fall once for the release, and then rise and fall once for each pulse.
    """
    threshold = (pd.max() + pd.min()) / 2
    if pd[0] <= threshold:
        raise measure.MeasurementError("PD must be high at the start of the record")
    rises = measure.crossings(time, pd, threshold, +1)
    falls = measure.crossings(time, pd, threshold, -1)
    if falls.size != rises.size + 1 or np.any(rises <= falls[:-1]) or np.any(falls[1:] <= rises):
        raise measure.MeasurementError(f"PD must be released and then pulsed, found {rises.size} rises and {falls.size} falls")
    if rises.size == 0:
        raise measure.MeasurementError("PD has no pulse after its release")
    return list(zip(rises, falls[1:]))


def sample_before(time, signal, moment):
    """The last sample of the signal at or before a moment, unmixed with the one after."""
    index = np.searchsorted(time, moment, side="right") - 1
    if index < 0:
        raise measure.MeasurementError(f"{moment:.3e} s lies before the record")
    return signal[index]


def pdpulse(time, vectors, count=PDPULSE_COUNT):
    """Wrong outcomes of the PD pulses that follow READY's rise.

    Each pulse must be followed by COUNT clock rises and RETURN_WINDOW_S before the next pulse or
    the end of the record, and the pulses must fall in both PH1 and PH2. A pulse counts one wrong
    outcome for each of: READY still high at its end, HOLD not low before it or not high after it,
    and READY not back within RETURN_WINDOW_S of the COUNT-th clock rise after it (early, late or
    never) or not high from then until the next pulse.
    """
    clock, ready, hold = vectors["clk"], vectors["ready"], vectors["hold"]
    for name in COLUMNS["pdpulse"]:
        if not np.all(np.isfinite(vectors[name])):
            raise measure.MeasurementError(f"{name} holds values that are not numbers")
    threshold = (clock.max() + clock.min()) / 2
    pulses = power_down_pulses(time, vectors["pd"])
    clock_rises = measure.crossings(time, clock, threshold, +1)
    ready_rises = measure.crossings(time, ready, threshold, +1)
    if sample_before(time, ready, pulses[0][0] - PD_EDGE_GUARD_S) <= threshold:
        raise measure.MeasurementError("READY is not high before the first pulse")

    wrong = 0
    phases = set()
    for index, (start, end) in enumerate(pulses):
        last = index + 1 == len(pulses)
        stop = time[-1] if last else pulses[index + 1][0]
        after = clock_rises[clock_rises > end]
        if after.size < count or after[count - 1] + RETURN_WINDOW_S > stop:
            raise measure.MeasurementError(
                f"pulse {index + 1} is not followed by {count} clock rises and {RETURN_WINDOW_S * 1e9:.0f} ns before "
                + ("the end of the record" if last else "the next pulse"))
        due = after[count - 1]
        phase = "PH1" if measure.value_at(time, clock, start)[0] > threshold else "PH2"
        phases.add(phase)
        faults = []
        outcome = "reset"

        # READY low at the end of the pulse, then back at exactly COUNT clock rises and high until the next pulse
        if sample_before(time, ready, end) > threshold:
            faults.append("READY did not fall")
        else:
            back = ready_rises[(ready_rises > end) & (ready_rises < stop)]
            if back.size == 0:
                faults.append("READY did not come back")
            else:
                clocks = int(np.sum((clock_rises > end) & (clock_rises <= back[0])))
                held = (time > back[0]) & (time <= stop - PD_EDGE_GUARD_S)
                if clocks != count:
                    faults.append(f"READY back after {clocks} clock rises")
                elif back[0] > due + RETURN_WINDOW_S:
                    faults.append(f"READY back {(back[0] - due) * 1e9:.0f} ns after clock rise {count}")
                elif np.any(ready[held] <= threshold):
                    faults.append("READY fell again")
                else:
                    outcome = f"reset, READY back {(back[0] - due) * 1e9:.0f} ns after clock rise {count}"

        # HOLD low before the pulse and high again after it
        after_pulse = (time >= end) & (time < stop)
        if sample_before(time, hold, start - PD_EDGE_GUARD_S) > threshold or not np.any(hold[after_pulse] > threshold):
            faults.append("HOLD not re-asserted")

        wrong += len(faults)
        print(f"pdpulse: pulse {index + 1}, {(end - start) * 1e9:.1f} ns in {phase} at {start * 1e6:.3f} us: "
              + (", ".join(faults) if faults else outcome), flush=True)

    if phases != {"PH1", "PH2"}:
        raise measure.MeasurementError(f"the record needs pulses in PH1 and PH2, found only {', '.join(sorted(phases))}")
    return {"wrong_outcomes": wrong}


def trim_code(sign, bits):
    """Signed trim code from the sign and the magnitude bits, LSB first."""
    magnitude = sum(int(bit) << index for index, bit in enumerate(bits))
    return -magnitude if sign else magnitude


def trim_levels(time, vectors, vdd):
    """Held OUT of each (dC, code) level, and the sensitivity in V/fF from the dC levels at code 0."""
    moments, held, taken = reads(time, vectors)
    imbalance = np.round(measure.value_at(time, vectors["dcff"], taken), 3)
    logic = {name: measure.value_at(time, vectors[name], taken) > vdd / 2 for name in COLUMNS["trim"][3:]}
    codes = [trim_code(logic["trim_sign"][index], [logic[f"trim{bit}"][index] for bit in range(7)]) for index in range(len(taken))]
    levels = dict(measure.last_of_each_level(list(zip(imbalance, codes)), held))

    # sensitivity from the dC levels at code 0
    untrimmed = sorted((key[0], value) for key, value in levels.items() if key[1] == 0)
    if len(untrimmed) < 2 or (0.0, 0) not in levels:
        raise measure.MeasurementError("the trim bench needs dC = 0 and another dC at code 0")
    slope, _ = measure.fit_line([x for x, _ in untrimmed], [y for _, y in untrimmed])
    print(f"trim: sensitivity {slope * 1e3:.4f} mV/fF from {len(untrimmed)} levels at code 0", flush=True)
    return slope, levels


def trim(time, vectors, vdd):
    slope, levels = trim_levels(time, vectors, vdd)

    # cancelled imbalance of each code, signed like dC
    def cancelled(code):
        if (0.0, code) not in levels:
            raise measure.MeasurementError(f"the trim bench has no level with code {code} at dC = 0")
        return (levels[(0.0, code)] - levels[(0.0, 0)]) / slope

    # steps over the binary carries, in the direction of the code
    # The charges of the units add, so the step from 2^k - 1 to 2^k is bit k's weight less the weights below it.
    steps = []
    for sign in (1, -1):
        weights = [sign * cancelled(sign * (1 << bit)) for bit in range(7)]
        steps += [weights[bit] - sum(weights[:bit]) for bit in range(7)]
        print(f"trim: sign {sign:+d}, full scale {sign * cancelled(sign * 127):.3f} fF against {sum(weights):.3f} fF from the bits", flush=True)
    wrong = sum(step <= 0 for step in steps)
    print("trim: carry steps in fF " + " ".join(f"{step:.3f}" for step in steps), flush=True)
    return {
        "lsb_ff": max(abs(step) for step in steps),
        "wrong_sign_steps": wrong,
        "range_ff": min(cancelled(127), -cancelled(-127)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(COLUMNS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply (default: $SIGNOFF_VDD)")
    options = parser.parse_args(argv)
    if not options.dir:
        parser.error("give --dir or set SIGNOFF_DIR")
    path = pathlib.Path(options.dir) / f"{options.bench}.txt"
    print(f"{options.bench}: reading {path}", flush=True)
    try:
        time, vectors = read_record(path, options.bench)
        if options.bench == "trim":
            if options.vdd is None:
                parser.error("give --vdd or set SIGNOFF_VDD")
            figures = trim(time, vectors, float(options.vdd))
        else:
            figures = globals()[options.bench](time, vectors)
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"{options.bench}: failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
