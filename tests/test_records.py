import pytest

from kanrise import MeasurementError
from kanrise.records import summary_figures

LINE = "pulse slow_cold: trim_ch1_fine=0, fc_error_ch1_mhz=-29.48, energy_pj=1.2e1\nrow fc_ch1, met\n"


def test_summary_figures_known_line():
    assert summary_figures(LINE, "pulse", "slow_cold") == {"trim_ch1_fine": 0.0, "fc_error_ch1_mhz": -29.48,
                                                           "energy_pj": 12.0}


def test_summary_figures_other_bench_or_corner_fails():
    with pytest.raises(MeasurementError):
        summary_figures(LINE, "pulse", "typ")
    with pytest.raises(MeasurementError):
        summary_figures(LINE, "function", "slow_cold")
    with pytest.raises(MeasurementError):
        summary_figures("", "pulse", "slow_cold")


def test_summary_figures_garbled_value_fails():
    with pytest.raises(MeasurementError):
        summary_figures("pulse typ: fc=-29.48, bw=lots", "pulse", "typ")
    with pytest.raises(MeasurementError):
        summary_figures("pulse typ: fc -29.48", "pulse", "typ")
    with pytest.raises(MeasurementError):
        summary_figures("pulse typ: =3", "pulse", "typ")
