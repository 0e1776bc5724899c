import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from kanrise import MeasurementError, run_bench
from kanrise.symbols import peak_to_peak, startup_time
from kanrise.waveform import crossings, read_table


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "core.txt"), ["vout", "v(en)"])
    time, vout = table["time"], table["vout"]
    edges = crossings(time, table["v(en)"], vdd / 2)
    if len(edges) < 1:
        raise MeasurementError("the enable never rises")
    startup = startup_time(time, vout, edges[0], edges[0] + 5e-9)
    if startup is None:
        raise MeasurementError("the output never reaches 30 mV")
    print(f"startup_ns = {startup * 1e9:.4f}")
    print(f"vpp_mv = {peak_to_peak(time, vout, edges[0], edges[0] + 8e-9) * 1e3:.2f}")


if __name__ == "__main__":
    run_bench(main, "core")
