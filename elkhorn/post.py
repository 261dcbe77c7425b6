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
SETTINGS = ("a", "b", "c")
RF_HZ = {"a": 2.2e9, "b": 2.15e9, "c": 2.25e9}
RF_A_HZ, RF_B_HZ, RF_C_HZ = RF_HZ["a"], RF_HZ["b"], RF_HZ["c"]
# A and B share one set of five tones; C's set sits 75 MHz higher
CONV_TONES_HZ = (2.125e9, 2.15e9, 2.175e9, 2.2e9, 2.225e9)
CONV_TONES_C_HZ = tuple(hz + 75e6 for hz in CONV_TONES_HZ)
SETTING_TONES_HZ = {"a": CONV_TONES_HZ, "b": CONV_TONES_HZ, "c": CONV_TONES_C_HZ}
FITTED_HZ = {"a": CONV_TONES_HZ[2:], "b": CONV_TONES_HZ[:3], "c": CONV_TONES_C_HZ[1:4]}
CONV_WINDOW = (40e-9, 120e-9)
# The lowest 1 dB point seen is -13.0 dBm (schematic, ss_cold), so the
# staircase starts at -15 dBm. Its -14 dBm step gives the tank peak.
P1DB_LEVELS_DBM = (-40,) + tuple(range(-15, -7))
P1DB_WINDOWS = ((60e-9, 100e-9),) + tuple((139e-9 + 70e-9 * step, 179e-9 + 70e-9 * step)
                                       for step in range(len(P1DB_LEVELS_DBM) - 1))
ISO_WINDOW = (40e-9, 80e-9)
MAIN_WINDOWS = {"a": (1200e-9, 1280e-9), "b": (1480e-9, 1560e-9), "c": (1780e-9, 1860e-9)}
CG_LIMITS_DB = {"a": 5.0, "b": 0.0, "c": 5.0}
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
    for setting in SETTINGS:
        plot = raw.read_one(folder / f"ac_{setting}.raw")
        freq = np.real(plot["frequency"])
        gain = _differential(plot, "ifp", "ifn") / _differential(plot, "rfp", "rfn")
        centre, width, top = resonance(freq, np.abs(gain))
        widths[setting] = width
        _print(f"centre_{setting}_mhz", centre / 1e6)
        _print(f"bw_{setting}_mhz", width / 1e6)
        _print(f"held_gain_{setting}_db", 20 * math.log10(top))
    _print("bw_match_pct", 100 * abs(widths["a"] - widths["b"]) / ((widths["a"] + widths["b"]) / 2))
    spread = max(widths.values()) - min(widths.values())
    _print("bw_match3_pct", 100 * spread / (sum(widths.values()) / len(widths)))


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
    for setting in SETTINGS:
        fitted = FITTED_HZ[setting]
        plot = raw.read_one(folder / f"conv_{setting}.raw")
        gains = conversion_gains(plot, *CONV_WINDOW, SETTING_TONES_HZ[setting])
        _print(f"cg_{setting}_db", 20 * math.log10(gains[RF_HZ[setting]]))
        centre, width, _ = rlc_fit([hz - LO_HZ for hz in fitted], [gains[hz] for hz in fitted])
        _print(f"centre_{setting}_mhz", centre / 1e6)
        _print(f"bw_{setting}_mhz", width / 1e6)


# ----------------------------------------------------------------------------
# chain_conv
# ----------------------------------------------------------------------------
ANTENNA_OHMS = 50.0


