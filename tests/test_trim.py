import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import trim  # noqa: E402
import vco  # noqa: E402
import trim_release  # noqa: E402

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


# production header

def test_production_header(tmp_path):
    path = tmp_path / "header.spice"
    trim.production_header(os.path.join(CASES, "trim_header.spice"), str(path))
    lines = path.read_text().splitlines()
    assert ".temp 27" in lines and ".temp -40" not in lines
    assert ".param vdd=1.8" in lines and ".param vdd=1.62" not in lines
    assert [line for line in lines if "vin" in line and line.startswith(".param")] == [".param vin=0"]
    assert ".param vrefp=1.2" in lines
    assert any("parameters_fet_ss" in line for line in lines)


@pytest.mark.parametrize("drop, add", [
    (".temp -40", None), (".param vdd=1.62", None), (None, ".param vdd=1.98"),
    (None, ".param vdd=1.62 vrefp=1.2"), (None, ".temp 125"),
])
def test_garbled_header_fails(tmp_path, drop, add):
    lines = read_case("trim_header.spice").splitlines()
    if drop:
        lines.remove(drop)
    if add:
        lines.append(add)
    source = tmp_path / "source.spice"
    source.write_text("\n".join(lines) + "\n")
    with pytest.raises(trim.TrimError):
        trim.production_header(str(source), str(tmp_path / "out.spice"))


def test_missing_header_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="cannot read"):
        trim.production_header(str(tmp_path / "none.spice"), str(tmp_path / "out.spice"))


# counts from the loop table

VDD = 1.8
STEP = 0.5e-9
READY = 1076e-9


def loop_table(plus, minus, before=(10, 10), after_window=(15, 15), clocks=32, stop=1500e-9):
    """Bits valid from each falling clock edge to the next rising one, zero in between.

    The clock rises at 5 ns + k x 10 ns. Clock i after READY counts plus(i) and minus(i), for i
    below `clocks`. A sampler on the wrong edge reads zeros.
    """
    time = np.arange(0, stop, STEP)
    phase = np.mod(np.round(time / STEP).astype(int), 20)
    high = phase >= 10
    clock = np.where(high, VDD, 0.0)
    # index of the next rising edge, counted from the first one after READY
    first = int(np.ceil((READY - 5e-9) / 10e-9))
    upcoming = np.floor((time - 5e-9) / 10e-9).astype(int) + 1 - first
    plus_count = np.array([before[0] if i < 0 else plus(i) if i < clocks else after_window[0]
                           for i in upcoming])
    minus_count = np.array([before[1] if i < 0 else minus(i) if i < clocks else after_window[1]
                            for i in upcoming])
    plus_count[high] = 0
    minus_count[high] = 0
    table = {"time": time, "v(clk)": clock, "v(ready)": np.where(time > READY, VDD, 0.0)}
    for k in range(15):
        table[f"v(dp{k})"] = np.where(plus_count > k, VDD, 0.0)
        table[f"v(dn{k})"] = np.where(minus_count > k, VDD, 0.0)
    return table


def plus_steps(i):
    return 7 + (i % 3 == 0)


def test_count_after_ready():
    # P: 7 a clock plus one at every third clock (11 of 32), N: 8 a clock
    table = loop_table(plus_steps, lambda i: 8)
    assert trim.count_after_ready(table, 32, VDD) == 7 * 32 + 11 + 8 * 32


def test_count_window_length():
    table = loop_table(plus_steps, lambda i: 8, clocks=64, stop=1800e-9)
    assert trim.count_after_ready(table, 64, VDD) == 7 * 64 + 22 + 8 * 64
    assert trim.count_after_ready(table, 16, VDD) == 7 * 16 + 6 + 8 * 16


def test_count_with_unequal_sides():
    assert trim.count_after_ready(loop_table(lambda i: 12, lambda i: 3), 32, VDD) == 15 * 32
    assert trim.count_after_ready(loop_table(lambda i: 3, lambda i: 1), 32, VDD) == 4 * 32


def test_count_needs_every_clock():
    table = loop_table(plus_steps, lambda i: 8, stop=1390e-9)
    with pytest.raises(trim.TrimError, match="clocks after READY"):
        trim.count_after_ready(table, 32, VDD)


def test_count_needs_ready():
    table = loop_table(plus_steps, lambda i: 8)
    table["v(ready)"] = np.zeros_like(table["time"])
    with pytest.raises(trim.TrimError, match="READY"):
        trim.count_after_ready(table, 32, VDD)


