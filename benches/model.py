import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kanrise import MeasurementError, run_bench
from kanrise.envelope import edge_times, envelope
from kanrise.ngspice import Simulator
from kanrise.pulse import BAND, CHANNELS, EDGE, NOMINAL, PERIOD, T_HIGH, TAIL_CODES, TAIL_UNITS, PulseBench, describe
from kanrise.resonator import ANTENNA, COIL, OSDI, PRBS_STEP, PRBS_TRTOL, capacitance, compare, parameters
from kanrise.tank import coupling_time, parallel_tank, resonance, ring_fit
from kanrise.spectrum import prbs7, psd_dbm_mhz, sidelobe_rejection, welch_psd
from kanrise.trim import production_trim, worst_abs, worst_min
from kanrise.waveform import crossings, read_table

BIAS = 10e-6
FINE_CODES = range(8)
SWEEP = (0.80, 1.15, 20e6)
SPECTRUM_TOP = 12e9
PRINTED = (("cg", 1e15, "ff"), ("cd", 1e15, "ff"), ("rt", 1, "ohm"), ("rd", 1, "ohm"), ("gm", 1e3, "ms"),
           ("it", 1e3, "ma"), ("ck", 1e15, "ff"), ("cc", 1e15, "ff"))
KICK = (0.15e-9, 1.0e-9)
QUENCH_EARLY = 0.2e-9
TRANSIENTS = 6

# large-swing shares of the small-signal capacitances, R_D, kick, coupling and tank peak at the
# typical corner, used only to place the block pulse near the codes that the model will pick
DESIGN = {"cg_share": 0.043, "cd_share": 0.015, "rd": 930.0, "ck": 19e-15, "cc": 131e-15, "quench": 0.1e-9,
          "spread": 0.4e-9, "tank_share": 1.15}
SPREADS = tuple(k * 0.15e-9 for k in range(11))

# tx_core with its pin drivers, coil and antenna, the tank reached from outside
BLOCK = """
.include {root}/spice/kanrise_tx.spice
.include {root}/spice/coil.spice
.include {root}/benches/fixture.spice
.temp {temp}
.param vdd={vdd} band={band} fine={fine} tail={tail} ibias={ibias}
VDD VDD 0 {{vdd}}
VDRV VDRV 0 {{vdd}}
IBIAS VDD IBIAS {{ibias}}
RBIAS VDD IBIAS 10meg
CBIAS VDD IBIAS 0.5p
VDATA DATA_SRC 0 {{vdd}}
VPCLK PCLK_SRC 0 {pclk}
XPINS DATA_SRC PCLK_SRC DATA PCLK BAND1 BAND0 FINE2 FINE1 FINE0 TAIL1 TAIL0 VDRV 0 kanrise_pins
XDUT DATA PCLK IBIAS BAND1 BAND0 FINE2 FINE1 FINE0 TAIL1 TAIL0 OUTP OUTN TP TN VDD 0 kanrise_tx
RANT OUTP OUTN 100
RAP OUTP 0 10k
RAN OUTN 0 10k
ISTIM TN TP {stimulus}
.control
{control}
.endc
"""

SMALL_SIGNAL = """alterparam fine = {fine}
alterparam tail = {tail}
alterparam ibias = {ibias}
reset
op
let supply = -i(vdd)
echo "supply {state} {fine} {tail} $&supply"
ac lin {points} {start} {stop}
let zr = real(v(tp) - v(tn))
let zi = imag(v(tp) - v(tn))
wrdata ac_ch{channel}_{state}_f{fine}_t{tail}.txt zr zi
"""

RING = """save v(tp) v(tn) v(outp) v(outn) v(xdut.a) v(xdut.b) i(vdd)
tran 2p {stop} 0 2p
let tank = v(tp) - v(tn)
let vout = v(outp) - v(outn)
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ tank vout v(xdut.a) v(xdut.b) supply v(tp) v(tn)
"""

MODEL = """
.model resonator kanrise_resonator l={l} cg={cg} cd={cd} rt={rt} rd={rd} it={it} gm={gm} ck={ck} vdd={vdd} cc={cc} ra={ra}
NRES TP 0 A OUT resonator
VA A 0 PWL({a})
.control
option trtol={trtol}
tran {step} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ v(out) v(tp)
.endc
"""


