"""Tests of the crossings table"""

import pytest

from seacap import crossings

LOG = """stability ss_cold temp=85.0: pm_reset_deg=74.412
row stability_reset, met: 74.41211 deg (at least 60) at ss_cold temp=85.0
row bias_startup, met on the schematic: 0.549836 us (at most 20) at ss_cold temp=85.0
row nonlinearity, failed: 0.31 % (at most 0.2) at ss_cold temp=85.0
"""


def test_rows_are_read_in_order():
    rows = crossings.rows_of(LOG)
    assert [row for row, _, _ in rows] == ["stability_reset", "bias_startup", "nonlinearity"]
    assert rows[1][1] == "met on the schematic"
    assert rows[2] == ("nonlinearity", "failed", "0.31 % (at most 0.2) at ss_cold temp=85.0")


def test_a_garbled_row_line_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.rows_of("row stability_reset 74.4 deg\n")


def test_a_failed_run_is_listed():
    rows = crossings.rows_of(LOG)
    assert crossings.problems_of(1, "transfer ss_cold: ngspice stopped\n", rows) == ["transfer ss_cold: ngspice stopped"]
    assert crossings.problems_of(2, "", rows) == ["signoff sim exited 2"]
    assert crossings.problems_of(0, "", []) == ["no row was judged"]


def test_table_keeps_failures():
    text = crossings.table([("ss_hot", "ss, 1.08 V, 85 C", 1, crossings.rows_of(LOG), ["signoff sim exited 1"])], "abc1234")
    assert "abc1234" in text
    assert "     - failed, exit 1" in text
    assert text.count("   * - ss_hot") == 4


def test_exit_code_of_a_saved_log():
    assert crossings.exit_code(LOG) == 1
    assert crossings.exit_code("row stability_reset, met: 74.4 deg (at least 60) at ss_cold temp=85.0\n") == 0
    assert crossings.exit_code("no rows here\n") == 1


def test_the_log_is_read_after_the_run_ends(tmp_path, monkeypatch):
    print("crossings: a log that is written only when its run ends", flush=True)
    done = "row stability_reset, met: 74.4 deg (at least 60) at ss_cold temp=85.0\n"

    class LateRun:
        def __init__(self, path):
            self.path = path

        def wait(self):
            self.path.write_text(done)
            return 0

    log = tmp_path / "ss_hot.log"
    log.write_text("")
    monkeypatch.setattr(crossings, "CROSSINGS", [("ss_hot", "ss_cold", "temp=85", "ss, 1.08 V, 85 C")])
    monkeypatch.setattr(crossings, "start_crossing", lambda name, corner, setting, cores: (LateRun(log), log))
    table = tmp_path / "crossings.rst"
    assert crossings.main(["--out", str(table)]) == 0
    assert "     - stability_reset" in table.read_text()
    assert "no row was judged" not in table.read_text()
