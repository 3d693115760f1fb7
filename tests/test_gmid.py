"""Tests of the gm/ID tables and the ngspice output reader"""

import numpy as np
import pytest

from seacap import gmid, ngspice


def synthetic_rows():
    """A square-law-like device: gm/ID = 2/(VGS - 0.3) above 0.35 V, capped at 25 below."""
    rows = []
    for vgs in np.arange(0.0, 1.2, 0.01):
        overdrive = max(vgs - 0.3, 0.08)
        ratio = 2 / overdrive
        rows.append(["nmos", "tt", 1.0, round(vgs, 4), 1e-6 * overdrive**2, ratio, 30.0, 1e8 * overdrive, 0.3])
    return rows


def test_lookup_interpolates_vgs(tmp_path):
    gmid.write(synthetic_rows(), tmp_path / "table.csv")
    columns = gmid.read(tmp_path / "table.csv")
    point = gmid.lookup(columns, "nmos", "tt", 1.0, 10.0)
    assert point["vgs"] == pytest.approx(0.5, abs=0.005)
    assert point["id_per_w_a_um"] == pytest.approx(1e-6 * 0.2**2, rel=0.05)


def test_lookup_outside_the_table_fails(tmp_path):
    gmid.write(synthetic_rows(), tmp_path / "table.csv")
    columns = gmid.read(tmp_path / "table.csv")
    with pytest.raises(ValueError):
        gmid.lookup(columns, "nmos", "tt", 1.0, 40.0)
    with pytest.raises(KeyError):
        gmid.lookup(columns, "pmos", "tt", 1.0, 10.0)


def test_read_refuses_a_garbled_table(tmp_path):
    (tmp_path / "table.csv").write_text("device,corner\nnmos,tt\n")
    with pytest.raises(ValueError):
        gmid.read(tmp_path / "table.csv")
    with pytest.raises(FileNotFoundError):
        gmid.read(tmp_path / "missing.csv")


def test_wrdata_reader(tmp_path):
    (tmp_path / "good.txt").write_text("0 1 0 2\n1 3 1 4\n")
    scale, vectors = ngspice.read_wrdata(tmp_path / "good.txt", ["a", "b"])
    assert list(scale) == [0, 1]
    assert list(vectors["b"]) == [2, 4]


@pytest.mark.parametrize("text", ["0 1 0\n1 3 1\n", "0 1 0 2\n1 x 1 4\n", "0 1 0 2\n"])
def test_wrdata_reader_refuses_garbled_output(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(tmp_path / "bad.txt", ["a", "b"])


def test_wrdata_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(tmp_path / "none.txt", ["a"])


def test_nmos_sweep_is_physical(tmp_path):
    rows = gmid.table("nmos", "tt", tmp_path)
    ratio = np.array([row[5] for row in rows if row[2] == 1.0])
    current = np.array([row[4] for row in rows if row[2] == 1.0])

    # weak inversion tops out near 1/(n kT/q), about 25 to 32 per volt at 27 C
    assert 20 < ratio.max() < 35
    # a 2 um wide device at VGS = VDD carries tens of microamperes a micrometre, not a factor of 2 off a guess
    assert 5e-6 < current.max() < 200e-6
