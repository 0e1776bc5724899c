import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from kanrise import run_bench
from kanrise.spectrum import band_edges, energy_spectrum
from kanrise.symbols import peak_to_peak
from kanrise.waveform import read_run


def pulse(time, vout, edge):
    inside = (time >= edge - 1e-9) & (time <= edge + 9e-9)
    f, density = energy_spectrum(time[inside], vout[inside])
    return peak_to_peak(time, vout, edge - 1e-9, edge + 9e-9), band_edges(f, density).centre


def main():
    time, vout, edges = read_run("wake.txt", 3)

    first_vpp, first_fc = pulse(time, vout, edges[0])
    third_vpp, third_fc = pulse(time, vout, edges[2])
    print(f"* first pulse {first_vpp * 1e3:.1f} mV at {first_fc / 1e6:.1f} MHz, "
          f"third {third_vpp * 1e3:.1f} mV at {third_fc / 1e6:.1f} MHz")
    print(f"swing_change_pct = {abs(first_vpp / third_vpp - 1) * 100:.3f}")
    print(f"fc_change_mhz = {abs(first_fc - third_fc) / 1e6:.3f}")


if __name__ == "__main__":
    run_bench(main, "wake")
