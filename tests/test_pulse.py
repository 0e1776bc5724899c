import numpy as np
import pytest

from kanrise import MeasurementError
from kanrise.carrier import carrier_phases
from kanrise.pulse import (CHANNELS, EDGE, END_SHARE, PERIOD, PulseBench, deck_name, enable_fall, ending_share,
                           neighbour_codes, shape_figures, tail_bracket, tail_step, tank_peak)
from kanrise.spectrum import hrp_mask_margin

VDD = 1.2


def test_deck_name_of_a_single_pulse():
    assert deck_name("single", 2, 3, 1, 2.9e-9, 1.2, 27.0) == "single_ch2_f3_t1_h2900_v1.2_T27"
    assert deck_name("periods", 1, 0, 3, 3.1e-9, 1.08, 70.0) == "periods_ch1_f0_t3_h3100_v1.08_T70"


def test_tank_peak_takes_the_higher_node_in_either_order():
    time = np.arange(0.0, 5e-9, 1e-12)
    carrier = np.sin(2 * np.pi * 4e9 * time)
    table = {"time": time, "v(xfix.tp)": VDD + 0.28 * carrier, "v(xfix.tn)": VDD - 0.22 * carrier}
    assert tank_peak(table, VDD) == pytest.approx(0.28, abs=1e-4)
    swapped = {"time": time, "v(xfix.tp)": table["v(xfix.tn)"], "v(xfix.tn)": table["v(xfix.tp)"]}
    assert tank_peak(swapped, VDD) == pytest.approx(0.28, abs=1e-4)
    assert tank_peak(table, 1.32) == pytest.approx(0.28 - 0.12, abs=1e-4)
    with pytest.raises(MeasurementError):
        tank_peak({"time": time, "v(xfix.tp)": table["v(xfix.tp)"]}, VDD)


def test_neighbour_codes_inside_the_span():
    assert neighbour_codes(0) == [0, 1]
    assert neighbour_codes(1) == [0, 1, 2]
    assert neighbour_codes(3) == [2, 3]


def scan(bottom, top):
    return {0: {"ratio": bottom}, 1: {"ratio": 1.0}, 3: {"ratio": top}}


def test_tail_bracket_reads_the_end_codes_and_the_worst_channel():
    # the lowest code's ratio must stay over 1 and the highest under 1, so the worst are min and max
    scans = {1: scan(1.20, 0.80), 2: scan(1.10, 0.85), 3: scan(1.30, 0.75)}
    assert tail_bracket(scans) == (1.10, 0.85)
    reversed_scans = dict(reversed(list(scans.items())))
    assert tail_bracket(reversed_scans) == (1.10, 0.85)
    assert tail_bracket({1: scan(1.05, 0.95), 2: scan(1.25, 0.70)}) == (1.05, 0.95)
    assert tail_bracket({2: scan(1.25, 0.70), 1: scan(1.05, 0.95)}) == (1.05, 0.95)


def test_tail_bracket_fails_without_both_end_codes():
    with pytest.raises(MeasurementError):
        tail_bracket({1: {0: {"ratio": 1.2}, 2: {"ratio": 0.9}}})
    with pytest.raises(MeasurementError):
        tail_bracket({})


def test_tail_step_is_the_largest_step_of_the_worst_channel():
    # channel 2 has the largest step, up from its trimmed code, channel 1 a smaller one down to it
    swings = {1: [0.20, 0.25, 0.28], 2: [0.30, 0.33, 0.45], 3: [0.22, 0.24]}
    assert tail_step(swings) == pytest.approx(0.45 / 0.33)
    assert tail_step(dict(reversed(list(swings.items())))) == pytest.approx(0.45 / 0.33)
    assert tail_step({1: [0.30, 0.45, 0.50]}) == pytest.approx(1.5)
    assert tail_step({1: [0.30, 0.33, 0.50]}) == pytest.approx(0.50 / 0.33)


def test_tail_step_fails_on_one_code_or_a_dead_pulse():
    with pytest.raises(MeasurementError):
        tail_step({1: [0.3]})
    with pytest.raises(MeasurementError):
        tail_step({1: [0.0, 0.3]})
    with pytest.raises(MeasurementError):
        tail_step({})


def periods_table(rail):
    time = np.arange(0, 300.005e-9, 10e-12)
    pclk = np.zeros_like(time)
    vout = np.zeros_like(time)
    for k, peak in enumerate([0.2, 0.0, 0.2]):
        edge = k * PERIOD + EDGE
        pclk[(time >= edge) & (time < edge + 2.9e-9)] = VDD
        inside = (time > edge + 0.3e-9) & (time < edge + 3.3e-9)
        vout[inside] = peak * np.sin(2 * np.pi * 4e9 * time[inside])
    vssm = 0.002 * np.sin(2 * np.pi * 3e6 * time)
    return {"time": time, "vout": vout, "supply": np.full_like(time, 1e-3), "v(xfix.pclk)": pclk,
            "v(xfix.vddm)": rail(time) + vssm, "v(xfix.vssm)": vssm}


def bump(time, centre, width):
    return np.exp(-(((time - centre) / width) ** 2))


