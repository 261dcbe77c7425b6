# ----------------------------------------------------------------------------
# model.py    mixer model from block simulations
# ----------------------------------------------------------------------------
"""Conversion gain, centre, bandwidth, noise, compression and IIP3 of the mixer
from the figures of its block decks at one corner.

Run as signoff's command bench `model`: it runs the block decks and one
transistor conversion through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in
$SIGNOFF_DIR, evaluates the model and prints its figures, with cg_error_db the
largest of the three settings' differences from the transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import post, raw
from .measure import MeasureError, available_dbm, open_volts, rlc_fit

ROOT = Path(__file__).resolve().parent.parent

# IF centre of each setting, the three IF tones its tank is fitted to, and the
# five tones of its block figures. C's gain step gives it block figures of its
# own, which carry a prefix.
SETTINGS = {"a": 200e6, "b": 150e6, "c": 250e6}
FITTED_MHZ = {"a": (175, 200, 225), "b": (125, 150, 175), "c": (225, 250, 275)}
TONES_MHZ = {"a": (125, 150, 175, 200, 225), "b": (125, 150, 175, 200, 225), "c": (200, 225, 250, 275, 300)}
PREFIX = {"a": "", "b": "", "c": post.C_PREFIX}
SOURCE_OHMS = 100.0


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# equations
# ----------------------------------------------------------------------------
def tank_impedance(freq, resistance, centre, quality):
    """|Z| of one side's parallel RLC tank."""
    detune = freq / centre - centre / freq
    return resistance / math.sqrt(1 + (quality * detune) ** 2)


def tank_rlc(resistance, centre, width):
    """Inductance and capacitance of a parallel RLC of given R, centre and bandwidth."""
    quality = centre / width
    capacitance = quality / (2 * math.pi * centre * resistance)
    inductance = 1 / ((2 * math.pi * centre) ** 2 * capacitance)
    return inductance, capacitance


def switching_efficiency(g_conv, g, h_in):
    """Conversion transconductance over that of ideal square-wave switching."""
    return g_conv / (2 / math.pi * g * h_in)


def conversion_gain(g, h_in, eta, z_tank, h_buf):
    """IF voltage out over RF voltage at the pins.

    g is the pair's transconductance (difference of the drain currents over
    the gate voltage), z_tank one side's tank impedance at the IF."""
    return 2 / math.pi * g * h_in * eta * z_tank * h_buf


def ssb_noise_figure(nf_held_db):
    """Held noise figure raised by pi^2/4 for switching and 3 dB for the image."""
    return nf_held_db + 10 * math.log10(math.pi ** 2 / 4) + 10 * math.log10(2)


def ip3_gate_volts(g1, g3):
    """Gate-referred third-order intercept, differential peak per tone."""
    return math.sqrt(4 / 3 * abs(g1 / g3))


def ip3_dbm(ip3_gate_v, h_in, h_src):
    """Input intercept, power available per tone from the 100 ohm source, of a
    pair whose gate-referred intercept is ip3_gate_v (differential peak)."""
    return available_dbm(ip3_gate_v / (h_in * h_src), SOURCE_OHMS)


def pair_compression(amplitude, g1, g3, g5):
    """Fundamental of i = g1 v + g3 v^3 + g5 v^5 over g1 times the drive, for a
    single tone of the given gate amplitude.

    The fitted polynomial is trusted only while it compresses: the gain is
    held at its least value so far, so it never rises with the drive, and the
    output is held at its peak so far, so it never falls."""
    if amplitude <= 0:
        return 1.0
    # the gain 1 + c2 u + c4 u^2, in u = v^2
    c2, c4 = 3 / 4 * g3 / g1, 5 / 8 * g5 / g1

    def least(square):
        found = [1.0, 1 + c2 * square + c4 * square ** 2]
        if c4 > 0 and 0 < -c2 / (2 * c4) < square:
            turn = -c2 / (2 * c4)
            found.append(1 + c2 * turn + c4 * turn ** 2)
        return min(found)

    # the output v (1 + c2 u + c4 u^2) peaks where 1 + 3 c2 u + 5 c4 u^2 = 0
    square = amplitude ** 2
    outputs = [amplitude * least(square)]
    for root in np.roots([5 * c4, 3 * c2, 1.0]):
        if abs(root.imag) < 1e-12 and 0 < root.real < square:
            outputs.append(math.sqrt(root.real) * least(root.real))
    return max(outputs) / amplitude


def clamp_compression(amplitude, limit):
    """Fundamental of a sine clipped at +-limit over the sine's own."""
    if amplitude <= limit:
        return 1.0
    ratio = limit / amplitude
    return 2 / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio ** 2))


