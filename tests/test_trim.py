import os
import re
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


def closest(frequencies, target=25e6):
    # every code simulated, lower code on a tie
    return min(frequencies, key=lambda code: (abs(frequencies[code] - target), code))


def test_linear_known_answer():
    # 17 + 0.5 * code crosses 25 MHz exactly at code 16
    frequency_of, calls = counted(table(17.0, 0.5))
    assert trim.search_code(frequency_of) == (16, 25e6)
    assert len(calls) == 2


def test_linear_off_middle():
    # 25.0 MHz falls at code 21.4: 24.94 at 21, 25.39 at 22
    frequencies = table(25.0 - 21.4 * 0.65, 0.65)
    frequency_of, calls = counted(frequencies)
    code, frequency = trim.search_code(frequency_of)
    assert code == 21
    assert frequency == pytest.approx(24.74e6)
    assert sorted(calls) == [16, 21, 22]


def test_curved_known_answer():
    # step grows from 0.5 to 0.81 MHz across the range, 25 MHz between 19 (24.86) and 20 (25.49)
    frequencies = {code: (14.0 + 0.5 * code + 0.005 * code ** 2) * 1e6 for code in range(32)}
    frequency_of, calls = counted(frequencies)
    assert trim.search_code(frequency_of) == (19, frequencies[19])
    assert len(calls) <= 4


def test_major_carry_step():
    # a short step from 15 to 16 and a long one to 17, as the DAC gives at tt
    frequencies = table(15.0, 0.65)
    for code in range(16, 32):
        frequencies[code] -= 0.4e6
    frequencies[15] = 24.87e6
    frequencies[16] = 25.10e6
    frequency_of, calls = counted(frequencies)
    assert trim.search_code(frequency_of) == (16, 25.10e6)
    assert sorted(calls) == [15, 16]


def test_picks_nearer_neighbour_both_sides():
    # 24.9 MHz at code 9 and 25.6 at code 10 -> 9; shifted so 25.1 at 10 -> 10
    below = table(24.9 - 9 * 0.7, 0.7)
    assert trim.search_code(counted(below)[0])[0] == 9
    above = table(25.1 - 10 * 0.7, 0.7)
    assert trim.search_code(counted(above)[0])[0] == 10


def test_tie_goes_to_lower_code():
    # 24.5 MHz at code 9 and 25.5 at code 10, both 0.5 MHz off
    frequencies = table(15.5, 1.0)
    assert trim.search_code(counted(frequencies)[0]) == (9, 24.5e6)
    frequencies = table(15.5 + 7.0, 1.0)
    assert trim.search_code(counted(frequencies)[0]) == (2, 24.5e6)


def test_exact_hit_taken():
    frequencies = table(25.0 - 23 * 0.6, 0.6)
    frequencies[23] = 25e6
    assert trim.search_code(counted(frequencies)[0]) == (23, 25e6)


@pytest.mark.parametrize("start", [5.0, 8.0, 11.0, 14.0, 17.0, 20.0, 23.0, 26.0])
@pytest.mark.parametrize("step, bend, odd", [
    (0.35, 0.0, 0.0), (0.65, 0.0, 0.0), (0.9, 0.0, 0.0), (0.5, 0.01, 0.0), (0.8, -0.008, 0.0),
    (0.5, 0.0, 0.3),     # bit 0 worth 0.8 MHz, a carry out of it 0.2 MHz, as the DAC gives
    (0.5, 0.005, 0.4),
])
def test_same_code_as_every_code_simulated(start, step, bend, odd):
    frequencies = {code: (start + step * code + bend * code ** 2 + odd * (code & 1)) * 1e6
                   for code in range(32)}
    frequency_of, calls = counted(frequencies)
    code, frequency = trim.search_code(frequency_of)
    assert code == closest(frequencies)
    assert frequency == frequencies[code]
    assert len(calls) == len(set(calls)) <= 4


