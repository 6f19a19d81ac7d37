import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "tb"))

import loop_post  # noqa: E402
import loop_slice  # noqa: E402

VDD = 1.8
PERIOD = 10e-9
STEP = 0.25e-9


def table(plus, minus):
    """Clock k rises at 5 ns + k x 10 ns and reads plus(k) and minus(k) high bits."""
    time = np.arange(0, 0.8e-6, STEP)
    phase = (time - 5e-9) % PERIOD
    clk = np.where((time >= 5e-9) & (phase < PERIOD / 2), VDD, 0.0)
    clock = np.ceil((time - 5e-9) / PERIOD).astype(int)
    result = {"time": time, "v(clk)": clk}
    for prefix, count in (("dp", plus), ("dn", minus)):
        counts = np.array([count(k) for k in clock])
        result.update({f"v({prefix}{bit})": np.where(counts > bit, VDD, 0.0) for bit in range(15)})
    return result


def clamped_then(code_of):
    # 7 and 8 edges a clock while clamped (7.5 common, 25 MHz), then P - N = code_of(k)
    def plus(k):
        return 8 if k < 44 else 5 + code_of(k)

    def minus(k):
        return 7 if k < 44 else 5
    return table(plus, minus)


def test_known_answer():
    figures = loop_slice.slice_figures(clamped_then(lambda k: 4 + (k % 2) * 2), VDD)
    assert figures["f0_mhz"] == pytest.approx(25.0)
    assert figures["code_mean"] == pytest.approx(5.0)
    assert figures["code_rms"] == pytest.approx(1.0)


def test_sign_and_factor_of_two():
    figures = loop_slice.slice_figures(table(lambda k: 8 if k < 44 else 2,
                                             lambda k: 7 if k < 44 else 10), VDD)
    assert figures["code_mean"] == pytest.approx(-8.0)
    assert figures["code_rms"] == pytest.approx(0.0)
    doubled = loop_slice.slice_figures(table(lambda k: 15 if k < 44 else 9,
                                             lambda k: 15 if k < 44 else 5), VDD)
    assert doubled["f0_mhz"] == pytest.approx(50.0)


def test_short_slice_fails():
    short = clamped_then(lambda k: 4)
    keep = short["time"] < 0.6e-6
    with pytest.raises(loop_post.MeasureError, match="after the release"):
        loop_slice.slice_figures({name: value[keep] for name, value in short.items()}, VDD)


def test_usage_lines():
    text = ("Transient timepoints = 14505\nTransient iterations = 65069\n"
            "Rejected timepoints = 4625\nTransient analysis time = 524.077\n")
    usage = loop_slice.run_usage(text)
    assert usage == {"timepoints": 14505, "iterations": 65069, "rejected": 4625, "cpu_s": 524.077}
    with pytest.raises(loop_post.MeasureError, match="Rejected"):
        loop_slice.run_usage(text.replace("Rejected timepoints = 4625\n", ""))


def test_missing_and_garbled_folders_fail(tmp_path, capsys):
    sys.argv = ["loop_slice", str(tmp_path)]
    assert loop_slice.main() == 1
    (tmp_path / "loop.dat").write_text("time v(clk)\n0 zero\n")
    assert loop_slice.main() == 1
    assert "loop_slice" in capsys.readouterr().err
