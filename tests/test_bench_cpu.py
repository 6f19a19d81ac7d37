import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bench_cpu  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_known_totals():
    # loop at tt: 600 and 900 s, so one equivalent is 750 s
    spec = bench_cpu.runs_of(os.path.join(case("bench_cpu_run"), "spec"))
    assert spec["loop"] == {"tt_vin_0": 600.0, "tt_vin_0.5": 900.0, "ss_cold_vin_0": 450.0}
    unit = bench_cpu.unit_seconds(spec)
    assert unit == 750.0
    table = bench_cpu.rows(spec, bench_cpu.fault_runs(case("bench_cpu_run")), unit)
    found = {row[1]: row for row in table}
    assert found["loop"][2:] == (3, 1950.0, 2.6)
    assert found["model"][2:] == (2, 1800.0, 2.4)
    assert found["cdac_unit_tenfold (model)"][2:] == (2, 2550.0, 3.4)
    assert found["trim_tail_double (trim)"][2:] == (1, 375.0, 0.5)


def test_report_totals():
    text = bench_cpu.report(case("bench_cpu_run"))
    assert "12.5 CPU minutes" in text
    assert "| spec | total | 6 | 62.5 | 5.00 |" in text
    assert "| fault | total | 3 | 48.8 | 3.90 |" in text
    assert "| all | total | 9 | 111.3 | 8.90 |" in text


def test_rows_largest_first_in_both_orders():
    # unequal benches, given in both orders, come out by CPU
    for spec in ({"a": {"tt": 10.0}, "b": {"tt": 30.0}}, {"b": {"tt": 30.0}, "a": {"tt": 10.0}}):
        names = [row[1] for row in bench_cpu.rows(spec, {}, 10.0)]
        assert names == ["b", "a"]


def test_unit_is_the_tt_loop_only():
    spec = {"loop": {"tt_vin_0": 100.0, "ss_cold_vin_0": 400.0, "ttx_vin_0": 900.0},
            "model": {"tt": 50.0}}
    assert bench_cpu.unit_seconds(spec) == 100.0


@pytest.mark.parametrize("name, message", [
    ("bench_cpu_missing", "0 cpu_s lines"),
    ("bench_cpu_garbled", "unreadable cpu_s"),
    ("bench_cpu_twice", "2 cpu_s lines"),
    ("bench_cpu_fault_missing", "0 cpu_s lines"),
    ("bench_cpu_no_unit", "no loop run at tt"),
])
def test_bad_folders_fail(name, message):
    with pytest.raises(bench_cpu.CpuError, match=message):
        bench_cpu.report(case(name))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(bench_cpu.CpuError, match="no folder"):
        bench_cpu.report(str(tmp_path / "nothing"))


def test_run_without_log_fails(tmp_path):
    (tmp_path / "spec" / "loop" / "tt_vin_0").mkdir(parents=True)
    with pytest.raises(bench_cpu.CpuError, match="0 logs"):
        bench_cpu.report(str(tmp_path))


def test_main_exit_codes(capsys):
    assert bench_cpu.main([case("bench_cpu_run")]) == 0
    assert "| all | total |" in capsys.readouterr().out
    assert bench_cpu.main([case("bench_cpu_missing")]) == 1


def write_stat(proc, pid, name, parent, utime, stime):
    folder = proc / str(pid)
    folder.mkdir()
    # a name with spaces and parentheses, as /proc allows
    fields = ["S", str(parent)] + ["0"] * 9 + [str(utime), str(stime)] + ["0"] * 10
    (folder / "stat").write_text(f"{pid} ({name}) {' '.join(fields)}\n")


def test_ngspice_cpu_from_its_stat(tmp_path):
    ticks = os.sysconf("SC_CLK_TCK")
    write_stat(tmp_path, 30, "python3", 20, 5, 1)
    write_stat(tmp_path, 20, "sh", 10, 0, 0)
    write_stat(tmp_path, 10, "ngspice", 1, 3 * ticks, ticks)
    assert bench_cpu.ngspice_cpu(30, str(tmp_path)) == 4.0


def test_ngspice_cpu_without_ngspice_fails(tmp_path):
    write_stat(tmp_path, 30, "python3 (x)", 20, 5, 1)
    write_stat(tmp_path, 20, "sh", 1, 0, 0)
    with pytest.raises(bench_cpu.CpuError):
        bench_cpu.ngspice_cpu(30, str(tmp_path))
