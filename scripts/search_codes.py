#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# search_codes.py    coarse-then-fine search of the bank codes
# ----------------------------------------------------------------------------
"""Find one C code and one R code per setting from ngspice AC runs with the
quad held switched: C first for the centre, then R for the bandwidth.

Under signoff the models and cells come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; run alone (make codes) it loads the kit's typical models and
the inductor's model with the extracted macro. With --write it writes ip/codes.spice and
rtl/elkhorn_codes.svh. It exits non-zero when no code meets its targets."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elkhorn import raw  # noqa: E402
from elkhorn.measure import MeasureError, resonance  # noqa: E402

# IF centre and held bandwidth target of each setting. The switching quad
# widens the conversion bandwidth about 5% over the held figure at tt, and the
# crossings spread A and B from -12% to +22% about tt, so 44 MHz held sits in
# the middle. C's fixed losses leave its R steps short at the fast, high R and
# C, cold crossing, so its own spread puts its target at 46.5 MHz.
SETTINGS = {"a": (200e6, 44e6), "b": (150e6, 44e6), "c": (250e6, 46.5e6)}
GAIN_LOW = {"c"}
CENTRE_TOLERANCE = 0.03
BANDWIDTH_TOLERANCE = 0.10
# two shared coarse runs, then three C candidates, two coarse R runs and three
# R candidates a setting
MAX_RUNS = 26
CELLS = ["elkhorn_ind"]
# the drawn macro, extracted and with its fingers merged (make layout)
MACRO = ROOT / "build" / "layout" / "elkhorn_macro_merged.spice"


class SearchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# one AC run
# ----------------------------------------------------------------------------
class Runner:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.results = {}
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = f'.include "{os.environ["SIGNOFF_HEADER"]}"\n.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
            if not MACRO.exists():
                raise SearchError(f"{MACRO} is missing: run make layout first")
            cells = "".join(f'.include "{ROOT}/ip/{cell}.spice"\n' for cell in CELLS) + f'.include "{MACRO}"\n'
            self.header = f".lib {kit} tt\n.temp 27\n.param vdd=1.8\n{cells}"
            self.vdd = 1.8
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    def __call__(self, c_code, r_code, gain_low=0):
        key = (c_code, r_code, gain_low)
        if key in self.results:
            return self.results[key]
        if len(self.results) >= MAX_RUNS:
            raise SearchError(f"the search needed more than {MAX_RUNS} AC runs")
        name = f"ac_c{c_code}_r{r_code}_g{gain_low}"
        bits = [f"Vc{bit} c{bit} 0 {self.vdd * (c_code >> bit & 1)}" for bit in range(6)]
        bits += [f"Vr{bit} r{bit} 0 {self.vdd * (r_code >> bit & 1)}" for bit in range(5)]
        bits += [f"Vgl gain_low 0 {self.vdd * gain_low}"]
        deck = "\n".join([
            f"search run C {c_code} R {r_code} GAIN_LOW {gain_low}",
            self.header,
            f'.include "{ROOT}/ip/elkhorn_mixer.spice"',
            "Xdut vdd 0 rfp rfn lop lon ifp ifn c5 c4 c3 c2 c1 c0 r4 r3 r2 r1 r0 gain_low elkhorn_mixer",
            "Cifp ifp 0 1p", "Cifn ifn 0 1p",
            f"Vdd vdd 0 {self.vdd}",
            *bits,
            "Vrf rfa 0 dc 0 ac 1", "Rrfp rfa rfp 50", "Rrfn 0 rfn 50",
            "Rlop lop 0 50", "Rlon lon 0 50",
            "Bhp xdut.log_p 0 V=v(xdut.vb_lo)+0.45", "Bhn xdut.log_n 0 V=v(xdut.vb_lo)-0.45",
            ".control", "save v(ifp) v(ifn) v(rfp) v(rfn)", "ac lin 561 40meg 600meg",
            f"write {name}.raw v(ifp) v(ifn) v(rfp) v(rfn)", ".endc", ".end", ""])
        (self.folder / f"{name}.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True, timeout=600)
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?mi)^\s*error", done.stdout + done.stderr):
            raise SearchError(f"ngspice failed on C {c_code} R {r_code}; see {self.folder / name}.log")
        plot = raw.read_one(self.folder / f"{name}.raw")
        gain = (plot["v(ifp)"] - plot["v(ifn)"]) / (plot["v(rfp)"] - plot["v(rfn)"])
        centre, width, _ = resonance(plot["frequency"].real, abs(gain))
        self.results[key] = (centre, width)
        return centre, width


# ----------------------------------------------------------------------------
# search
# ----------------------------------------------------------------------------
def best(run, candidates, target, index, gain_low):
    return min(candidates, key=lambda codes: abs(run(*codes, gain_low)[index] - target))


def search(run):
    # coarse C: 1/f^2 is linear in the C code
    low, high = run(16, 8)[0], run(48, 8)[0]
    slope = (high ** -2 - low ** -2) / 32
    codes = {}
    for setting, (centre, bandwidth) in SETTINGS.items():
        gain_low = int(setting in GAIN_LOW)
        guess = round(16 + (centre ** -2 - low ** -2) / slope)
        guess = min(max(guess, 1), 62)
        c_code = best(run, [(code, 8) for code in (guess - 1, guess, guess + 1)], centre, 0, gain_low)[0]

        # coarse R: bandwidth is linear in the R code
        narrow, wide = run(c_code, 0, gain_low)[1], run(c_code, 16, gain_low)[1]
        guess = round((bandwidth - narrow) / ((wide - narrow) / 16))
        guess = min(max(guess, 1), 30)
        r_code = best(run, [(c_code, code) for code in (guess - 1, guess, guess + 1)], bandwidth, 1, gain_low)[1]

        found_centre, found_width = run(c_code, r_code, gain_low)
        if abs(found_centre / centre - 1) > CENTRE_TOLERANCE or abs(found_width / bandwidth - 1) > BANDWIDTH_TOLERANCE:
            raise SearchError(f"setting {setting.upper()}: best codes C {c_code} R {r_code} give "
                              f"{found_centre / 1e6:.1f} MHz and {found_width / 1e6:.1f} MHz, outside the targets")
        codes[setting] = (c_code, r_code, found_centre, found_width)
    return codes


# ----------------------------------------------------------------------------
# committed codes
# ----------------------------------------------------------------------------
def committed():
    text = (ROOT / "ip/codes.spice").read_text()
    found = {}
    for name in (f"code_{bank}_{setting}" for setting in SETTINGS for bank in ("c", "r")):
        match = re.search(rf"\b{name}\s*=\s*(\d+)", text)
        if not match:
            raise SearchError(f"ip/codes.spice has no {name}")
        found[name] = int(match[1])
    return found


def write(codes):
    spice = ["* Generated by scripts/search_codes.py (make codes); do not edit by hand.",
             "* Fixed bank codes per setting, found at the typical corner."]
    spice += [f".param code_c_{setting} = {codes[setting][0]}  code_r_{setting} = {codes[setting][1]}"
              for setting in SETTINGS]
    for setting in SETTINGS:
        c_code, r_code = codes[setting][:2]
        spice.append(".param " + "  ".join(f"c{setting}{bit} = {c_code >> bit & 1}" for bit in range(5, -1, -1)))
        spice.append(".param " + "  ".join(f"r{setting}{bit} = {r_code >> bit & 1}" for bit in range(4, -1, -1)))
    (ROOT / "ip/codes.spice").write_text("\n".join(spice) + "\n")
    svh = ["// Generated by scripts/search_codes.py (make codes); do not edit by hand.",
           "// Fixed bank codes per setting, found at the typical corner."]
    for setting in SETTINGS:
        svh += [f"localparam logic [5:0] C_CODE_{setting.upper()} = 6'd{codes[setting][0]};",
                f"localparam logic [4:0] R_CODE_{setting.upper()} = 5'd{codes[setting][1]};"]
    (ROOT / "rtl/elkhorn_codes.svh").write_text("\n".join(svh) + "\n")


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="elkhorn_search_")
    run = Runner(folder)
    try:
        codes = search(run)
    except (SearchError, raw.RawError, MeasureError) as error:
        print(f"error: search: {error}")
        return 1
    for setting, (c_code, r_code, centre, width) in codes.items():
        print(f"c_code_{setting} = {c_code}")
        print(f"r_code_{setting} = {r_code}")
        print(f"centre_{setting}_mhz = {centre / 1e6:.4g}")
        print(f"bw_{setting}_mhz = {width / 1e6:.4g}")
    print(f"ac_runs = {len(run.results)}")
    if "--write" in argv:
        write(codes)
    try:
        held = committed()
    except SearchError as error:
        print(f"error: {error}")
        return 1
    found = {f"code_{bank}_{setting}": codes[setting][index]
             for setting in SETTINGS for index, bank in enumerate(("c", "r"))}
    print(f"code_mismatches = {sum(held[name] != found[name] for name in found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
