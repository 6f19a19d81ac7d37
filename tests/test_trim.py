import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import trim  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def table(start_mhz, step_mhz):
    return {code: (start_mhz + step_mhz * code) * 1e6 for code in range(32)}


def counted(frequencies):
    calls = []

    def frequency_of(code):
        calls.append(code)
        return frequencies[code]
    return frequency_of, calls


def test_finds_code_in_middle():
    # 17 + 0.5 * code crosses 25 MHz exactly at code 16
    frequency_of, calls = counted(table(17.0, 0.5))
    assert trim.search_code(frequency_of) == (16, 25e6)
    assert len(calls) <= 8


def test_picks_nearer_neighbour_both_sides():
    # 24.9 MHz at code 9 and 25.6 at code 10 -> 9; shifted so 25.1 at 10 -> 10
    below = table(24.9 - 9 * 0.7, 0.7)
    assert trim.search_code(counted(below)[0])[0] == 9
    above = table(25.1 - 10 * 0.7, 0.7)
    assert trim.search_code(counted(above)[0])[0] == 10


def test_end_codes_reached():
    assert trim.search_code(counted(table(25.0, 1.0))[0])[0] == 0
    assert trim.search_code(counted(table(25.0 - 31 * 0.5, 0.5))[0])[0] == 31


def test_falling_table_fails():
    falling = {code: (40.0 - 0.5 * code) * 1e6 for code in range(32)}
    with pytest.raises(trim.TrimError, match="rise"):
        trim.search_code(counted(falling)[0])


@pytest.mark.parametrize("start, step, code, error", [
    (26.0, 0.5, 0, 4.0),     # slowest code already 1 MHz fast
    (5.0, 0.5, 31, 18.0),    # fastest code 20.5 MHz
    (30.0, 0.1, 0, 20.0),
    (10.0, 0.1, 31, 47.6),
])
def test_out_of_range_gives_end_code(start, step, code, error):
    frequencies = table(start, step)
    found, frequency = trim.search_code(counted(frequencies)[0])
    assert found == code
    assert frequency == frequencies[code]
    assert trim.error_pct(frequency) == pytest.approx(error)


def test_out_of_range_end_is_the_nearer_one():
    # same span on each side of the target, mirrored about 25 MHz
    high_side = table(27.0, 0.2)
    low_side = {code: (23.0 - 0.2 * (31 - code)) * 1e6 for code in range(32)}
    assert trim.search_code(counted(high_side)[0]) == (0, 27e6)
    assert trim.search_code(counted(low_side)[0]) == (31, 23e6)


def test_failed_simulation_fails():
    with pytest.raises(trim.TrimError):
        trim.search_code(lambda code: None)


def test_error_pct():
    assert trim.error_pct(25.5e6) == pytest.approx(2.0)
    assert trim.error_pct(24.5e6) == pytest.approx(2.0)
    assert trim.error_pct(50e6) == pytest.approx(100.0)


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_reads_frequency_from_log():
    assert trim.read_frequency(read_case("trim_good.log")) == pytest.approx(24.93e6, rel=1e-3)


@pytest.mark.parametrize("name", ["trim_garbled.log", "trim_missing.log", "trim_negative.log"])
def test_bad_log_fails(name):
    with pytest.raises(trim.TrimError):
        trim.read_frequency(read_case(name))


@pytest.fixture
def bench_env(monkeypatch, tmp_path):
    for name, value in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"),
                        ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_VDD", "1.8")]:
        monkeypatch.setenv(name, value)


def test_bench_prints_end_code_error(bench_env, monkeypatch, capsys):
    frequencies = table(5.0, 0.5)
    monkeypatch.setattr(trim, "simulate", lambda code, *args: frequencies[code])
    assert trim.main() == 0
    out = capsys.readouterr().out
    assert "code = 31" in out
    assert "f0_error_pct = 18.0000" in out


def test_bench_fails_on_simulation_failure(bench_env, monkeypatch):
    def broken(code, *args):
        raise trim.TrimError("ngspice failed")
    monkeypatch.setattr(trim, "simulate", broken)
    assert trim.main() != 0


def test_bench_fails_on_garbled_log(bench_env, monkeypatch):
    garbled = read_case("trim_garbled.log")
    monkeypatch.setattr(trim, "simulate", lambda code, *args: trim.read_frequency(garbled))
    assert trim.main() != 0