def test_droop_and_ring_of_known_rails():
    # 31 mV dip in the third period, 12 mV in the first, 9 mV of ring after the second pulse
    def rail(time):
        return (VDD - 0.012 * bump(time, 2e-9, 0.5e-9) - 0.031 * bump(time, 202e-9, 0.5e-9)
                + 0.009 * bump(time, 106e-9, 0.5e-9))

    result = PulseBench._periods(periods_table(rail), VDD)
    assert result["droop"] == pytest.approx(0.031, abs=2e-4)
    assert result["ring"] == pytest.approx(0.009, abs=2e-4)

    # the deeper dip in the first period instead
    def earlier(time):
        return VDD - 0.031 * bump(time, 2e-9, 0.5e-9) - 0.012 * bump(time, 202e-9, 0.5e-9)

    result = PulseBench._periods(periods_table(earlier), VDD)
    assert result["droop"] == pytest.approx(0.031, abs=2e-4)
    assert result["ring"] == pytest.approx(0.0, abs=2e-4)


def test_droop_with_the_sign_swapped_reads_as_ring():
    def rail(time):
        return VDD + 0.031 * bump(time, 2e-9, 0.5e-9)

    result = PulseBench._periods(periods_table(rail), VDD)
    assert result["ring"] == pytest.approx(0.031, abs=2e-4)
    assert result["droop"] == pytest.approx(0.0, abs=2e-4)


def test_periods_fail_without_the_rails():
    table = periods_table(lambda time: np.full_like(time, VDD))
    for name in ("v(xfix.vddm)", "v(xfix.vssm)"):
        broken = {key: value for key, value in table.items() if key != name}
        with pytest.raises(MeasurementError, match="no column"):
            PulseBench._periods(broken, VDD)


RISE, FALL = np.log(9) / 1.7e-9, np.log(9) / 1.0e-9
T_PEAK = 4e-9


def shape(time):
    offset = time - T_PEAK
    return np.where(offset < 0, np.exp(RISE * np.minimum(offset, 0)), np.exp(-FALL * np.maximum(offset, 0)))


def corner_entry(channel, offset, step=0.0, stop=9e-9):
    """A corner pulse's result for a pulse offset from the channel, its carrier moved by step at the peak."""
    time = np.arange(0.0, stop, 2e-12)
    phase = (CHANNELS[channel] + offset) * time + step * np.maximum(time - T_PEAK, 0)
    vout = 0.25 * shape(time) * np.sin(2 * np.pi * phase)
    return {**PulseBench._single({"time": time, "vout": vout}), "carrier": carrier_phases(time, vout)}


@pytest.mark.parametrize("channel,offset,step", [(2, 20e6, -30e6), (1, -35e6, 15e6)])
def test_shape_figures_of_a_known_pulse(channel, offset, step):
    figures = shape_figures(channel, corner_entry(channel, offset, step))
    assert list(figures) == [f"mask_margin_centred_ch{channel}_db",
                             *(f"carrier_{phase}_ch{channel}_mhz" for phase in ("early", "late", "decay", "quench")),
                             f"rise_ch{channel}_ns", f"fall_ch{channel}_ns"]
    assert figures[f"carrier_early_ch{channel}_mhz"] == pytest.approx(offset / 1e6, abs=1.0)
    assert figures[f"carrier_late_ch{channel}_mhz"] == pytest.approx(offset / 1e6, abs=1.0)
    assert figures[f"carrier_decay_ch{channel}_mhz"] == pytest.approx((offset + step) / 1e6, abs=1.0)
    between = sorted((offset / 1e6, (offset + step) / 1e6))
    assert between[0] < figures[f"carrier_quench_ch{channel}_mhz"] < between[1]
    assert figures[f"rise_ch{channel}_ns"] == pytest.approx(1.7, abs=0.05)
    assert figures[f"fall_ch{channel}_ns"] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("channel,offset", [(3, 30e6), (1, -50e6)])
def test_centred_margin_of_a_pulse_off_the_channel_is_that_of_the_pulse_on_it(channel, offset):
    off = corner_entry(channel, offset)
    on = corner_entry(channel, 0.0)
    figure = shape_figures(channel, off)[f"mask_margin_centred_ch{channel}_db"]
    assert figure == pytest.approx(hrp_mask_margin(*on["spectrum"], CHANNELS[channel]).margin_db, abs=0.1)
    assert figure > hrp_mask_margin(*off["spectrum"], CHANNELS[channel]).margin_db + 0.3


def test_ending_share_reads_the_envelope_at_the_stop():
    time = np.arange(0.0, 9e-9, 2e-12)
    vout = 0.25 * shape(time) * np.sin(2 * np.pi * 3494.4e6 * time)
    for stop in (5.5e-9, 7e-9):
        kept = time <= stop
        share = ending_share(time[kept], vout[kept])
        at_stop = float(shape(np.array(stop)))
        assert at_stop <= share <= at_stop * np.exp(FALL * 0.16e-9) * 1.001
    assert ending_share(time[time <= 5.5e-9], vout[time <= 5.5e-9]) > END_SHARE
    assert ending_share(time[time <= 7e-9], vout[time <= 7e-9]) < END_SHARE
    with pytest.raises(MeasurementError):
        ending_share(time, np.zeros_like(time))


def test_enable_fall_is_the_end_of_a_falling_edge():
    time = np.arange(0.0, 6e-9, 1e-12)
    enable = VDD * np.clip((time - 0.6e-9) / 80e-12, 0, 1) * np.clip((3.7e-9 - time) / 100e-12, 0, 1)
    assert enable_fall(time, enable, VDD) == pytest.approx(3.69e-9, abs=1e-12)
    assert enable_fall(time, enable * 1.08 / VDD, 1.08) == pytest.approx(3.69e-9, abs=1e-12)
    with pytest.raises(MeasurementError):
        enable_fall(time, VDD * np.clip((time - 0.6e-9) / 80e-12, 0, 1), VDD)
    second = VDD * ((time > 4.5e-9) & (time < 5.5e-9))
    with pytest.raises(MeasurementError):
        enable_fall(time, enable + second, VDD)
