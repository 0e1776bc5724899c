import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kanrise import MeasurementError, run_bench
from kanrise.ngspice import Simulator
from kanrise.pulse import (CHANNELS, T_HIGH, T_TOLERANCE, PulseBench, describe, neighbour_codes,
                           shape_figures, tail_bracket, tail_step)
from kanrise.spectrum import fcc_margin, hrp_mask_margin
from kanrise.stress import LIMIT, over_limit
from kanrise.trim import MIN_VPP, TANK_PEAK_MAX, worst_abs, worst_max, worst_min

# centring budget by which the spectrum is moved each way against the mask
MASK_SHIFT = 10e6


def long_only(bench):
    """The production trim of each channel and the bandwidth of its pulse at the longest PCLK high
    time, for rows that need no other figure at their conditions."""
    for channel in CHANNELS:
        fine, tail, _, _, _ = bench.trim(channel)
        print(f"trim_ch{channel}_fine = {fine}")
        print(f"trim_ch{channel}_tail = {tail}")
        long = bench.single(channel, fine, tail, thi=T_HIGH + T_TOLERANCE)
        print(f"bw_long_ch{channel}_mhz = {long['bw'] / 1e6:.2f}")
    print(f"* {bench.sim.count} ngspice runs")


def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["--long"]):
        raise MeasurementError(f"unknown arguments {arguments}, expected none or --long")
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    typical = os.environ.get("SIGNOFF_CORNER") == "typ"
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    bench = PulseBench(Simulator(run_dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT),
                       vdd, temp)
    if arguments:
        long_only(bench)
        return

    errors, widths, widths_long, vpps, energies, off_ons = {}, {}, {}, {}, {}, {}
    scans, neighbours, masks, masks_long, masks_short, masks_shift = {}, {}, {}, {}, {}, {}
    fccs, tanks, droops, rings, stressed, worst_stress, checked = {}, {}, {}, {}, {}, {}, {}
    masks_centred = {}
    for channel, target in CHANNELS.items():
        fine, tail, reached, measured, scanned = bench.trim(channel, full=not sample)
        residual = bench.single(channel, fine, tail, trim=True)["fc"] - target
        print(f"trim_ch{channel}_fine = {fine}")
        print(f"trim_ch{channel}_tail = {tail}")
        print(f"trim_ch{channel}_residual_mhz = {residual / 1e6:.2f}")
        if not reached:
            print(f"* channel {channel}: no tail code lies between {MIN_VPP * 1e3:.0f} mV of swing and "
                  f"{TANK_PEAK_MAX * 1e3:.0f} mV of tank peak over the supply at the trim conditions, "
                  f"TAIL {tail} is the nearest")
        for code in sorted(measured):
            describe(channel, scanned, code, measured[code])

        # tail rows, from the codes that the search measured at the ends of the span
        if not sample:
            scans[channel] = measured
        if typical and not sample:
            neighbours[channel] = [bench.single(channel, fine, code, trim=True)["vpp"] for code in neighbour_codes(tail)]

        nominal = bench.corner(channel, fine, tail)
        errors[channel] = nominal["fc"] - target
        widths[channel] = nominal["bw"]
        print(f"fc_error_ch{channel}_mhz = {errors[channel] / 1e6:.2f}")
        print(f"bw_ch{channel}_mhz = {widths[channel] / 1e6:.2f}")
        if channel == 1:
            print(f"f_low_ch1_mhz = {nominal['f_low'] / 1e6:.2f}")

        # transmit masks and the tank at the corner's own supply
        mask = hrp_mask_margin(*nominal["spectrum"], target)
        masks[channel] = mask.margin_db
        masks_shift[channel] = min(hrp_mask_margin(*nominal["spectrum"], target, shift).margin_db
                                   for shift in (-MASK_SHIFT, MASK_SHIFT))
        fcc = fcc_margin(*nominal["spectrum"])
        fccs[channel] = fcc.margin_db
        tanks[channel] = nominal["tank_peak"]
        print(f"mask_margin_ch{channel}_db = {masks[channel]:.2f}")

        # terminal differences of every MOSFET in the macro over the corner pulse
        over = over_limit(nominal["stress"])
        stressed[channel] = len(over)
        worst_stress[channel] = nominal["stress"][0][2]
        checked[channel] = len(nominal["soa"])
        path, pair, value = nominal["stress"][0]
        print(f"* ch{channel}: {len(nominal['stress'])} MOSFETs, {len(over)} over {LIMIT} V, largest "
              f"{value:.3f} V ({pair} of {path}); the kit's check names {checked[channel]}"
              + "".join(f", {device}" for device in sorted(nominal["soa"])))
        print(f"* ch{channel}: mask worst at {(mask.frequency - target) / 1e6:+.0f} MHz, "
              f"{masks_shift[channel]:.2f} dB moved by {MASK_SHIFT / 1e6:g} MHz; FCC comb line "
              f"{fccs[channel]:.2f} dB under the limit at {fcc.frequency / 1e6:.0f} MHz; tank "
              f"{tanks[channel] * 1e3:.0f} mV over the supply")

        # the pulse's shape: centred mask margin, carrier by phase, edges
        shape = shape_figures(channel, nominal)
        masks_centred[channel] = shape[f"mask_margin_centred_ch{channel}_db"]
        for name, value in shape.items():
            print(f"{name} = {value:.3f}" if name.endswith("_ns") else f"{name} = {value:.2f}")
        carrier = nominal["carrier"]
        phases = []
        for phase in ("early", "late", "quench", "decay"):
            read = getattr(carrier, phase)
            phases.append(f"{phase} {(read.frequency - target) / 1e6:+.1f} MHz at {read.time * 1e9:.3f} ns "
                          f"({read.periods} period{'s' if read.periods > 1 else ''})")
        print(f"* ch{channel}: centred on the channel the mask margin is {masks_centred[channel]:.2f} dB; carrier "
              f"{', '.join(phases)}; envelope peak at {carrier.peak_time * 1e9:.3f} ns, A down to a tenth at "
              f"{carrier.quench_time * 1e9:.3f} ns; rise {nominal['rise_10_90'] * 1e9:.3f} ns and fall "
              f"{nominal['fall_90_10'] * 1e9:.3f} ns (10 to 90%); {nominal['end_share']:.2%} of the peak left at the stop")
        if sample:
            continue

        long = bench.single(channel, fine, tail, thi=T_HIGH + T_TOLERANCE)
        widths_long[channel] = long["bw"]
        masks_long[channel] = hrp_mask_margin(*long["spectrum"], target).margin_db
        print(f"bw_long_ch{channel}_mhz = {widths_long[channel] / 1e6:.2f}")
        short = bench.single(channel, fine, tail, thi=T_HIGH - T_TOLERANCE)
        masks_short[channel] = hrp_mask_margin(*short["spectrum"], target).margin_db
        if channel == 1:
            print(f"f_low_short_ch1_mhz = {short['f_low'] / 1e6:.2f}")
        print(f"* ch{channel}: mask {masks_long[channel]:.2f} dB at the longest PCLK high time, "
              f"{masks_short[channel]:.2f} dB at the shortest")

        periods = bench.periods(channel, fine, tail)
        vpps[channel], energies[channel], off_ons[channel] = periods["vpp"], periods["energy"], periods["off_on"]
        droops[channel], rings[channel] = periods["droop"], periods["ring"]
        print(f"* ch{channel}: vpp {vpps[channel] * 1e3:.1f} mV, energy {energies[channel] * 1e12:.2f} pJ, "
              f"off/on {off_ons[channel]:.1f} dB, supply droop {droops[channel] * 1e3:.1f} mV, "
              f"ring {rings[channel] * 1e3:.1f} mV")

    print(f"fc_error_worst_mhz = {worst_abs(errors) / 1e6:.2f}")
    print(f"bw_worst_mhz = {worst_min(widths) / 1e6:.2f}")
    print(f"mask_margin_db = {worst_min(masks):.2f}")
    print(f"mask_margin_shift_db = {worst_min(masks_shift):.2f}")
    print(f"mask_margin_centred_db = {worst_min(masks_centred):.2f}")
    print(f"fcc_margin_db = {worst_min(fccs):.2f}")
    print(f"tank_peak_v = {worst_max(tanks):.3f}")
    print(f"stress_devices = {worst_max(stressed)}")
    print(f"stress_worst_v = {worst_max(worst_stress):.3f}")
    print(f"soa_devices = {worst_max(checked)}")
    if not sample:
        bottom, top = tail_bracket(scans)
        print(f"tr_tf_bottom = {bottom:.3f}")
        print(f"tr_tf_top = {top:.3f}")
        print(f"vpp_mv = {worst_min(vpps) * 1e3:.2f}")
        print(f"energy_pj = {worst_max(energies) * 1e12:.3f}")
        print(f"off_on_db = {worst_max(off_ons):.2f}")
        print(f"mask_margin_long_db = {worst_min(masks_long):.2f}")
        print(f"mask_margin_short_db = {worst_min(masks_short):.2f}")
        print(f"droop_mv = {worst_max(droops) * 1e3:.2f}")
        print(f"supply_ring_mv = {worst_max(rings) * 1e3:.2f}")
    if neighbours:
        print(f"tail_step_ratio = {tail_step(neighbours):.3f}")
    print(f"* {bench.sim.count} ngspice runs")


if __name__ == "__main__":
    run_bench(main, "pulse")
