import resource

import numpy as np
import pytest

from receiver import sim

HEADER = """* ss_cold
.lib /kit/cornerMOSlv.lib mos_ss
.option seed=1
.temp 0
.param vdd=1.14
"""


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


def test_tester_condition_keeps_the_process_and_moves_supply_and_temperature(run_folder):
    text = sim.header(tester=True)
    assert "mos_ss" in text
    assert ".temp 27" in text and ".temp 0" not in text
    assert ".param vdd=1.2" in text and "1.14" not in text


def test_corner_header_is_left_alone(run_folder):
    assert sim.header() == HEADER


def test_header_without_a_supply_fails(run_folder):
    (run_folder / "header.spice").write_text(".temp 0\n")
    with pytest.raises(sim.SimError):
        sim.header(tester=True)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(sim.SimError, match="SIGNOFF_HEADER"):
        sim.header()


def test_deck_sets_the_code_and_rejects_a_bad_one(run_folder):
    text = sim.deck("title", "* body", 11)
    assert ".param code=11 enable=1" in text
    assert text.splitlines()[0] == "title"
    for code in (-1, 16, 8.0, "8"):
        with pytest.raises(sim.SimError):
            sim.deck("title", "* body", code)


def test_read_columns_splits_wrdata_pairs(run_folder):
    x = np.linspace(0, 1, 5)
    np.savetxt(run_folder / "out.txt", np.column_stack([x, 2 * x, x, -x]))
    time, (first, second) = sim.read_columns("out.txt", 2)
    assert np.allclose(time, x) and np.allclose(first, 2 * x) and np.allclose(second, -x)


def test_read_columns_rejects_missing_and_garbled_files(run_folder):
    with pytest.raises(sim.SimError, match="not written"):
        sim.read_columns("absent.txt", 1)
    (run_folder / "garbled.txt").write_text("0 1\n1 x\n")
    with pytest.raises(sim.SimError):
        sim.read_columns("garbled.txt", 1)
    (run_folder / "short.txt").write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(sim.SimError, match="expected 1"):
        sim.read_columns("short.txt", 1)


def test_figure_refuses_a_missing_value(capsys):
    sim.figure("bw_mhz", 879.04)
    assert capsys.readouterr().out == "bw_mhz = 879\n"
    for value in (None, float("nan")):
        with pytest.raises(sim.SimError):
            sim.figure("bw_mhz", value)


def test_fatal_line_finds_errors_but_not_the_title():
    assert sim.fatal_line("Circuit: error amplifier gain\nNo. of Data Rows : 1\n") is None
    assert sim.fatal_line("Circuit: x\nError on line 12 :\n") == "Error on line 12 :"
    assert sim.fatal_line("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n") is not None
    assert sim.fatal_line("Warning from checkvalid: vector zmag is not available or has zero length.\n") is not None
    # an ac run whose operating point failed goes on and prints the last code's values again
    assert sim.fatal_line("Circuit: trim table\nAC operating point failed -\n") == "AC operating point failed -"


def test_code_table_in_code_order():
    log = "\n".join(f"table {code} {70 + code * 0.5}" for code in reversed(range(16)))
    assert sim.code_table(log, "t") == [70 + code * 0.5 for code in range(16)]


def test_code_table_with_a_missing_or_garbled_code_fails():
    rows = [f"table {code} {70 + code}" for code in range(16)]
    with pytest.raises(sim.SimError, match="15 of 16"):
        sim.code_table("\n".join(rows[:15]), "t")
    with pytest.raises(sim.SimError, match="15 of 16"):
        sim.code_table("\n".join(rows[:15] + ["table 15 nan x"]), "t")


STEPPED = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.x1.nsg13_lv_nmos#NOI
Note: Dynamic gmin stepping completed
No. of Data Rows : 10
"""


def test_singular_matrix_recovered_by_stepping_passes_only_when_asked():
    assert sim.fatal_line(STEPPED) == "Warning: singular matrix:  check node n.x1.nsg13_lv_nmos#NOI"
    assert sim.fatal_line(STEPPED, stepped_singular=True) is None
    # the note may share a line with the models' debug output
    shared = STEPPED.replace("Note: Dynamic", "OSDI(debug) n.x1Note: Dynamic")
    assert sim.fatal_line(shared, stepped_singular=True) is None
    # several singular nodes within one stepping
    several = STEPPED.replace("Note: Dynamic", "Warning: singular matrix:  check node x1.net_57\nNote: Dynamic")
    assert sim.fatal_line(several, stepped_singular=True) is None
    assert sim.fatal_line(several.replace("completed", "failed"), stepped_singular=True) is not None


def test_singular_matrix_not_recovered_stays_fatal():
    failed = STEPPED.replace("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed\n"
                             "Transient op failed: operating point failed")
    assert sim.fatal_line(failed, stepped_singular=True) == "Warning: singular matrix:  check node n.x1.nsg13_lv_nmos#NOI"
    # outside any stepping, as in a transient, a singular matrix voids the run
    outside = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" \
              "Warning: singular matrix:  check node n.x2.nsg13_lv_pmos#NOI\nNote: Starting dynamic gmin stepping\n" \
              "Note: Dynamic gmin stepping completed\n"
    assert sim.fatal_line(outside, stepped_singular=True) == "Warning: singular matrix:  check node n.x2.nsg13_lv_pmos#NOI"
    # and another error after a recovered one is still found
    later = STEPPED + "Error: no such vector zmag\n"
    assert sim.fatal_line(later, stepped_singular=True) == "Error: no such vector zmag"


ENDLESS = """rc ladder stepped far past any useful length
v1 in 0 pulse(0 1 0 10p 10p 1n 2n)
r1 in out 1k
c1 out 0 1p
.control
tran 1p 1
.endc
.end
"""


def processor_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def test_a_deck_over_its_processor_time_fails(run_folder):
    started = processor_seconds()
    with pytest.raises(sim.SimError, match="more than 1 s of processor time"):
        sim.run("endless", ENDLESS, minutes=1 / 60)
    # stopped at its one second of processor time, not at the ten more that end in a kill
    assert 0.5 < processor_seconds() - started < 5


def test_a_short_deck_runs_within_its_processor_time(run_folder):
    log = sim.run("short", ENDLESS.replace("tran 1p 1", "tran 1n 10n\nprint v(out)[5]"), minutes=1 / 60)
    assert (run_folder / "short.log").read_text() == log