def chain_figures(folder):
    """{figure: value} of the receive top's conversion from the RFIN pin: the
    chain gain of each setting and the LNA's gain into the mixer's pins during
    conversion."""
    figures = {}
    for setting, rf_hz in RF_HZ.items():
        plot = raw.read_one(folder / f"chain_conv_{setting}.raw")
        time = np.real(plot["time"])
        pin = np.real(plot["v(rfin)"])
        rf_amp, _ = tone(time, pin, rf_hz, *CONV_WINDOW)
        if rf_amp <= 0:
            raise MeasureError(f"no RF tone at {rf_hz:g} Hz on the RFIN pin")
        if_amp, _ = tone(time, _differential(plot, "ifp", "ifn"), rf_hz - LO_HZ, *CONV_WINDOW)
        mixer_amp, _ = tone(time, _differential(plot, "xdut.rfp", "xdut.rfn"), rf_hz, *CONV_WINDOW)
        figures[f"cg_{setting}_db"] = 20 * math.log10(if_amp / rf_amp)
        figures[f"lna_gain_{setting}_db"] = 20 * math.log10(mixer_amp / rf_amp)
    return figures


# ----------------------------------------------------------------------------
# lo_rfin
# ----------------------------------------------------------------------------
# The leak settles with a time constant of about 48 ns after the LO starts, so
# the window holds the last 20 LO periods of the 200 ns run.
LO_RFIN_WINDOW = (190e-9, 200e-9)


def lo_rfin_figures(folder):
    """The LO tone's power at the RFIN pin delivered to the antenna's 50 ohm,
    with the LO alone in setting A."""
    plot = raw.read_one(folder / "lo_rfin.raw")
    time = np.real(plot["time"])

    # A dead LO would read as a deep pass, so the drive is checked first.
    drive, _ = tone(time, np.real(_differential(plot, "lop", "lon")), LO_HZ, *LO_RFIN_WINDOW)
    if drive < 0.1:
        raise MeasureError(f"the LO pins carry {drive:g} V of LO, so the LO is not running")
    leak, _ = tone(time, np.real(plot["v(rfin)"]), LO_HZ, *LO_RFIN_WINDOW)
    if leak <= 0:
        raise MeasureError("the RFIN pin carries no LO tone at all")
    return {"lo_at_rfin_dbm": 10 * math.log10(leak ** 2 / (2 * ANTENNA_OHMS) / 1e-3)}


# ----------------------------------------------------------------------------
# lna: noise split
# ----------------------------------------------------------------------------
# Each generator's output noise power over the antenna source's is its share
# of the LNA's noise factor. Instances are grouped by their path in the
# receive top; a generator that no group claims stops the run.
LNA = "xdut.xlna."
NOISE_GROUPS = {
    "cs":      ("xm2",),
    "cg":      ("xm1", "xr1"),
    "sink":    ("xrsink",),
    "pair":    ("xm3p", "xm3n", "xrsp1", "xrsp2", "xrsp3", "xrsn1", "xrsn2", "xrsn3", "xmt", "xr3p", "xr3n"),
    "cs_load": ("xr2",),
    "cascode": ("xm2c",),
    "bias":    ("xbias", "xrbg", "xrb2", "xrb3p", "xrb3n"),
    "mixer":   (),
}
MIXER_PATHS = ("xdut.xmixer.", "rlop", "rlon")
SOURCE = "rsrc"
MOSFET_NOISE = re.compile(r"^onoise\.m\.(.+)\.msky130_fd_pr__[a-z0-9_]+(\.[a-z0-9]+)?$")
RESISTOR_NOISE = re.compile(r"^onoise_(r\.(.+?)(?:\.r(?:body|head))?|r[a-z0-9]*)$")
RESISTOR_PARTS = ("_thermal", "_1overf")


def noise_generators(plot):
    """{instance path: output noise power} of every generator in a .noise
    summary plot, checked against the plot's total output noise."""
    powers = {}
    for name in plot.variables:
        key = name.lower()
        if not key.startswith("onoise") or key == "onoise_spectrum":
            continue
        mosfet = MOSFET_NOISE.match(key)
        if mosfet:
            if mosfet.group(2):
                continue
            path = mosfet.group(1)
        elif key.endswith(RESISTOR_PARTS):
            continue
        else:
            resistor = RESISTOR_NOISE.match(key)
            if not resistor:
                raise MeasureError(f"unknown noise generator {name}")
            path = resistor.group(2) or resistor.group(1)
        value = float(np.abs(plot[name][0]))
        powers[path] = powers.get(path, 0.0) + value ** 2
    total = float(np.abs(plot["onoise_spectrum"][0])) ** 2
    if not powers or abs(sum(powers.values()) - total) > 1e-3 * total:
        raise MeasureError("the generators' noise does not add up to the total output noise")
    return powers