def test_loop_stop():
    # READY near 1076 ns, 32 clocks, 40 ns margin
    assert trim.loop_stop_ns(32) == 1440
    assert trim.loop_stop_ns(64) == 1760


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def test_loop_count_runs_and_reads(monkeypatch, tmp_path):
    stale = tmp_path / "run_16.dat"
    stale.write_text("stale")
    runs = []

    def run_loop(name, workdir, root, header, netlist, params):
        runs.append((name, params))
        write_table(os.path.join(workdir, "loop.dat"), loop_table(plus_steps, lambda i: 8))
    monkeypatch.setattr(trim, "run_loop", run_loop)
    count = trim.loop_count(str(tmp_path), "h", "n", ROOT, 16, 32, "run_16")
    assert count == 491
    assert runs == [("run_16", {"trim": 16, "tstop": "1440n"})]
    assert (tmp_path / "run_16.dat").exists() and not (tmp_path / "loop.dat").exists()


def test_loop_count_needs_a_table(monkeypatch, tmp_path):
    # a table from an earlier run is removed first
    (tmp_path / "loop.dat").write_text("time v(clk)\n0 0\n")
    monkeypatch.setattr(trim, "run_loop", lambda *args: None)
    with pytest.raises(trim.TrimError, match="no loop.dat"):
        trim.loop_count(str(tmp_path), "h", "n", ROOT, 16, 32, "run")


def test_loop_count_garbled_table_fails(monkeypatch, tmp_path):
    def run_loop(name, workdir, *args):
        with open(os.path.join(workdir, "loop.dat"), "w") as handle:
            handle.write(read_case("trim_header.spice"))
    monkeypatch.setattr(trim, "run_loop", run_loop)
    with pytest.raises(trim.TrimError):
        trim.loop_count(str(tmp_path), "h", "n", ROOT, 16, 32, "run")


def fake_loop_run(monkeypatch, log="", returncode=0):
    decks = []

    def run_ngspice(path, workdir):
        with open(path) as handle:
            decks.append(handle.read())
        return returncode, log
    monkeypatch.setattr(trim.spice_run, "run_ngspice", run_ngspice)
    return decks


def test_run_loop_deck(monkeypatch, tmp_path):
    decks = fake_loop_run(monkeypatch)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco a b\n.ends\n")
    trim.run_loop("run", str(tmp_path), ROOT, "/h/header.spice", str(netlist),
                  {"trim": 23, "tstop": "1440n"})
    deck = decks[0]
    assert ".param trim=23" in deck and ".param tstop=1440n" in deck
    assert ".include /h/header.spice" in deck
    assert 'sim_args=["sequencer.vvp"]' in deck
    assert os.path.realpath(tmp_path / "sequencer.vvp") == os.path.realpath(
        os.path.join(ROOT, "build", "sequencer.vvp"))
    assert (tmp_path / "run.log").exists()


@pytest.mark.parametrize("log, returncode", [
    ("/x/build/sequencer.vvp: Unable to open input file.", 0),
    ("Error: no such vector", 0),
    ("", 1),
])
def test_run_loop_failures(monkeypatch, tmp_path, log, returncode):
    fake_loop_run(monkeypatch, log, returncode)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(trim.TrimError):
        trim.run_loop("run", str(tmp_path), ROOT, "h", str(netlist), {"trim": 16, "tstop": "1n"})


# production code

def test_production_code(monkeypatch, tmp_path):
    seen = []

    def loop_count(workdir, header, netlist, root, code, clocks, name):
        seen.append((os.path.basename(header), code, clocks))
        assert ".param vdd=1.8" in open(header).read()
        return 500
    monkeypatch.setattr(trim, "loop_count", loop_count)
    code, count = trim.production_code(str(tmp_path), os.path.join(CASES, "trim_header.spice"),
                                       "n", ROOT)
    assert (code, count) == (14, 500)
    assert seen == [("production_header.spice", 16, 32)]


@pytest.mark.parametrize("count, nearest", [(900, 0), (300, 31)])
def test_production_code_out_of_range(monkeypatch, tmp_path, count, nearest):
    monkeypatch.setattr(trim, "loop_count", lambda *args: count)
    with pytest.raises(trim.OutOfRange) as raised:
        trim.production_code(str(tmp_path), os.path.join(CASES, "trim_header.spice"), "n", ROOT)
    assert (raised.value.count, raised.value.nearest) == (count, nearest)


# the bench

@pytest.fixture
def bench_env(monkeypatch, tmp_path):
    for name, value in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"),
                        ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_PROCESS", "tt")]:
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_TRIM_CODE", raising=False)


def test_bench_clamped_final(bench_env, monkeypatch, capsys):
    monkeypatch.setattr(trim, "RELEASED_FINAL", False)
    monkeypatch.setattr(trim, "production_code", lambda *args: (23, 360))
    simulated = []

    def simulate(code, *args):
        simulated.append(code)
        return 25.278e6
    monkeypatch.setattr(trim, "simulate", simulate)
    assert trim.main() == 0
    out = capsys.readouterr().out
    assert "code = 23" in out
    assert "count = 360" in out
    assert "f16_loop_mhz = 18.7500" in out
    assert "f_trim_mhz = 25.2780" in out
    assert "f0_error_pct = 1.1120" in out
    assert simulated == [23]


