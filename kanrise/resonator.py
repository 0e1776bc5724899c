import math

from . import MeasurementError

COIL = 1.5e-9
ANTENNA = 100.0

# compiled model, from the project's root
OSDI = "build/model/kanrise_resonator.osdi"

# PRBS trains of the model on truncation error control
PRBS_STEP, PRBS_TRTOL = 50e-12, 0.15


def capacitance(frequency, inductance=COIL):
    if not (frequency > 0 and math.isfinite(frequency)):
        raise MeasurementError(f"frequency {frequency} must be positive")
    return 1.0 / ((2 * math.pi * frequency) ** 2 * inductance)


def parameters(small, calibration, nominal, fine, tail, kick, vdd):
    """Parameters of the resonator model at (fine, tail) from the block runs of one channel.

    small: {(state, fine, tail): (frequency, conductance, supply current)} of the small-signal
    runs, "on" at every FINE code with the nominal TAIL and at every TAIL code with the nominal
    FINE, "off" at every FINE code with the nominal TAIL. The tail on at other code pairs is
    taken as the sum of both code moves. calibration: its codes, cg and cd at those codes, cc,
    and rd or the decay resistance decay_r with SW1 closed. nominal: (FINE, TAIL).

    Tank loss comes from the tail off, and the pair's g_m from the conductance that turning the
    tail on takes away, -g_m/2 across the tank. The growth and decay capacitances are the
    small-signal ones less what the calibration showed at large swing.
    """
    nominal_fine, nominal_tail = nominal
    calibration_fine, calibration_tail = calibration["codes"]

    def case(state, f, t):
        if (state, f, t) not in small:
            raise MeasurementError(f"no small-signal run with the tail {state} at FINE {f}, TAIL {t}")
        frequency, conductance, current = small[(state, f, t)]
        if not (frequency > 0 and math.isfinite(conductance) and math.isfinite(current)):
            raise MeasurementError(f"small-signal run {state}, FINE {f}, TAIL {t}: {small[(state, f, t)]}")
        return frequency, conductance, current

    on = lambda f, t: case("on", f, t)
    off = lambda f: case("off", f, nominal_tail)
    pivot = on(nominal_fine, nominal_tail)

    def growth(f, t):
        return [on(f, nominal_tail)[k] + on(nominal_fine, t)[k] - pivot[k] for k in range(2)]

    here, there = growth(fine, tail), growth(calibration_fine, calibration_tail)
    swing = capacitance(there[0]) - calibration["cg"]
    if not off(fine)[1] > 0:
        raise MeasurementError(f"tank with the tail off at FINE {fine} has conductance {off(fine)[1]}")
    loss = 1.0 / off(fine)[1]
    if "rd" in calibration:
        switch = calibration["rd"]
    else:
        switch = 1.0 / (1.0 / calibration["decay_r"] - off(calibration_fine)[1])
    return {"l": COIL,
            "cg": capacitance(here[0]) - swing,
            "cd": capacitance(off(fine)[0]) - capacitance(off(calibration_fine)[0]) + calibration["cd"],
            "rt": loss, "rd": switch, "it": on(nominal_fine, tail)[2], "gm": 2 * (1.0 / loss - here[1]),
            "ck": kick, "vdd": vdd, "cc": calibration["cc"], "ra": ANTENNA}


def compare(ours, theirs):
    """Model pulse against the transistors' at the same codes: bandwidth and swing in percent of
    the transistors', centre frequency in Hz."""
    for key in ("bw", "vpp", "fc"):
        if not (theirs[key] > 0 and math.isfinite(ours[key])):
            raise MeasurementError(f"{key}: model {ours[key]}, transistors {theirs[key]}")
    return {"bw": 100 * (ours["bw"] - theirs["bw"]) / theirs["bw"],
            "swing": 100 * (ours["vpp"] - theirs["vpp"]) / theirs["vpp"],
            "fc": ours["fc"] - theirs["fc"]}