def noise_group(path):
    if path.startswith(LNA):
        instance = path[len(LNA):].split(".")[0]
        for group, instances in NOISE_GROUPS.items():
            if instance in instances:
                return group
    elif path == SOURCE:
        return "source"
    elif path.startswith(MIXER_PATHS):
        return "mixer"
    raise MeasureError(f"noise generator {path} is in no group")


def noise_split(plot):
    """{group: share of the noise factor}, the source's share being 1."""
    shares = dict.fromkeys(NOISE_GROUPS, 0.0)
    source = 0.0
    for path, power in noise_generators(plot).items():
        group = noise_group(path)
        if group == "source":
            source += power
        else:
            shares[group] += power
    if source <= 0:
        raise MeasureError("no noise from the antenna source")
    return {group: power / source for group, power in shares.items()}


def lna(folder):
    for setting in SETTINGS:
        split = noise_split(raw.read_one(folder / f"lna_noise_{setting}.raw"))
        for group, share in split.items():
            _print(f"noise_{group}_{setting}", share)
        _print(f"noise_f_{setting}", 1 + sum(split.values()))


# ----------------------------------------------------------------------------
# p1db
# ----------------------------------------------------------------------------
def p1db(folder):
    points, peaks = [], []
    for setting, rf_hz in RF_HZ.items():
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
                _print(f"tank_peak_{setting}_v", peaks[-1])
        point, reached = compression_point(P1DB_LEVELS_DBM[1:], gains[1:], gains[0])
        if not reached:
            print(f"note: setting {setting.upper()} did not compress by 1 dB up to {point:g} dBm; the top level is given")
        _print(f"p1db_{setting}_dbm", point)
        _print(f"small_gain_{setting}_db", gains[0])
        points.append(point)
    _print("p1db_dbm", worst(points, "min"))
    _print("tank_peak_v", worst(peaks, "max"))


# ----------------------------------------------------------------------------
# chain_p1db
# ----------------------------------------------------------------------------
# dBm available from 50 ohm at the RFIN pin: the small-signal step, then
# eight 70 ns steps 2 dB apart, on the p1db bench's timing. They span the
# points seen from -28.6 dBm (ff_cold) to -20.2 dBm (ff_hot) with room for
# the LNA to move.
CHAIN_P1DB_LEVELS_DBM = (-60,) + tuple(range(-32, -17, 2))
CHAIN_P1DB_WINDOWS = ((60e-9, 100e-9),) + tuple((139e-9 + 70e-9 * step, 179e-9 + 70e-9 * step)
                                             for step in range(len(CHAIN_P1DB_LEVELS_DBM) - 1))