def test_end_codes_reached():
    frequency_of, calls = counted(table(25.0, 1.0))
    assert trim.search_code(frequency_of)[0] == 0
    assert len(calls) <= 4
    frequency_of, calls = counted(table(25.0 - 31 * 0.5, 0.5))
    assert trim.search_code(frequency_of)[0] == 31
    assert len(calls) <= 4


@pytest.mark.parametrize("frequencies", [
    {code: (40.0 - 0.5 * code) * 1e6 for code in range(32)},
    {code: (25.2 - 0.5 * code) * 1e6 for code in range(32)},
    {code: (20.0 - 0.1 * code) * 1e6 for code in range(32)},
])
def test_falling_table_fails(frequencies):
    with pytest.raises(trim.TrimError, match="rise"):
        trim.search_code(counted(frequencies)[0])


def test_flat_table_fails():
    with pytest.raises(trim.TrimError, match="rise"):
        trim.search_code(lambda code: 24e6)


def test_fold_back_fails():
    # rises from 16 to 22, but code 21 runs slower than code 16
    frequencies = table(25.0 - 21.4 * 0.65, 0.65)
    frequencies[21] = 21.0e6
    frequency_of, calls = counted(frequencies)
    with pytest.raises(trim.TrimError, match="rise"):
        trim.search_code(frequency_of)
    assert calls == [16, 22, 21]


@pytest.mark.parametrize("start, step, code, error", [
    (26.0, 0.5, 0, 4.0),     # slowest code already 1 MHz fast
    (5.0, 0.5, 31, 18.0),    # fastest code 20.5 MHz
    (30.0, 0.1, 0, 20.0),
    (10.0, 0.1, 31, 47.6),
    (44.5, 1.2, 0, 78.0),    # tail at double width
])
def test_out_of_range_gives_end_code(start, step, code, error):
    frequencies = table(start, step)
    frequency_of, calls = counted(frequencies)
    found, frequency = trim.search_code(frequency_of)
    assert found == code
    assert frequency == frequencies[code]
    assert trim.error_pct(frequency) == pytest.approx(error)
    assert len(calls) <= 4


def test_out_of_range_end_is_the_nearer_one():
    # same span on each side of the target, mirrored about 25 MHz
    high_side = table(27.0, 0.2)
    low_side = {code: (23.0 - 0.2 * (31 - code)) * 1e6 for code in range(32)}
    assert trim.search_code(counted(high_side)[0]) == (0, 27e6)
    assert trim.search_code(counted(low_side)[0]) == (31, 23e6)


@pytest.mark.parametrize("missing", [16, 21, 22])
@pytest.mark.parametrize("value", [None, 0.0, -24e6])
def test_missing_frequency_fails(missing, value):
    frequencies = table(25.0 - 21.4 * 0.65, 0.65)
    frequencies[missing] = value
    with pytest.raises(trim.TrimError, match=f"code {missing}"):
        trim.search_code(counted(frequencies)[0])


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


class FakeNgspice:
    """Returns the given logs in turn and keeps the decks it was handed."""

    def __init__(self, *logs, returncode=0):
        self.logs = list(logs)
        self.returncode = returncode
        self.decks = []

    def __call__(self, deck, workdir):
        with open(deck) as handle:
            self.decks.append(handle.read())
        return self.returncode, self.logs.pop(0)


def run_simulate(monkeypatch, tmp_path, fake, code=16):
    monkeypatch.setattr(trim, "run_ngspice", fake)
    return trim.simulate(code, str(tmp_path), 1.8, ".", "header.spice", "cells.spice")


def test_deck_window_and_settings(tmp_path):
    path = tmp_path / "deck.sp"
    trim.write_deck(str(path), 21, 1.8, ".", "header.spice", "cells.spice", 500)
    deck = path.read_text()
    assert ".option method=trap reltol=1e-3" in deck
    assert "tran 100p 500n 0 100p" in deck
    first = int(re.search(r"tfirst when v\(ph0\)=0.9 rise=(\d+) from=250n", deck).group(1))
    last = int(re.search(r"tlast when v\(ph0\)=0.9 rise=(\d+) from=250n", deck).group(1))
    periods = int(re.search(r"let freq = (\d+)/\(tlast - tfirst\)", deck).group(1))
    assert (first, last, periods) == (2, 4, 2)
    # 21 is 10101: bits 0, 2 and 4 high
    assert [line.split()[-1] for line in deck.splitlines() if line.startswith("vt")] == \
        ["1.8", "0", "1.8", "0", "1.8"]


