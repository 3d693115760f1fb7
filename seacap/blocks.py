"""Block simulations for the readout model"""

import dataclasses
import math
import os
import pathlib
import re
import sys

import numpy as np

from . import measure, model, ngspice, post

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATICS = ["seacap_ca", "seacap_sh", "seacap_bias", "seacap_clkgen", "seacap_trim"]
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16 gmin=1e-15"

# output levels of the open-loop gain, over the output range at the low MIM corner
GAIN_LEVELS = (0.27, 0.35, 0.43, 0.51, 0.59, 0.67, 0.75, 0.83)

# bond pad and ESD on CTR, the most that the ports allow, in the noise decks
PAD_CAPACITANCE = 1e-12

# dC levels of the transistor transfer, one conversion each
# The first level is held for two conversions and read in the second, because the first conversion
# after the release comes before the amplifier has settled its reset.
TRANSFER_LEVELS_FF = (-350.0, -350.0, 0.0, 350.0)


def say(text):
    print(text, file=sys.stderr, flush=True)


@dataclasses.dataclass
class Setting:
    """One corner's conditions and the files that every deck includes."""

    corner: str
    vdd: float
    temp: float
    vp: float
    vn: float
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path

    @property
    def vcm(self):
        return (self.vp + self.vn) / 2


def from_signoff():
    """The corner that signoff gives a command bench in its SIGNOFF_ variables."""
    try:
        get = os.environ.__getitem__
        folder = pathlib.Path(get("SIGNOFF_DIR"))
        setting = Setting(get("SIGNOFF_CORNER"), float(get("SIGNOFF_VDD")), float(get("SIGNOFF_TEMP")),
                          float(get("SIGNOFF_VP")), float(get("SIGNOFF_VN")), pathlib.Path(get("SIGNOFF_HEADER")),
                          pathlib.Path(get("SIGNOFF_NETLIST")), folder)
    except KeyError as error:
        raise ngspice.SimulationError(f"{error.args[0]} is not set; run this bench through signoff") from None
    except ValueError as error:
        raise ngspice.SimulationError(f"a SIGNOFF_ value is not a number: {error}") from None
    return setting


