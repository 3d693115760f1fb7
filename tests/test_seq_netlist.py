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


def test_a_truncated_netlist_fails(tmp_path):
    path = tmp_path / "routed.cdl"
    path.write_text((CASES / "routed.cdl").read_text().replace(".ENDS tiny", ""))
    with pytest.raises(seq_netlist.NetlistError, match="no complete"):
        convert(routed=path)


def test_a_jumper_source_fails(tmp_path):
    path = edited(tmp_path, "routed.cdl", ".ENDS tiny", "V0 B[1] n1 0\n.ENDS tiny")
    with pytest.raises(seq_netlist.NetlistError, match="not a cell instance"):
        convert(routed=path)


def test_a_cell_missing_from_the_spice_file_fails(tmp_path):
    path = edited(tmp_path, "routed.cdl", "Xout Y mid\\[0\\] VDD VSS tiny_inv", "Xout Y mid\\[0\\] VDD VSS tiny_buf")
    with pytest.raises(seq_netlist.NetlistError, match="tiny_buf of Xout is not in the SPICE cell file"):
        convert(routed=path)


def test_pins_that_differ_between_cell_files_fail(tmp_path):
    path = edited(tmp_path, "cells.cdl", ".SUBCKT tiny_inv Y A VDD VSS", ".SUBCKT tiny_inv A Y VDD VSS")
    with pytest.raises(seq_netlist.NetlistError, match="tiny_inv has pins A Y"):
        convert(masters=path)


def test_a_wrong_node_count_fails(tmp_path):
    path = edited(tmp_path, "routed.cdl", "Xout Y mid\\[0\\] VDD", "Xout Y VDD")
    with pytest.raises(seq_netlist.NetlistError, match="connects 3 nodes"):
        convert(routed=path)


def test_nets_that_become_one_fail(tmp_path):
    path = edited(tmp_path, "routed.cdl", "Xspare n1 B[1]", "Xspare mid0 B[1]")
    with pytest.raises(seq_netlist.NetlistError, match="mid0 and mid\\[0\\]"):
        convert(routed=path)


def test_main_writes_the_netlist_and_reports(tmp_path, capsys):
    output = tmp_path / "tiny.sp"
    argv = [str(CASES / "routed.cdl"), "--cells", str(CASES / "cells.spice"), "--masters", str(CASES / "cells.cdl"),
            "--top", "tiny", "--ports", " ".join(PORTS), "-o", str(output)]
    assert seq_netlist.main(argv) == 0
    assert output.read_text().splitlines()[1] == ".subckt tiny A B0 B1 Y VDD VSS"
    assert "3 cells and 8 MOSFETs" in capsys.readouterr().out


def test_main_writes_nothing_on_failure(tmp_path, capsys):
    output = tmp_path / "tiny.sp"
    argv = [str(tmp_path / "none.cdl"), "--cells", str(CASES / "cells.spice"), "--masters", str(CASES / "cells.cdl"),
            "--top", "tiny", "--ports", " ".join(PORTS), "-o", str(output)]
    assert seq_netlist.main(argv) == 1
    assert not output.exists()
    assert "cannot read" in capsys.readouterr().err
