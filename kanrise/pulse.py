import math
import os

import numpy as np

from . import MeasurementError
from .carrier import carrier_phases
from .envelope import edge_times, envelope
from .soa import soa_excesses
from .spectrum import band_edges, centred_mask_margin, energy_spectrum
from .stress import devices, node_name, probe_nodes, terminal_stress
from .symbols import off_on_db, peak_to_peak, rail_droop, rail_rise, startup_time, window_energy
from .trim import production_trim, worst_max, worst_min
from .waveform import crossings

CHANNELS = {1: 3494.4e6, 2: 3993.6e6, 3: 4492.8e6}
BAND = {1: 0, 2: 1, 3: 2}
T_HIGH = 3.1e-9
T_TOLERANCE = 0.2e-9
PERIOD = 100e-9
EDGE = 0.45e-9
TRIM_VDD, TRIM_TEMP = 1.2, 27.0
# a target between two codes where the TAIL move shifts the frequency by most of a code takes the
# FINE search after TAIL two more pulses than the usual six
TRIM_PULSES = 8
SPECTRUM_TOP = 12e9

# single pulses stop this long after PCLK falls, and must by then be under a hundredth of their
# peak, or the spectrum would cut off a live ring. Half the longest carrier period holds one crest
# of the output, so its largest magnitude there stands for the envelope at the stop
AFTER_QUENCH = 3.5e-9
END_WINDOW = 0.16e-9
END_SHARE = 0.01

# typical trimmed codes (FINE, TAIL), where every die's search starts
NOMINAL = {1: (3, 1), 2: (3, 1), 3: (3, 1)}

# tail current of each TAIL code in mirror units of 10 uA: the base leg, the channel legs that CB
# turns on, and the code legs of 40 and 80
TAIL_UNITS = {1: (320, 360, 400, 440), 2: (240, 280, 320, 360), 3: (200, 240, 280, 320)}
TAIL_CODES = len(TAIL_UNITS[1])

TANK = ("v(xfix.tp)", "v(xfix.tn)")
ENABLE = "v(xfix.xdut.a)"
RAILS = ("v(xfix.vddm)", "v(xfix.vssm)")
FIXTURE = "XFIX DATA_SRC PCLK_SRC IBIAS OUTP OUTN VDD VDRV 0 kanrise_fixture"
MACRO = "xfix.xdut."

# one deck for every run of a die: only parameters, .temp and the stop time change
DECK = """
{includes}
.temp {temp}
.param vdd={vdd} band={band} fine={fine} tail={tail} thi={thi} second={second}
VDD VDD 0 {{vdd}}
VDRV VDRV 0 {{vdd}}
IBIAS VDD IBIAS 10u
RBIAS VDD IBIAS 10meg
CBIAS VDD IBIAS 0.5p
VDATA DATA_SRC 0 PWL(0 {{vdd}} 69.95n {{vdd}} 70.05n {{vdd*second}} 169.95n {{vdd*second}} 170.05n {{vdd}})
VPCLK PCLK_SRC 0 PULSE(0 {{vdd}} {edge} 100p 100p {{thi-100p}} 100n)
XFIX DATA_SRC PCLK_SRC IBIAS OUTP OUTN VDD VDRV 0 kanrise_fixture
.control
save v(outp) v(outn) v(xfix.pclk) i(vdd){saves}
option trtol={trtol}
tran {step} {stop} 0 {ceiling}
let vout = v(outp) - v(outn)
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ vout v(xfix.pclk) supply{saves}
.endc
"""


def deck_name(kind, channel, fine, tail, thi, vdd, temp):
    return f"{kind}_ch{channel}_f{fine}_t{tail}_h{round(thi * 1e12)}_v{vdd:g}_T{temp:g}"


def _column(table, name):
    if name not in table:
        raise MeasurementError(f"no column {name} in the run's table")
    return table[name]


def tank_peak(table, vdd):
    """Single-ended peak of the tank above the supply source, max(v(tp), v(tn)) - vdd."""
    return max(float(np.max(_column(table, node))) for node in TANK) - vdd