def by_hand(corner, folder):
    """A corner run by hand: the kit's corner lines and every block on its schematic."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    settings = ngspice.CORNERS[corner]
    vp, vn = 1.0, 0.1
    header = folder / "header.spice"
    header.write_text("\n".join([*ngspice.model_lines(corner), f".option {OPTIONS}",
                                 f".param vdd={settings['vdd']} vp={vp} vn={vn}"]) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in SCHEMATICS))
    return Setting(corner, settings["vdd"], settings["temp"], vp, vn, header, netlist, folder)


def preamble(setting, title):
    return "\n".join([
        f"* Seacap {title}",
        f'.include "{setting.header}"',
        f'.include "{setting.netlist}"',
        ".param vcm={(vp+vn)/2}",
    ])


def read_values(text, names):
    """The numbers that a deck echoed as 'name = number', by name. A missing, doubled or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise ngspice.SimulationError(f"{match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise ngspice.SimulationError(f"{match[1]} = {match[2]} is not a number") from None
        if not math.isfinite(value):
            raise ngspice.SimulationError(f"{match[1]} = {match[2]} is not finite")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ngspice.SimulationError(f"the log has no value for {', '.join(missing)}")
    return found


def run(setting, name, text):
    say(f"{name}: ngspice at {setting.corner}")
    return ngspice.run(text + "\n.end\n", setting.folder, name)


# static phases, as level names of PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
PHASES = {
    "ph1": ("vdd", "0", "vdd", "0", "0", "vdd", "0", "vdd"),
    "ph2": ("0", "vdd", "0", "vdd", "vdd", "0", "vdd", "0"),
}
PHASE_NODES = ("ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "ph2e", "ph2eb")


def phase_sources(phase):
    return "\n".join(f"V{node.upper()} {node} 0 {{{level}}}" if level == "vdd" else f"V{node.upper()} {node} 0 0"
                     for node, level in zip(PHASE_NODES, PHASES[phase]))


CORE = "Xca vdd 0 vp vn vcm ctr top bot outca ibca pd pdb ph1 ph1b ph1e ph1eb ph2 ph2b seacap_ca"
TRIM = "Xtrim vdd 0 vp vn vcm ctr ph1 ph1b ph2 ph2b 0 0 0 0 0 0 0 0 seacap_trim"
SH = "Xsh vdd 0 vcm outca out ibsh pd pdb ph1 ph1b ph2 ph2b ph2e ph2eb seacap_sh"
BIAS = "Xbias vdd 0 pd pdb ibca ibsh seacap_bias"

# supply, references straight from their sources, and the sensor at dC = 0
IDEAL_SOURCES = "\n".join([
    f'.include "{ROOT / "benches" / "sensor_fixture.sp"}"',
    "VDD vdd 0 {vdd}",
    "VVP vp 0 {vp}",
    "VVN vn 0 {vn}",
    "VVCM vcm 0 {vcm}",
    "VDC dcff 0 0",
])


# capacitances

CAPACITANCE_FREQUENCY = 10e3


def capacitance_deck(setting):
    """CF, Csum and the plates at the summing node, and the S/H hold capacitor with its own parasitic.

    Both OTAs are powered down, with the keeper off, so that the summing nodes can be driven. Every
    switch is left in its PH2 state, so CF reaches OUTCA through S3.
    """
    omega = 2 * math.pi * CAPACITANCE_FREQUENCY
    return "\n".join([
        preamble(setting, "summing-node capacitances"),
        IDEAL_SOURCES,
        phase_sources("ph2"),
        "VPD pd 0 0",
        "VPDB pdb 0 0",
        "VIBCA ibca 0 0",
        "VIBSH ibsh 0 0",
        "VCTR ctr 0 dc {vcm} ac 1",
        "VOUTCA outca 0 dc {vcm} ac 0",
        "Xca vdd 0 vp vn vcm ctr topsw botsw outca ibca pd pdb ph1 ph1b ph1e ph1eb ph2 ph2b seacap_ca",
        "VTOP top topsw 0",
        "VBOT bot botsw 0",
        TRIM,
        "Xsh vdd 0 vcm shin out ibsh pd pdb ph1 ph1b ph2 ph2b 0 vdd seacap_sh",
        "VSHIN shin 0 dc {vcm} ac 0",
        "VSUM xsh.sum 0 dc {vcm} ac 1",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
        f"let csum = mag(i(vctr)) / {omega:.9g}",
        f"let cf = mag(i(voutca)) / {omega:.9g}",
        f"let ctop = mag(i(vtop)) / {omega:.9g}",
        f"let cbot = mag(i(vbot)) / {omega:.9g}",
        f"let chold = mag(i(vshin)) / {omega:.9g}",
        f"let chsum = mag(i(vsum)) / {omega:.9g}",
        *(f'echo "{name} = $&{name}"' for name in ("csum", "cf", "ctop", "cbot", "chold", "chsum")),
        ".endc",
    ])


def capacitances(setting):
    values = read_values(run(setting, "capacitance", capacitance_deck(setting)), ["csum", "cf", "ctop", "cbot", "chold", "chsum"])
    if not 0 < values["cf"] < values["csum"] or not 0 < values["chold"] < values["chsum"]:
        raise ngspice.SimulationError(f"the capacitances are not those of a charge amplifier: {values}")
    return values


# open-loop gain

GAIN_FREQUENCY = 0.1


def gain_deck(setting, levels=GAIN_LEVELS):
    """Open-loop gain of both OTAs at 0.1 Hz, each output held at a level by a DC-only servo.

    The servo drives the inverting input through 1 TH, and the test signal reaches it through 1 F, so
    the loop is closed at DC and open at the test frequency. The charge amplifier sits in its PH2
    state and steps over the levels. The S/H sits in hold at VCM, where the model takes its gain,
    because its servo did not hold 0.27 V at ss_cold.
    """
    lines = [
        preamble(setting, "open-loop gain of the OTAs"),
        "VDD vdd 0 {vdd}",
        "VVP vp 0 {vp}",
        "VVN vn 0 {vn}",
        "VVCM vcm 0 {vcm}",
        "VPD pd 0 0",
        "VPDB pdb 0 {vdd}",
        "VPH1 ph1 0 0", "VPH1B ph1b 0 {vdd}", "VPH1E ph1e 0 0", "VPH1EB ph1eb 0 {vdd}",
        "VPH2 ph2 0 {vdd}", "VPH2B ph2b 0 0",
        "VHPH1 hph1 0 {vdd}", "VHPH1B hph1b 0 0", "VHPH2 hph2 0 0", "VHPH2B hph2b 0 {vdd}",
        BIAS,
        CORE,
        "Xsh vdd 0 vcm shin out ibsh pd pdb hph1 hph1b hph2 hph2b 0 vdd seacap_sh",
        "VSHIN shin 0 {vcm}",
        "VAC acin 0 dc 0 ac 1",
        "* charge-amplifier servo",
        "VTARGET target 0 {vcm}",
        "EFB fb vcm outca target 1",
        "LFB fb ctr 1T",
        "CAC acin ctr 1",
        "* S/H servo",
        "VSHTARGET shtarget 0 {vcm}",
        "ESH shfb vcm out shtarget 1",
        "LSH shfb xsh.sum 1T",
        "CSHAC acin xsh.sum 1",
        f".nodeset v(ctr)={setting.vcm:g} v(outca)={setting.vcm:g} v(xsh.sum)={setting.vcm:g} v(out)={setting.vcm:g}",
        ".control",
        "set num_threads=1",
    ]
    for index, level in enumerate(levels):
        lines += [
            f"alter vtarget dc = {level}",
            "op",
            f"let level{index} = v(outca)",
            f"let shlevel{index} = v(out)",
            *(f'echo "{name}{index} = $&{name}{index}"' for name in ("level", "shlevel")),
            f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}",
            f"let gain{index} = mag(v(outca)) / mag(v(ctr))",
            f"let shgain{index} = mag(v(out)) / mag(v(xsh.sum))",
            *(f'echo "{name}{index} = $&{name}{index}"' for name in ("gain", "shgain")),
        ]
    return "\n".join([*lines, ".endc"])


def gains(setting, levels=GAIN_LEVELS):
    names = [f"{name}{index}" for index in range(len(levels)) for name in ("level", "shlevel", "gain", "shgain")]
    values = read_values(run(setting, "gain", gain_deck(setting, levels)), names)
    result = {key: np.array([values[f"{key}{index}"] for index in range(len(levels))]) for key in ("level", "shlevel", "gain", "shgain")}
    for key, target in (("level", np.array(levels)), ("shlevel", setting.vcm)):
        if np.max(np.abs(result[key] - target)) > 5e-3:
            raise ngspice.SimulationError(f"the servo did not hold the {key} at its targets: {result[key]}")
    if np.any(result["gain"] < 10) or np.any(result["shgain"] < 10):
        raise ngspice.SimulationError(f"an OTA has too little gain to be working: {result['gain']}, {result['shgain']}")
    return result


# S1 charge injection

INJECTION_OPEN_S = 1e-6
INJECTION_EDGE_S = 2e-9


def injection_deck(setting):
    """The summing node before and after S1 opens at the end of PH1, with S2 opening after it."""
    start, edge = INJECTION_OPEN_S, INJECTION_EDGE_S
    late = start + 30e-9

    def falling(node, when):
        return f"V{node.upper()} {node} 0 PWL(0 {{vdd}} {when:.4g} {{vdd}} {when + edge:.4g} 0)"

    def rising(node, when):
        return f"V{node.upper()} {node} 0 PWL(0 0 {when:.4g} 0 {when + edge:.4g} {{vdd}})"

    return "\n".join([
        preamble(setting, "S1 charge injection"),
        IDEAL_SOURCES,
        "VPD pd 0 0",
        "VPDB pdb 0 {vdd}",
        falling("ph1e", start), rising("ph1eb", start),
        falling("ph1", late), rising("ph1b", late),
        "VPH2 ph2 0 0", "VPH2B ph2b 0 {vdd}",
        BIAS,
        CORE,
        TRIM,
        ".control",
        "set num_threads=1",
        "save v(ctr) v(xca.f) v(top) v(bot)",
        f"tran 1n {start + 60e-9:.4g} 0 0.5n",
        *(f"meas tran {name}_{moment} find v({node}) at={when:.4g}" for name, node in INJECTION_NODES.items()
          for moment, when in (("before", start - 20e-9), ("after", start + 20e-9))),
        *(f'echo "{name}_step = $&{name}_after - $&{name}_before"' for name in INJECTION_NODES),
        ".endc",
    ])


INJECTION_NODES = {"ctr": "ctr", "f": "xca.f", "top": "top", "bot": "bot"}


def read_steps(text, names):
    """The steps that the injection deck echoed as 'NAME_step = after - before', in V."""
    steps = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}_step = (\S+) - (\S+)\s*$", text)
        if len(found) != 1:
            raise ngspice.SimulationError(f"the log holds {len(found)} steps of {name}, not one")
        try:
            steps[name] = float(found[0][0]) - float(found[0][1])
        except ValueError:
            raise ngspice.SimulationError(f"the step of {name} is not a number: {found[0]}") from None
    return steps