def test_measure_keeps_its_fields():
    # scripts/vco_drift.py fills the same text
    text = trim.MEASURE.format(half=0.9, settle=250, last_edge=4, edges=2, stop_ns=950)
    assert "tran 100p 950n 0 100p" in text


def test_windows():
    # 4 edges at 16 MHz, then at 5 MHz
    assert [trim.stop_ns(floor) for floor in trim.FLOORS_HZ] == [500, 1050]


def test_simulate_reads_frequency(monkeypatch, tmp_path):
    fake = FakeNgspice(read_case("trim_good.log"))
    assert run_simulate(monkeypatch, tmp_path, fake) == pytest.approx(24.93e6, rel=1e-3)
    assert len(fake.decks) == 1
    assert (tmp_path / "trim_16.log").read_text() == read_case("trim_good.log")


def test_slow_ring_gets_long_window(monkeypatch, tmp_path):
    fake = FakeNgspice(read_case("trim_short.log"), read_case("trim_good.log"))
    assert run_simulate(monkeypatch, tmp_path, fake, code=0) == pytest.approx(24.93e6, rel=1e-3)
    assert ["tran 100p 500n" in deck for deck in fake.decks] == [True, False]
    assert "tran 100p 1050n 0 100p" in fake.decks[1]
    assert (tmp_path / "trim_0.log").exists() and (tmp_path / "trim_0_long.log").exists()


def test_stopped_ring_fails(monkeypatch, tmp_path):
    fake = FakeNgspice(read_case("trim_short.log"), read_case("trim_short.log"))
    with pytest.raises(trim.TrimError, match="rising edges"):
        run_simulate(monkeypatch, tmp_path, fake)


@pytest.mark.parametrize("name, message", [
    ("trim_aborted.log", "aborted"),
    ("trim_error.log", "unknown subckt"),
    ("trim_garbled.log", "unreadable"),
    ("trim_negative.log", "not positive"),
])
def test_simulate_bad_log_fails(monkeypatch, tmp_path, name, message):
    fake = FakeNgspice(read_case(name))
    with pytest.raises(trim.TrimError, match=message):
        run_simulate(monkeypatch, tmp_path, fake)
    assert len(fake.decks) == 1


def test_ngspice_exit_fails(monkeypatch, tmp_path):
    fake = FakeNgspice(read_case("trim_good.log"), returncode=1)
    with pytest.raises(trim.TrimError, match="ngspice failed at code 16"):
        run_simulate(monkeypatch, tmp_path, fake)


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


def test_bench_counts_codes(bench_env, monkeypatch, capsys):
    # the ss_cold figures of the reference search, with the carry steps of the DAC
    frequencies = table(21.46 - 16 * 0.5, 0.5)
    frequencies.update({21: 24.276e6, 22: 24.460e6, 23: 25.278e6})
    simulated = []

    def simulate(code, *args):
        simulated.append(code)
        return frequencies[code]
    monkeypatch.setattr(trim, "simulate", simulate)
    assert trim.main() == 0
    out = capsys.readouterr().out
    assert "code = 23" in out
    assert "f_trim_mhz = 25.2780" in out
    assert "f0_error_pct = 1.1120" in out
    assert simulated == [16, 22, 23]


def test_bench_fails_on_simulation_failure(bench_env, monkeypatch):
    def broken(code, *args):
        raise trim.TrimError("ngspice failed")
    monkeypatch.setattr(trim, "simulate", broken)
    assert trim.main() != 0


def test_bench_fails_on_garbled_log(bench_env, monkeypatch):
    garbled = read_case("trim_garbled.log")
    monkeypatch.setattr(trim, "simulate", lambda code, *args: trim.read_frequency(garbled))
    assert trim.main() != 0