class Edges:
    """50% times and 10-90% durations of A and B over one pulse, from a transistor run."""

    def __init__(self, time, a, b, vdd):
        self.vdd = vdd
        self.measured = True
        self.a_rise, self.a_rise_time = self._edge(time, a, vdd, True)
        self.a_fall, self.a_fall_time = self._edge(time, a, vdd, False)
        self.b_fall, self.b_fall_time = self._edge(time, b, vdd, False)
        self.b_rise, self.b_rise_time = self._edge(time, b, vdd, True)
        self.quench, self.spread = 0.0, 0.0
        if not (self.a_rise < self.a_fall and self.b_fall < self.b_rise):
            raise MeasurementError("A and B edges out of order")

    @classmethod
    def design(cls, vdd):
        """A's edges as the typical corner gives them, for the first pass only."""
        edges = cls.__new__(cls)
        edges.vdd, edges.measured = vdd, False
        edges.a_rise, edges.a_rise_time = EDGE + 0.25e-9, 70e-12
        edges.a_fall, edges.a_fall_time = edges.a_rise + T_HIGH + 17e-12, 67e-12
        edges.quench, edges.spread = DESIGN["quench"], DESIGN["spread"]
        return edges

    @staticmethod
    def _edge(time, value, vdd, rising):
        times = [crossings(time, value, level * vdd, rising) for level in (0.1, 0.5, 0.9)]
        if any(len(t) != 1 for t in times):
            raise MeasurementError(f"expected one {'rising' if rising else 'falling'} edge, "
                                   f"found {[len(t) for t in times]}")
        low, middle, high = (float(t[0]) for t in times)
        return middle, abs(high - low)

    def pwl(self, starts):
        """PWL points of the model's enable for pulses whose A rises at each of starts: A's edges as
        linear ramps of the same 50% times and 10-90% durations, the falling one moved to the
        quench and widened by the spread over which the tank's decay sets in."""
        points = [(0.0, 0)]
        for start in starts:
            for centre, width, level in ((0.0, self.a_rise_time / 0.8, 1),
                                         (self.a_fall + self.quench - self.a_rise, self.a_fall_time / 0.8 + self.spread, 0)):
                points += [(start + centre - width / 2, 1 - level), (start + centre + width / 2, level)]
        return " ".join(f"{t:.6e} {level * self.vdd:g}" for t, level in points)

    def describe(self):
        return (f"quench {self.quench * 1e12:.0f} ps after A falls, spread over {self.spread * 1e12:.0f} ps; A rises {self.a_rise_time * 1e12:.0f} ps and falls {self.a_fall_time * 1e12:.0f} ps, "
                f"{(self.a_fall - self.a_rise) * 1e9:.3f} ns apart; B falls {self.b_fall_time * 1e12:.0f} ps "
                f"and rises {self.b_rise_time * 1e12:.0f} ps, {(self.b_fall - self.a_rise) * 1e12:.0f} and "
                f"{(self.b_rise - self.a_rise) * 1e9:.3f} ns after A")


