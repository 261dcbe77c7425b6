#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results.py    schematic and extracted figures at the five corners
# ----------------------------------------------------------------------------
"""Run each bench of signoff/elkhorn.toml at the five corners, once on the
schematic (--schematic) and once on the extracted macro, and write
doc/results.rst (make results). A bench that prints no figure stops the run."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from elkhorn import model  # noqa: E402

CONFIG = "signoff/elkhorn.toml"
LIMITS = ROOT / "signoff" / "elkhorn.limits.toml"
OUTPUT = ROOT / "doc" / "results.rst"
FIGURES = {
    "ac": ["centre_a_mhz", "bw_a_mhz", "centre_b_mhz", "bw_b_mhz", "centre_c_mhz", "bw_c_mhz", "held_gain_a_db",
           "held_gain_b_db", "held_gain_c_db", "bw_match_pct", "bw_match3_pct"],
    "conv": ["cg_a_db", "bw_a_mhz", "cg_b_db", "bw_b_mhz", "cg_c_db", "centre_c_mhz", "bw_c_mhz"],
    "p1db": ["p1db_a_dbm", "p1db_b_dbm", "p1db_c_dbm", "p1db_dbm", "tank_peak_a_v", "tank_peak_c_v", "tank_peak_v"],
    "noise": ["nf_a_db", "nf_b_db", "nf_c_db"],
    "gm": ["g_200_ms", "c_g_200_ms", "step_db"],
    "power": ["power_mw"],
    "iso": ["lo_if_db"],
    "startup": ["tail_ratio"],
    "tank": ["bal_ratio_a", "cm_dip_v"],
    "cbank": ["ronc_ps", "off_recovery_us"],
    "main": ["margin_db", "pin_over_supply_v"],
    "ifbuf": ["gain_a", "gain_b", "gain_c", "bw_ghz"],
    "model": ["cg_a_db", "cg_b_db", "cg_c_db", "cg_error_db", "centre_a_mhz", "bw_a_mhz", "centre_b_mhz", "bw_b_mhz",
              "centre_c_mhz", "bw_c_mhz", "p1db_dbm", "p1db_c_dbm", "iip3_dbm", "iip3_c_dbm", "nf_a_db", "nf_b_db",
              "nf_c_db", "l_a_nh", "c_a_pf", "c_b_pf", "c_c_pf", "eta_a", "eta_b", "eta_c", "chain_cg_a_db",
              "chain_cg_b_db", "chain_cg_c_db", "chain_cg_error_db", "chain_nf_a_db", "chain_nf_b_db", "chain_nf_c_db"],
    "lna": ["s11_db", "gain_db", "nf_db", "node_g_ms", "node_c_pf", "balance_db", "balance_deg", "headroom_v",
            "current_ma"],
    "boost": ["boost_loop_db", "boost_rf_db"],
    "chain_conv": ["cg_a_db", "cg_b_db", "cg_c_db", "lna_gain_a_db", "lna_gain_b_db", "lna_gain_c_db"],
    "chain_noise": ["nf_lna_a_db", "nf_a_db", "nf_b_db", "nf_c_db"],
    "chain_p1db": ["chain_p1db_a_dbm", "chain_p1db_b_dbm", "chain_p1db_c_dbm", "chain_p1db_dbm", "lna_drop_db"],
}
# A compression point at the top of its bench's staircase is a bound: the gain
# had not fallen 1 dB there (the bench prints a note). The tops are the p1db
# bench's -8 dBm and the chain_p1db bench's -18 dBm.
STAIRCASE_TOP = {"p1db": -8.0, "chain_p1db": -18.0}
# Electrical characteristics: (label, limit, transistor bench and figure, model figure or None)
SUMMARY = [
    ("Conversion gain A (dB)", "5 min", ("conv", "cg_a_db"), "cg_a_db"),
    ("Conversion gain B (dB)", "0 min", ("conv", "cg_b_db"), "cg_b_db"),
    ("Centre A, held (MHz)", "170 to 230", ("ac", "centre_a_mhz"), "centre_a_mhz"),
    ("Centre B, held (MHz)", "127.5 to 172.5", ("ac", "centre_b_mhz"), "centre_b_mhz"),
    ("Bandwidth A, held (MHz)", "37.5 to 62.5", ("ac", "bw_a_mhz"), None),
    ("Bandwidth B, held (MHz)", "37.5 to 62.5", ("ac", "bw_b_mhz"), None),
    ("Bandwidth A, conversion (MHz)", "37.5 to 62.5", ("conv", "bw_a_mhz"), "bw_a_mhz"),
    ("Bandwidth B, conversion (MHz)", "37.5 to 62.5", ("conv", "bw_b_mhz"), "bw_b_mhz"),
    ("Conversion gain C (dB)", "5 min", ("conv", "cg_c_db"), "cg_c_db"),
    ("Centre C, held (MHz)", "212.5 to 287.5", ("ac", "centre_c_mhz"), "centre_c_mhz"),
    ("Bandwidth C, held (MHz)", "37.5 to 62.5", ("ac", "bw_c_mhz"), None),
    ("Bandwidth C, conversion (MHz)", "37.5 to 62.5", ("conv", "bw_c_mhz"), "bw_c_mhz"),
    ("Input P1dB, all settings (dBm)", "-14 min", ("p1db", "p1db_dbm"), "p1db_dbm"),
    ("Input P1dB C (dBm)", "-14 min", ("p1db", "p1db_c_dbm"), "p1db_c_dbm"),
    ("Tank peak at -14 dBm (V)", "0.45 max", ("p1db", "tank_peak_v"), None),
    ("IIP3 (dBm)", "-5 min, stretch", None, "iip3_dbm"),
    ("SSB NF estimate A (dB)", "16 max at tt", ("noise", "nf_a_db"), "nf_a_db"),
    ("SSB NF estimate B (dB)", "16 max at tt", ("noise", "nf_b_db"), "nf_b_db"),
    ("SSB NF estimate C (dB)", "16 max at tt", ("noise", "nf_c_db"), "nf_c_db"),
    ("Power (mW)", "35 max at tt", ("power", "power_mw"), None),
    ("LO-to-IF isolation (dB)", "40 min at tt", ("iso", "lo_if_db"), None),
    ("LNA S11 (dB)", "-10 max", ("lna", "s11_db"), None),
    ("LNA gain, RFIN pin to mixer pins (dB)", "17 min", ("lna", "gain_db"), None),
    ("LNA noise figure (dB)", "5 max", ("lna", "nf_db"), None),
    ("Chain conversion gain A (dB)", "24 min", ("chain_conv", "cg_a_db"), "chain_cg_a_db"),
    ("Chain conversion gain B (dB)", "19 min", ("chain_conv", "cg_b_db"), "chain_cg_b_db"),
    ("Chain conversion gain C (dB)", "24 min", ("chain_conv", "cg_c_db"), "chain_cg_c_db"),
    ("Chain input P1dB (dBm)", "-28 min", ("chain_p1db", "chain_p1db_dbm"), None),
    ("Chain NF estimate A (dB)", "11 max at tt", ("chain_noise", "nf_a_db"), "chain_nf_a_db"),
    ("Chain NF estimate B (dB)", "11 max at tt", ("chain_noise", "nf_b_db"), "chain_nf_b_db"),
    ("Chain NF estimate C (dB)", "11 max at tt", ("chain_noise", "nf_c_db"), "chain_nf_c_db"),
]
LINE = re.compile(r"^(\w+) (\w+)(?: mismatch)?: (.*)$")


def run(bench, corners, schematic):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners)] + (["--schematic"] if schematic else [])
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        if match and match[1] == bench:
            for item in match[3].split(", "):
                if "=" in item:
                    name, value = item.split("=", 1)
                    figures[(match[2], name)] = re.match(r"[-+0-9.eE]+", value)[0]
    # a command bench or a post script can print more figures than the summary
    # line holds
    for corner in corners:
        for name, value in model.printed("elkhorn", corner, bench).items():
            figures.setdefault((corner, name), value)
    if not figures:
        sys.stderr.write(done.stdout + done.stderr)
        raise SystemExit(f"results: {bench} printed no figures")
    return figures


def shorten(cell):
    try:
        return f"{float(cell):.4g}"
    except ValueError:
        return cell


def bound(bench, name, cell):
    """Marks a compression point at the top of its staircase as a bound."""
    try:
        at_top = name.endswith("_dbm") and bench in STAIRCASE_TOP and float(cell) >= STAIRCASE_TOP[bench]
    except ValueError:
        return cell
    return f"above {cell}" if at_top else cell


def table(header, rows):
    widths = [max(len(row[index]) for row in rows + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return lines + [rule, ""]


def main():
    corners = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
    text = [".. Generated by scripts/results.py (make results); do not edit by hand.", "",
            "Results at the five corners", "===========================", "",
            "Each cell gives the schematic figure, then the extracted one, from",
            f"``signoff sim {CONFIG} BENCH --corner {','.join(corners)}`` with and without",
            "``--schematic``. The extracted view is the drawn macro's Magic extraction with its fingers",
            "merged and its strap resistances added; only the inductor model is a schematic.",
            "Where a bench runs mismatch samples, the range over the samples is given, worst first.",
            "A compression point marked \"above\" is the top of its bench's staircase, where the gain had",
            "not fallen 1 dB: a bound, not a figure. The LNA is a schematic in both views.", ""]
    views = {}
    for bench in FIGURES:
        views[bench] = [run(bench, corners, True), run(bench, corners, False)]
        print(f"results: {bench} done", flush=True)

    rows = []
    for label, limit, transistors, modelled in SUMMARY:
        row = [label, limit]
        for corner in corners:
            cells = [bound(transistors[0], transistors[1], shorten(view.get((corner, transistors[1]), "none")))
                     for view in views[transistors[0]]] if transistors else ["-", "-"]
            cells.append(views["model"][1].get((corner, modelled), "none") if modelled else "-")
            row.append(" / ".join(shorten(cell) for cell in cells))
        rows.append(row)
    text += ["Electrical characteristics", "--------------------------", "",
             "The following table gives each figure as schematic / extracted / model. The model",
             "column is the model bench on the extracted macro's block decks at that corner.", ""]
    text += table(["figure", "limit"] + corners, rows)

    for bench, names in FIGURES.items():
        rows = [[name] + [" / ".join(bound(bench, name, view.get((corner, name), "none")) for view in views[bench])
                          for corner in corners]
                for name in names]
        text += [bench, "-" * len(bench), "", f"Figures of the {bench} bench, schematic / extracted.", ""]
        text += table(["figure"] + corners, rows)
    OUTPUT.write_text("\n".join(text))
    print(f"results: wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