class PulseBench:
    def __init__(self, simulator, vdd, temp, step_scale=1.0):
        self.sim = simulator
        self.vdd, self.temp = vdd, temp
        self.step_scale = step_scale
        self.cache = {}
        self.includes = "\n".join(simulator.include(p) for p in
                                  ("spice/kanrise_tx.spice", "spice/coil.spice", "benches/fixture.spice"))
        self._devices = None

    def devices(self):
        """Every MOSFET of the macro with the nodes of its terminals, from the simulated netlists."""
        if self._devices is None:
            texts = []
            for path in (self.sim.netlist, *(os.path.join(self.sim.root, p) for p in
                                             ("spice/kanrise_tx.spice", "benches/fixture.spice"))):
                with open(path) as handle:
                    texts.append(handle.read())
            placed = [item for item in devices("\n".join(texts), FIXTURE) if item[0].startswith(MACRO)]
            if not placed:
                raise MeasurementError("no MOSFET of the macro in the netlist")
            self._devices = placed
        return self._devices

    def _run(self, kind, channel, fine, tail, thi, vdd, temp):
        key = (kind, channel, fine, tail, round(thi * 1e12), vdd, temp)
        if key in self.cache:
            return self.cache[key]

        # single pulses at a fixed 2 ps; period runs on truncation error, with a 1 ns ceiling so
        # that the idle time between pulses takes long steps
        if kind == "periods":
            step, trtol, stop, second = 50e-12 * self.step_scale, self.step_scale, 3 * PERIOD, 0
            ceiling = 1e-9 * self.step_scale
            nodes = RAILS
        else:
            step, trtol, stop, second = 2e-12 * self.step_scale, 7, EDGE + thi + AFTER_QUENCH, 1
            ceiling = step
            nodes = TANK
            if kind == "corner":
                terminals = probe_nodes(self.devices())
                nodes = tuple(dict.fromkeys((*TANK, ENABLE, *(node_name(node) for node in terminals))))
        saves = "".join(f" {node}" for node in nodes)
        body = DECK.format(includes=self.includes, temp=temp, vdd=vdd, band=BAND[channel], fine=fine,
                           tail=tail, thi=thi, second=second, edge=EDGE, step=step, ceiling=ceiling, trtol=trtol,
                           stop=stop, saves=saves)

        # the kit's own safe-operating-area check as a cross-check, set after the model libraries
        if kind == "corner":
            body = ".param swsoa=1\n" + body
        name = deck_name(kind, channel, fine, tail, thi, vdd, temp)
        table = self.sim.run(name, body, ["vout", "v(xfix.pclk)", "supply", *nodes])
        if kind != "periods":
            end = ending_share(table["time"], table["vout"])
            if end > END_SHARE:
                raise MeasurementError(f"{name}: the pulse is still at {end:.1%} of its peak when the run stops")
        if kind == "single":
            result = {**self._single(table), "tank_peak": tank_peak(table, vdd), "end_share": end}
        elif kind == "corner":
            voltages = {node: _column(table, node_name(node)) for node in terminals}
            result = {**self._single(table), "tank_peak": tank_peak(table, vdd),
                      "carrier": carrier_phases(table["time"], table["vout"],
                                                enable_fall(table["time"], _column(table, ENABLE), vdd)),
                      "end_share": end,
                      "stress": terminal_stress(self.devices(), voltages),
                      "extremes": {node: (float(np.min(v)), float(np.max(v))) for node, v in voltages.items()},
                      "soa": soa_excesses(os.path.join(self.sim.run_dir, f"{name}.log"), transient=True)}
        else:
            result = self._periods(table, vdd)
        self.cache[key] = result
        return result

    @staticmethod
    def _single(table):
        time, vout = table["time"], table["vout"]
        f, density = energy_spectrum(time, vout)
        band = band_edges(f, density)
        t, env = envelope(time, vout)
        edges = edge_times(t, env)
        kept = f <= SPECTRUM_TOP
        return {"fc": band.centre, "bw": band.bandwidth, "f_low": band.f_low, "spectrum": (f[kept], density[kept]),
                "vpp": float(vout.max() - vout.min()), "t_r": edges.t_r, "t_f": edges.t_f,
                "ratio": edges.ratio, "rise_10_90": edges.rise_10_90, "fall_90_10": edges.fall_90_10}

    @staticmethod
    def _periods(table, vdd):
        time, vout, supply = table["time"], table["vout"], table["supply"]
        windows = [(k * PERIOD, (k + 1) * PERIOD) for k in range(3)]
        on = [window_energy(time, vout, *windows[k]) for k in (0, 2)]
        off = window_energy(time, vout, *windows[1])

        # supply energy over the two periods with data high, bias source included
        charge = sum(float(np.trapezoid(supply[(time >= a) & (time <= b)], time[(time >= a) & (time <= b)]))
                     for a, b in (windows[0], windows[2]))
        pclk = table["v(xfix.pclk)"]
        edge = crossings(time, pclk, vdd / 2)[0]

        # the macro's own rails, behind the supply network
        rail = _column(table, RAILS[0]) - _column(table, RAILS[1])
        return {"vpp": min(peak_to_peak(time, vout, *windows[k]) for k in (0, 2)),
                "energy": vdd * charge / 2, "off_on": off_on_db(off, on[0]),
                "startup": startup_time(time, vout, edge, edge + 20e-9),
                "droop": max(rail_droop(time, rail, vdd, *windows[k]) for k in (0, 2)),
                "ring": rail_rise(time, rail, vdd, edge, time[-1])}

    def single(self, channel, fine, tail, thi=T_HIGH, trim=False):
        vdd, temp = (TRIM_VDD, TRIM_TEMP) if trim else (self.vdd, self.temp)
        return self._run("single", channel, fine, tail, thi, vdd, temp)

    def corner(self, channel, fine, tail):
        """Single pulse at the corner with every terminal of the macro's MOSFETs saved: the single
        pulse's figures, 'stress' as kanrise.stress.terminal_stress gives it, and 'soa', the devices
        that the kit's own check names in the transient of the run's log."""
        return self._run("corner", channel, fine, tail, T_HIGH, self.vdd, self.temp)

    def periods(self, channel, fine, tail):
        return self._run("periods", channel, fine, tail, T_HIGH, self.vdd, self.temp)

    def trim(self, channel, full=True):
        """Production trim of one channel at 1.2 V and 27 C, see kanrise.trim.production_trim."""
        first = self.sim.count
        result = production_trim(lambda fine, tail: self.single(channel, fine, tail, trim=True),
                                 CHANNELS[channel], NOMINAL[channel], TAIL_UNITS[channel], full)
        pulses = self.sim.count - first
        print(f"* ch{channel}: trim took {pulses} pulses")
        if pulses > TRIM_PULSES:
            raise MeasurementError(f"channel {channel}: trim took {pulses} pulses, more than {TRIM_PULSES}")
        return result


