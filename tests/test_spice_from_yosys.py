"""Tests of the SPICE writer for synthesised logic."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spice_from_yosys"
CELLS = CASES / "cells.spice"
NETLIST = CASES / "counter.json"
CELL_OPTIONS = ["--buffer", "tiny_buf", "--tiehi", "tiny_tiehi", "--tielo", "tiny_tielo"]


def run_writer(json_path, output, cells=CELLS, top="tiny"):
    command = [sys.executable, "-m", "seacap.spice_from_yosys", str(json_path),
               "--cells", str(cells), "--top", top, "-o", str(output), *CELL_OPTIONS]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def write_spice(tmp_path, design=None, cells=CELLS):
    json_path = NETLIST
    if design is not None:
        json_path = tmp_path / "design.json"
        json_path.write_text(json.dumps(design))
    output = tmp_path / "tiny.sp"
    result = run_writer(json_path, output, cells=cells)
    assert result.returncode == 0, result.stderr
    return output.read_text().splitlines(), result


def instances_of(lines, cell_type):
    return [line.split()[1:-1] for line in lines
            if line.startswith("X") and line.split()[-1] == cell_type]


def load_design():
    return json.loads(NETLIST.read_text())


def expect_failure(tmp_path, json_path, message, cells=CELLS):
    output = tmp_path / "tiny.sp"
    result = run_writer(json_path, output, cells=cells)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def write_design(tmp_path, design):
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    return path


# Pin order

def test_pins_follow_cell_file_not_json(tmp_path):
    lines, _ = write_spice(tmp_path)
    assert instances_of(lines, "tiny_dff") == [["Q", "CLK", "next_0", "reset_b", "VDD", "VSS"]]


def test_reordered_cell_file_reorders_instance(tmp_path):
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(CELLS.read_text().replace(
        ".subckt tiny_dff Q CLK D RESET_B", ".subckt tiny_dff D RESET_B CLK Q"))
    lines, _ = write_spice(tmp_path, cells=swapped)
    assert instances_of(lines, "tiny_dff") == [["next_0", "reset_b", "CLK", "Q", "VDD", "VSS"]]


def test_every_instance_ends_with_supplies(tmp_path):
    lines, _ = write_spice(tmp_path)
    cells = [line.split() for line in lines if line.startswith("X")]
    assert len(cells) == 7
    assert all(fields[-3:-1] == ["VDD", "VSS"] for fields in cells)


# Ports and buses

def test_bus_bits_flattened_in_subckt_line(tmp_path):
    lines, _ = write_spice(tmp_path)
    assert ".subckt tiny CLK RESET SEL0 SEL1 Q QCOPY ONE VDD VSS" in lines
    assert instances_of(lines, "tiny_nand2")[0] == ["net8", "SEL0", "SEL1", "VDD", "VSS"]


def test_split_and_descending_buses_flattened(tmp_path):
    design = load_design()
    ports = design["modules"]["tiny"]["ports"]
    sel = ports.pop("SEL")
    rebuilt = {"CLK": ports.pop("CLK"), "RESET": ports.pop("RESET"),
               "SEL[0]": {"direction": "input", "bits": [sel["bits"][0]]},
               "SEL[1]": {"direction": "input", "offset": 1, "bits": [sel["bits"][1]]}}
    rebuilt.update(ports)
    design["modules"]["tiny"]["ports"] = rebuilt
    lines, _ = write_spice(tmp_path, design)
    assert ".subckt tiny CLK RESET SEL0 SEL1 Q QCOPY ONE VDD VSS" in lines

    design["modules"]["tiny"]["ports"] = dict(rebuilt)
    del design["modules"]["tiny"]["ports"]["SEL[0]"]
    del design["modules"]["tiny"]["ports"]["SEL[1]"]
    design["modules"]["tiny"]["ports"]["SEL"] = {"direction": "input", "offset": 2,
                                                 "upto": 1, "bits": [4, 5]}
    lines, _ = write_spice(tmp_path, design)
    assert instances_of(lines, "tiny_nand2")[0] == ["net8", "SEL3", "SEL2", "VDD", "VSS"]


def test_aliased_output_port_is_buffered(tmp_path):
    lines, _ = write_spice(tmp_path)
    assert instances_of(lines, "tiny_buf") == [["QCOPY", "Q", "VDD", "VSS"]]


# Constants

def test_constants_tied_by_tie_cells(tmp_path):
    lines, _ = write_spice(tmp_path)
    assert instances_of(lines, "tiny_tiehi") == [["ONE", "VDD", "VSS"]]
    assert instances_of(lines, "tiny_tielo") == [["tie_lo", "VDD", "VSS"]]
    assert instances_of(lines, "tiny_nand2")[1] == ["next_0", "net8", "tie_lo", "VDD", "VSS"]


def test_no_sources_or_jumpers(tmp_path):
    lines, _ = write_spice(tmp_path)
    body = [line for line in lines if line and not line.startswith("*")]
    assert body[0].startswith(".subckt") and body[-1].startswith(".ends")
    assert all(line.startswith("X") for line in body[1:-1])


def test_progress_reported(tmp_path):
    _, result = write_spice(tmp_path)
    assert "read 6 cells" in result.stdout
    assert "read module tiny" in result.stdout
    assert "wrote" in result.stdout and "7 instances" in result.stdout


# Failures

def test_missing_json_fails(tmp_path):
    expect_failure(tmp_path, tmp_path / "absent.json", "cannot read netlist")


def test_missing_cell_file_fails(tmp_path):
    expect_failure(tmp_path, NETLIST, "cannot read cell file", cells=tmp_path / "absent.spice")


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(NETLIST.read_text()[:700])
    expect_failure(tmp_path, path, "not valid JSON")


def test_json_without_modules_fails(tmp_path):
    path = write_design(tmp_path, {"creator": "nothing"})
    expect_failure(tmp_path, path, "no Yosys modules")


def test_malformed_cell_fails(tmp_path):
    design = load_design()
    cell = design["modules"]["tiny"]["cells"]["$abc$1$inv_reset"]
    cell["connections"] = [3, 7]
    expect_failure(tmp_path, write_design(tmp_path, design), "connections are not a table")
    cell["connections"] = {"A": [3], "Y": [7]}
    cell["port_directions"] = "input"
    expect_failure(tmp_path, write_design(tmp_path, design), "malformed netlist")


def test_unknown_cell_fails(tmp_path):
    design = load_design()
    design["modules"]["tiny"]["cells"]["$abc$1$inv_reset"]["type"] = "tiny_inv_9"
    expect_failure(tmp_path, write_design(tmp_path, design), "cell tiny_inv_9 is not in the cell file")


def test_unknown_pin_fails(tmp_path):
    design = load_design()
    cell = design["modules"]["tiny"]["cells"]["$auto$ff$state"]
    cell["connections"]["DATA"] = cell["connections"].pop("D")
    cell["port_directions"]["DATA"] = cell["port_directions"].pop("D")
    expect_failure(tmp_path, write_design(tmp_path, design), "pin DATA is not on the .subckt line")


def test_unconnected_input_pin_fails(tmp_path):
    design = load_design()
    del design["modules"]["tiny"]["cells"]["$auto$ff$state"]["connections"]["CLK"]
    expect_failure(tmp_path, write_design(tmp_path, design), "pin CLK is not connected")


def test_undriven_output_fails(tmp_path):
    design = load_design()
    del design["modules"]["tiny"]["cells"]["$auto$ff$state"]
    expect_failure(tmp_path, write_design(tmp_path, design), "output port Q is not driven")


def test_undriven_internal_net_fails(tmp_path):
    design = load_design()
    del design["modules"]["tiny"]["cells"]["$abc$1$inv_reset"]
    expect_failure(tmp_path, write_design(tmp_path, design), "net reset_b")


def test_undefined_bit_fails(tmp_path):
    design = load_design()
    design["modules"]["tiny"]["cells"]["$abc$1$nand_tie"]["connections"]["B"] = ["x"]
    expect_failure(tmp_path, write_design(tmp_path, design), "undefined bit 'x'")


@pytest.mark.parametrize("module", ["tiny", "other"])
def test_top_module_must_exist(tmp_path, module):
    output = tmp_path / "tiny.sp"
    result = run_writer(NETLIST, output, top=module)
    assert (result.returncode == 0) == (module == "tiny")
    if module != "tiny":
        assert "module other not in" in result.stderr