def test_bench_released_final(bench_env, monkeypatch, capsys):
    assert trim.RELEASED_FINAL
    monkeypatch.setattr(trim, "production_code", lambda *args: (14, 500))
    monkeypatch.setattr(trim, "production_header", lambda header, path: None)
    runs = []

    def loop_count(workdir, header, netlist, root, code, clocks, name):
        runs.append((code, clocks))
        return 470
    monkeypatch.setattr(trim, "loop_count", loop_count)
    monkeypatch.setattr(trim, "simulate", lambda code, *args: 24.9e6 if code == 14 else None)
    assert trim.main() == 0
    out = capsys.readouterr().out
    assert runs == [(14, 32)]
    # 470 edges in 32 clocks is 24.479 MHz
    assert "f_trim_mhz = 24.4792" in out
    assert "f0_error_pct = 2.0833" in out
    assert "f_clamped_mhz = 24.9000" in out


@pytest.mark.parametrize("clamped", [26.0e6, 23.2e6])
def test_bench_released_final_fold_fails(bench_env, monkeypatch, capsys, clamped):
    # 470 edges read 24.48 MHz, more than 5 % from the clamped ring
    monkeypatch.setattr(trim, "RELEASED_FINAL", True)
    monkeypatch.setattr(trim, "production_code", lambda *args: (14, 500))
    monkeypatch.setattr(trim, "production_header", lambda header, path: None)
    monkeypatch.setattr(trim, "loop_count", lambda *args: 470)
    monkeypatch.setattr(trim, "simulate", lambda *args: clamped)
    assert trim.main() == 1
    assert "folded" in capsys.readouterr().err


def test_bench_takes_the_clamped_ring_beyond_the_count_range(bench_env, monkeypatch, capsys):
    # a folded production count gave code 31, where the clamped ring runs at 64 MHz
    monkeypatch.setattr(trim, "production_code", lambda *args: (31, 351))
    monkeypatch.setattr(trim, "production_header", lambda header, path: None)
    counted = []
    monkeypatch.setattr(trim, "loop_count", lambda *args: counted.append(args) or 690)
    monkeypatch.setattr(trim, "simulate", lambda code, *args: 64.08e6)
    assert trim.main() == 0
    captured = capsys.readouterr()
    assert counted == []
    assert "f0_error_pct = 156.3200" in captured.out
    assert "code_from_table = 17" in captured.out
    assert "beyond what a count can read" in captured.err


@pytest.mark.parametrize("process, corner_code, found, difference", [
    ("tt", None, 14, 0), ("tt", None, 15, 1), ("ss", None, 21, -2), ("ff", None, 7, 0),
    ("tt", "12", 14, 2),
])
def test_bench_holds_the_table(bench_env, monkeypatch, capsys, process, corner_code, found, difference):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    if corner_code is not None:
        monkeypatch.setenv("SIGNOFF_TRIM_CODE", corner_code)
    monkeypatch.setattr(trim, "production_code", lambda *args: (found, 480))
    monkeypatch.setattr(trim, "released_frequency", lambda *args: 25e6)
    monkeypatch.setattr(trim, "simulate", lambda *args: 25e6)
    assert trim.main() == 0
    out = capsys.readouterr().out
    assert f"table_code = {found - difference}\n" in out
    assert f"code_from_table = {difference}\n" in out


def test_bench_without_a_table_code_fails(bench_env, monkeypatch):
    monkeypatch.setattr(trim, "production_code", lambda *args: pytest.fail("ran without a table code"))
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    assert trim.main() == 2
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TRIM_CODE", "33")
    assert trim.main() == 2
    monkeypatch.delenv("SIGNOFF_PROCESS")
    assert trim.main() == 2


@pytest.mark.parametrize("process, text, code", [("tt", None, 14), ("ss", None, 23), ("ff", None, 7),
                                                 ("tt", "9", 9)])
def test_table_code(process, text, code):
    assert vco.table_code(process, text) == code


def test_check_fold():
    trim.check_fold(25e6, 26.2e6)
    trim.check_fold(26.2e6, 25e6)
    with pytest.raises(trim.TrimError, match="folded"):
        trim.check_fold(64e6, 36e6)


