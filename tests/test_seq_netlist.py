"""Tests of the routed sequencer's SPICE netlist"""

import pathlib

import pytest

from seacap import seq_netlist

CASES = pathlib.Path(__file__).parent / "cases" / "sequencer"
PORTS = ["A", "B0", "B1", "Y", "VDD", "VSS"]


def convert(routed=CASES / "routed.cdl", cells=CASES / "cells.spice", masters=CASES / "cells.cdl", ports=PORTS):
    return seq_netlist.convert(routed, seq_netlist.read_cells(cells), seq_netlist.read_cells(masters), "tiny", ports)


def edited(tmp_path, name, old, new):
    source = CASES / name
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_ports_and_nets_are_made_plain():
    text, count, transistors, dropped = convert()
    lines = text.splitlines()
    assert lines[1] == ".subckt tiny A B0 B1 Y VDD VSS"
    assert lines[2:5] == ["Xgate__NAND_ mid0 A B0 VDD VSS tiny_nand2",
                          "Xout Y mid0 VDD VSS tiny_inv",
                          "Xspare n1 B1 VDD VSS tiny_inv"]
    assert lines[-1] == ".ends tiny"
    assert (count, transistors) == (3, 8)


def test_cells_without_devices_are_left_out():
    text, _, _, dropped = convert()
    assert "tiny_fill" not in text
    assert dropped == {"tiny_fill": 1}


def test_cell_file_pins_are_read_across_continuations():
    cells = seq_netlist.read_cells(CASES / "cells.spice")
    assert cells["tiny_inv"][0] == ["Y", "A", "VDD", "VSS"]
    assert seq_netlist.mosfets(cells["tiny_inv"][1]) == 2


def test_another_port_order_fails():
    with pytest.raises(seq_netlist.NetlistError, match="expected A B0 B1 VDD VSS Y"):
        convert(ports=["A", "B0", "B1", "VDD", "VSS", "Y"])


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(seq_netlist.NetlistError, match="cannot read"):
        convert(routed=tmp_path / "6_final.cdl")


# one edit to a case file each, with the error that it must raise
EDITS = {
    "truncated": ("routed.cdl", ".ENDS tiny", "", "no complete"),
    "jumper source": ("routed.cdl", ".ENDS tiny", "V0 B[1] n1 0\n.ENDS tiny", "not a cell instance"),
    "cell missing from the SPICE file": ("routed.cdl", "Xout Y mid\\[0\\] VDD VSS tiny_inv",
                                         "Xout Y mid\\[0\\] VDD VSS tiny_buf",
                                         "tiny_buf of Xout is not in the SPICE cell file"),
    "pins differ between cell files": ("cells.cdl", ".SUBCKT tiny_inv Y A VDD VSS", ".SUBCKT tiny_inv A Y VDD VSS",
                                       "tiny_inv has pins A Y"),
    "wrong node count": ("routed.cdl", "Xout Y mid\\[0\\] VDD", "Xout Y VDD", "connects 3 nodes"),
    "nets that become one": ("routed.cdl", "Xspare n1 B[1]", "Xspare mid0 B[1]", "mid0 and mid\\[0\\]"),
}


@pytest.mark.parametrize("case", EDITS)
def test_an_edited_case_fails(tmp_path, case):
    name, old, new, message = EDITS[case]
    path = edited(tmp_path, name, old, new)
    argument = "masters" if name == "cells.cdl" else "routed"
    with pytest.raises(seq_netlist.NetlistError, match=message):
        convert(**{argument: path})


def main_argv(routed, output):
    return [str(routed), "--cells", str(CASES / "cells.spice"), "--masters", str(CASES / "cells.cdl"),
            "--top", "tiny", "--ports", " ".join(PORTS), "-o", str(output)]


def test_main_writes_the_netlist_and_reports(tmp_path, capsys):
    output = tmp_path / "tiny.sp"
    assert seq_netlist.main(main_argv(CASES / "routed.cdl", output)) == 0
    assert output.read_text().splitlines()[1] == ".subckt tiny A B0 B1 Y VDD VSS"
    assert "3 cells and 8 MOSFETs" in capsys.readouterr().out


def test_main_writes_nothing_on_failure(tmp_path, capsys):
    output = tmp_path / "tiny.sp"
    assert seq_netlist.main(main_argv(tmp_path / "none.cdl", output)) == 1
    assert not output.exists()
    assert "cannot read" in capsys.readouterr().err
