#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py    extracted core with its parallel fingers merged
# ----------------------------------------------------------------------------
"""Read Magic's flat extraction of the core or of the macro and write it with
every group of parallel MOSFET fingers (same model, length, finger width, gate, body and
diffusion nets) merged into one device of nf fingers, with the junction areas
and perimeters summed. Every other line is kept as written, so the wiring
capacitance is Magic's.

Magic extracts capacitance only. The strap resistances that the layout scripts
compute from their drawn shapes go in as resistors: each side's tank strap
between the tank node and its C bank's top plates, half the return strap
between that bank's switch sources and VSS, and in the macro the run from
each tank node up to its pin.

    python3 scripts/merge_fingers.py [--prefix xcore_] IN.spice STRAPS.txt OUT.spice

The prefix is the core's instance path in a flat extraction of the macro.
"""

import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALE = {"k": 1e3, "": 1.0, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([kmu]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def unfold(lines):
    """Join continuation lines."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def merge(text):
    kept, groups, order = [], {}, []
    for line in unfold(text.splitlines()):
        match = DEVICE.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        values = {key: number(value) for key, value in PARAMETER.findall(rest)}
        if "nf" in values and values["nf"] != 1:
            raise ValueError(f"{name} already has nf={values['nf']}")
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (model, values["l"], values["w"], drain, gate, source, body)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for area in ("ad", "as", "pd", "ps"):
            group[area] += values[area]

    devices = []
    for key in order:
        model, length, finger, drain, gate, source, body = key
        group = groups[key]
        devices.append(f"{group['name']} {drain} {gate} {source} {body} {model} "
                       f"l={length:g} w={finger * group['count']:g} nf={group['count']} "
                       f"ad={group['ad']:g} as={group['as']:g} pd={group['pd']:g} ps={group['ps']:g}")

    end = max(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    return kept[:end] + devices + kept[end:], sum(group["count"] for group in groups.values()), len(devices)


def read_straps(path):
    straps = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            straps[name] = float(value)
    return straps


def add_straps(lines, straps, prefix=""):
    """Split each bank's top plates and switch sources off their nets."""
    banks = {"p": ("OUTP", prefix + "xcbp_"), "n": ("OUTN", prefix + "xcbn_")}
    moved = {side: [0, 0] for side in banks}
    result = []
    for line in lines:
        words = line.split()
        for side, (tank, prefix) in banks.items():
            if len(words) > 3 and "cap_mim" in line and words[1] == tank and words[2].startswith(prefix):
                words[1] = f"{tank}_bank"
                moved[side][0] += 1
            elif len(words) > 5 and "nfet" in line and words[2].startswith(prefix + "gate") \
                    and {words[1], words[3]} & {"VSS"} and any(word.startswith(prefix + "bottom") for word in words[1:4:2]):
                words = [f"VSS_bank{side}" if index in (1, 3) and word == "VSS" else word for index, word in enumerate(words)]
                moved[side][1] += 1
        if line.lower().startswith(".ends"):
            for side, (tank, _) in banks.items():
                if not all(moved[side]):
                    raise ValueError(f"bank {side}: no top plate or switch found to split off")
                tank_ohms = straps[tank.lower()] + straps[f"bank_{tank.lower()}"]
                result.append(f"Rstrap_{tank.lower()} {tank} {tank}_bank {tank_ohms:.4f}")
                result.append(f"Rreturn_{side} VSS_bank{side} VSS {straps['vss_return'] / 2:.4f}")
        result.append(" ".join(words) if words != line.split() else line)
    return result, moved


def add_pin_straps(lines, straps):
    """Move each tank net off its pin, behind the run from the tank node up to the pin."""
    result = []
    for line in lines:
        words = line.split()
        if words and not line.lower().startswith(".subckt") and {"OUTP", "OUTN"} & set(words):
            line = " ".join({"OUTP": "OUTP_tank", "OUTN": "OUTN_tank"}.get(word, word) for word in words)
        if line.lower().startswith(".ends"):
            for tank in ("OUTP", "OUTN"):
                result.append(f"Rpin_{tank.lower()} {tank} {tank}_tank {straps['pin_' + tank.lower()]:.4f}")
        result.append(line)
    return result


def main(argv):
    prefix = ""
    if len(argv) > 2 and argv[1] == "--prefix":
        prefix = argv[2]
        argv = argv[:1] + argv[3:]
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    straps = read_straps(argv[2])
    lines, fingers, devices = merge(Path(argv[1]).read_text())
    lines, moved = add_straps(lines, straps, prefix)
    if "pin_outp" in straps:
        lines = add_pin_straps(lines, straps)
    header = (f"* Generated by scripts/merge_fingers.py from {argv[1]} and {argv[2]}: "
              f"{fingers} fingers merged into {devices} devices, strap resistors added")
    Path(argv[3]).write_text("\n".join([header] + lines) + "\n")
    print(f"merge_fingers: {fingers} MOSFET fingers merged into {devices} devices; "
          + ", ".join(f"bank {side}: {plates} plates and {switches} switches behind their straps"
                      for side, (plates, switches) in moved.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
