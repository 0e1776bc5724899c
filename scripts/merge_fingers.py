#!/usr/bin/env python3
import re
import sys

MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    """Fingers merge when they share model, gate, bulk, length, finger width and the pair of
    diffusion nets, in either order. Widths, junction areas and perimeters add up and ng counts the fingers.
    Every other line is kept. Returns (merged text, MOSFET instances before, after)."""
    out, groups, order, before = [], {}, [], 0
    for line in logical_lines(text):
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOSFETS:
            out.append(line)
            continue
        before += 1
        drain, gate, source, bulk, model = fields[1:6]
        params = dict(item.split("=", 1) for item in fields[6:])
        extra = {key: value for key, value in params.items() if key not in SUMMED + ("l", "ng", "m")}
        if params.get("m", "1") != "1":
            raise ValueError(f"multiplier on a finger: {line}")
        fingers = int(params.get("ng", "1"))
        finger = round(number(params["w"]) / fingers * 1e9)
        key = (model, gate, bulk, params["l"], finger, tuple(sorted((drain, source))), tuple(sorted(extra.items())))
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "ng": 0,
                           "values": dict.fromkeys(SUMMED, 0.0), "slot": len(out)}
            order.append(key)
            out.append(None)
        group = groups[key]
        group["ng"] += fingers
        values = group["values"]
        values["w"] += number(params["w"])
        swapped = drain != group["drain"]
        values["ad"] += number(params.get("as" if swapped else "ad", "0"))
        values["as"] += number(params.get("ad" if swapped else "as", "0"))
        values["pd"] += number(params.get("ps" if swapped else "pd", "0"))
        values["ps"] += number(params.get("pd" if swapped else "ps", "0"))

    for index, key in enumerate(order):
        model, gate, bulk, length, _, _, extra = key
        group = groups[key]
        values = group["values"]
        sizes = " ".join(f"{name}={values[name]:.6g}" for name in SUMMED)
        rest = " ".join(f"{name}={value}" for name, value in extra)
        out[group["slot"]] = (f"XM{index} {group['drain']} {gate} {group['source']} {bulk} {model} "
                              f"{sizes} l={length} ng={group['ng']} {rest}").rstrip()
    return "\n".join(out) + "\n", before, len(order)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED MERGED")
    with open(sys.argv[1]) as handle:
        text = handle.read()
    merged, before, after = merge(text)
    with open(sys.argv[2], "w") as handle:
        handle.write("* made by scripts/merge_fingers.py from the extraction by signoff extract\n" + merged)
    print(f"{sys.argv[2]}: {before} MOSFET instances merged into {after}")


if __name__ == "__main__":
    main()