# ----------------------------------------------------------------------------
# one corner
# ----------------------------------------------------------------------------
class Corner:
    """The model at one corner, from the block figures: gm (G, input transfer,
    headroom), switching (conversion transconductance and its third-order
    term), tank_lo (tank impedance with the LO running), ifbuf (buffer gain)
    and noise."""

    def __init__(self, blocks):
        self.blocks = blocks
        self.notes = []
        self.tank = {}
        for setting, tones in FITTED_MHZ.items():
            impedance = [self.block("tank_lo", f"z_{setting}_{mhz}_ohm") for mhz in tones]
            centre, width, peak = rlc_fit([mhz * 1e6 for mhz in tones], impedance)
            self.tank[setting] = (peak, centre, width)

    def block(self, name, figure):
        try:
            return self.blocks[name][figure]
        except KeyError:
            raise ModelError(f"the {name} deck gave no figure {figure}") from None

    def tone_figure(self, name, figure, if_hz, setting):
        """A block figure of the setting's five IF tones, read between them on
        a line and held beyond them."""
        values = [self.block(name, figure.format(mhz)) for mhz in TONES_MHZ[setting]]
        return float(np.interp(if_hz / 1e6, TONES_MHZ[setting], values))

    def at(self, setting, if_hz):
        """(G, h_in, eta, z_tank, h_buf) at one IF."""
        prefix = PREFIX[setting]
        g = self.tone_figure("gm", prefix + "g_{}_ms", if_hz, setting) / 1e3
        h_in = self.tone_figure("gm", prefix + "h_in_{}", if_hz, setting)
        g_conv = self.tone_figure("switching", prefix + "g_conv_{}_ms", if_hz, setting) / 1e3
        eta = switching_efficiency(g_conv, g, h_in)
        z_tank = tank_impedance(if_hz, *self.tank_q(setting))
        h_buf = self.tone_figure("ifbuf", f"gain_{setting}_{{}}", if_hz, setting)
        return g, h_in, eta, z_tank, h_buf

    def tank_q(self, setting):
        resistance, centre, width = self.tank[setting]
        return resistance, centre, centre / width

    def gain(self, setting, if_hz=None):
        return conversion_gain(*self.at(setting, if_hz or SETTINGS[setting]))

    def gain_db(self, setting, if_hz=None):
        return 20 * math.log10(self.gain(setting, if_hz))

    def ip3_dbm(self, setting):
        mhz, prefix = round(SETTINGS[setting] / 1e6), PREFIX[setting]
        intercept = ip3_gate_volts(self.block("switching", prefix + "g1_ms"),
                                   self.block("switching", prefix + "g3_ma_per_v3"))
        return ip3_dbm(intercept, self.block("gm", f"{prefix}h_in_{mhz}"), self.block("gm", f"{prefix}h_src_{mhz}"))

    def compression_db(self, setting, power_dbm):
        """Gain change at one input level: the conversion's own curve, from the
        two-tone staircase, and the quad's headroom clipping each side of the
        tank."""
        g, h_in, eta, z_tank, _ = self.at(setting, SETTINGS[setting])
        mhz, prefix = round(SETTINGS[setting] / 1e6), PREFIX[setting]
        gate = open_volts(power_dbm, SOURCE_OHMS) * self.block("gm", f"{prefix}h_src_{mhz}") * h_in
        terms = (self.block("switching", prefix + name) for name in ("g1_ms", "g3_ma_per_v3", "g5_ma_per_v5"))
        pair = pair_compression(gate, *terms)
        side = 2 / math.pi * g * gate * pair * eta * z_tank / 2
        return 20 * math.log10(pair * clamp_compression(side, self.block("gm", "headroom_v")))

    def p1db_dbm(self, setting, low=-40.0, high=10.0, step=0.25):
        """First input level, rising from low, where the gain is 1 dB down, or
        high, with a note, where the gain never falls that far."""
        level = low
        while self.compression_db(setting, level) > -1:
            level += step
            if level > high:
                self.notes.append(f"setting {setting.upper()} does not compress by 1 dB up to {high:g} dBm; "
                                  "the top level is given")
                return high
        below, above = level - step, level
        for _ in range(40):
            middle = (below + above) / 2
            below, above = (middle, above) if self.compression_db(setting, middle) > -1 else (below, middle)
        return (below + above) / 2

    def noise_figure_db(self, setting):
        return ssb_noise_figure(self.block("noise", f"nf_held_{setting}"))

    def figures(self):
        found = {}
        for setting in SETTINGS:
            resistance, centre, width = self.tank[setting]
            inductance, capacitance = tank_rlc(resistance, centre, width)
            eta = self.at(setting, SETTINGS[setting])[2]
            found[f"cg_{setting}_db"] = self.gain_db(setting)
            found[f"centre_{setting}_mhz"] = centre / 1e6
            found[f"bw_{setting}_mhz"] = width / 1e6
            found[f"r_{setting}_ohm"] = resistance
            found[f"l_{setting}_nh"] = inductance * 1e9
            found[f"c_{setting}_pf"] = capacitance * 1e12
            found[f"eta_{setting}"] = eta
            found[f"nf_{setting}_db"] = self.noise_figure_db(setting)
            found[f"p1db_{setting}_dbm"] = self.p1db_dbm(setting)
            found[f"iip3_{setting}_dbm"] = self.ip3_dbm(setting)
        found["p1db_dbm"] = min(found[f"p1db_{setting}_dbm"] for setting in SETTINGS)
        found["iip3_dbm"] = min(found[f"iip3_{setting}_dbm"] for setting in SETTINGS)
        return found


