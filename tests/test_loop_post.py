import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))

import loop_post  # noqa: E402

VDD = 1.8
PERIOD = 10e-9
STEP = 0.25e-9
PD_FALL = 20e-9
READY = 1.0755e-6


def bit_columns(counts, prefix):
    return {f"v({prefix}{k})": np.where(counts > k, VDD, 0.0) for k in range(15)}


def synthetic(plus_before=9, minus_before=5, plus_after=(10, 12), minus_after=(5, 5),
              current=1.2e-3, summing=0.004):
    """A loop table whose retimed bits change at each falling clock edge.

    Clock k rises at 5 ns + k x 10 ns. Before READY the code is plus_before - minus_before. For
    the first 32 clocks after READY the P side counts plus_after[0] and the N side
    minus_after[0], then plus_after[1] and minus_after[1].
    """
    time = np.arange(0, 1.8e-6, STEP)
    phase = (time - 5e-9) % PERIOD
    clk = np.where((time >= 5e-9) & (phase < PERIOD / 2), VDD, 0.0)
    pd = np.where(time < PD_FALL, VDD, 0.0)
    ready = np.where(time < READY, 0.0, VDD)

    # clock whose rising edge each point is read at: bits for clock k are set at its
    # falling edge before, 10 ns - 5 ns earlier
    next_rise = np.ceil((time - 5e-9) / PERIOD) * PERIOD + 5e-9
    first_after = np.ceil((READY - 5e-9) / PERIOD) * PERIOD + 5e-9
    index_after = np.round((next_rise - first_after) / PERIOD)
    plus = np.where(index_after < 0, plus_before,
                    np.where(index_after < 32, plus_after[0], plus_after[1]))
    minus = np.where(index_after < 0, minus_before,
                     np.where(index_after < 32, minus_after[0], minus_after[1]))

    table = {"time": time, "v(clk)": clk, "v(pd)": pd, "v(ready)": ready,
             "i(vidd)": np.full_like(time, current),
             "v(xcore.sp)": np.full_like(time, 0.9 + summing / 2),
             "v(xcore.sn)": np.full_like(time, 0.9 - summing / 2)}
    table.update(bit_columns(plus, "dp"))
    table.update(bit_columns(minus, "dn"))
    return table


def write(table, path):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.7e")


def test_known_answer():
    figures = loop_post.loop_figures(synthetic(), vin=0.5, vdd=VDD)
    # after READY: codes 5 then 7, mean 6; before: 4
    assert figures["code_mean"] == pytest.approx(6.0)
    assert figures["code_rms"] == pytest.approx(1.0)
    assert figures["code_error_pct"] == pytest.approx(10.0)
    assert figures["settle_error_pct"] == pytest.approx(20.0)
    assert figures["wake_us"] == pytest.approx(1.0555, abs=1e-4)
    assert figures["idd_ma"] == pytest.approx(1.2)
    # common count (10 + 5 and 12 + 5) / 2 = 8 edges a clock
    assert figures["f0_loop_mhz"] == pytest.approx(8 / 30 / PERIOD / 1e6)
    assert figures["sum_offset_mv"] == pytest.approx(4.0)


def test_scale_catches_factor_of_two():
    figures = loop_post.loop_figures(synthetic(), vin=0.3, vdd=VDD)
    assert figures["code_error_pct"] == pytest.approx(30.0)
    figures = loop_post.loop_figures(synthetic(plus_after=(15, 15), minus_after=(5, 5)),
                                     vin=1.0, vdd=VDD)
    assert figures["code_error_pct"] == pytest.approx(0.0)


def test_rms_about_the_mean():
    # codes 5 and 9 in equal halves: mean 7, rms 2 (a factor of 2 on the 5 and 7 case)
    figures = loop_post.loop_figures(synthetic(plus_after=(10, 14)), vin=0.5, vdd=VDD)
    assert figures["code_rms"] == pytest.approx(2.0)
    steady = loop_post.loop_figures(synthetic(plus_after=(12, 12)), vin=0.5, vdd=VDD)
    assert steady["code_rms"] == pytest.approx(0.0)


def test_sign_of_code():
    swapped = synthetic(plus_before=5, minus_before=9, plus_after=(5, 5), minus_after=(10, 12))
    figures = loop_post.loop_figures(swapped, vin=0.5, vdd=VDD)
    assert figures["code_mean"] == pytest.approx(-6.0)
    assert figures["code_error_pct"] == pytest.approx(110.0)


def test_reads_at_rising_edge():
    # Reading at the falling edge would take the code of the clock before, which moves the
    # window by one clock: 4 enters and one 7 leaves.
    table = synthetic()
    falling = loop_post.crossings(table["time"], table["v(clk)"], VDD / 2, rising=False)
    rising = loop_post.crossings(table["time"], table["v(clk)"], VDD / 2, rising=True)
    assert rising[0] == pytest.approx(5e-9, abs=STEP)
    assert falling[0] == pytest.approx(10e-9, abs=STEP)
    figures = loop_post.loop_figures(table, vin=0.5, vdd=VDD)
    assert figures["code_mean"] != pytest.approx((4 + 31 * 5 + 32 * 7) / 64)


def test_count_extremes_both_orders():
    high_plus = loop_post.loop_figures(synthetic(plus_after=(13, 13), minus_after=(2, 6)),
                                       vin=0.5, vdd=VDD)
    high_minus = loop_post.loop_figures(synthetic(plus_after=(2, 6), minus_after=(13, 13)),
                                        vin=0.5, vdd=VDD)
    for figures in (high_plus, high_minus):
        assert figures["count_max"] == 13
        assert figures["count_min"] == 2


def test_ready_missing_fails():
    table = synthetic()
    table["v(ready)"] = np.zeros_like(table["time"])
    with pytest.raises(loop_post.MeasureError, match="READY"):
        loop_post.loop_figures(table, vin=0.5, vdd=VDD)


def test_short_run_fails():
    table = synthetic()
    keep = table["time"] < 1.5e-6
    with pytest.raises(loop_post.MeasureError, match="clocks after READY"):
        loop_post.loop_figures({k: v[keep] for k, v in table.items()}, vin=0.5, vdd=VDD)


def test_missing_vector_fails():
    table = synthetic()
    del table["v(dn7)"]
    with pytest.raises(loop_post.MeasureError, match="dn7"):
        loop_post.loop_figures(table, vin=0.5, vdd=VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(loop_post.MeasureError):
        loop_post.read_table(tmp_path / "absent.dat")
    with pytest.raises(loop_post.MeasureError):
        loop_post.read_table(os.path.join(ROOT, "tests", "cases", "loop_garbled.dat"))
    with pytest.raises(loop_post.MeasureError):
        loop_post.read_table(os.path.join(ROOT, "tests", "cases", "loop_short_row.dat"))


def run_script(folder, vin="0.5"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VIN=vin, SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, os.path.join(ROOT, "tb", "loop_post.py")],
                          env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write(synthetic(), tmp_path / "loop.dat")
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["code_error_pct"]) == pytest.approx(10.0)
    assert float(printed["wake_us"]) == pytest.approx(1.0555, abs=1e-4)


def test_script_fails_without_table(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "loop.dat" in result.stderr


def test_script_fails_on_garbled_vin(tmp_path):
    write(synthetic(), tmp_path / "loop.dat")
    result = run_script(tmp_path, vin="half")
    assert result.returncode != 0
