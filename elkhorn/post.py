# ----------------------------------------------------------------------------
# post.py    figures from the benches' raw files
# ----------------------------------------------------------------------------
"""Run as `python3 -m elkhorn.post BENCH [FOLDER]` after a bench's deck. FOLDER
defaults to $SIGNOFF_DIR. Figures are printed as `name = value` lines; any
defect in a raw file or a measurement ends the run with a non-zero status."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import raw
from .measure import MeasureError, compression_point, open_volts, resonance, rlc_fit, tone, worst

# ----------------------------------------------------------------------------
# bench timing, shared with the decks
# ----------------------------------------------------------------------------
# Every window is a whole number of 40 ns periods, so that all tones on the
# 25 MHz grid land on DFT bins.
LO_HZ = 2.0e9
RF_A_HZ = 2.2e9
RF_B_HZ = 2.15e9
CONV_TONES_HZ = (2.125e9, 2.15e9, 2.175e9, 2.2e9, 2.225e9)
CONV_WINDOW = (40e-9, 120e-9)
P1DB_LEVELS_DBM = (-40,) + tuple(range(-17, -7))
P1DB_WINDOWS = ((60e-9, 100e-9),) + tuple((139e-9 + 70e-9 * step, 179e-9 + 70e-9 * step) for step in range(10))
ISO_WINDOW = (40e-9, 80e-9)
MAIN_WINDOWS = {"a": (1200e-9, 1280e-9), "b": (1480e-9, 1560e-9)}
CG_LIMITS_DB = {"a": 5.0, "b": 0.0}
RAMP_END = 1000e-9


def _print(name, value):
    print(f"{name} = {value:.6g}")


def _differential(plot, positive, negative):
    return plot[f"v({positive})"] - plot[f"v({negative})"]


# ----------------------------------------------------------------------------
# ac
# ----------------------------------------------------------------------------
def ac(folder):
    widths = {}
    for setting in ("a", "b"):
        plot = raw.read_one(folder / f"ac_{setting}.raw")
        freq = np.real(plot["frequency"])
        gain = _differential(plot, "ifp", "ifn") / _differential(plot, "rfp", "rfn")
        centre, width, top = resonance(freq, np.abs(gain))
        widths[setting] = width
        _print(f"centre_{setting}_mhz", centre / 1e6)
        _print(f"bw_{setting}_mhz", width / 1e6)
        _print(f"held_gain_{setting}_db", 20 * math.log10(top))
    _print("bw_match_pct", 100 * abs(widths["a"] - widths["b"]) / ((widths["a"] + widths["b"]) / 2))


# ----------------------------------------------------------------------------
# conv
# ----------------------------------------------------------------------------
def conversion_gains(plot, start, stop, tones):
    """{RF tone: IF amplitude over RF amplitude at the input pins}."""
    time = np.real(plot["time"])
    rf = _differential(plot, "rfp", "rfn")
    out = _differential(plot, "ifp", "ifn")
    gains = {}
    for rf_hz in tones:
        rf_amp, _ = tone(time, rf, rf_hz, start, stop)
        if_amp, _ = tone(time, out, rf_hz - LO_HZ, start, stop)
        if rf_amp <= 0:
            raise MeasureError(f"no RF tone at {rf_hz:g} Hz on the input pins")
        gains[rf_hz] = if_amp / rf_amp
    return gains


def conv(folder):
    for setting, main_hz, fitted in (("a", RF_A_HZ, CONV_TONES_HZ[2:]), ("b", RF_B_HZ, CONV_TONES_HZ[:3])):
        plot = raw.read_one(folder / f"conv_{setting}.raw")
        gains = conversion_gains(plot, *CONV_WINDOW, CONV_TONES_HZ)
        _print(f"cg_{setting}_db", 20 * math.log10(gains[main_hz]))
        centre, width, _ = rlc_fit([hz - LO_HZ for hz in fitted], [gains[hz] for hz in fitted])
        _print(f"centre_{setting}_mhz", centre / 1e6)
        _print(f"bw_{setting}_mhz", width / 1e6)


# ----------------------------------------------------------------------------
# p1db
# ----------------------------------------------------------------------------
def p1db(folder):
    points, peaks = [], []
    for setting, rf_hz in (("a", RF_A_HZ), ("b", RF_B_HZ)):
        plot = raw.read_one(folder / f"p1db_{setting}.raw")
        time = np.real(plot["time"])
        rf = _differential(plot, "rfp", "rfn")
        out = _differential(plot, "ifp", "ifn")
        gains = []
        for level, (start, stop) in zip(P1DB_LEVELS_DBM, P1DB_WINDOWS):
            rf_amp, _ = tone(time, rf, rf_hz, start, stop)
            if_amp, _ = tone(time, out, rf_hz - LO_HZ, start, stop)
            gains.append(20 * math.log10(if_amp / rf_amp))
            if level == -14:
                inside = (time >= start) & (time <= stop)
                vdd = float(np.median(np.real(plot["v(vdd)"])[inside]))
                tank = np.maximum(np.real(plot["v(xdut.outp)"]), np.real(plot["v(xdut.outn)"]))[inside]
                peaks.append(float(np.max(tank)) - vdd)
        point, reached = compression_point(P1DB_LEVELS_DBM[1:], gains[1:], gains[0])
        if not reached:
            print(f"note: setting {setting.upper()} did not compress by 1 dB up to {point:g} dBm; the top level is given")
        _print(f"p1db_{setting}_dbm", point)
        _print(f"small_gain_{setting}_db", gains[0])
        points.append(point)
    _print("p1db_dbm", worst(points, "min"))
    _print("tank_peak_v", worst(peaks, "max"))


# ----------------------------------------------------------------------------
# iso
# ----------------------------------------------------------------------------
def iso(folder):
    isolations = []
    for setting in ("a", "b"):
        plot = raw.read_one(folder / f"iso_{setting}.raw")
        time = np.real(plot["time"])
        lo = _differential(plot, "lop", "lon")
        out = _differential(plot, "ifp", "ifn")
        lo_amp, _ = tone(time, lo, LO_HZ, *ISO_WINDOW)
        leak, _ = tone(time, out, LO_HZ, *ISO_WINDOW)
        value = 20 * math.log10(lo_amp / leak) if leak > 0 else math.inf
        _print(f"lo_if_{setting}_db", value)
        isolations.append(value)
    _print("lo_if_db", worst(isolations, "min"))


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def committed_codes(path):
    """{setting: (C code, R code)} from the generated ip/codes.spice."""
    text = Path(path).read_text()
    codes = {}
    for setting in ("a", "b"):
        found = [re.search(rf"\bcode_{bank}_{setting}\s*=\s*(\d+)", text) for bank in ("c", "r")]
        if not all(found):
            raise MeasureError(f"{path} lacks the codes of setting {setting.upper()}")
        codes[setting] = tuple(int(match[1]) for match in found)
    return codes


def pin_code(plot, bank, bits, start, stop):
    """The code on the pins, each bit read at mid-supply over the window."""
    time = np.real(plot["time"])
    inside = (time >= start) & (time <= stop)
    supply = np.real(plot["v(vdd)"])[inside]
    code = 0
    for bit in range(bits):
        level = np.real(plot[f"v({bank}{bit})"])[inside] / supply
        if np.any((level > 0.1) & (level < 0.9)):
            raise MeasureError(f"pin {bank}{bit} is neither low nor high in the window from {start:g} s")
        code |= int(level[0] > 0.5) << bit
    return code


def main_bench(folder, codes_file=Path(__file__).resolve().parent.parent / "ip" / "codes.spice"):
    plot = raw.read_one(folder / "main.raw")
    expected = committed_codes(codes_file)
    margins = []
    for setting, rf_hz in (("a", RF_A_HZ), ("b", RF_B_HZ)):
        held = (pin_code(plot, "c", 6, *MAIN_WINDOWS[setting]), pin_code(plot, "r", 5, *MAIN_WINDOWS[setting]))
        if held != expected[setting]:
            raise MeasureError(f"the logic put codes C {held[0]} R {held[1]} on the banks in setting "
                               f"{setting.upper()}, not the committed C {expected[setting][0]} R {expected[setting][1]}")
        gain = conversion_gains(plot, *MAIN_WINDOWS[setting], (rf_hz,))[rf_hz]
        gain_db = 20 * math.log10(gain)
        _print(f"cg_{setting}_db", gain_db)
        margins.append(gain_db - CG_LIMITS_DB[setting])
    _print("margin_db", worst(margins, "min"))

    # Supply ramp and reset only: later, a kit buffer's output bumps about
    # 90 mV over its supply for a moment as it starts to fall.
    ramp = np.real(plot["time"]) <= RAMP_END
    supply = np.real(plot["v(vdd)"])[ramp]
    pins = [f"v({bank}{bit})" for bank, bits in (("c", 6), ("r", 5)) for bit in range(bits)]
    _print("pin_over_supply_v", max(float(np.max(np.real(plot[pin])[ramp] - supply)) for pin in pins))


BENCHES = {"main": main_bench, "ac": ac, "conv": conv, "p1db": p1db, "iso": iso}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m elkhorn.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print(f"error: no run folder {folder}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except (raw.RawError, MeasureError) as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