def injected_charge(setting, capacitance):
    """Charge that S1 leaves on the summing node, from the step of each node around it.

    The charge is summed over every capacitor of the node, so that a step of F or of a plate does not
    count as charge from S1.
    """
    steps = read_steps(run(setting, "injection", injection_deck(setting)), INJECTION_NODES)
    c = capacitance
    return c["csum"] * steps["ctr"] - c["cf"] * steps["f"] - c["ctop"] * steps["top"] - c["cbot"] * steps["bot"]


# resistor noise check

RPPD_LENGTH_UM = 90.0


def resistor_noise_deck(setting):
    """An rppd resistor alone against a noiseless load, whose .noise must give 4kTR."""
    return "\n".join([
        preamble(setting, "rppd noise check"),
        "VR a 0 dc 0.5 ac 1",
        f"XR a b 0 rppd w=0.5u l={RPPD_LENGTH_UM:g}u b=0",
        "VB b 0 0",
        "RLOAD c 0 1e15 noisy=0",
        "XRN a c 0 rppd w=0.5u l=90u b=0",
        ".control",
        "set num_threads=1",
        "op",
        "let resistance = 0.5 / abs(i(vb))",
        'echo "resistance = $&resistance"',
        "noise v(c) vr lin 2 1k 2k",
        "setplot noise1",
        "let density = onoise_spectrum[0]",
        'echo "density = $&density"',
        ".endc",
    ])


