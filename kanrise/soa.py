import re

from . import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
EXCESS = re.compile(rf"OSDI\(debug\) (\S+): PSP103VA: (V[dgsb]{{2}})=({NUMBER}) has exceeded (V[dgsb]{{2}})_max={NUMBER}$")
RESISTOR = re.compile(r"OSDI\(debug\) (\S+): WARNING: (V\(\w+,\w+\)) voltage is greater than specified by vmax$")
TRANSIENT = "Initial Transient Solution"


def soa_excesses(path, transient=False):
    """Devices named by the kit's SWSOA check in an ngspice log, as {device: {pair: largest |V|}}.

    The check prints at every model evaluation, so a device is counted once however often it is named.
    The Newton steps of an operating point swing far past any real voltage and name most devices,
    so with transient only the lines after the transient's initial solution count. The kit's
    resistors print their own vmax warning without a value, kept as the pair with 0."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"no ngspice log: {error}") from None
    if not any(line.startswith("Circuit: ") for line in lines):
        raise MeasurementError(f"{path}: not an ngspice log")

    # no analysis means no evaluation, and an empty result would read as a pass
    if not any(line.startswith("Doing analysis at TEMP") for line in lines):
        raise MeasurementError(f"{path}: no analysis ran")
    if any(re.search(r"simulation\(s\) aborted|no simulations run", line) for line in lines):
        raise MeasurementError(f"{path}: the simulation stopped")

    if transient:
        marks = [index for index, line in enumerate(lines) if line.startswith(TRANSIENT)]
        if not marks:
            raise MeasurementError(f"{path}: no transient solution")
        lines = lines[marks[0]:]

    devices = {}
    for line in lines:
        if not line.startswith("OSDI(debug)"):
            continue
        resistor = RESISTOR.match(line.strip())
        if resistor:
            devices.setdefault(resistor.group(1), {}).setdefault(resistor.group(2), 0.0)
            continue
        match = EXCESS.match(line.strip())
        if not match or match.group(2) != match.group(4):
            raise MeasurementError(f"{path}: unreadable line {line!r}")
        device, pair, value = match.group(1), match.group(2), abs(float(match.group(3)))
        pairs = devices.setdefault(device, {})
        pairs[pair] = max(pairs.get(pair, 0.0), value)
    return devices