def enable_fall(time, enable, vdd):
    """Time at which A falls through a tenth of the supply, the end of its edge, near which the decay
    sets in. A single pulse has exactly one such fall."""
    falls = crossings(time, enable, 0.1 * vdd, rising=False)
    if len(falls) != 1:
        raise MeasurementError(f"A falls through {0.1 * vdd:.3f} V {len(falls)} times, expected once")
    return float(falls[0])


def ending_share(time, vout):
    """Largest magnitude of the output over the last END_WINDOW of a run against the envelope's peak."""
    t, env = envelope(time, vout)
    if not env.max() > 0:
        raise MeasurementError("the pulse is zero")
    return float(np.max(np.abs(vout[time >= time[-1] - END_WINDOW])) / env.max())


PHASES = ("early", "late", "decay", "quench")


def shape_figures(channel, entry):
    """Figures of a corner pulse's shape, named for the channel: the mask margin with the -10 dB
    midpoint moved onto the channel, the carrier of each phase as an offset from the channel in MHz,
    sign kept, and the 10 to 90% rise and fall in ns."""
    target = CHANNELS[channel]
    figures = {f"mask_margin_centred_ch{channel}_db": centred_mask_margin(*entry["spectrum"], target)[0].margin_db}
    for phase in PHASES:
        figures[f"carrier_{phase}_ch{channel}_mhz"] = (getattr(entry["carrier"], phase).frequency - target) / 1e6
    figures[f"rise_ch{channel}_ns"] = entry["rise_10_90"] * 1e9
    figures[f"fall_ch{channel}_ns"] = entry["fall_90_10"] * 1e9
    return figures


def describe(channel, fine, code, entry):
    tank = f", tank {entry['tank_peak'] * 1e3:.0f} mV over the supply" if "tank_peak" in entry else ""
    print(f"* ch{channel} fine {fine} tail {code}: vpp {entry['vpp'] * 1e3:.1f} mV, "
          f"t_r {entry['t_r'] * 1e9:.3f} ns, t_f {entry['t_f'] * 1e9:.3f} ns, ratio {entry['ratio']:.3f}, "
          f"10-90 {entry['rise_10_90'] * 1e9:.3f}/{entry['fall_90_10'] * 1e9:.3f} ns, "
          f"fc {entry['fc'] / 1e6:.1f} MHz{tank}")


def neighbour_codes(tail):
    """The trimmed TAIL code and its neighbours inside the span, in rising order."""
    return list(range(max(tail - 1, 0), min(tail + 2, TAIL_CODES)))


def tail_bracket(scans):
    """t_r/t_f at the lowest TAIL code, smallest over the channels, and at the highest, largest over
    them. scans: {channel: {code: dict with ratio}} from the trim's searches."""
    if not scans:
        raise MeasurementError("no TAIL scans")
    top = TAIL_CODES - 1
    for channel, measured in scans.items():
        if 0 not in measured or top not in measured:
            raise MeasurementError(f"channel {channel}: TAIL codes 0 and {top} were not both measured")
    return (worst_min({c: m[0]["ratio"] for c, m in scans.items()}),
            worst_max({c: m[top]["ratio"] for c, m in scans.items()}))


def tail_step(swings):
    """Largest swing ratio of a TAIL code over the one below it, over the channels.
    swings: {channel: [vpp of the neighbour codes in rising order]}."""
    steps = {}
    for channel, values in swings.items():
        if len(values) < 2:
            raise MeasurementError(f"channel {channel}: {len(values)} neighbour swing, need 2")
        if not all(math.isfinite(v) and v > 0 for v in values):
            raise MeasurementError(f"channel {channel}: swings {values}")
        steps[channel] = max(b / a for a, b in zip(values, values[1:]))
    return worst_max(steps)