def chain_p1db(folder):
    levels = CHAIN_P1DB_LEVELS_DBM[1:]
    points, drops = [], []
    for setting, rf_hz in RF_HZ.items():
        plot = raw.read_one(folder / f"chain_p1db_{setting}.raw")
        time = np.real(plot["time"])
        pin = np.real(plot["v(rfin)"])
        out = np.real(_differential(plot, "ifp", "ifn"))
        mixer = np.real(_differential(plot, "xdut.rfp", "xdut.rfn"))
        gains, lna_gains, swings = [], [], []
        for start, stop in CHAIN_P1DB_WINDOWS:
            rf_amp, _ = tone(time, pin, rf_hz, start, stop)
            if_amp, _ = tone(time, out, rf_hz - LO_HZ, start, stop)
            swing, _ = tone(time, mixer, rf_hz, start, stop)
            if min(rf_amp, if_amp, swing) <= 0:
                raise MeasureError(f"setting {setting.upper()} has no tone in the window from {start:g} s")
            gains.append(20 * math.log10(if_amp / rf_amp))
            lna_gains.append(20 * math.log10(swing / rf_amp))
            swings.append(swing)
        point, reached = compression_point(levels, gains[1:], gains[0])
        if not reached:
            print(f"note: setting {setting.upper()} did not compress by 1 dB up to {point:g} dBm; the top level is given")
        _print(f"chain_p1db_{setting}_dbm", point)
        _print(f"small_gain_{setting}_db", gains[0])

        # mixer-pin swing and the LNA's own gain drop at the point
        swing_db = np.interp(point, levels, 20 * np.log10(swings[1:]))
        _print(f"mixer_swing_{setting}_v", 10 ** (swing_db / 20))
        drops.append(lna_gains[0] - float(np.interp(point, levels, lna_gains[1:])))
        _print(f"lna_drop_{setting}_db", drops[-1])
        points.append(point)
    _print("chain_p1db_dbm", worst(points, "min"))
    _print("lna_drop_db", worst(drops, "max"))


# ----------------------------------------------------------------------------
# iso
# ----------------------------------------------------------------------------
def iso(folder):
    isolations = []
    for setting in SETTINGS:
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
    for setting in SETTINGS:
        found = [re.search(rf"\bcode_{bank}_{setting}\s*=\s*(\d+)", text) for bank in ("c", "r")]
        if not all(found):
            raise MeasureError(f"{path} lacks the codes of setting {setting.upper()}")
        codes[setting] = tuple(int(match[1]) for match in found)
    return codes


def pin_level(plot, pin, start, stop):
    """One logic pin, read at mid-supply over the window."""
    time = np.real(plot["time"])
    inside = (time >= start) & (time <= stop)
    level = np.real(plot[f"v({pin})"])[inside] / np.real(plot["v(vdd)"])[inside]
    if np.any((level > 0.1) & (level < 0.9)):
        raise MeasureError(f"pin {pin} is neither low nor high in the window from {start:g} s")
    return int(level[0] > 0.5)


def pin_code(plot, bank, bits, start, stop):
    """The code on the pins, each bit read at mid-supply over the window."""
    return sum(pin_level(plot, f"{bank}{bit}", start, stop) << bit for bit in range(bits))


def main_bench(folder, codes_file=Path(__file__).resolve().parent.parent / "ip" / "codes.spice"):
    plot = raw.read_one(folder / "main.raw")
    expected = committed_codes(codes_file)
    margins = []
    for setting, rf_hz in RF_HZ.items():
        held = (pin_code(plot, "c", 6, *MAIN_WINDOWS[setting]), pin_code(plot, "r", 5, *MAIN_WINDOWS[setting]))
        if held != expected[setting]:
            raise MeasureError(f"the logic put codes C {held[0]} R {held[1]} on the banks in setting "
                               f"{setting.upper()}, not the committed C {expected[setting][0]} R {expected[setting][1]}")
        gain_low = pin_level(plot, "gain_low", *MAIN_WINDOWS[setting])
        if gain_low != (setting == "c"):
            raise MeasureError(f"the logic put GAIN_LOW {gain_low} on the transconductor in setting {setting.upper()}")
        gain = conversion_gains(plot, *MAIN_WINDOWS[setting], (rf_hz,))[rf_hz]
        gain_db = 20 * math.log10(gain)
        _print(f"cg_{setting}_db", gain_db)
        margins.append(gain_db - CG_LIMITS_DB[setting])
    _print("margin_db", worst(margins, "min"))

    # Supply ramp and reset only: later, a kit buffer's output bumps about
    # 90 mV over its supply for a moment as it starts to fall.
    ramp = np.real(plot["time"]) <= RAMP_END
    supply = np.real(plot["v(vdd)"])[ramp]
    pins = [f"v({bank}{bit})" for bank, bits in (("c", 6), ("r", 5)) for bit in range(bits)] + ["v(gain_low)"]
    _print("pin_over_supply_v", max(float(np.max(np.real(plot[pin])[ramp] - supply)) for pin in pins))


