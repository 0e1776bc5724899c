import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kanrise import MeasurementError, run_bench
from kanrise.envelope import edge_times, envelope
from kanrise.ngspice import Simulator
from kanrise.spectrum import band_edges, energy_spectrum
from kanrise.symbols import off_on_db, peak_to_peak, startup_time, window_energy
from kanrise.trim import production_trim, worst_abs, worst_min
from kanrise.waveform import crossings

CHANNELS = {1: 3494.4e6, 2: 3993.6e6, 3: 4492.8e6}
BAND = {1: 0, 2: 1, 3: 2}
T_HIGH = 2.9e-9
T_TOLERANCE = 0.2e-9
PERIOD = 100e-9
EDGE = 0.45e-9
TRIM_VDD, TRIM_TEMP = 1.2, 27.0
TRIM_PULSES = 6
SPECTRUM_TOP = 12e9

# typical trimmed codes (FINE, TAIL), where every die's search starts
NOMINAL = {1: (3, 2), 2: (3, 1), 3: (3, 1)}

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
tran {step} {stop} 0 {step}
let vout = v(outp) - v(outn)
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ vout v(xfix.pclk) supply{saves}
.endc
"""


class PulseBench:
    def __init__(self, simulator, vdd, temp, step_scale=1.0):
        self.sim = simulator
        self.vdd, self.temp = vdd, temp
        self.step_scale = step_scale
        self.cache = {}
        self.includes = "\n".join(simulator.include(p) for p in
                                  ("spice/kanrise_tx.spice", "spice/coil.spice", "benches/fixture.spice"))

    def _run(self, kind, channel, fine, tail, thi, vdd, temp, probes=()):
        key = (kind, channel, fine, tail, round(thi * 1e12), vdd, temp, tuple(probes))
        if key in self.cache:
            return self.cache[key]

        # single pulses at a fixed 2 ps, period runs on truncation error up to 50 ps
        if kind == "periods":
            step, trtol, stop, second = 50e-12 * self.step_scale, self.step_scale, 3 * PERIOD, 0
        else:
            step, trtol, stop, second = 2e-12 * self.step_scale, 7, EDGE + thi + 4.5e-9, 1
        saves = "".join(f" v({node})" for node in probes)
        body = DECK.format(includes=self.includes, temp=temp, vdd=vdd, band=BAND[channel], fine=fine,
                           tail=tail, thi=thi, second=second, edge=EDGE, step=step, trtol=trtol, stop=stop,
                           saves=saves)
        name = f"{kind}_ch{channel}_f{fine}_t{tail}_h{round(thi * 1e12)}_v{vdd:g}_T{temp:g}"
        table = self.sim.run(name, body, ["vout", "v(xfix.pclk)", "supply", *(f"v({node})" for node in probes)])
        if kind == "single":
            result = self._single(table)
        elif kind == "periods":
            result = self._periods(table, vdd)
        else:
            result = {node: (float(table[f"v({node})"].min()), float(table[f"v({node})"].max())) for node in probes}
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
        return {"vpp": min(peak_to_peak(time, vout, *windows[k]) for k in (0, 2)),
                "energy": vdd * charge / 2, "off_on": off_on_db(off, on[0]),
                "startup": startup_time(time, vout, edge, edge + 20e-9)}

    def single(self, channel, fine, tail, thi=T_HIGH, trim=False):
        vdd, temp = (TRIM_VDD, TRIM_TEMP) if trim else (self.vdd, self.temp)
        return self._run("single", channel, fine, tail, thi, vdd, temp)

    def stress(self, channel, fine, tail, probes):
        """Lowest and highest voltage of each probed node over a single pulse at the corner."""
        return self._run("stress", channel, fine, tail, T_HIGH, self.vdd, self.temp, probes)

    def periods(self, channel, fine, tail):
        return self._run("periods", channel, fine, tail, T_HIGH, self.vdd, self.temp)

    def trim(self, channel, full=True):
        """Production trim of one channel at 1.2 V and 27 C, see kanrise.trim.production_trim."""
        first = self.sim.count
        result = production_trim(lambda fine, tail: self.single(channel, fine, tail, trim=True),
                                 CHANNELS[channel], NOMINAL[channel], full)
        pulses = self.sim.count - first
        print(f"* ch{channel}: trim took {pulses} pulses")
        if pulses > TRIM_PULSES:
            raise MeasurementError(f"channel {channel}: trim took {pulses} pulses, more than {TRIM_PULSES}")
        return result


def describe(channel, fine, code, entry):
    print(f"* ch{channel} fine {fine} tail {code}: vpp {entry['vpp'] * 1e3:.1f} mV, "
          f"t_r {entry['t_r'] * 1e9:.3f} ns, t_f {entry['t_f'] * 1e9:.3f} ns, ratio {entry['ratio']:.3f}, "
          f"10-90 {entry['rise_10_90'] * 1e9:.3f}/{entry['fall_90_10'] * 1e9:.3f} ns, "
          f"fc {entry['fc'] / 1e6:.1f} MHz")


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    typical = os.environ.get("SIGNOFF_CORNER") == "typ"
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    bench = PulseBench(Simulator(run_dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT),
                       vdd, temp)

    errors, widths, widths_long, vpps, energies, off_ons, bottoms, tops, steps = {}, {}, {}, {}, {}, {}, {}, {}, {}
    for channel, target in CHANNELS.items():
        fine, tail, reached, measured, scanned = bench.trim(channel, full=not sample)
        residual = bench.single(channel, fine, tail, trim=True)["fc"] - target
        print(f"trim_ch{channel}_fine = {fine}")
        print(f"trim_ch{channel}_tail = {tail}")
        print(f"trim_ch{channel}_residual_mhz = {residual / 1e6:.2f}")
        if not reached:
            print(f"* channel {channel}: no tail code reaches 200 mV at the trim conditions")
        for code in sorted(measured):
            describe(channel, scanned, code, measured[code])

        # tail rows, from the codes that the search measured at the ends of the span
        if not sample:
            bottoms[channel] = measured[0]["ratio"]
            tops[channel] = measured[3]["ratio"]
        if typical and not sample:
            codes = range(max(tail - 1, 0), min(tail + 2, 4))
            neighbours = [bench.single(channel, fine, code, trim=True) for code in codes]
            steps[channel] = max(b["vpp"] / a["vpp"] for a, b in zip(neighbours, neighbours[1:]))

        nominal = bench.single(channel, fine, tail)
        errors[channel] = nominal["fc"] - target
        widths[channel] = nominal["bw"]
        print(f"fc_error_ch{channel}_mhz = {errors[channel] / 1e6:.2f}")
        print(f"bw_ch{channel}_mhz = {widths[channel] / 1e6:.2f}")
        if channel == 1:
            print(f"f_low_ch1_mhz = {nominal['f_low'] / 1e6:.2f}")
        if sample:
            continue

        widths_long[channel] = bench.single(channel, fine, tail, thi=T_HIGH + T_TOLERANCE)["bw"]
        print(f"bw_long_ch{channel}_mhz = {widths_long[channel] / 1e6:.2f}")
        if channel == 1:
            short = bench.single(channel, fine, tail, thi=T_HIGH - T_TOLERANCE)
            print(f"f_low_short_ch1_mhz = {short['f_low'] / 1e6:.2f}")
        periods = bench.periods(channel, fine, tail)
        vpps[channel], energies[channel], off_ons[channel] = periods["vpp"], periods["energy"], periods["off_on"]
        print(f"* ch{channel}: vpp {vpps[channel] * 1e3:.1f} mV, energy {energies[channel] * 1e12:.2f} pJ, "
              f"off/on {off_ons[channel]:.1f} dB")

    print(f"fc_error_worst_mhz = {worst_abs(errors) / 1e6:.2f}")
    print(f"bw_worst_mhz = {worst_min(widths) / 1e6:.2f}")
    if not sample:
        print(f"tr_tf_bottom = {worst_min(bottoms):.3f}")
        print(f"tr_tf_top = {max(tops.values()):.3f}")
        print(f"vpp_mv = {worst_min(vpps) * 1e3:.2f}")
        print(f"energy_pj = {max(energies.values()) * 1e12:.3f}")
        print(f"off_on_db = {max(off_ons.values()):.2f}")
    if steps:
        print(f"tail_step_ratio = {max(steps.values()):.3f}")
    print(f"* {bench.sim.count} ngspice runs")


if __name__ == "__main__":
    run_bench(main, "pulse")
