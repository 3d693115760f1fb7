"""Reach of the substrate ties in a layout"""

import argparse
import pathlib
import sys

import gdstk
import numpy as np

# IHP SG13G2 layers (layer, datatype)
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)

# search to a hundredth of a micrometre
STEP_UM = 0.01
TOLERANCE_UM = 0.001


class TieReachError(RuntimeError):
    """The layout can't be judged."""


def layers(path):
    """Activ, pSD and NWell of the layout's one top cell, flattened."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TieReachError(f"{path} does not exist")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise TieReachError(f"{path} is no readable GDS: {error}") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise TieReachError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    return top.name, [top.get_polygons(layer=layer, datatype=datatype) for layer, datatype in (ACTIV, PSD, NWELL)]


def parts(activ, psd, nwell):
    """N+ Activ outside NWell, and the substrate ties (P+ Activ outside NWell)."""
    outside = gdstk.boolean(activ, nwell, "not")
    return gdstk.boolean(outside, psd, "not"), gdstk.boolean(outside, psd, "and")


def beyond(n_activ, ties, distance):
    """Parts of N+ Activ farther than distance from every tie."""
    reach = gdstk.offset(ties, distance, join="round", tolerance=TOLERANCE_UM)
    return [polygon for polygon in gdstk.boolean(n_activ, reach, "not") if polygon.area() > 1e-6]


def bounds(polygons):
    """Lower left and upper right corners of the polygons together."""
    points = np.concatenate([polygon.points for polygon in polygons])
    return points.min(axis=0), points.max(axis=0)


def tie_reach(n_activ, ties):
    """Largest distance from a point of N+ Activ to its nearest tie in um, and the farthest part's box."""
    if not n_activ:
        raise TieReachError("the layout holds no N+ Activ outside an n-well")
    if not ties:
        raise TieReachError("the layout holds no substrate tie")
    # no point lies farther from a tie than the diagonal of everything
    lower, upper = bounds(n_activ + ties)
    low, high = 0.0, float(np.hypot(*(upper - lower))) + 1.0
    far = beyond(n_activ, ties, low)
    if not far:
        return 0.0, None
    while high - low > STEP_UM:
        middle = (low + high) / 2
        found = beyond(n_activ, ties, middle)
        if found:
            low, far = middle, found
        else:
            high = middle
    return high, bounds(far)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout, such as build/gds/seacap_ca.gds")
    parser.add_argument("--max", type=float, required=True, help="largest distance allowed, in um")
    options = parser.parse_args(argv)
    try:
        print(f"tiereach: reading {options.gds}", flush=True)
        name, (activ, psd, nwell) = layers(options.gds)
        n_activ, ties = parts(activ, psd, nwell)
        print(f"tiereach: {name}: {len(n_activ)} parts of N+ Activ, {len(ties)} substrate ties", flush=True)
        reach, box = tie_reach(n_activ, ties)
    except TieReachError as error:
        print(f"tiereach: error: {error}", file=sys.stderr)
        return 2
    print(f"tie_reach_um = {reach:.2f}")
    if box is not None:
        (x0, y0), (x1, y1) = box
        print(f"tie_reach_at = ({(x0 + x1) / 2:.2f}, {(y0 + y1) / 2:.2f})")
    if reach > options.max:
        print(f"tiereach: fail: {reach:.2f} um is over the {options.max:g} um allowed", file=sys.stderr)
        return 1
    print(f"tiereach: pass: within {options.max:g} um", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
