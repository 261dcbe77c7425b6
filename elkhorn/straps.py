# ----------------------------------------------------------------------------
# straps.py    strap resistance of the drawn macro, per tank side
# ----------------------------------------------------------------------------
"""Run as `python3 -m elkhorn.straps [FILE]`. Prints the series resistance of
each tank side's capacitor path (quad-to-bank strap, the bank's OUT strap and
half the return between the banks), which layout/elkhorn_core.tcl computes
from its shapes, and of the run from each tank node up to its pin, which
layout/elkhorn_macro.tcl computes from its own."""

import sys
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent.parent / "build" / "layout" / "elkhorn_macro_straps.txt"
NAMES = ("outp", "bank_outp", "outn", "bank_outn", "vss_return", "side_outp", "side_outn", "bypass_p", "bypass_n",
         "pin_outp", "pin_outn")


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else DEFAULT
    if not path.exists():
        print(f"error: {path} is missing: run make layout", file=sys.stderr)
        return 1
    values = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    missing = [name for name in NAMES if name not in values]
    if missing:
        print(f"error: {path} lacks {', '.join(missing)}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name}_ohm = {values[name]:.4g}")
    print(f"side_ohm = {max(values['side_outp'], values['side_outn']):.4g}")
    print(f"pin_ohm = {max(values['pin_outp'], values['pin_outn']):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
