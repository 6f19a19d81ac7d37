import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "production_trim.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import production_trim  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


# With 32 clocks and a = 25 the ideal code is 19680 / count - 25.
@pytest.mark.parametrize("count, code", [
    (480, 16),    # exactly 25 MHz at code 16
    (500, 14),    # 14.36, the tt loop run at code 16
    (787, 0),     # 0.006
    (803, 0),     # -0.49, the fast end of code 0
    (772, 0),     # 0.49
    (771, 1),     # 0.53
    (351, 31),    # 31.07
    (349, 31),    # 31.39, the slow end of code 31
    (354, 31),    # 30.59
    (355, 30),    # 30.44
])
def test_known_counts(count, code):
    assert production_trim.code_for_count(count) == code


def test_relation():
    # f(code) is f16 (code + 25) / 41, so 25 MHz at code 16 is 15 edges a clock
    assert production_trim.ideal_code(480) == 16
    assert production_trim.frequency_hz(480) == pytest.approx(25e6)
    assert production_trim.frequency_hz(960, clocks=64) == pytest.approx(25e6)
    assert production_trim.ideal_code(410) == pytest.approx(41 * 480 / 410 - 25)


@pytest.mark.parametrize("clocks, count, code", [
    (61, 1230, 5),     # 5.5 exactly
    (53, 1230, 1),     # 1.5
    (17, 410, 0),      # 0.5
    (113, 1230, 31),   # 31.5, the top tie stays in range
])
def test_half_step_goes_to_lower_code(clocks, count, code):
    assert production_trim.ideal_code(count, clocks) == code + production_trim.Fraction(1, 2)
    assert production_trim.code_for_count(count, clocks) == code


def test_half_step_below_code_0_is_out_of_range():
    # -0.5 exactly rounds to -1
    with pytest.raises(production_trim.TrimRangeError) as raised:
        production_trim.code_for_count(1230, 49)
    assert raised.value.nearest == 0


@pytest.mark.parametrize("count, nearest, speed", [
    (804, 0, "fast"), (2000, 0, "fast"), (348, 31, "slow"), (100, 31, "slow"), (0, 31, "did not run"),
])
def test_out_of_range(count, nearest, speed):
    with pytest.raises(production_trim.TrimRangeError, match=speed) as raised:
        production_trim.code_for_count(count)
    assert raised.value.nearest == nearest
    assert raised.value.count == count


@pytest.mark.parametrize("count", [480.0, 480.5, "480", None, True, -5])
def test_bad_count_fails(count):
    with pytest.raises(ValueError):
        production_trim.code_for_count(count)


@pytest.mark.parametrize("clocks", [0, -32, 32.0])
def test_bad_clocks_fails(clocks):
    with pytest.raises(ValueError):
        production_trim.code_for_count(480, clocks)


def test_cli_prints_code():
    result = run("500")
    assert result.returncode == 0
    assert result.stdout == "code = 14\n"
    assert run("1230", "--clocks", "61").stdout == "code = 5\n"


@pytest.mark.parametrize("args", [
    ["804"], ["348"], ["0"], ["480.5"], ["480.0"], ["4e2"], ["abc"], ["-480"], [""], [],
    ["480", "--clocks", "0"], ["480", "--clocks", "x"],
])
def test_cli_fails(args):
    result = run(*args)
    assert result.returncode != 0
    assert "code =" not in result.stdout
    assert result.stderr.strip()