# ----------------------------------------------------------------------------
# block decks
# ----------------------------------------------------------------------------
DECKS = ("gm", "switching", "tank_lo", "ifbuf", "noise", "conv")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def run_deck(name, folder, header, netlist):
    """Run benches/NAME.sp with the corner's header and cells; its printed figures."""
    title, body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    deck = f'{title}\n.include "{header}"\n.include "{netlist}"\n{body.replace("$ROOT", str(ROOT))}'
    (folder / f"{name}.sp").write_text(deck)
    # nested includes name $ROOT too, which ngspice takes from the environment
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=1800, env={**os.environ, "ROOT": str(ROOT)})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error", log):
        raise ModelError(f"ngspice failed on {name}; see {folder / name}.log")
    return {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}


def printed(config, corner, bench="model"):
    """{figure: value as printed} of the last run of a command bench (its command
    log) or of a deck's post script (its post log), for one configuration at one
    corner, or {} where there is none."""
    folder = ROOT / "build" / "signoff" / f"{config}.sim.{bench}" / "spec" / bench / corner
    log = folder / ("command.log" if bench == "model" else "post.log")
    if not log.exists():
        return {}
    return {match[1]: match[2] for match in map(FIGURE.match, log.read_text().splitlines()) if match}


BLOCK_PREFIXES = ("tank_lo", "switching", "ifbuf", "noise", "gm")


def blocks_from_log(path):
    """The block figures that one run of the model bench printed, by block."""
    blocks = {name: {} for name in BLOCK_PREFIXES}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        for name in BLOCK_PREFIXES:
            if match[1].startswith(name + "_"):
                blocks[name][match[1][len(name) + 1:]] = float(match[2])
                break
    empty = [name for name, figures in blocks.items() if not figures]
    if empty:
        raise ModelError(f"{path} holds no figures of {', '.join(empty)}")
    return blocks


def transistor_gains(folder):
    """Conversion gain of each setting at its own tone, from the conv deck's raw files."""
    gains = {}
    for setting, rf_hz in post.RF_HZ.items():
        plot = raw.read_one(folder / f"conv_{setting}.raw")
        gain = post.conversion_gains(plot, *post.CONV_WINDOW, (rf_hz,))[rf_hz]
        gains[setting] = 20 * math.log10(gain)
    return gains


def main():
    if not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
        print("error: model: run under signoff, which sets SIGNOFF_HEADER and SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        blocks = {}
        for name in DECKS:
            printed = run_deck(name, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
            blocks[name] = post.BLOCKS[name](folder) if name in post.BLOCKS else printed
        corner = Corner(blocks)
        figures = corner.figures()
        transistors = transistor_gains(folder)
    except (ModelError, MeasureError, raw.RawError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    for name in ("gm", "switching", "tank_lo", "ifbuf"):
        for figure, value in blocks[name].items():
            print(f"{name}_{figure} = {value:.6g}")
    for setting in SETTINGS:
        print(f"noise_nf_held_{setting} = {blocks['noise'][f'nf_held_{setting}']:.6g}")
    for note in corner.notes:
        print(f"note: {note}", file=sys.stderr)
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    for setting, value in transistors.items():
        print(f"transistor_cg_{setting}_db = {value:.6g}")
    errors = [figures[f"cg_{setting}_db"] - transistors[setting] for setting in SETTINGS]
    for setting, error in zip(SETTINGS, errors):
        print(f"cg_{setting}_error_db = {error:.6g}")
    print(f"cg_error_db = {max(abs(error) for error in errors):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
