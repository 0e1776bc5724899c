import numpy as np
import pytest

from kanrise import MeasurementError
from kanrise.waveform import crossings, read_table, uniform

HEADER = " time                v(outp)             v(outn)\n"


def write(tmp_path, text, name="w.dat"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_read_good_file_case_insensitive_and_breakpoint_duplicate(tmp_path):
    rows = [(0.0, 0.1, -0.1), (1e-12, 0.2, -0.2), (1e-12, 0.2, -0.2), (2e-12, 0.3, -0.35)]
    p = write(tmp_path, HEADER + "".join(f" {t:.8e}  {a:.8e}  {b:.8e}\n" for t, a, b in rows))
    d = read_table(p, ["V(OUTP)", "v(outn)"])
    assert set(d) == {"time", "V(OUTP)", "v(outn)"}
    np.testing.assert_allclose(d["time"], [0.0, 1e-12, 2e-12])
    np.testing.assert_allclose(d["V(OUTP)"], [0.1, 0.2, 0.3])
    np.testing.assert_allclose(d["v(outn)"], [-0.1, -0.2, -0.35])


@pytest.mark.parametrize("text", [
    "",                                                               # empty file
    "\n  \n",                                                         # blank only
    HEADER,                                                           # header, no data
    HEADER + " 0 0.1 0.2\n 1e-12 0.1x 0.2\n",                         # garbled number
    HEADER + " 0 0.1 0.2\n 1e-12 0.1\n",                              # short line
    HEADER + " 0 0.1 0.2\n 1e-12 nan 0.2\n",                          # NaN
    HEADER + " 0 0.1 0.2\n 1e-12 0.1 inf\n",                          # inf
    HEADER + " 0 0.1 0.2\n 2e-12 0.1 0.2\n 1e-12 0.1 0.2\n",          # time decreases
    " 0 0.1 0.2\n 1e-12 0.1 0.2\n",                                   # no header
])
def test_read_bad_files(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_table(write(tmp_path, text), ["v(outp)", "v(outn)"])


def test_read_missing_file_and_missing_column(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "nope.dat", ["v(outp)"])
    p = write(tmp_path, HEADER + " 0 0.1 0.2\n 1e-12 0.1 0.2\n")
    with pytest.raises(MeasurementError, match="v\\(out\\)"):
        read_table(p, ["v(outp)", "v(out)"])


def test_uniform_and_crossings():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, -1.0, 1.0])
    tu, vu = uniform(t, v, 0.5)
    np.testing.assert_allclose(tu, np.arange(9) * 0.5)
    np.testing.assert_allclose(vu, [0, 0.5, 1, 0.5, 0, -0.5, -1, 0, 1])
    np.testing.assert_allclose(crossings(t, v, 0.5), [0.5, 3.75])
    np.testing.assert_allclose(crossings(t, v, 0.5, rising=False), [1.5])
    with pytest.raises(MeasurementError):
        uniform(t[::-1], v, 0.5)
    with pytest.raises(MeasurementError):
        uniform(t, v, 0.0)