class Block:
    """Short transistor runs of tx_core at the corner that give the model its parameters."""

    def __init__(self, sim, vdd, temp):
        self.sim = sim
        self.vdd, self.temp = vdd, temp
        self.transients = 0

    def _deck(self, channel, fine, tail, ibias, pclk, stimulus, control):
        return BLOCK.format(root=ROOT, temp=self.temp, vdd=self.vdd, band=BAND[channel], fine=fine, tail=tail,
                            ibias=ibias, pclk=pclk, stimulus=stimulus, control=control)

    def small_signal(self, channel):
        """Tank resonance and conductance with the tail on at every code, and with the tail off
        at every FINE code, with the supply current of each operating point.
        Returns {(state, fine, tail): (frequency, conductance, supply current)}."""
        target = CHANNELS[channel]
        start, stop, spacing = SWEEP[0] * target, SWEEP[1] * target, SWEEP[2]
        points = int(round((stop - start) / spacing)) + 1
        nominal_tail = NOMINAL[channel][1]
        nominal_fine = NOMINAL[channel][0]
        cases = [("on", fine, nominal_tail, "10u") for fine in FINE_CODES]
        cases += [("on", nominal_fine, tail, "10u") for tail in range(TAIL_CODES) if tail != nominal_tail]
        cases += [("off", fine, nominal_tail, "0") for fine in FINE_CODES]
        control = "".join(SMALL_SIGNAL.format(state=state, fine=fine, tail=tail, ibias=ibias, points=points,
                                              start=start, stop=stop, channel=channel)
                          for state, fine, tail, ibias in cases)
        control = "set wr_singlescale\nset wr_vecnames\nsave v(tp) v(tn) i(vdd)\n" + control
        body = self._deck(channel, *NOMINAL[channel], "10u", "{vdd}", "DC 0 AC 1", control)
        output = self.sim.execute(f"small_ch{channel}", body)

        supply = {}
        for line in output.splitlines():
            fields = line.split()
            if fields[:1] == ["supply"]:
                if len(fields) != 5:
                    raise MeasurementError(f"small_ch{channel}: unreadable line {line!r}")
                supply[(fields[1], int(fields[2]), int(fields[3]))] = float(fields[4])
        result = {}
        for state, fine, tail, ibias in cases:
            key = (state, fine, tail)
            if key not in supply:
                raise MeasurementError(f"small_ch{channel}: no operating point for {key}")
            table = read_table(os.path.join(self.sim.run_dir, f"ac_ch{channel}_{state}_f{fine}_t{tail}.txt"),
                               ["zr", "zi"])
            found = resonance(table["time"], table["zr"], table["zi"])
            result[key] = (found.frequency, found.conductance, supply[key] - float(ibias.replace("u", "e-6")))
        return result

    def pulse(self, channel, fine, tail):
        """One pulse of tx_core driven by the modulator: the kick from its first nanosecond, the
        growth-phase frequency from its upper half, and the decay with the tail off and SW1 closed."""
        stop = EDGE + T_HIGH + 4.5e-9
        pclk = f"PULSE(0 {{vdd}} {EDGE} 100p 100p {T_HIGH - 100e-12} 100n)"
        body = self._deck(channel, fine, tail, "10u", pclk, "DC 0", RING.format(stop=stop))
        self.transients += 1
        table = self.sim.run(f"block_ch{channel}_f{fine}_t{tail}", body,
                             ["tank", "vout", "v(xdut.a)", "v(xdut.b)", "supply", "v(tp)", "v(tn)"])
        time, tank, vout = table["time"], table["tank"], table["vout"]
        edges = Edges(time, table["v(xdut.a)"], table["v(xdut.b)"], self.vdd)

        kick = kick_amplitude(time, tank, edges)
        t, env = envelope(time, tank)
        peak = env.max()
        upper = t[(env >= 0.5 * peak) & (t < edges.a_fall)]
        if upper.size < 2 or upper[-1] - upper[0] < 0.3e-9:
            raise MeasurementError(f"block_ch{channel}: the pulse spends under 0.3 ns above half its peak")
        growth = ring_fit(time, tank, upper[0], upper[-1])

        # tail current near the limit, printed against the operating point's that the model takes
        window = (time >= upper[0]) & (time <= edges.a_fall - 0.1e-9)
        current = float(np.trapezoid(table["supply"][window], time[window]) / np.ptp(time[window])) - BIAS

        # decay between half and a tenth of the peak, where t_f is measured
        after = t > edges.a_fall
        start = t[after & (env < 0.5 * peak)]
        stop = t[after & (env < 0.1 * peak)]
        if start.size == 0 or stop.size == 0:
            raise MeasurementError(f"block_ch{channel}: the pulse does not decay to a tenth of its peak")
        decay = ring_fit(time, tank, start[0], stop[0])
        decay_out = ring_fit(time, vout, start[0], stop[0])
        decay_c, decay_r = parallel_tank(decay, COIL)

        # the fitted decay met back at the level where A fell gives the quench delay
        level = float(np.interp(edges.a_fall, t, env))
        edges.quench = start[0] - math.log(level / decay.amplitude) / decay.alpha - edges.a_fall
        if not -QUENCH_EARLY < edges.quench < 1e-9:
            raise MeasurementError(f"block_ch{channel}: quench {edges.quench * 1e12:.0f} ps after A falls")
        shape = edge_times(*envelope(time, vout))
        node_peak = max(float(np.max(table[node])) for node in ("v(tp)", "v(tn)")) - self.vdd
        return {"codes": (fine, tail), "edges": edges, "kick": kick, "cg": capacitance(growth.frequency), "it": current,
                "fall": shape.fall_90_10, "tank_peak": node_peak, "tank_half": float(np.max(np.abs(tank))) / 2,
                "cd": decay_c, "decay_r": decay_r,
                "cc": coupling_time(decay.frequency, decay_out.amplitude / decay.amplitude) / ANTENNA}