# ----------------------------------------------------------------------------
# block decks of the model
# ----------------------------------------------------------------------------
# The block figures are returned as dictionaries, so that the model can take
# them directly; run as a bench's post, they are printed.
TWO_TONES_HZ = (2.175e9, 2.2e9)
TWO_TONES_C_HZ = tuple(hz + 75e6 for hz in TWO_TONES_HZ)
TWO_TONE_WINDOWS = ((40e-9, 80e-9), (120e-9, 160e-9))
GM_HEADROOM_STEP = 0.1
IF_TONES_HZ = tuple(sorted({hz - LO_HZ for hz in CONV_TONES_HZ + CONV_TONES_C_HZ}))
# Block figures of setting C, whose gain step changes G, carry this prefix.
C_PREFIX = "c_"
# The held tank nodes carry the sum products (RF + LO near 4.1 GHz) unfiltered,
# and 32 points a period of 125 MHz would fold 4.125 GHz onto it, so IF tones
# are read at about 8 ps a point.
IF_POINTS = 1024


def _branch(plot, source):
    return plot[f"i({source})"] if f"i({source})" in plot else plot[f"{source}#branch"]


def _gm_tones(path, tones, prefix=""):
    """G, input transfer and source transfer at each RF tone of one AC run."""
    figures = {}
    plot = raw.read_one(path)
    freq = np.real(plot["frequency"])
    drain = _branch(plot, "vsp") - _branch(plot, "vsn")
    gates = _differential(plot, "rfg_p", "rfg_n")
    pins = _differential(plot, "rfp", "rfn")
    source = _differential(plot, "rfa", "rfb")
    for index, rf_hz in enumerate(freq):
        if not any(abs(rf_hz - hz) < 1e3 for hz in tones):
            raise MeasureError(f"{path.name} has {rf_hz:g} Hz, not a conversion tone")
        key = round((rf_hz - LO_HZ) / 1e6)
        figures[f"{prefix}g_{key}_ms"] = abs(drain[index] / gates[index]) * 1e3
        figures[f"{prefix}h_in_{key}"] = abs(gates[index] / pins[index])
        figures[f"{prefix}h_src_{key}"] = abs(pins[index] / source[index])
    if len(freq) != len(tones):
        raise MeasureError(f"{path.name} holds {len(freq)} frequencies, not {len(tones)}")
    return figures


def gm_figures(folder):
    """G and input transfer at the RF tones, in A and B and in C with its gain
    step, and the headroom of the held quad."""
    figures = _gm_tones(folder / "gm_ac.raw", CONV_TONES_HZ)
    figures.update(_gm_tones(folder / "gm_ac_c.raw", CONV_TONES_C_HZ, C_PREFIX))
    # both runs have a tone at 2.2 GHz; the step leads, as the row's figure
    figures = {"step_db": 20 * math.log10(figures["g_200_ms"] / figures[f"{C_PREFIX}g_200_ms"]), **figures}

    # headroom: the drop below the supply where G has fallen by 1 dB
    plots = raw.read(folder / "gm_headroom.raw")
    gains = []
    for plot in plots:
        drain = _branch(plot, "vsp") - _branch(plot, "vsn")
        gains.append(20 * math.log10(abs(drain[0] / _differential(plot, "rfg_p", "rfg_n")[0])))
    drops = GM_HEADROOM_STEP * np.arange(len(gains))
    loss = gains[0] - np.asarray(gains)
    over = np.nonzero(loss >= 1)[0]
    if len(plots) < 2:
        raise MeasureError("gm_headroom.raw holds fewer than two steps")
    if not over.size:
        # a bound: the clamp then sits lower than it is, which overstates compression
        print(f"note: gm: G does not fall by 1 dB within {drops[-1]:.2f} V below the supply; "
              "the headroom is given as that drop", file=sys.stderr)
        figures["headroom_v"] = float(drops[-1])
        return figures
    index = over[0]
    share = (1 - loss[index - 1]) / (loss[index] - loss[index - 1])
    figures["headroom_v"] = drops[index - 1] + share * GM_HEADROOM_STEP
    return figures


