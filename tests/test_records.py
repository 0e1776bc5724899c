import pytest

from kanrise import MeasurementError
from kanrise.records import complete_figures, distance, log_figures, summary_figures, worst_where

LINE = "pulse slow_cold: trim_ch1_fine=0, fc_error_ch1_mhz=-29.48, energy_pj=1.2e1\nrow fc_ch1, met\n"


def test_summary_figures_known_line():
    assert summary_figures(LINE, "pulse", "slow_cold") == ({"trim_ch1_fine": 0.0, "fc_error_ch1_mhz": -29.48,
                                                            "energy_pj": 12.0}, 0)


CUT = "crossing typ: fine_ch1=3, bw_long_mhz_ch1=496.4, droop_mv=30.2 and 2 more\n"
LOG = """* ngspice run 1: single_ch1_f3_t1
fine_ch1 = 3
* ch1 trimmed: tank 1.1 to 1.5 V, ring 22.7 mV
bw_long_mhz_ch1 = 496.4
supply_ring_mv = 22.7
droop_mv = 30.2
stress_devices = 0
"""


def test_a_cut_summary_gives_the_count_left_off():
    assert summary_figures(CUT, "crossing", "typ") == ({"fine_ch1": 3.0, "bw_long_mhz_ch1": 496.4,
                                                       "droop_mv": 30.2}, 2)


def test_cut_summary_completed_from_the_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG)
    shown, more = summary_figures(CUT, "crossing", "typ")
    assert complete_figures(shown, more, str(log)) == {"fine_ch1": 3.0, "bw_long_mhz_ch1": 496.4,
                                                       "supply_ring_mv": 22.7, "droop_mv": 30.2,
                                                       "stress_devices": 0.0}
    assert complete_figures({"a": 1.0}, 0, str(tmp_path / "nothing.log")) == {"a": 1.0}


def test_a_log_that_disagrees_with_its_summary_fails(tmp_path):
    shown, more = summary_figures(CUT, "crossing", "typ")
    for text in (LOG.replace("496.4", "248.2"), LOG.replace("stress_devices = 0\n", ""),
                 LOG + "extra_mv = 1\n", LOG.replace("droop_mv = 30.2", "droop_mv = lots"),
                 LOG + "fine_ch1 = 3\n"):
        log = tmp_path / "command.log"
        log.write_text(text)
        with pytest.raises(MeasurementError):
            complete_figures(shown, more, str(log))
    with pytest.raises(MeasurementError):
        complete_figures(shown, more, str(tmp_path / "nothing.log"))
    with pytest.raises(MeasurementError):
        log_figures(str(tmp_path))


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


def test_distance_grows_towards_and_past_each_limit():
    assert distance({"min": 500}, 520) == -20
    assert distance({"min": 500}, 480) == 20
    assert distance({"max": 30}, 15.4) == pytest.approx(-14.6)
    assert distance({"max": 1.3}, 1.454) == pytest.approx(0.154)
    assert distance({"min": -60, "max": 60}, 23.8) == pytest.approx(-36.2)
    assert distance({"min": -60, "max": 60}, -41.0) == pytest.approx(-19.0)
    assert distance({"min": -60, "max": 60}, 70.0) == pytest.approx(10.0)


def test_worst_where_picks_the_value_nearest_the_limit_in_either_order():
    rows = [({"min": 500}, {"typ": 589.7, "fast_hot": 585.9, "slow_hot": 612.0}, "fast_hot"),
            ({"max": 1}, {"typ": 0.818, "slow_cold": 0.832, "fast_hot": 0.81}, "slow_cold"),
            ({"min": -60, "max": 60}, {"typ": 8.0, "fast_hot": -11.5, "slow_hot": 10.0}, "fast_hot"),
            ({"min": -60, "max": 60}, {"typ": 23.8, "fast_hot": -20.0}, "typ")]
    for row, found, where in rows:
        assert worst_where(row, found) == where
        assert worst_where(row, dict(reversed(list(found.items())))) == where


def test_distance_fails_without_a_limit_or_a_value():
    with pytest.raises(MeasurementError):
        distance({"name": "loose"}, 1.0)
    with pytest.raises(MeasurementError):
        distance({"max": 1}, float("nan"))
    with pytest.raises(MeasurementError):
        worst_where({"max": 1}, {})
