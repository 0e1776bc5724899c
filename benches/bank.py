import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kanrise import MeasurementError, run_bench
from kanrise.bank import BITS, bank_steps
from kanrise.ngspice import Simulator
from kanrise.pulse import CHANNELS

COARSE = {1: (1, 1), 2: (0, 1), 3: (0, 0)}
FINE = [f"FE{bit}" for bit in reversed(range(BITS * len(CHANNELS)))]
PORTS = ["IBIAS", "A", "B", "K", "KB", "CB1", "CB0", *FINE, "TE1", "TE0", "TP", "TN", "OUTP", "OUTN", "VDD", "VSS"]

# tx_core with its tail off and SW1 open (A high, no bias current), the tank held at VDD as the coil's
# centre tap holds it, and a current into TP against TN
DECK = """.temp {temp}
.param vdd={vdd} cb1={cb1} cb0={cb0} {fine_params}
VDD VDD 0 {{vdd}}
VA A 0 {{vdd}}
VB B 0 0
VK K 0 {{vdd}}
VKB KB 0 0
VTE1 TE1 0 0
VTE0 TE0 0 0
RBIAS VDD IBIAS 10meg
VCB1 CB1 0 {{cb1 * vdd}}
VCB0 CB0 0 {{cb0 * vdd}}
{fine_sources}
XDUT {ports} tx_core
* feeds that hold TP and TN at VDD and are open at the channel's frequency
LFP VDD TP 1
LFN VDD TN 1
RANT OUTP OUTN 100
RAP OUTP 0 10k
RAN OUTN 0 10k
ISTIM TN TP DC 0 AC 1
.control
set numdgt=12
{cases}.endc
"""

CASE = """{alter}reset
ac lin 1 {frequency} {frequency}
let cdiff = imag(1 / (v(tp) - v(tn))) / (2 * pi * frequency)
echo "case {label}"
print cdiff
"""


def cases(channel):
    """All bits off, then each bit of the channel alone: (label, fine bits on)."""
    first = BITS * (channel - 1)
    return [("off", set())] + [(f"bit{bit}", {first + bit}) for bit in range(BITS)]


def deck(channel, vdd, temp):
    cb1, cb0 = COARSE[channel]
    names = [name.lower() for name in FINE]
    control = ""
    for label, on in cases(channel):
        alter = "".join(f"alterparam {name} = {int(int(name[2:]) in on)}\n" for name in names)
        control += CASE.format(alter=alter, frequency=CHANNELS[channel], label=label)
    return DECK.format(temp=temp, vdd=vdd, cb1=cb1, cb0=cb0, fine_params=" ".join(f"{n}=0" for n in names),
                       fine_sources="\n".join(f"V{p} {p} 0 {{{p.lower()} * vdd}}" for p in FINE),
                       ports=" ".join("0" if p == "VSS" else p for p in PORTS), cases=control)


def read_cases(output, channel):
    """Capacitance of each case that the deck printed, in F."""
    found = {}
    for label, value in re.findall(r"^case (\S+)\s*\n\s*cdiff\s*=\s*([^,\s]+)", output, re.M):
        try:
            found[label] = float(value)
        except ValueError:
            raise MeasurementError(f"bank_ch{channel}: unreadable capacitance {value!r} for {label}") from None
    missing = [label for label, _ in cases(channel) if label not in found]
    if missing:
        raise MeasurementError(f"bank_ch{channel}: no capacitance for {', '.join(missing)}")
    return found


def check_ports(netlist):
    with open(netlist) as handle:
        match = re.search(r"^\.subckt\s+tx_core\s+(.*)$", handle.read(), re.M | re.I)
    if not match or match.group(1).split() != PORTS:
        raise MeasurementError(f"{netlist}: tx_core's ports are not those of the 7-bit banks")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    check_ports(netlist)
    sim = Simulator(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], netlist, ROOT)

    worst, negative = 0.0, 0
    for channel in CHANNELS:
        found = read_cases(sim.execute(f"bank_ch{channel}", deck(channel, vdd, temp)), channel)
        weights = [found[f"bit{bit}"] - found["off"] for bit in range(BITS)]
        steps = bank_steps(found["off"], weights)
        print(f"bank_off_ch{channel}_ff = {found['off'] * 1e15:.4f}")
        for bit, weight in enumerate(weights):
            print(f"bank_w{bit}_ch{channel}_ff = {weight * 1e15:.4f}")
        print(f"bank_lsb_ch{channel}_mhz = {steps.lsb / 1e6:.4f}")
        print(f"bank_dnl_ch{channel}_lsb = {steps.worst_dnl:.4f}")
        print(f"bank_negative_ch{channel} = {steps.negative}")
        print(f"* ch{channel}: largest DNL {steps.dnl[steps.worst_code]:+.3f} LSB from code {steps.worst_code} "
              f"to {steps.worst_code + 1}, bit weights over bit 4's "
              + ", ".join(f"{weight / weights[4]:.4f}" for weight in weights))
        worst = max(worst, steps.worst_dnl)
        negative += steps.negative

    print(f"bank_dnl_lsb = {worst:.4f}")
    print(f"bank_negative_steps = {negative}")


if __name__ == "__main__":
    run_bench(main, "bank")