class Model:
    """The Verilog-A resonator with the parameters of one channel at the corner. The calibration
    holds the growth and decay capacitances, R_D, the coupling, A's edges and the kick at its
    codes, either from a block pulse or, for the first pass, from the design values."""

    def __init__(self, sim, channel, small, calibration, vdd):
        self.sim = sim
        self.channel = channel
        self.small, self.calibration = small, calibration
        self.vdd = vdd
        self.fine, self.tail = calibration["codes"]
        self.cache = {}
        self.kick = calibration.get("ck", 1e-15)
        self.tank_share = calibration.get("tank_share", 1.0)
        if "kick" in calibration:
            self.kick = 1e-15 * calibration["kick"] / self._kick(self.parameters(self.fine, self.tail))
            self._fit_spread(calibration["fall"])

            # the model has no supply node, so its tank peak over the supply is half its differential
            # peak scaled to what the block pulse's own nodes reached at the same codes
            self.tank_share = calibration["tank_peak"] / self._pulse(self.fine, self.tail)["tank_half"]

    def _fit_spread(self, target):
        """Spread of the quench whose model pulse falls from 90 to 10% in the block pulse's time:
        the nearest of SPREADS, interpolated towards the neighbour on the target's side."""
        edges = self.calibration["edges"]
        falls = []
        for k, spread in enumerate(SPREADS):
            edges.spread = spread
            table = self.run(f"model_ch{self.channel}_spread{k}", self.parameters(self.fine, self.tail),
                             [edges.a_rise], EDGE + T_HIGH + 4.5e-9)
            falls.append(edge_times(*envelope(table["time"], table["v(out)"])).fall_90_10)
        best = min(range(len(SPREADS)), key=lambda k: abs(falls[k] - target))
        edges.spread = SPREADS[best]
        for other in (best - 1, best + 1):
            if 0 <= other < len(SPREADS) and min(falls[best], falls[other]) <= target <= max(falls[best], falls[other]):
                share = (target - falls[best]) / (falls[other] - falls[best])
                edges.spread = SPREADS[best] + share * (SPREADS[other] - SPREADS[best])
                break
        self.fall = (target, falls[best])

    @classmethod
    def design(cls, sim, channel, small, vdd):
        """First pass: the small-signal tank less the design's share at large swing."""
        codes = NOMINAL[channel]
        on, off = small[("on", *codes)], small[("off", *codes)]
        calibration = {"codes": codes, "edges": Edges.design(vdd), "ck": DESIGN["ck"], "cc": DESIGN["cc"],
                       "cg": capacitance(on[0]) * (1 - DESIGN["cg_share"]),
                       "cd": capacitance(off[0]) * (1 - DESIGN["cd_share"]), "rd": DESIGN["rd"],
                       "tank_share": DESIGN["tank_share"]}
        return cls(sim, channel, small, calibration, vdd)

    def parameters(self, fine, tail):
        return parameters(self.small, self.calibration, NOMINAL[self.channel], fine, tail, self.kick, self.vdd)

    def run(self, name, values, starts, stop, step=2e-12, trtol=7):
        card = {key: f"{value:.6g}" for key, value in values.items()}
        body = MODEL.format(**card, a=self.calibration["edges"].pwl(starts), step=step, stop=stop, trtol=trtol)
        return self.sim.run(name, body, ["v(out)", "v(tp)"], cells=False)

    def _kick(self, values):
        edges = self.calibration["edges"]
        table = self.run(f"model_ch{self.channel}_kick", values, [edges.a_rise], edges.a_rise + KICK[1] + 0.1e-9)
        return kick_amplitude(table["time"], table["v(tp)"], edges)

    def single(self, fine, tail):
        """The model's pulse at (fine, tail) with its tank peak over the supply as the trim takes it."""
        entry = self._pulse(fine, tail)
        return {**entry, "tank_peak": entry["tank_half"] * self.tank_share}

    def _pulse(self, fine, tail):
        key = (fine, tail)
        if key not in self.cache:
            edges = self.calibration["edges"]
            kind = "model" if edges.measured else "design"
            table = self.run(f"{kind}_ch{self.channel}_f{fine}_t{tail}", self.parameters(fine, tail),
                             [edges.a_rise], EDGE + T_HIGH + 4.5e-9)
            table["vout"] = table["v(out)"]

            # the model's tank is differential, and each node of the centre-tapped tank swings half of it
            self.cache[key] = {**PulseBench._single(table), "tank_half": float(np.abs(table["v(tp)"]).max()) / 2}
        return self.cache[key]


def kick_amplitude(time, tank, edges):
    """Tank amplitude halfway through the kick window, from the envelope fitted over it."""
    ring = ring_fit(time, tank, edges.a_rise + KICK[0], edges.a_rise + KICK[1])
    return ring.amplitude * math.exp(-ring.alpha * (KICK[1] - KICK[0]) / 2)