def third_order(time, gates, drain, windows=TWO_TONE_WINDOWS, tones=TWO_TONES_HZ):
    """g1, g3, g5 of the IF drain current against the gate voltage, and the
    IM3 figures, from a two-tone staircase of two levels.

    For i = g1 v + g3 v^3 + g5 v^5 and two tones of A each, the fundamental is
    g1 A + 9/4 g3 A^3 + 25/4 g5 A^5 and the product at 2 f1 - f2 is
    3/4 g3 A^3 + 25/8 g5 A^5. The tones convert with the LO, so the currents
    are read at the IF."""
    low, high = (hz - LO_HZ for hz in tones)
    figures, drives, wanted, third = {}, [], [], []
    for step, window in enumerate(windows):
        drives.append(np.mean([tone(time, gates, hz, *window)[0] for hz in tones]))
        wanted.append(np.mean([tone(time, drain, hz, *window, samples_per_period=IF_POINTS)[0] for hz in (low, high)]))
        third.append(np.mean([tone(time, drain, 2 * low - high, *window, samples_per_period=IF_POINTS)[0],
                              tone(time, drain, 2 * high - low, *window, samples_per_period=IF_POINTS)[0]]))
        if third[-1] <= 0 or wanted[-1] <= 0:
            raise MeasureError("no fundamental or no third-order product in the two-tone run")
        figures[f"im3_{step}_dbc"] = 20 * math.log10(third[-1] / wanted[-1])
        figures[f"drive_{step}_mv"] = drives[-1] * 1e3
    # g3 takes the sign of the fundamental's change, g5 the sign that the IM3
    # slope shows relative to it
    sign3 = -1.0 if wanted[1] / drives[1] < wanted[0] / drives[0] else 1.0
    slope = 20 * math.log10(third[1] / third[0]) / (20 * math.log10(drives[1] / drives[0]))
    sign5 = 1.0 if slope >= 3 else -1.0
    rows = [[0.75 * drive ** 3, sign5 * 25 / 8 * drive ** 5] for drive in drives]
    g3, g5 = np.linalg.solve(rows, third)
    g3, g5 = sign3 * g3, sign3 * sign5 * g5
    g1 = (wanted[0] - 9 / 4 * g3 * drives[0] ** 3 - 25 / 4 * g5 * drives[0] ** 5) / drives[0]
    if g1 <= 0 or g3 == 0:
        raise MeasureError("the two-tone run gives no usable first- and third-order terms")
    figures["g1_ms"] = g1 * 1e3
    figures["g3_ma_per_v3"] = g3 * 1e3
    figures["g5_ma_per_v5"] = g5 * 1e3
    figures["im3_slope"] = slope
    figures["ip3_gate_v"] = math.sqrt(4 / 3 * g1 / abs(g3))
    return figures


