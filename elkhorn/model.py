# ----------------------------------------------------------------------------
# model.py    mixer and receive-chain model from block simulations
# ----------------------------------------------------------------------------
"""Conversion gain, centre, bandwidth, noise, compression and IIP3 of the mixer
from the figures of its block decks at one corner, and the receive chain's gain,
noise and compression with the LNA deck's figures ahead of it.

Run as signoff's command bench `model`: it runs the block decks and the mixer's
and the receive top's transistor conversions through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in $SIGNOFF_DIR, evaluates the model and prints its figures,
with cg_error_db and chain_cg_error_db the largest of the three settings'
differences from the transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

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
ANTENNA_OHMS = 50.0
# tank lift over the supply at which the tank_lift figures are read
LIFT_MV = tuple(range(0, 801, 50))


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


LIFT_PHASES = np.linspace(0, 2 * math.pi, 256, endpoint=False)


def lift_current(amplitude, lifts, currents):
    """Fundamental of the current that a tank side draws over its small-signal
    current for a sine of the given peak. The currents are given at lifts over
    the supply; none is drawn below the supply, and the last slope is held past
    the top lift."""
    lifts, currents = np.asarray(lifts, dtype=float), np.asarray(currents, dtype=float)
    swing = amplitude * np.cos(LIFT_PHASES)
    drawn = np.interp(swing, lifts, currents, left=0.0)
    slope = (currents[-1] - currents[-2]) / (lifts[-1] - lifts[-2])
    beyond = swing > lifts[-1]
    drawn[beyond] = currents[-1] + slope * (swing[beyond] - lifts[-1])
    return 2 * float(np.mean(drawn * np.cos(LIFT_PHASES)))


def lift_compression(amplitude, impedance, lifts, currents):
    """Peak of a tank side that draws the lift current over its linear peak.

    The side's impedance at the IF takes the fundamental of the drawn current
    off the drive, so its peak v solves v + impedance I1(v) = amplitude. The
    tank filters the harmonics, and its inductor holds the mean at the supply."""
    if amplitude <= 0:
        return 1.0
    low, high = 0.0, amplitude
    for _ in range(50):
        middle = (low + high) / 2
        if middle + impedance * lift_current(middle, lifts, currents) < amplitude:
            low = middle
        else:
            high = middle
    return (low + high) / 2 / amplitude


# ----------------------------------------------------------------------------
# receive chain
# ----------------------------------------------------------------------------
def chain_noise_figure_db(f_lna, f_mixer_held, emf_gain):
    """Noise figure of the LNA ahead of the mixer.

    f_mixer_held is the mixer's held noise factor against its 100 ohm source,
    and emf_gain the LNA's voltage gain from the 50 ohm source EMF to the
    mixer's pins. The sum is raised for switching and image as in
    ssb_noise_figure."""
    factor = f_lna + (f_mixer_held - 1) * (SOURCE_OHMS / ANTENNA_OHMS) / emf_gain ** 2
    return ssb_noise_figure(10 * math.log10(factor))


def chain_input_dbm(pin_volts, emf_gain):
    """Power available from the 50 ohm antenna source that puts a differential
    peak of pin_volts on the mixer's pins through the LNA."""
    return available_dbm(pin_volts / emf_gain, ANTENNA_OHMS)


