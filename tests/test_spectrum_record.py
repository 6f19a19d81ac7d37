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


class Values:
    noise_v2_hz = 2.0e-15
    full_scale_v = 0.6


DECK = """\
* run at tt
.param trim=16
.option seed=1 method=gear
.option klu bypass=1 reltol={looptol}
.tran {loopstep} {tstop}
.end
.param looptol=1.5e-3
.param loopstep=1n
.param tstop=11.4u
.param looptol=5e-4
.param trim=7
"""


def test_section_flags_a_gap_over_three_db():
    loop = tone(7.0795, 3) + tone(0.070795, 7)
    model = tone(7.0795, 3) + tone(0.0070795, 7)
    settings = ("gear, reltol 1e-3, 1 ns step cap", [".option reltol=1e-3"])
    text = record.section("ff_hot", 7, settings, "a command", loop, model, Values())
    assert text.startswith("## ff_hot, trim code 7, gear, reltol 1e-3, 1 ns step cap\n")
    assert "differ by 20.0 dB" in text
    assert "agree within 0.0 dB" in record.section("tt", 16, settings, "a command", loop, loop, Values())


def test_noise_snr_known_density():
    # a 0.6 V peak tone at -3 dBFS holds 0.0902 V2, a thousand times 9.02e-5 V2 over 999 kHz
    density = 0.36 * 10 ** -0.3 / 2e3 / 999e3
    assert record.noise_snr(density, 0.6) == pytest.approx(30.0, abs=0.001)
    assert record.noise_snr(density / 2, 0.6) == pytest.approx(33.0103, abs=0.001)
    with pytest.raises(MeasureError):
        record.noise_snr(0.0, 0.6)


def test_combined_adds_powers():
    assert record.combined(60.0, 60.0) == pytest.approx(56.99, abs=0.01)
    assert record.combined(60.0, 80.0) == pytest.approx(59.96, abs=0.01)
    assert record.combined(80.0, 60.0) == pytest.approx(59.96, abs=0.01)


def test_deck_settings_take_the_last_option_and_param():
    label, lines = record.deck_settings(DECK)
    assert label == "gear, reltol 5e-4, 1 ns step cap"
    assert lines == [".option seed=1 method=gear", ".option klu bypass=1 reltol=5e-4", ".tran 1n 11.4u"]
    label, _ = record.deck_settings(DECK.replace("method=gear", "").replace("loopstep=1n", "loopstep=100p"))
    assert label == "trap, reltol 5e-4, 100 ps step cap"
    assert record.deck_code(DECK) == 7


def test_deck_settings_unresolved_or_missing_fail():
    with pytest.raises(MeasureError):
        record.deck_settings(DECK.replace(".param looptol=5e-4\n", "").replace(".param looptol=1.5e-3\n", ""))
    with pytest.raises(MeasureError):
        record.deck_settings(DECK.replace(".tran", "* .tran"))
    with pytest.raises(MeasureError):
        record.deck_code(DECK.replace(".param trim", ".param code"))


def test_document_replaces_its_own_section_and_keeps_others():
    old = record.document(None, "## tt, trim code 16, trap, reltol 1.5e-3, 1 ns step cap\n\nold tt\n")
    assert old.startswith("<!-- generated by scripts/spectrum.py")
    new = record.document(old, "## ff_hot, trim code 7, gear, reltol 1e-3, 1 ns step cap\n\nfirst\n")
    newer = record.document(new, "## ff_hot, trim code 7, gear, reltol 1e-3, 1 ns step cap\n\nsecond\n")
    assert "old tt" in newer and "second" in newer and "first" not in newer
    assert newer.count("## ") == 2
    assert newer.index("old tt") < newer.index("second")
    assert newer.count("# Transistor and model spectra") == 1


def test_script_fails_without_a_run(tmp_path):
    out = tmp_path / "spectrum.md"
    assert record.main([str(tmp_path), "--command", "x", "--corner", "tt", "--code", "16", "--out", str(out)]) == 1
    assert not out.exists()