def switching_figures(folder):
    """Conversion transconductance, IF current at the held tank nodes over the
    RF voltage at the pins, for each conversion tone, and the third-order
    term of the conversion from the two-tone staircase; in A and B, and in C
    with its gain step."""
    figures = {}
    for suffix, prefix, tones, pair in (("", "", CONV_TONES_HZ, TWO_TONES_HZ),
                                         ("_c", C_PREFIX, CONV_TONES_C_HZ, TWO_TONES_C_HZ)):
        plot = raw.read_one(folder / f"switching{suffix}.raw")
        time = np.real(plot["time"])
        drain = np.real(_branch(plot, "vsp") - _branch(plot, "vsn"))
        pins = np.real(_differential(plot, "rfp", "rfn"))
        for rf_hz in tones:
            rf_amp, _ = tone(time, pins, rf_hz, *CONV_WINDOW)
            if_amp, _ = tone(time, drain, rf_hz - LO_HZ, *CONV_WINDOW, samples_per_period=IF_POINTS)
            if rf_amp <= 0:
                raise MeasureError(f"no RF tone at {rf_hz:g} Hz on the input pins")
            figures[f"{prefix}g_conv_{round((rf_hz - LO_HZ) / 1e6)}_ms"] = if_amp / rf_amp * 1e3

        plot = raw.read_one(folder / f"switching_two{suffix}.raw")
        third = third_order(np.real(plot["time"]), np.real(_differential(plot, "rfg_p", "rfg_n")),
                            np.real(_branch(plot, "vsp") - _branch(plot, "vsn")), tones=pair)
        figures.update({prefix + name: value for name, value in third.items()})
    return figures


TANK_TEST_AMPS = 20e-6


def tank_lo_figures(folder):
    """Tank impedance per side at each IF tone with the LO running."""
    figures = {}
    for setting in SETTINGS:
        plot = raw.read_one(folder / f"tank_lo_{setting}.raw")
        time = np.real(plot["time"])
        tank = np.real(_differential(plot, "xdut.outp", "xdut.outn"))
        for if_hz in IF_TONES_HZ:
            amplitude, _ = tone(time, tank, if_hz, *CONV_WINDOW, samples_per_period=IF_POINTS)
            # a test current I into one side and out of the other gives 2 I Z
            figures[f"z_{setting}_{round(if_hz / 1e6)}_ohm"] = amplitude / (2 * TANK_TEST_AMPS)
    return figures


def ifbuf_figures(folder):
    """Buffer gain, IF out over tank, at the IF tones and its -3 dB frequency."""
    figures = {}
    for setting in SETTINGS:
        plot = raw.read_one(folder / f"ifbuf_{setting}.raw")
        freq = np.real(plot["frequency"])
        ratio = np.abs(_differential(plot, "ifp", "ifn") / _differential(plot, "xdut.outp", "xdut.outn"))
        for index, if_hz in enumerate(freq):
            figures[f"gain_{setting}_{round(if_hz / 1e6)}"] = float(ratio[index])
    figures["gain_a"] = figures["gain_a_200"]
    figures["gain_b"] = figures["gain_b_150"]
    figures["gain_c"] = figures["gain_c_250"]
    plot = raw.read_one(folder / "ifbuf_wide.raw")
    freq = np.real(plot["frequency"])
    ratio = np.abs(_differential(plot, "ifp", "ifn") / _differential(plot, "xdut.outp", "xdut.outn"))
    reference = np.interp(200e6, freq, ratio)
    below = np.nonzero(ratio < reference / math.sqrt(2))[0]
    if not below.size or below[0] == 0:
        raise MeasureError(f"the buffer does not fall 3 dB below {freq[-1]:g} Hz")
    index = below[0]
    figures["bw_ghz"] = float(np.interp(reference / math.sqrt(2), ratio[index - 1:index + 1][::-1],
                                        freq[index - 1:index + 1][::-1])) / 1e9
    return figures


def _printing(figures_of):
    def bench(folder):
        for name, value in figures_of(folder).items():
            _print(name, value)
    return bench


BLOCKS = {"gm": gm_figures, "switching": switching_figures, "tank_lo": tank_lo_figures, "ifbuf": ifbuf_figures}


BENCHES = {"main": main_bench, "ac": ac, "conv": conv, "p1db": p1db, "iso": iso,
           "chain_conv": _printing(chain_figures),
           "chain_p1db": chain_p1db, "lna": lna,
           "lo_rfin": _printing(lo_rfin_figures),
           **{name: _printing(figures) for name, figures in BLOCKS.items()}}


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
