import math
import os
import subprocess

import numpy as np
import pytest

from kanrise import resonator
from kanrise.tank import parallel_tank, ring_fit
from kanrise.waveform import read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, resonator.OSDI)
BASE = {"l": 1.5e-9, "cg": 1.1e-12, "cd": 1.0e-12, "rt": 300.0, "rd": 1000.0, "it": 3e-3, "gm": 20e-3,
        "ck": 20e-15, "vdd": 1.2, "cc": 0.125e-12, "ra": 100.0}


def simulate(tmp_path, enable, stop, **change):
    values = dict(BASE, **change)
    card = " ".join(f"{key}={value:.6g}" for key, value in values.items())
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    (tmp_path / "run.sp").write_text(f"""resonator test
.model resonator kanrise_resonator {card}
NRES TP 0 A OUT resonator
VA A 0 PWL({enable})
.control
tran 1p {stop} 0 1p
set wr_singlescale
set wr_vecnames
wrdata run.txt v(tp) v(out) v(a)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return read_table(tmp_path / "run.txt", ["v(tp)", "v(out)", "v(a)"])


@pytest.fixture(scope="module", autouse=True)
def compiled():
    if not os.path.exists(OSDI):
        pytest.fail(f"{OSDI} is not built (make model)")


def test_decay_with_enable_low_rings_as_cd_and_both_resistors(tmp_path):
    # the kick of a falling enable starts a ring that decays through rt and rd in parallel on cd
    table = simulate(tmp_path, "0 1.2 0.1n 1.2 0.15n 0", "3n", gm=0.0)
    ring = ring_fit(table["time"], table["v(tp)"], 0.5e-9, 2.5e-9)
    capacitance, resistance = parallel_tank(ring, BASE["l"])
    assert capacitance == pytest.approx(BASE["cd"], rel=0.01)
    assert resistance == pytest.approx(1 / (1 / BASE["rt"] + 1 / BASE["rd"]), rel=0.03)


def test_enable_high_rings_as_cg_and_rt_alone(tmp_path):
    table = simulate(tmp_path, "0 0 0.1n 0 0.15n 1.2", "3n", gm=0.0)
    ring = ring_fit(table["time"], table["v(tp)"], 0.5e-9, 2.5e-9)
    capacitance, resistance = parallel_tank(ring, BASE["l"])
    assert capacitance == pytest.approx(BASE["cg"], rel=0.01)
    assert resistance == pytest.approx(BASE["rt"], rel=0.03)


def test_limit_is_half_the_tail_current_squared_up(tmp_path):
    # a hard-limited pair drives a square wave of +-it/2, whose fundamental gives (2/pi) it rt
    table = simulate(tmp_path, "0 0 0.1n 0 0.15n 1.2", "12n", gm=0.2)
    late = table["time"] > 10e-9
    amplitude = 0.5 * np.ptp(table["v(tp)"][late])
    assert amplitude == pytest.approx(2 / math.pi * BASE["it"] * BASE["rt"], rel=0.05)


def test_output_is_the_antenna_high_pass(tmp_path):
    table = simulate(tmp_path, "0 0 0.1n 0 0.15n 1.2", "12n", gm=0.2)
    late = table["time"] > 10e-9
    frequency = 1 / (2 * math.pi * math.sqrt(BASE["l"] * BASE["cg"]))
    wt = 2 * math.pi * frequency * BASE["cc"] * BASE["ra"]
    gain = np.ptp(table["v(out)"][late]) / np.ptp(table["v(tp)"][late])
    assert gain == pytest.approx(wt / math.sqrt(1 + wt * wt), rel=0.03)


def test_kick_scales_with_its_capacitor(tmp_path):
    first = simulate(tmp_path, "0 0 0.1n 0 0.15n 1.2", "1n", gm=0.0)
    second = simulate(tmp_path, "0 0 0.1n 0 0.15n 1.2", "1n", gm=0.0, ck=2 * BASE["ck"])
    late = first["time"] > 0.3e-9
    ratio = np.ptp(second["v(tp)"][second["time"] > 0.3e-9]) / np.ptp(first["v(tp)"][late])
    assert ratio == pytest.approx(2.0, rel=0.02)