def resistor_noise_ratio(setting):
    """Measured over expected thermal noise density of the kit's rppd. It must lie near 1."""
    values = read_values(run(setting, "rppd_noise", resistor_noise_deck(setting)), ["resistance", "density"])
    expected = math.sqrt(4 * model.thermal_voltage(setting.temp) * values["resistance"])
    ratio = values["density"] / expected
    say(f"rppd_noise: {values['resistance'] / 1e3:.1f} kOhm, {values['density'] * 1e9:.2f} nV/rtHz, {ratio:.3f} of 4kTR")
    if not 0.9 < ratio < 1.1:
        raise ngspice.SimulationError(f"the kit's rppd gives {ratio:.3f} of its thermal noise in .noise, so no spectrum can be trusted")
    return ratio


# noise spectra

NOISE_START_HZ = 1.0
NOISE_STOP_HZ = 10e9
NOISE_POINTS_PER_DECADE = 20

# A summing node that holds only capacitors gets its DC path through 1 TH, which is noiseless and
# open above 1 Hz. A resistor does not serve: the gate current of S1's dummy (about 16 pA at tt)
# moved OUTCA by 0.16 V through 10 GOhm, and railed it through 1 TOhm at ss_cold.
OPERATING_NODES = ("ctr", "outca", "out", "ibca", "ibsh")
OPERATING_BAND_V = 0.02
BIAS_GATE_LEAST_V = 0.2

# the node of each view of model.NoiseSpectra, by phase
NOISE_VIEWS = {
    "ph1": {"reset": "q1", "hold": "vhold", "hold_charge": "qhold"},
    "ph2": {"transfer": "vtransfer", "transfer_charge": "qsum"},
}


def summing_charge(node, capacitance):
    """E-sources that give the charge on CTR over CF at node."""
    c = capacitance
    csum = c["csum"] + PAD_CAPACITANCE
    return [
        f"E{node}1 {node} {node}a ctr 0 {csum / c['cf']:.9g}",
        f"E{node}2 {node}a {node}b xca.f 0 -1",
        f"E{node}3 {node}b {node}c top 0 {-c['ctop'] / c['cf']:.9g}",
        f"E{node}4 {node}c 0 bot 0 {-c['cbot'] / c['cf']:.9g}",
    ]