# ----------------------------------------------------------------------------
# one corner
# ----------------------------------------------------------------------------
class Corner:
    """The model at one corner, from the block figures: gm (G, input transfer,
    headroom), switching (conversion transconductance and its third-order
    term), tank_lo (tank impedance with the LO running), tank_lift (tank
    current over the supply), ifbuf (buffer gain) and noise, and for the chain
    lna (the LNA's gain and noise factor into the mixer)."""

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

    def lift_curve(self, setting):
        """Lifts over the supply (V) and the current over the small-signal one
        that a tank side draws at each (A)."""
        currents = [self.block("tank_lift", f"i_{setting}_{mv}_ua") / 1e6 for mv in LIFT_MV]
        return np.array(LIFT_MV) / 1e3, np.array(currents)

    def pin_compression_db(self, setting, pin_volts):
        """Gain change at a differential peak on the RF pins: the conversion's
        own curve, from the two-tone staircase, the current that each tank side
        draws over the supply, and the quad's headroom clipping each side
        below it."""
        g, h_in, eta, z_tank, _ = self.at(setting, SETTINGS[setting])
        prefix = PREFIX[setting]
        gate = pin_volts * h_in
        terms = (self.block("switching", prefix + name) for name in ("g1_ms", "g3_ma_per_v3", "g5_ma_per_v5"))
        pair = pair_compression(gate, *terms)
        side = 2 / math.pi * g * gate * pair * eta * z_tank / 2
        lift = lift_compression(side, z_tank, *self.lift_curve(setting))
        return 20 * math.log10(pair * lift * clamp_compression(side * lift, self.block("gm", "headroom_v")))

    def compression_db(self, setting, power_dbm):
        """Gain change at one input level, available from the 100 ohm source."""
        mhz, prefix = round(SETTINGS[setting] / 1e6), PREFIX[setting]
        pins = open_volts(power_dbm, SOURCE_OHMS) * self.block("gm", f"{prefix}h_src_{mhz}")
        return self.pin_compression_db(setting, pins)

    def chain_compression_db(self, setting, power_dbm):
        """Gain change of the chain at one input level, available from the 50
        ohm antenna source, with the LNA held linear."""
        pins = open_volts(power_dbm, ANTENNA_OHMS) * self.block("lna", f"emf_gain_{setting}")
        return self.pin_compression_db(setting, pins)

    def compression_point(self, compression, label, low, high, step=0.25):
        """First input level, rising from low, where compression(level) is 1 dB
        down, or high, with a note, where the gain never falls that far."""
        level = low
        while compression(level) > -1:
            level += step
            if level > high:
                self.notes.append(f"{label} does not compress by 1 dB up to {high:g} dBm; the top level is given")
                return high
        below, above = level - step, level
        for _ in range(40):
            middle = (below + above) / 2
            below, above = (middle, above) if compression(middle) > -1 else (below, middle)
        return (below + above) / 2

    def p1db_dbm(self, setting, low=-40.0, high=10.0):
        return self.compression_point(lambda level: self.compression_db(setting, level),
                                      f"setting {setting.upper()}", low, high)

    def chain_p1db_dbm(self, setting, low=-60.0, high=0.0):
        return self.compression_point(lambda level: self.chain_compression_db(setting, level),
                                      f"the chain in setting {setting.upper()}", low, high)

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

    def chain_figures(self):
        """Gain from the RFIN pin, noise figure and P1dB of the LNA and mixer."""
        found = {}
        for setting in SETTINGS:
            emf_gain = self.block("lna", f"emf_gain_{setting}")
            mixer_held = 10 ** (self.block("noise", f"nf_held_{setting}") / 10)
            found[f"chain_cg_{setting}_db"] = self.block("lna", f"gain_{setting}_db") + self.gain_db(setting)
            found[f"chain_nf_{setting}_db"] = chain_noise_figure_db(self.block("lna", f"f_{setting}"), mixer_held,
                                                                    emf_gain)
            found[f"chain_p1db_{setting}_dbm"] = self.chain_p1db_dbm(setting)
        self.notes.append("the chain's P1dB holds the LNA linear, so the mixer alone sets it; "
                          "it reads high wherever the LNA compresses first")
        return found


# ----------------------------------------------------------------------------
# block decks
# ----------------------------------------------------------------------------
DECKS = ("gm", "switching", "tank_lo", "tank_lift", "ifbuf", "noise", "lna", "conv", "chain_conv")
# The decks are independent of each other, so they run four at a time, each
# ngspice on one thread, the longest transients first (switching about 55 s
# at tt, then the two conversions and tank_lo).
WORKERS = 4
LONGEST_FIRST = ("switching", "chain_conv", "conv", "tank_lo", "gm", "tank_lift", "ifbuf", "noise", "lna")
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


BLOCK_PREFIXES = ("tank_lo", "tank_lift", "switching", "ifbuf", "noise", "gm", "lna")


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


