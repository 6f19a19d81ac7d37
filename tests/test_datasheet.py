import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet  # noqa: E402
import trim_curve  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
RUN = os.path.join(CASES, "datasheet_run")


def case(name):
    return os.path.join(CASES, name)


# values.csv

def test_values_read_back():
    values = datasheet.read_values(os.path.join(RUN, "spec", "values.csv"))
    first = values[0]
    assert (first["row"], first["where"], first["value"], first["unit"], first["netlist"]) == \
        ("mean_code", "tt vin=0.5", 0.625, "%FS", "schematic")
    assert values[-1]["netlist"] == "configured"
    assert len(values) == 6


@pytest.mark.parametrize("name", ["datasheet_values_garbled.csv", "datasheet_values_short.csv",
                                  "datasheet_missing.csv", "datasheet_post.log"])
def test_values_bad_input_fails(name):
    with pytest.raises(DatasheetError):
        datasheet.read_values(case(name))


def test_where_and_folder_names():
    corners = ["tt", "ss_cold", "ff_hot"]
    assert datasheet.split_where("tt vin=0 sample 3", corners) == ("tt", {"vin": "0", "sample": "3"})
    assert datasheet.split_where("ss_cold temp=27 vdd=1.8", corners) == \
        ("ss_cold", {"temp": "27", "vdd": "1.8"})
    assert datasheet.split_folder("ss_cold_vin_-0.5", corners) == ("ss_cold", {"vin": "-0.5"})
    assert datasheet.split_folder("tt_vin_0.5_vstart_1.5", corners) == ("tt", {"vin": "0.5", "vstart": "1.5"})
    assert datasheet.split_folder("ff_hot", corners) == ("ff_hot", {})
    for bad in ("slow_vin_0", "tt_vin"):
        with pytest.raises(DatasheetError):
            datasheet.split_folder(bad, corners)
    with pytest.raises(DatasheetError):
        datasheet.split_where("tt vin=0 sample", corners)


# post.log

def test_log_figures():
    figures = datasheet.read_log(case("datasheet_post.log"))
    assert datasheet.number(figures, "code_mean") == 4.9375
    assert datasheet.number(figures, "count_max") == 11
    assert datasheet.number(figures, "ugf") == 7.797377e6
    assert datasheet.number(figures, "sndr_db") is None


def test_log_twice_or_measure_line_fails():
    figures = datasheet.read_log(case("datasheet_post.log"))
    with pytest.raises(DatasheetError):
        datasheet.number(figures, "tck")
    with pytest.raises(DatasheetError):
        datasheet.number(figures, "tfirst")


def test_log_garbled_or_missing_fails():
    figures = datasheet.read_log(case("datasheet_post_garbled.log"))
    with pytest.raises(DatasheetError):
        datasheet.number(figures, "code_mean")
    with pytest.raises(DatasheetError):
        datasheet.read_log(case("datasheet_missing.log"))


# code per clock

def test_code_per_clock():
    table = datasheet.load_table(case("datasheet_loop.dat"))
    edges, codes = datasheet.code_per_clock(table, 1.8)
    assert np.allclose(edges, [4.5e-9, 14.5e-9, 24.5e-9, 34.5e-9])
    assert list(codes) == [2, -4, 15, 0]
    assert datasheet.ready_time(table, 1.8) == pytest.approx(11.5e-9)


def test_codes_after_ready():
    codes = datasheet.transistor_codes(case("datasheet_loop.dat"), clocks=3)
    assert list(codes) == [-4, 15, 0]
    with pytest.raises(DatasheetError):
        datasheet.transistor_codes(case("datasheet_loop.dat"), clocks=4)


def test_loop_table_garbled_fails():
    for name in ("loop_garbled.dat", "loop_short_row.dat", "datasheet_missing.dat"):
        with pytest.raises(DatasheetError):
            datasheet.load_table(case(name))


def test_spectrum_folder_without_table_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.spectrum_table(str(tmp_path))
    assert datasheet.main([RUN, str(tmp_path), "--doc", str(tmp_path / "none.md"),
                           "--plots", str(tmp_path)]) == 1


# tables

def test_absent_figure_reads_not_in_this_run():
    results = datasheet.Results(RUN)
    line, = results.spec_lines("sndr_model", "SNDR")
    assert line[3:6] == ["not in this run"] * 3
    assert line[-1] == "listed in signoff/pending" or line[-1] == "not in this run"
    line, = results.log_lines("model.sndr_333k_db", "SNDR at 333 kHz", "dB")
    assert line[3:6] == ["not in this run"] * 3


def test_table_values_and_worst():
    results = datasheet.Results(RUN)
    line, = results.spec_lines("mean_code", "Mean-code error")
    assert line[3:6] == ["0.625", "3.75", "not in this run"]
    assert line[-1].startswith("missed")
    line, = results.spec_lines("mean_code_mismatch", "Mismatch")
    assert line[3:6] == ["0.7812, 0", "n/a", "n/a"]
    assert "sample 1, 2" in line[0]
    line, = results.log_lines("loop.code_mean", "Mean code", "", datasheet.VINS)
    assert line[3:6] == ["4.938", "5.375", "not in this run"]
    line, = results.log_lines("trim.code", "Code", "", [{"temp": "27", "vdd": "1.8"}])
    assert line[3] == "14"


def test_tables_print_absent(capsys):
    assert datasheet.main([RUN, "--tables-only"]) == 0
    text = capsys.readouterr().out
    assert "| SNDR in 1 MHz, -3 dBFS, lower of two tones | at least 62 | dB | not in this run |" in text
    assert "### Logic and flow" in text


def test_limits_and_status():
    assert datasheet.limit_text({"max": 3}) == "at most 3"
    assert datasheet.limit_text({"min": 68, "stretch": True}) == "at least 68 (stretch)"
    assert datasheet.meets({"max": 3}, 2.9) and not datasheet.meets({"max": 3}, 3.1)
    assert datasheet.meets({"min": 60}, 61) and not datasheet.meets({"min": 60}, 59)


def test_generated_part_needs_markers():
    text = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    assert datasheet.replace_generated(text, ["new"]) == "head\nnew\ntail\n"
    for bad in ("head\ntail\n", text + datasheet.BEGIN, f"{datasheet.END}\n{datasheet.BEGIN}\n"):
        with pytest.raises(DatasheetError):
            datasheet.replace_generated(bad, ["new"])


# trim curve

def test_trim_table_read_back():
    curves = trim_curve.read_table(case("datasheet_trim_curve.csv"))
    assert curves["tt"] == ([12, 16], [23.6399, 26.1902])
    assert curves["ss"] == ([12], [19.4001])
    for name in ("datasheet_trim_curve_garbled.csv", "datasheet_missing.csv"):
        with pytest.raises(trim_curve.CurveError):
            trim_curve.read_table(case(name))


def test_crossing_code():
    curve = {12: (23.0, 0, 0), 16: (27.0, 0, 0), 20: (31.0, 0, 0)}
    assert trim_curve.crossing_code(curve) == pytest.approx(14.0)
    assert trim_curve.crossing_code({0: (26.0, 0, 0), 4: (30.0, 0, 0)}) is None