def hold_charge(node, capacitance):
    """E-sources that give the charge on the S/H summing node over Ch at node."""
    beta = capacitance["chold"] / capacitance["chsum"]
    return [
        f"E{node}1 {node} {node}a xsh.sum 0 {1 / beta:.9g}",
        f"E{node}2 {node}a 0 xsh.bp 0 -1",
    ]


def noise_deck(setting, phase, capacitance):
    """.noise of the charge amplifier and the S/H in one phase, every block on transistors.

    Each view of NOISE_VIEWS is a run of its own, written with every device's spectrum to VIEW.raw.
    """
    if re.search(r"\bklu\b", pathlib.Path(setting.header).read_text(), re.IGNORECASE):
        raise ngspice.SimulationError(f"{setting.header} enables KLU, which breaks .noise")
    lines = [
        preamble(setting, f".noise in {phase.upper()}"),
        f'.include "{ROOT / "benches" / "sensor_fixture.sp"}"',
        f'.include "{ROOT / "circuits" / "seacap_wires.sp"}"',
        ".param rref=1k cref=20p",
        "VDD vdd 0 {vdd}",
        "VVP vpsource 0 {vp}", "RVP vpsource vp {rref}", "CVP vp 0 {cref}",
        "VVN vnsource 0 {vn}", "RVN vnsource vn {rref}", "CVN vn 0 {cref}",
        "VVCM vcmsource 0 dc {vcm} ac 1", "RVCM vcmsource vcm {rref}", "CVCM vcm 0 {cref}",
        "VDC dcff 0 0",
        "VPD pd 0 0",
        "VPDB pdb 0 {vdd}",
        phase_sources(phase),
        BIAS,
        CORE,
        TRIM,
        SH,
        "COUT out 0 2p",
        f"CPAD ctr 0 {PAD_CAPACITANCE:g}",
        "Xwires 0 ctr outca out top bot ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb seacap_wires",
    ]
    if phase == "ph1":
        lines += [
            "* The S/H summing node floats in hold: a noiseless inductor gives it a DC path.",
            "LSHDC xsh.sum out 1T",
            "* summing-node charge over CF, frozen when S1 opens",
            *summing_charge("q1", capacitance),
            "* S/H summing-node charge over Ch, and OUT without it",
            *hold_charge("qhold", capacitance),
            "EVHOLD1 vhold vholda out 0 1",
            "EVHOLD2 vholda 0 qhold 0 1",
        ]
    else:
        lines += [
            "* The summing node holds only capacitors in PH2: a noiseless inductor gives it a DC path.",
            "LCADC ctr outca 1T",
            "* S/H summing-node charge over Ch, frozen when its reset switch opens",
            *hold_charge("q2", capacitance),
            "* summing-node charge over CF, and the S/H charge without it",
            *summing_charge("qsum", capacitance),
            "EVTRANSFER1 vtransfer vtransfera q2 0 1",
            "EVTRANSFER2 vtransfera 0 qsum 0 -1",
        ]
    vcm = setting.vcm
    lines += [
        f".nodeset v(ctr)={vcm:g} v(outca)={vcm:g} v(xca.f)={vcm:g} v(out)={vcm:g} v(xsh.sum)={vcm:g} v(xsh.bp)={vcm:g}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        *(f'echo "op_{node} = $&v({node})"' for node in OPERATING_NODES),
    ]
    # A summary every point makes ngspice keep the spectrum of each device.
    for view, node in NOISE_VIEWS[phase].items():
        lines += [
            f"noise v({node}) vvcm dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g} 1",
            "setplot noise1",
            f"write {view}.raw",
            "destroy all",
        ]
    return "\n".join([*lines, ".endc"])


def check_operating_point(text, setting, phase):
    """Both OTAs must sit at VCM in their loops with the bias running, or the spectra are not this circuit's."""
    values = read_values(text, [f"op_{node}" for node in OPERATING_NODES])
    for node in ("ctr", "outca", "out"):
        if abs(values[f"op_{node}"] - setting.vcm) > OPERATING_BAND_V:
            raise ngspice.SimulationError(f"the {phase} operating point has {node} at {values[f'op_{node}']:.4f} V, not at VCM")
    for node in ("ibca", "ibsh"):
        if values[f"op_{node}"] < BIAS_GATE_LEAST_V:
            raise ngspice.SimulationError(f"the {phase} operating point has the bias off ({node} at {values[f'op_{node}']:.3f} V)")