def tank_lift_figures(folder):
    """Current that each tank side draws over its small-signal current as both
    sides are lifted over the supply, at each of LIFT_MV.

    The small-signal part is the line through the first 50 mV of the sweep,
    which the tank's own resistance already holds."""
    figures = {}
    for setting in SETTINGS:
        plot = raw.read_one(folder / f"tank_lift_{setting}.raw")
        lift = np.real(plot[plot.variables[0]])
        current = np.real(plot["i(vsp)"] + plot["i(vsn)"]) / 2
        if lift[-1] < LIFT_MV[-1] / 1e3 - 1e-6 or np.any(np.diff(lift) <= 0):
            raise MeasureError(f"tank_lift_{setting}.raw does not sweep the lift up to {LIFT_MV[-1]} mV")
        small = lift <= 0.05 + 1e-9
        if np.count_nonzero(small) < 2:
            raise MeasureError(f"tank_lift_{setting}.raw has fewer than two points in its first 50 mV")
        slope, offset = np.polyfit(lift[small], current[small], 1)
        excess = current - (offset + slope * lift)
        for mv in LIFT_MV:
            figures[f"i_{setting}_{mv}_ua"] = float(np.interp(mv / 1e3, lift, excess)) * 1e6
    return figures


def transistor_gains(folder):
    """Conversion gain of each setting at its own tone, from the conv deck's raw files."""
    gains = {}
    for setting, rf_hz in post.RF_HZ.items():
        plot = raw.read_one(folder / f"conv_{setting}.raw")
        gain = post.conversion_gains(plot, *post.CONV_WINDOW, (rf_hz,))[rf_hz]
        gains[setting] = 20 * math.log10(gain)
    return gains


BLOCKS = {**post.BLOCKS, "tank_lift": tank_lift_figures, "chain_conv": post.chain_figures}


def main():
    if not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
        print("error: model: run under signoff, which sets SIGNOFF_HEADER and SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = {name: pool.submit(run_deck, name, folder, os.environ["SIGNOFF_HEADER"],
                                      os.environ["SIGNOFF_NETLIST"]) for name in LONGEST_FIRST}
            printed = {name: run.result() for name, run in runs.items()}
        blocks = {name: BLOCKS[name](folder) if name in BLOCKS else printed[name] for name in DECKS}
        corner = Corner(blocks)
        figures = corner.figures()
        chain = corner.chain_figures()
        transistors = transistor_gains(folder)
        chain_transistors = {setting: blocks["chain_conv"][f"cg_{setting}_db"] for setting in SETTINGS}
    except (ModelError, MeasureError, raw.RawError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    # block figures
    for name in ("gm", "switching", "tank_lo", "tank_lift", "ifbuf", "lna"):
        for figure, value in blocks[name].items():
            print(f"{name}_{figure} = {value:.6g}")
    for setting in SETTINGS:
        print(f"noise_nf_held_{setting} = {blocks['noise'][f'nf_held_{setting}']:.6g}")
    for note in corner.notes:
        print(f"note: {note}", file=sys.stderr)

    # mixer
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    for setting, value in transistors.items():
        print(f"transistor_cg_{setting}_db = {value:.6g}")
    errors = [figures[f"cg_{setting}_db"] - transistors[setting] for setting in SETTINGS]
    for setting, error in zip(SETTINGS, errors):
        print(f"cg_{setting}_error_db = {error:.6g}")
    print(f"cg_error_db = {max(abs(error) for error in errors):.6g}")

    # chain
    for figure, value in chain.items():
        print(f"{figure} = {value:.6g}")
    for setting, value in chain_transistors.items():
        print(f"transistor_chain_cg_{setting}_db = {value:.6g}")
    errors = [chain[f"chain_cg_{setting}_db"] - chain_transistors[setting] for setting in SETTINGS]
    for setting, error in zip(SETTINGS, errors):
        print(f"chain_cg_{setting}_error_db = {error:.6g}")
    print(f"chain_cg_error_db = {max(abs(error) for error in errors):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
