import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import spectrum as record  # noqa: E402
from loop_post import MeasureError  # noqa: E402

CLOCK = 10e-9


def loop_table(codes_p, codes_n, ready_at=105e-9, vdd=1.8):
    """A loop table with one point a ns: a square clock, READY rising at ready_at, and the
    given counts held in DP and DN from each falling clock edge."""
    clocks = len(codes_p) + 12
    nanoseconds = np.arange(clocks * 10)
    time = nanoseconds * 1e-9
    clk = np.where(nanoseconds % 10 < 5, vdd, 0.0)
    clk[0] = 0.0
    table = {"time": time, "v(clk)": clk, "v(ready)": np.where(time >= ready_at, vdd, 0.0)}
    period = nanoseconds // 10
    # values at the rising edge of clock k+1 are those set after READY, one a clock
    first = int(np.ceil(ready_at / CLOCK))
    index = np.clip(period - first + 1, 0, len(codes_p) - 1)
    for side, counts in (("dp", codes_p), ("dn", codes_n)):
        counts = np.asarray(counts)[index]
        for bit in range(15):
            table[f"v({side}{bit})"] = np.where(counts > bit, vdd, 0.0)
    return table


def test_codes_after_ready_read_back():
    codes_p = [9, 8, 10, 7, 9]
    codes_n = [2, 3, 1, 4, 2]
    codes = record.codes_after_ready(loop_table(codes_p, codes_n), 1.8, clocks=4)
    assert list(codes) == [7, 5, 9, 3]


def test_codes_after_ready_too_short_fails():
    with pytest.raises(MeasureError):
        record.codes_after_ready(loop_table([9] * 5, [2] * 5), 1.8, clocks=40)


def test_codes_without_ready_fail():
    table = loop_table([9] * 5, [2] * 5)
    table["v(ready)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        record.codes_after_ready(table, 1.8, clocks=4)


def tone(amplitude, bin_, points=1024):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(points) / points + 0.3)


def test_in_band_sndr_known_ratio():
    # a spur 40 dB below the tone, inside the band (bin 7)
    codes = tone(7.0795, 3) + tone(0.070795, 7)
    assert record.in_band_sndr(codes) == pytest.approx(40.0, abs=0.01)
    # a spur twice as large reads 6 dB lower
    assert record.in_band_sndr(tone(7.0795, 3) + tone(0.14159, 7)) == pytest.approx(33.98, abs=0.01)


def test_in_band_sndr_ignores_out_of_band():
    codes = tone(7.0795, 3) + tone(0.070795, 7) + tone(3.0, 200)
    assert record.in_band_sndr(codes) == pytest.approx(40.0, abs=0.05)


def test_report_flags_a_gap_over_three_db():
    loop = tone(7.0795, 3) + tone(0.070795, 7)
    model = tone(7.0795, 3) + tone(0.0070795, 7)
    assert "differ by 20.0 dB" in record.report(loop, model, "a command", 16)
    assert "agree within 0.0 dB" in record.report(loop, loop, "a command", 16)