def read_raw(path):
    """Names and values (points by vectors) of a real binary rawfile from ngspice's write."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"{path} is missing")
    data = path.read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    try:
        lines = head.decode("ascii").splitlines()
        fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
    except (UnicodeDecodeError, KeyError, ValueError, IndexError):
        raise ngspice.SimulationError(f"{path} is not an ngspice rawfile") from None
    if not marker or fields.get("Flags", "").strip() != "real":
        raise ngspice.SimulationError(f"{path} is not a real binary rawfile")
    if len(body) != count * points * 8:
        raise ngspice.SimulationError(f"{path} holds {len(body)} bytes of data, not {count} vectors of {points} points")
    return names, np.frombuffer(body, dtype="<f8").reshape(points, count)


def device_name(vector):
    """The instance that a noise vector belongs to: 'n.xca.xota.xm1.nsg13_lv_nmos' is xca.xota.xm1."""
    parts = vector.split(".")
    return vector if len(parts) < 3 else ".".join(parts[1:-1])


def read_noise(path):
    """Frequency, device names and one-sided densities in V^2/Hz (a row per device) of a noise rawfile.

    A device's spectrum is the vector onoise_NAME that its generators onoise_NAME_* add up to. The
    devices must add up to onoise_spectrum, or a device was missed.
    """
    names, values = read_raw(path)
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise ngspice.SimulationError(f"{path} is not a noise spectrum")
    frequency = values[:, 0]
    vectors = {name[len("onoise_"):]: index for index, name in enumerate(names) if name.startswith("onoise_")}
    stems = {name[:index] for name in vectors for index, letter in enumerate(name) if letter == "_"}
    totals = [name for name in vectors if name != "spectrum" and name in stems]
    if not totals:
        raise ngspice.SimulationError(f"{path} holds no spectrum by device; run .noise with a summary every point")
    densities = {}
    for name in totals:
        device = device_name(name)
        densities[device] = densities.get(device, 0.0) + values[:, vectors[name]] ** 2
    devices = sorted(densities)
    table = np.array([densities[device] for device in devices])
    total = values[:, vectors["spectrum"]] ** 2
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(table)) or not np.all(np.isfinite(total)):
        raise ngspice.SimulationError(f"{path} is not a noise spectrum")
    if np.max(np.abs(table.sum(axis=0) / np.maximum(total, 1e-300) - 1)) > 0.01:
        raise ngspice.SimulationError(f"the devices of {path} do not add up to its total")
    return frequency, devices, table


def spectra(setting, capacitance):
    """Every device's spectrum in each view, from the .noise runs of both phases."""
    found = {}
    for phase, views in NOISE_VIEWS.items():
        check_operating_point(run(setting, f"noise_{phase}", noise_deck(setting, phase, capacitance)), setting, phase)
        for view in views:
            found[view] = read_noise(setting.folder / f"{view}.raw")
    frequency = found["reset"][0]
    devices = sorted(set().union(*(names for _, names, _ in found.values())))
    views = {}
    for view, (grid, names, table) in found.items():
        if grid.size != frequency.size or np.max(np.abs(grid / frequency - 1)) > 1e-6:
            raise ngspice.SimulationError(f"the {view} spectra lie on another frequency grid")
        rows = np.zeros((len(devices), frequency.size))
        rows[[devices.index(name) for name in names]] = table
        views[view] = rows
    return model.NoiseSpectra(frequency, devices, **views)


# labels of devices in an extracted netlist

INSTANCES = {line.split()[0].lower(): line.split()[-1].lower() for line in (CORE, TRIM, SH, BIAS)}


