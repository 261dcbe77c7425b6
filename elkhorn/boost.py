# ----------------------------------------------------------------------------
# boost.py    loop gain of the LNA's gm boost
# ----------------------------------------------------------------------------
"""Run as `python3 -m elkhorn.boost` under signoff, which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR. The LNA's common-gate gate is driven from the
common-source cascode's source through the boost capacitor, which closes a
loop through the input node. A copy of the netlist has that capacitor's
cascode end moved to a node of its own with a 1 V AC source between the two,
and the loop gain is the return at the cascode source over the drive."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import raw
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "boost_loop.sp"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
CELL = "elkhorn_lna"
DRIVEN = "d2c"
BROKEN = "d2c_loop"
BOOST = re.compile(r"^(XCB\d+)(\s+)(\S+)(\s+)(\S+)(\s.*)?$", re.IGNORECASE)
RF_HZ = 2.2e9


def break_loop(netlist):
    """The netlist with the boost capacitors' cascode ends on BROKEN and a
    1 V AC source from BROKEN to DRIVEN inside the LNA."""
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"^\.subckt\s+{CELL}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise MeasureError(f"the netlist holds no .subckt {CELL}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"^\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise MeasureError(f".subckt {CELL} has no .ends")
    moved = 0
    for index in range(start + 1, end):
        match = BOOST.match(lines[index])
        if not match:
            continue
        if match[5].lower() != DRIVEN:
            raise MeasureError(f"boost capacitor {match[1]} ends on {match[5]}, not on {DRIVEN}")
        lines[index] = f"{match[1]}{match[2]}{match[3]}{match[4]}{BROKEN}{match[6] or ''}"
        moved += 1
    if not moved:
        raise MeasureError(f"no boost capacitor (XCB...) in .subckt {CELL}")
    lines.insert(end, f"Vloop {BROKEN} {DRIVEN} dc 0 ac 1")
    return "\n".join(lines) + "\n"


def loop_figures(plot):
    """{figure: value} of the loop gain: its largest magnitude over the sweep,
    the frequency of that peak and the magnitude at the RF."""
    freq = np.real(plot["frequency"])
    gain = np.abs(plot["loop_gain"])
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise MeasureError("the loop-gain sweep is not a rising, finite frequency sweep")
    peak = int(np.argmax(gain))
    if not freq[0] <= RF_HZ <= freq[-1]:
        raise MeasureError(f"the sweep does not reach {RF_HZ:g} Hz")
    return {"boost_loop_db": 20 * math.log10(gain[peak]),
            "boost_peak_mhz": freq[peak] / 1e6,
            "boost_rf_db": 20 * math.log10(float(np.interp(RF_HZ, freq, gain)))}


def main():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("error: boost: run under signoff, which sets SIGNOFF_HEADER and SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        (folder / "boost_netlist.spice").write_text(break_loop(Path(netlist).read_text()))
        title, body = DECK.read_text().split("\n", 1)
        (folder / "boost_loop.sp").write_text(
            f'{title}\n.include "{header}"\n.include "boost_netlist.spice"\n{body.replace("$ROOT", str(ROOT))}')
        done = subprocess.run(["ngspice", "-b", "boost_loop.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=600, env={**os.environ, "ROOT": str(ROOT)})
        log = done.stdout + done.stderr
        (folder / "boost_loop.log").write_text(log)
        if done.returncode != 0 or re.search(r"(?mi)^\s*error", log):
            raise MeasureError(f"ngspice failed on the boost loop; see {folder / 'boost_loop.log'}")
        figures = loop_figures(raw.read_one(folder / "boost_loop.raw"))
    except (OSError, MeasureError, raw.RawError, subprocess.TimeoutExpired) as error:
        print(f"error: boost: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