def sidelobes(entry):
    return sidelobe_rejection(*entry["spectrum"])


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    sim = Simulator(run_dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT, osdi=[OSDI])
    block = Block(sim, vdd, temp)
    transistor = PulseBench(sim, vdd, temp)
    bits = prbs7()

    widths, swings, centres, lobes, trains = {}, {}, {}, {}, {}
    for channel, target in CHANNELS.items():
        # first pass on design values, then a block pulse at its codes
        small = block.small_signal(channel)
        first = production_trim(Model.design(sim, channel, small, vdd).single, target, NOMINAL[channel],
                                TAIL_UNITS[channel])
        pulse = block.pulse(channel, *first[:2])
        model = Model(sim, channel, small, pulse, vdd)
        print(f"* ch{channel}: block pulse at FINE {first[0]}, TAIL {first[1]}, tail current "
              f"{pulse['it'] * 1e3:.3f} mA near the limit, {small[('on', NOMINAL[channel][0], first[1])][2] * 1e3:.3f} mA "
              f"at the operating point")
        print(f"* ch{channel}: {pulse['edges'].describe()}; 90-10% fall {model.fall[0] * 1e12:.0f} ps in the block "
              f"pulse, {model.fall[1] * 1e12:.0f} ps at the nearest spread of the model")
        print(f"* ch{channel}: tank {pulse['tank_peak'] * 1e3:.0f} mV over the supply in the block pulse, half its "
              f"differential peak {pulse['tank_half'] * 1e3:.0f} mV; the model's trim takes its own half differential "
              f"peak times {model.tank_share:.3f}")

        # trim the model, then one transistor pulse at its codes
        fine, tail, reached, _, _ = production_trim(model.single, target, first[:2], TAIL_UNITS[channel])
        if not reached:
            print(f"* ch{channel}: no tail code of the model reaches 200 mV")
        values = model.parameters(fine, tail)
        print(f"model_ch{channel}_fine = {fine}")
        print(f"model_ch{channel}_tail = {tail}")
        for key, scale, unit in PRINTED:
            print(f"model_ch{channel}_{key}_{unit} = {values[key] * scale:.4g}")
        ours, theirs = model.single(fine, tail), transistor.single(channel, fine, tail)
        describe(channel, fine, tail, ours)
        describe(channel, fine, tail, theirs)

        errors = compare(ours, theirs)
        widths[channel], swings[channel], centres[channel] = errors["bw"], errors["swing"], errors["fc"]
        ours_lobes, theirs_lobes = sidelobes(ours), sidelobes(theirs)
        lobes[channel] = ours_lobes.rejection_db - theirs_lobes.rejection_db
        print(f"* ch{channel} sidelobes, model {ours_lobes.rejection_db:.2f} dB ({ours_lobes.low_rule}, "
              f"{ours_lobes.high_rule}), transistors {theirs_lobes.rejection_db:.2f} dB "
              f"({theirs_lobes.low_rule}, {theirs_lobes.high_rule})")

        # PSD record of a PRBS train on the model
        starts = [pulse["edges"].a_rise + k * PERIOD for k, bit in enumerate(bits) if bit]
        table = model.run(f"prbs_ch{channel}", values, starts, len(bits) * PERIOD, PRBS_STEP, PRBS_TRTOL)
        f, psd = welch_psd(table["time"], table["v(out)"])
        os.remove(os.path.join(run_dir, f"prbs_ch{channel}.txt"))
        kept = f <= SPECTRUM_TOP
        np.savetxt(os.path.join(run_dir, f"psd_ch{channel}.txt"),
                   np.column_stack([f[kept], psd[kept], psd_dbm_mhz(psd[kept])]),
                   header="frequency psd_v2_hz psd_dbm_mhz", comments="")
        train = sidelobe_rejection(f, psd)
        trains[channel] = train.rejection_db
        print(f"* ch{channel} PRBS train: sidelobes {train.rejection_db:.2f} dB, rules {train.low_rule} "
              f"and {train.high_rule}, worst at {train.worst_frequency / 1e6:.0f} MHz")
        print(f"model_ch{channel}_sidelobe_db = {train.rejection_db:.3f}")

    print(f"bw_error_pct = {abs(worst_abs(widths)):.3f}")
    print(f"swing_error_pct = {worst_abs(swings):.3f}")
    print(f"fc_error_mhz = {worst_abs(centres) / 1e6:.3f}")
    print(f"sidelobe_error_db = {worst_abs(lobes):.3f}")
    print(f"sidelobe_db = {worst_min(trains):.3f}")

    transients = block.transients + len(transistor.cache)
    print(f"* {transients} transistor transients, {sim.count - transients} small-signal runs")
    if transients > TRANSIENTS:
        raise MeasurementError(f"{transients} transistor transients, more than {TRANSIENTS}")


if __name__ == "__main__":
    run_bench(main, "model")
