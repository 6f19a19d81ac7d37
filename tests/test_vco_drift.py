import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import vco_drift  # noqa: E402
import trim  # noqa: E402


def row(err, err16):
    return dict(process="ss", temp="-40", vdd="1.62", code=16, f=25 * (1 + err / 100),
                err=err, f16=25 * (1 + err16 / 100), err16=err16)


def test_deviation_sign_and_scale():
    assert vco_drift.deviation_pct(30e6) == pytest.approx(20.0)
    assert vco_drift.deviation_pct(20e6) == pytest.approx(-20.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_largest_magnitude_in_either_order(order):
    rows = [row(4.0, -30.0), row(-12.0, 8.0), row(7.0, 21.0)][::order]
    assert vco_drift.worst(rows) == (12.0, 30.0)


def test_worst_of_nothing_fails():
    with pytest.raises(trim.TrimError):
        vco_drift.worst([])


def test_table_has_one_line_a_result():
    text = vco_drift.table([row(4.0, -30.0), row(-12.0, 8.0)])
    lines = text.splitlines()
    assert len(lines) == 4
    assert "-12.0" in lines[3] and "+8.0" in lines[3]