def test_bench_out_of_range_prints_end_code(bench_env, monkeypatch, capsys):
    def production_code(*args):
        raise trim.OutOfRange("count 900 runs too fast", 900, 0)
    monkeypatch.setattr(trim, "production_code", production_code)
    monkeypatch.setattr(trim, "production_header", lambda header, path: None)
    # 852 edges in 32 clocks is 44.375 MHz
    monkeypatch.setattr(trim, "loop_count", lambda workdir, header, netlist, root, code, *args:
                        852 if code == 0 else None)
    monkeypatch.setattr(trim, "simulate", lambda code, *args: 44.4e6 if code == 0 else None)
    assert trim.main() == 0
    captured = capsys.readouterr()
    assert "code = 0" in captured.out
    assert "f0_error_pct = 77.5000" in captured.out
    assert "rejects" in captured.err


def test_bench_fails_on_simulation_failure(bench_env, monkeypatch):
    def broken(*args):
        raise trim.TrimError("ngspice failed")
    monkeypatch.setattr(trim, "production_code", broken)
    assert trim.main() != 0
    monkeypatch.setattr(trim, "production_code", lambda *args: (14, 500))
    monkeypatch.setattr(trim, "simulate", broken)
    assert trim.main() != 0


def test_bench_fails_on_garbled_log(bench_env, monkeypatch):
    garbled = read_case("trim_garbled.log")
    monkeypatch.setattr(trim, "production_code", lambda *args: (14, 500))
    monkeypatch.setattr(trim, "simulate", lambda code, *args: trim.read_frequency(garbled))
    assert trim.main() != 0


def test_bench_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main() == 2


# release record

def test_release_reads_bench_log():
    log = "count = 500\nf16_loop_mhz = 26.0417\ncode = 14\nf0_error_pct = 0.3\n"
    assert trim_release.bench_result(log) == (14, 500)


@pytest.mark.parametrize("log", ["count = 500\n", "code = 14\ncount = 5x\n",
                                 "code = 14\ncode = 15\ncount = 500\n"])
def test_release_garbled_bench_log_fails(log):
    with pytest.raises(trim_release.RecordError):
        trim_release.bench_result(log)


def test_release_difference_and_worst():
    assert trim_release.difference_pct(25e6, 25.25e6) == pytest.approx(1.0)
    assert trim_release.difference_pct(25e6, 24.75e6) == pytest.approx(-1.0)
    rows = [{"corner": "tt", "difference": 0.2}, {"corner": "ss_cold", "difference": -0.6}]
    assert trim_release.worst(rows)["corner"] == "ss_cold"
    assert trim_release.worst(rows[::-1])["corner"] == "ss_cold"
    with pytest.raises(trim_release.RecordError):
        trim_release.worst([])


def record_row(corner, difference):
    return dict(corner=corner, code=14, count=500, f16=26.04, clamped=25.0, released_count=960,
                released=25.0 * (1 + difference / 100), difference=difference, bench_count=480,
                bench_error=0.0)


def test_release_document_verdict():
    within = trim_release.document([record_row("tt", 0.3), record_row("ff_hot", -0.4)], "make x")
    assert "generated by `make x`" in within
    assert "clamped deck" in within and "-0.40 % at ff_hot" in within
    over = trim_release.document([record_row("tt", 0.3), record_row("ss_cold", -0.7)], "make x")
    assert "must take its final\nfrequency from a loop run" in over


def test_release_missing_run_fails(tmp_path):
    with pytest.raises(trim_release.RecordError, match="no trim run"):
        trim_release.bench_folder(str(tmp_path), "tt")


def test_release_measure_from_saved_runs(tmp_path):
    folder = tmp_path / "runs" / "tt" / "spec" / "trim" / "tt_temp_27_vdd_1.8"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("count = 500\nf16_loop_mhz = 26.0417\ncode = 14\n")
    (tmp_path / "runs" / "tt" / "spice").mkdir()
    (tmp_path / "runs" / "tt" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    workdir = tmp_path / "record"
    workdir.mkdir()
    (workdir / "trim_14.log").write_text(read_case("trim_good.log"))
    # 16 edges a clock for 32 clocks, then 14: 25 MHz over 64 clocks, 26.04 MHz over 32
    write_table(workdir / "released_14.dat",
                loop_table(lambda i: 8 if i < 32 else 7, lambda i: 8 if i < 32 else 7, clocks=64,
                           stop=1800e-9))
    row = trim_release.measure(str(tmp_path / "runs"), "tt", str(workdir), reuse=True)
    assert (row["code"], row["count"], row["released_count"], row["bench_count"]) == (14, 500, 960, 512)
    assert row["released"] == pytest.approx(25.0)
    assert row["clamped"] == pytest.approx(24.93, rel=1e-3)
    assert row["difference"] == pytest.approx((25.0 / row["clamped"] - 1) * 100)
    assert row["difference"] > 0
    assert row["bench_error"] == pytest.approx(100 * 512 / 480 - 100)