def read_subcircuits(text):
    """Each subcircuit's instances as name: (nodes, cell), lower case, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    cells, current = {}, None
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = cells.setdefault(words[1].lower(), {})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            positional = [word.lower() for word in words if "=" not in word]
            current[keyword] = (positional[1:-1], positional[-1])
    return cells


def device_labels(names, netlist_text, instances=INSTANCES):
    """A label for each device that an extraction numbers (xca.x7): its cell and first three nodes.

    The fingers of one drawn device share those, so their contributions add up under one label.
    Devices with names of their own keep them.
    """
    cells = read_subcircuits(netlist_text)
    labels = {}
    for name in names:
        parts = name.split(".")
        if len(parts) < 2 or not re.fullmatch(r"x\d+", parts[-1]) or parts[0] not in instances:
            continue
        cell = instances[parts[0]]
        for part in parts[1:-1]:
            cell = cells.get(cell, {}).get(part, (None, None))[1]
        found = cells.get(cell, {}).get(parts[-1])
        if found:
            nodes, kind = found
            labels[name] = f"{'.'.join(parts[:-1])} {kind} {' '.join(nodes[:3])}"
    return labels


# model parameters

def parameters(setting):
    """The model's parameters from the block runs at this corner."""
    capacitance = capacitances(setting)
    say("capacitance: " + ", ".join(f"{name} {value * 1e15:.1f} fF" for name, value in capacitance.items()))
    gain = gains(setting)
    say(f"gain: charge amplifier {20 * np.log10(gain['gain'].min()):.1f} to {20 * np.log10(gain['gain'].max()):.1f} dB "
        f"over 0.27 to 0.83 V, S/H {20 * np.log10(np.median(gain['shgain'])):.1f} dB at VCM")
    charge = injected_charge(setting, capacitance)
    say(f"injection: S1 leaves {charge * 1e15:.3f} fC on the summing node")
    sh_level_gain = float(np.median(gain["shgain"]))
    return model.Parameters(
        vp=setting.vp, vn=setting.vn, vcm=setting.vcm, temperature_c=setting.temp,
        cf=capacitance["cf"], csum=capacitance["csum"], ota_levels=gain["level"], ota_gain=gain["gain"],
        hold_capacitance=capacitance["chold"], hold_parasitic=capacitance["chsum"] - capacitance["chold"],
        sh_gain=model.sh_gain(sh_level_gain, capacitance["chold"], capacitance["chsum"] - capacitance["chold"]),
        injected_charge=charge,
    ), capacitance


# transistor transfer

READ_COLUMNS = ["clk", "out", "dcff"]


def transfer_deck(setting, levels=TRANSFER_LEVELS_FF):
    """Core, S/H, clock generator and bias on transistors, HOLD low, one conversion at each dC."""
    period, tclk = 7.8125e-6, 0.5e-6
    points = [f"0 {levels[0]:g}"]
    for index, level in enumerate(levels[1:], 1):
        change = tclk + index * period + 0.1e-6
        points += [f"{change - 0.05e-6:.6g} {levels[index - 1]:g}", f"{change:.6g} {level:g}"]
    stop = tclk + (len(levels) + 0.5) * period + 0.1e-6
    return "\n".join([
        preamble(setting, "transistor transfer"),
        ".param period=7.8125u tclk=0.5u tpd=1u",
        f'.include "{ROOT / "benches" / "sources_fixture.sp"}"',
        f'.include "{ROOT / "benches" / "sensor_fixture.sp"}"',
        f'.include "{ROOT / "circuits" / "seacap_wires.sp"}"',
        BIAS,
        "Xclkgen vdd 0 clk pd 0 pdb ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clkseq vddl rstseq 0 ready seacap_clkgen",
        "CREADY ready 0 50f",
        CORE,
        TRIM,
        SH,
        "COUT out 0 2p",
        "Xwires 0 ctr outca out top bot ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb seacap_wires",
        f"VDCFF dcff 0 PWL({' '.join(points)})",
        ".control",
        "set num_threads=1",
        "save v(clk) v(out) v(dcff)",
        f"tran 10n {stop:.6g} 0 5n",
        "wrdata transfer.txt v(clk) v(out) v(dcff)",
        ".endc",
    ])


def transistor_transfer(setting, levels=TRANSFER_LEVELS_FF):
    """dC levels in fF and the held output at each, from the transistor run."""
    run(setting, "transfer", transfer_deck(setting, levels))
    time, vectors = ngspice.read_wrdata(setting.folder / "transfer.txt", READ_COLUMNS)
    try:
        x, y = post.transfer_levels(time, vectors)
    except measure.MeasurementError as error:
        raise ngspice.SimulationError(f"the transistor transfer: {error}") from None
    distinct = len(dict.fromkeys(levels))
    if x.size != distinct:
        raise ngspice.SimulationError(f"the transistor transfer gave {x.size} levels, not {distinct}")
    return x, y
