import pytest

from receiver import kit
from receiver.sim import SimError

FIGURE_LOG = """Circuit: bias cell transient
 Reference value :  1.10065e-05
unit_n              =  1.087920e-04 from=  1.950000e-05 to=  2.000000e-05
figure unit_n 0.000108792
figure vb 0.933474
figure supply_off 8.53494E-08
Note: Simulation executed from .control section
"""

RESULT_LOG = """Circuit: offset loop amplifier (tt)
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
result eo 0.778253
result gain_db 24.0872
 gain_db             =  2.408720e+01
result drain_ff 4.78739e+01
 meas dc range_high when sweep_gain=20 cross=last
range_high          =  1.088760e+00
result range_high 1.08876
"""

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
"""


# tagged values

def test_figures_are_read_from_the_log():
    values = kit.tagged_values(FIGURE_LOG, "figure", ["unit_n", "vb", "supply_off"])
    assert values == {"unit_n": 0.000108792, "vb": 0.933474, "supply_off": 8.53494e-08}


def test_results_known_answer():
    values = kit.tagged_values(RESULT_LOG, "result", ["eo", "gain_db", "drain_ff"])
    assert values == {"eo": 0.778253, "gain_db": 24.0872, "drain_ff": 47.8739, "range_high": 1.08876}


@pytest.mark.parametrize("log, tag, names, missing", [
    (FIGURE_LOG, "figure", ["unit_n", "window_en"], "window_en"),
    (RESULT_LOG, "result", ["eo", "pole_mhz"], "pole_mhz"),
])
def test_a_value_that_was_not_printed_fails(log, tag, names, missing):
    with pytest.raises(SimError, match=missing):
        kit.tagged_values(log, tag, names)


@pytest.mark.parametrize("line", [
    "figure unit_n",
    "figure unit_n 1.0 2.0",
    "figure unit_n 1.08e-04A",
    "figure unit_n nan",
    "figure vb 0.9",
])
def test_a_garbled_figure_line_fails(line):
    with pytest.raises(SimError):
        kit.tagged_values(FIGURE_LOG + line + "\n", "figure", ["unit_n"])


@pytest.mark.parametrize("line", ["result pole_mhz ", "result pole_mhz $&pole_mhz", "result pole_mhz 4.05 MHz",
                                  "result pole_mhz nan-ish", "result pole_mhz nan", "result pole_mhz inf"])
def test_a_garbled_result_line_fails(line):
    with pytest.raises(SimError):
        kit.tagged_values(RESULT_LOG + line + "\n", "result", ["eo"])


def test_a_repeated_name_fails():
    with pytest.raises(SimError, match="twice"):
        kit.tagged_values(RESULT_LOG + "result eo 0.8\n", "result", ["eo"])


# mismatch header

def test_mismatch_header_changes_the_mos_library_only():
    text = kit.mismatch_header(HEADER, 7)
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert "res_typ\n" in text and "cap_typ\n" in text
    assert text.endswith(".option seed=7\n")


def test_mismatch_header_without_a_seed_is_the_header_with_the_section_renamed():
    text = kit.mismatch_header(HEADER)
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert text.replace("_mismatch", "") == HEADER


@pytest.mark.parametrize("header", [HEADER.replace("cornerMOSlv.lib mos_tt", "cornerMOSlv.lib"),
                                    HEADER.replace("cornerMOSlv", "cornerMOShv"),
                                    HEADER.replace("mos_tt", "mos_tt_mismatch"),
                                    HEADER + ".lib /kit/models/cornerMOSlv.lib mos_ss\n"])
def test_mismatch_garbled_header_fails(header):
    with pytest.raises(SimError):
        kit.mismatch_header(header)


# block decks

def test_block_deck_puts_the_header_after_the_title(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("amplifier check\nr1 a 0 1k\n.end\n")
    text = kit.block_deck(path, "* tt\n.temp 27", [".param vcm=0.94"], " (tt)")
    assert text == "amplifier check (tt)\n* tt\n.temp 27\n.param vcm=0.94\nr1 a 0 1k\n.end\n"


def test_block_deck_missing_file_fails(tmp_path):
    with pytest.raises(SimError, match="missing"):
        kit.block_deck(tmp_path / "absent.sp", "* tt")
