# wrdata reader tests

from pathlib import Path

import numpy as np
import pytest

from measure import read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_ngspice_file():
    data = read_wrdata(CASES / "rc_tran.txt")

    assert list(data) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert len(data["time"]) == 208
    assert data["time"][-1] == pytest.approx(20e-9)
    assert data["v(in)"][1] == pytest.approx(6.28318489e-4)
    np.testing.assert_allclose(data["i(v1)"], (data["v(out)"] - data["v(in)"]) / 1e3, atol=1e-9)


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", "no such file"),
        ("empty.txt", "empty"),
        ("header_only.txt", "data rows"),
        ("no_header.txt", "header"),
        ("row_count.txt", "columns"),
        ("text_value.txt", "non-numeric"),
        ("nan_value.txt", "nan or inf"),
        ("inf_value.txt", "nan or inf"),
        ("time_order.txt", "time does not increase"),
    ],
)
def test_rejects_bad_file(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name)


def test_reads_dc_sweep(tmp_path):
    # a .dc run writes its sweep as the scale
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  i(vd)\n 0.0e+00 -1.0e-06\n 5.0e-03 -2.0e-06\n 1.0e-02 -4.0e-06\n")
    data = read_wrdata(path)

    assert list(data) == ["v-sweep", "i(vd)"]
    assert data["i(vd)"][2] == pytest.approx(-4e-6)


def test_rejects_unknown_scale(tmp_path):
    path = tmp_path / "odd.txt"
    path.write_text(" v(a)  v(b)\n 1.0 2.0\n 2.0 3.0\n")
    with pytest.raises(ValueError, match="scale"):
        read_wrdata(path)
