"""gm/ID tables of the sg13_lv devices"""

import argparse
import csv
import pathlib
import sys

import numpy as np

from . import ngspice

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 2.0
STEP_V = 0.01
COLUMNS = ["device", "corner", "l_um", "vgs", "id_per_w_a_um", "gm_id", "gm_gds", "ft_hz", "vth"]
QUANTITIES = ["ids", "gm", "gds", "cgg", "vth"]


def deck(device, corner):
    """One DC sweep of |VGS| at |VDS| = VDD/2 for every length, written with wrdata."""
    vdd = ngspice.CORNERS[corner]["vdd"]
    model = DEVICES[device]
    lines = [f"* gm/ID sweep of {model} at {corner}", *ngspice.model_lines(corner)]

    # bias the devices
    if device == "nmos":
        lines += [f"Vd d 0 {vdd / 2}", "Vg g 0 0", "Vs s 0 0"]
    else:
        lines += [f"Vs s 0 {vdd}", f"Vd d 0 {vdd / 2}", f"Vg g 0 {vdd}"]
    for index, length in enumerate(LENGTHS_UM):
        area, perimeter = WIDTH_UM * 0.34, 2 * (WIDTH_UM + 0.34)
        lines.append(f"X{index} d g s s {model} w={WIDTH_UM}u l={length}u as={area}p ad={area}p ps={perimeter}u pd={perimeter}u")

    # sweep and write
    vectors = [f"@n.x{index}.n{model}[{quantity}]" for index in range(len(LENGTHS_UM)) for quantity in QUANTITIES]
    sweep = f"dc Vg 0 {vdd} {STEP_V}" if device == "nmos" else f"dc Vg {vdd} 0 {-STEP_V}"
    lines += [".control", "set num_threads=1", "set wr_singlescale=0", "save " + " ".join(vectors), sweep,
              "wrdata sweep.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table(device, corner, folder):
    """Rows of the gm/ID table of one device at one corner."""
    folder = pathlib.Path(folder) / f"{device}_{corner}"
    ngspice.run(deck(device, corner), folder, "sweep")
    names = [f"{index}.{quantity}" for index in range(len(LENGTHS_UM)) for quantity in QUANTITIES]
    gate, vectors = ngspice.read_wrdata(folder / "sweep.txt", names)
    vdd = ngspice.CORNERS[corner]["vdd"]
    vgs = gate if device == "nmos" else vdd - gate
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        current = np.abs(vectors[f"{index}.ids"])
        gm = np.abs(vectors[f"{index}.gm"])
        gds = np.abs(vectors[f"{index}.gds"])
        cgg = np.abs(vectors[f"{index}.cgg"])
        vth = np.abs(vectors[f"{index}.vth"])
        for point in np.flatnonzero(current > 1e-12 * WIDTH_UM):
            rows.append([device, corner, length, round(float(vgs[point]), 4), current[point] / WIDTH_UM,
                         gm[point] / current[point], gm[point] / gds[point], gm[point] / (2 * np.pi * cgg[point]),
                         vth[point]])
    if not rows:
        raise ngspice.SimulationError(f"the sweep of {device} at {corner} carried no current")
    return rows


def write(rows, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def read(path):
    """The table as a dict of numpy columns (device and corner as lists)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run make gmid")
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path} holds no rows")
    columns = {name: [row[name] for row in rows] for name in COLUMNS}
    return {name: (values if name in ("device", "corner") else np.array(values, dtype=float)) for name, values in columns.items()}


def lookup(columns, device, corner, length_um, gm_id):
    """ID/W, gm/gds, fT and VGS of a device at a length and a gm/ID, interpolated in the table."""
    chosen = [index for index, (this_device, this_corner, this_length) in
              enumerate(zip(columns["device"], columns["corner"], columns["l_um"]))
              if this_device == device and this_corner == corner and abs(this_length - length_um) < 1e-9]
    if not chosen:
        raise KeyError(f"no rows for {device} at {corner} with L = {length_um} um")
    ratio = columns["gm_id"][chosen]

    # keep the branch above threshold-peak, where gm/ID falls as VGS rises
    peak = int(np.argmax(ratio))
    branch = chosen[peak:]
    ratio = columns["gm_id"][branch]
    if not ratio.min() <= gm_id <= ratio.max():
        raise ValueError(f"gm/ID = {gm_id} lies outside {ratio.min():.1f} to {ratio.max():.1f} for {device} L = {length_um} um at {corner}")
    order = np.argsort(ratio)
    return {name: float(np.interp(gm_id, ratio[order], columns[name][branch][order]))
            for name in ("id_per_w_a_um", "gm_gds", "ft_hz", "vgs")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid", help="folder for the tables")
    options = parser.parse_args(argv)
    out = pathlib.Path(options.out)
    for corner in ngspice.CORNERS:
        rows = []
        for device in DEVICES:
            print(f"gmid: sweeping {device} at {corner}", flush=True)
            rows += table(device, corner, out / "runs")
        write(rows, out / f"gmid_{corner}.csv")
        print(f"gmid: wrote {out / f'gmid_{corner}.csv'} ({len(rows)} rows)", flush=True)

    # print the sizing points used in the circuits
    columns = read(out / "gmid_tt.csv")
    print("gmid: device  L(um)  gm/ID  ID/W(uA/um)  gm/gds  fT(MHz)  VGS(V) at tt")
    for device in DEVICES:
        for length in (0.5, 1.0, 2.0):
            for gm_id in (10, 15, 20):
                try:
                    point = lookup(columns, device, "tt", length, gm_id)
                except ValueError:
                    continue
                print(f"gmid: {device}  {length:4.1f}  {gm_id:5.1f}  {point['id_per_w_a_um'] * 1e6:10.4f}  "
                      f"{point['gm_gds']:6.1f}  {point['ft_hz'] / 1e6:8.1f}  {point['vgs']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
