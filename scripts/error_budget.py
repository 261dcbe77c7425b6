#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# error_budget.py    tank centre, bandwidth and gain over corners
# ----------------------------------------------------------------------------
"""Print the IF tank's error budget as an RST page (make budget writes it to
doc/error_budget.rst). Passive spreads are read from the kit's parameter files,
switch on-resistance comes from one ngspice operating point per corner."""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CONTINUOUS = KIT / "continuous"

# ----------------------------------------------------------------------------
# design values
# ----------------------------------------------------------------------------
INDUCTANCE = 40e-9
INDUCTOR_RS = 6.19
C_UNIT_SIDE_UM = 15.66          # bank unit, 0.5 pF at tt
C_FIXED = 3.0e-12               # quad drains, switch off-capacitance, wiring, buffer
C_FIXED_SPREAD = 0.10
STRAP_OHMS = 0.2                # series wiring of the switched capacitance
R_UNIT = (0.69, 7.37)           # R bank unit, 4 kohm at tt
C_SWITCH = dict(width=403.2, fingers=64, capacitance=16e-12)  # bit 5
R_SWITCH = dict(width=160, fingers=32, conductance=16 / 4000)   # bit 4
G_TYPICAL = 0.036               # effective transconductance of one side
DEGENERATION = 10.4             # fixed legs of one side at tt
BUFFER_GAIN = 0.79
EFFICIENCY = 0.95 * 0.85 * BUFFER_GAIN  # input coupling, switching, buffer
BIAS_RES = (0.35, 10.0)        # off-plate bias and each divider leg, 10 kohm
# IF centre and held bandwidth target of each setting. C's target sits higher
# because its fixed losses leave one R step of only 2.9 MHz at the fast, high
# R and C, cold crossing.
SETTINGS = {"A": (200e6, 44e6), "B": (150e6, 44e6), "C": (250e6, 46.5e6)}
COMMON_TARGET = 44e6
# Gain step of C: the open segment's legs, at the fixed legs' 104 ohm each
GAIN_LOW = {"C"}
SEGMENT_LEGS = 10
SEGMENT_CHOICES = (0, 5, 7, 10, 14, 20)
# Worst tank peak over the supply at -14 dBm with no step: p1db runs on the
# extracted core with C 16, R 2 at ff_cold and at ss, 1.98 V, low R and C, -40 C
PEAK_NO_STEP = {"ff_cold": 0.450, "crossing": 0.453}
TANK_PEAK_LIMIT = 0.45
# Quad loss while it switches, one side: the balanced-quad tank conductance
# over the held one (tank bench, schematic, 60% bleed), times the 0.38 of each LO cycle
# that the quad spends near balance.
QUAD_SHARE = 0.38
QUAD_BALANCED_S = {"tt": 2 * (1 / 391.0 - 1 / 487.5), "ss_hot": 2 * (1 / 354.1 - 1 / 432.7),
                   "ss_cold": 2 * (1 / 375.9 - 1 / 462.2), "ff_cold": 2 * (1 / 445.8 - 1 / 542.8),
                   "ff_hot": 2 * (1 / 399.9 - 1 / 486.4)}
LEVERS = [
    "=============================================  ==========  ==========  ==========  =======",
    "circuit                                        held A MHz  conv A MHz  excess      cg A dB",
    "=============================================  ==========  ==========  ==========  =======",
    "no bleed, quad L 0.15 um                       51.5        56.9        10.4%       8.91",
    "bleed 50% of each side, quad L 0.15 um         51.6        54.3        5.2%        8.73",
    "bleed 60%, quad L 0.15 um                      51.6        54.0        4.7%        8.55",
    "bleed 60%, quad L 0.15 um, codes for 44 MHz    44.7        47.2        5.4%        9.72",
    "bleed 70%, quad L 0.15 um, codes for 44 MHz    44.8        47.0        5.0%        9.52",
    "bleed 70%, quad L 0.18 um, codes for 44 MHz    43.9        45.0        2.6%        9.81",
    "bleed 60%, quad L 0.18 um, extracted core      44.4        46.1        3.8%        10.57",
    "=============================================  ==========  ==========  ==========  =======",
]
CORNERS = {
    "tt": ("tt", 1.80, 27, "nom", "nom"),
    "ss_hot": ("ss", 1.62, 85, "high", "high"),
    "ss_cold": ("ss", 1.62, -40, "high", "high"),
    "ff_cold": ("ff", 1.98, -40, "low", "low"),
    "ff_hot": ("ff", 1.62, 85, "low", "low"),
}


# ----------------------------------------------------------------------------
# kit parameters
# ----------------------------------------------------------------------------
def kit_parameter(file, name):
    """Value of `.param name = {a+corner_factor*b} ...` at corner_factor 1."""
    text = (CONTINUOUS / file).read_text()
    match = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{([-+0-9.e]+)\+corner_factor\*([-+0-9.e]+)\}}", text, re.M)
    if not match:
        raise SystemExit(f"error: {name} not found in {CONTINUOUS / file}")
    return float(match[1]) + float(match[2])


def model_parameter(name):
    text = (CONTINUOUS / "models_resistors.spice").read_text()
    match = re.search(rf"\b{re.escape(name)}\s*=\s*([-+0-9.e]+)", text)
    if not match:
        raise SystemExit(f"error: {name} not found in models_resistors.spice")
    return float(match[1])


def passives(res, cap):
    return {
        "mim_area": kit_parameter(f"parameters_cap_{cap}.spice", "sw_cap_mim_ca"),
        "mim_dw": kit_parameter(f"parameters_cap_{cap}.spice", "sw_cap_mim_dw") * 1e6,
        "poly_sheet": kit_parameter(f"parameters_res_{res}.spice", "sw_sky130_fd_pr__res_high_po_rs"),
        "head_factor": kit_parameter(f"parameters_res_{res}.spice", "sw_poly_head_res"),
        "tc1": model_parameter("tc1sky130_fd_pr__res_generic_pobody"),
        "tc2": model_parameter("tc2sky130_fd_pr__res_generic_pobody"),
        "head": model_parameter("rhead_ps"),
    }


def unit_capacitance(kit):
    return kit["mim_area"] * (C_UNIT_SIDE_UM + kit["mim_dw"]) ** 2


def poly_resistance(kit, width, length, temp):
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    body = kit["poly_sheet"] * (length + 0.247) / effective
    body *= 1 + kit["tc1"] * (temp - 30) + kit["tc2"] * (temp - 30) ** 2
    return kit["head"] * kit["head_factor"] / (effective + 0.1558) + body


# ----------------------------------------------------------------------------
# switch on-resistance from ngspice
# ----------------------------------------------------------------------------
def switch_resistances(process, vdd, temp):
    deck = f"""switch on-resistance
.lib {KIT}/sky130.lib.spice {process}
.temp {temp}
vg g 0 {vdd}
vn dn 0 0.01
xn dn g 0 0 sky130_fd_pr__nfet_01v8 w={C_SWITCH['width']} l=0.15 nf={C_SWITCH['fingers']}
vs s 0 {vdd}
vp dp 0 {vdd - 0.01}
xp dp 0 s s sky130_fd_pr__pfet_01v8 w={R_SWITCH['width']} l=0.15 nf={R_SWITCH['fingers']}
.control
op
print 0.01/(-i(vn)) 0.01/(i(vp))
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        Path(folder, "switch.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    values = re.findall(r"^0\.01/.*=\s*([-+0-9.e]+)\s*$", done.stdout, re.M)
    if done.returncode != 0 or len(values) != 2:
        raise SystemExit(f"error: ngspice gave no switch resistance at {process} {vdd} V {temp} C")
    return float(values[0]), float(values[1])


# ----------------------------------------------------------------------------
# tank
# ----------------------------------------------------------------------------
def tank(c_code, r_code, kit, ron_c, ron_r, temp, fixed=C_FIXED, corner="tt"):
    """Centre, bandwidth and resistance at the centre, from the full admittance."""
    bias_ohms = poly_resistance(kit, *BIAS_RES, temp)
    g_plates = sum(1 / (1.5 * bias_ohms) for bit in range(6) if not c_code >> bit & 1)
    g_quad = QUAD_SHARE * QUAD_BALANCED_S[corner]
    c_switched = c_code * unit_capacitance(kit)
    series = ron_c * (C_SWITCH["capacitance"] / max(c_switched, 1e-18)) * (c_code / 32) + STRAP_OHMS
    unit_ohms = poly_resistance(kit, *R_UNIT, temp)
    g_bank = sum((1 << bit) / (unit_ohms + ron_r * 16 / (1 << bit)) for bit in range(5) if r_code >> bit & 1)
    frequency = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * (c_switched + fixed)))
    for _ in range(5):
        omega = 2 * math.pi * frequency
        g_inductor = INDUCTOR_RS / (omega * INDUCTANCE) ** 2
        g_switch = c_switched * omega ** 2 * c_switched * series
        conductance = g_inductor + g_switch + g_bank + g_plates + g_quad
    width = conductance / (2 * math.pi * (c_switched + fixed))
    return frequency, width, 1 / conductance, dict(inductor=g_inductor, switch=g_switch, bank=g_bank,
                                                   plates=g_plates, quad=g_quad)


def side_transconductance(scale, segment_legs=0):
    """G of one side with the degeneration and 1/gm both scaled by the corner's
    poly resistance (constant-gm tail), and an open segment of the given legs."""
    inverse_gm = 1 / G_TYPICAL - DEGENERATION
    degeneration = DEGENERATION * (1 + (10 / segment_legs if segment_legs else 0))
    return 1 / (scale * (inverse_gm + degeneration))


def impedance_at(frequency, centre, width, resistance):
    quality = centre / width
    return resistance / math.sqrt(1 + quality ** 2 * (frequency / centre - centre / frequency) ** 2)


def choose_codes(kit, ron_c, ron_r, temp, common=None):
    """C first at the centre, then R at the setting's own bandwidth target, or at
    a common target if one is given."""
    codes = {}
    for setting, (centre, width) in SETTINGS.items():
        width = common or width
        c_code = min(range(64), key=lambda code: abs(tank(code, 8, kit, ron_c, ron_r, temp)[0] - centre))
        r_code = min(range(32), key=lambda code: abs(tank(c_code, code, kit, ron_c, ron_r, temp)[1] - width))
        codes[setting] = (c_code, r_code)
    return codes


def main():
    rows, gains = [], []
    typical = passives("nom", "nom")
    ron = {name: switch_resistances(*CORNERS[name][:3]) for name in CORNERS}
    codes = choose_codes(typical, *ron["tt"], 27)
    common_codes = choose_codes(typical, *ron["tt"], 27, COMMON_TARGET)
    r_typical = poly_resistance(typical, 5.73, 0.55, 27)
    steps = {legs: [] for legs in SEGMENT_CHOICES}
    for name, (process, vdd, temp, res, cap) in CORNERS.items():
        kit = passives(res, cap)
        ron_c, ron_r = ron[name]
        for setting, (target, _) in SETTINGS.items():
            for fixed in (C_FIXED * (1 - C_FIXED_SPREAD), C_FIXED, C_FIXED * (1 + C_FIXED_SPREAD)):
                centre, width, resistance, parts = tank(*codes[setting], kit, ron_c, ron_r, temp, fixed, name)
                # the tone stays at the setting's IF while the centre moves
                z_tone = impedance_at(target, centre, width, resistance)
                scale = poly_resistance(kit, 5.73, 0.55, temp) / r_typical
                legs = SEGMENT_LEGS if setting in GAIN_LOW else 0
                gain_db = 20 * math.log10(2 / math.pi * side_transconductance(scale, legs) * z_tone * EFFICIENCY)
                rows.append((name, setting, fixed, centre, width, resistance, parts, gain_db, target))
                if setting == "C":
                    for choice in SEGMENT_CHOICES:
                        step_db = 20 * math.log10(side_transconductance(scale) / side_transconductance(scale, choice))
                        steps[choice].append((gain_db + 20 * math.log10(side_transconductance(scale, choice)
                                                                         / side_transconductance(scale, legs)), step_db))
        gains.append((name, ron_c * C_SWITCH["capacitance"] * 1e12, ron_r))

    print(".. Generated by scripts/error_budget.py (make budget); do not edit by hand.\n")
    print("Error budget of the IF tank")
    print("===========================\n")
    print(f"Codes chosen at tt with the budget's fixed parasitics of {C_FIXED * 1e12:.1f} pF: "
          + ", ".join(f"{setting} C {c} R {r}" for setting, (c, r) in codes.items()) + ".\n")
    print(f"A common held target of {COMMON_TARGET / 1e6:.0f} MHz would pick "
          + ", ".join(f"{setting} R {r}" for setting, (_, r) in common_codes.items())
          + "; each setting's own target ("
          + ", ".join(f"{setting} {width / 1e6:.1f} MHz" for setting, (_, width) in SETTINGS.items())
          + ") picks the codes above. On the extracted core C's R codes 0, 1 and 2 hold 39.8 MHz, 43.5 MHz "
          "and 47.1 MHz at tt (the search's runs with C 16), so there a common 44 MHz target picks R 1 and the "
          "setting's own target R 2, as the search does.\n")
    print(f"The table gives each corner at the low, nominal and high fixed parasitic capacitance. Setting C "
          f"has its degeneration segment of {SEGMENT_LEGS} legs open.\n")
    rule = " ".join("=" * width for width in (8, 7, 8, 10, 8, 8, 8, 8, 8, 8, 8, 8))
    print(rule)
    print(f"{'corner':8} {'setting':7} {'Cfix pF':8} {'centre MHz':10} {'bw MHz':8} {'R ohm':8} {'GL mS':8} "
          f"{'Gsw mS':8} {'Gbank mS':8} {'Gplate mS':8} {'Gquad mS':8} {'gain dB':8}")
    print(rule)
    for name, setting, fixed, centre, width, resistance, parts, gain_db, _ in rows:
        print(f"{name:8} {setting:7} {fixed * 1e12:<8.2f} {centre / 1e6:<10.1f} {width / 1e6:<8.1f} {resistance:<8.1f} "
              f"{parts['inductor'] * 1e3:<8.2f} {parts['switch'] * 1e3:<8.2f} {parts['bank'] * 1e3:<8.2f} "
              f"{parts['plates'] * 1e3:<8.2f} {parts['quad'] * 1e3:<8.2f} {gain_db:<8.1f}")
    print(rule + "\n")

    print("Gain step of setting C\n----------------------\n")
    print("The open segment's legs, each a copy of the fixed 104 ohm leg, set the step. Because the step is "
          "degeneration and not current, it holds over the corners (the constant-gm tail scales 1/gm with the "
          "same poly). The tank peak at -14 dBm must stay at or under "
          f"{TANK_PEAK_LIMIT} V, where an off R-bank pfet starts to conduct backwards, and C's gain at or above "
          "5 dB. The peaks scale the p1db runs of the extracted core without a step "
          f"({PEAK_NO_STEP['ff_cold']:.3f} V at ff_cold, {PEAK_NO_STEP['crossing']:.3f} V at ss, 1.98 V, low R "
          "and C, -40 C) by the step, which is pessimistic, because compression eases as the step grows. The "
          "table gives the worst of every corner and fixed parasitic.\n")
    rule = " ".join("=" * width for width in (8, 8, 10, 10, 10))
    print(f"{rule}\n{'legs':8} {'step dB':8} {'C gain dB':10} {'peak V':10} {'crossing V':10}\n{rule}")
    for choice, values in steps.items():
        step = min(step for _, step in values)
        print(f"{choice if choice else 'none':<8} {step:<8.1f} {min(g for g, _ in values):<10.1f} "
              f"{PEAK_NO_STEP['ff_cold'] * 10 ** (-step / 20):<10.3f} "
              f"{PEAK_NO_STEP['crossing'] * 10 ** (-step / 20):<10.3f}")
    print(f"{rule}\n")
    print(f"Ten legs a side ({SEGMENT_LEGS * 104 / 10:.1f} ohm, the fixed degeneration again) repeat the fixed "
          "row, so both rows share one pitch and one gradient, and put the peak about 0.1 V under the limit. "
          "Fewer legs cost C's gain and noise, more leave less margin for the crossings.\n")

    worst_centre = max(abs(row[3] / row[8] - 1) for row in rows)
    narrowest, widest = min(row[4] for row in rows), max(row[4] for row in rows)
    print(f"Worst centre error {100 * worst_centre:.1f}% (budget 10%). The bandwidth spans "
          f"{narrowest / 1e6:.1f} MHz to {widest / 1e6:.1f} MHz, inside the window of 37.5 MHz to 62.5 MHz. "
          "Gplate is the loss of the off C-bank plates through their 10 kohm bias and the divider, and Gquad "
          "the quad's loss averaged over the LO cycle.\n")
    print("Switch on-resistance from ngspice, bit 5 of the C bank and bit 4 of the R bank:\n")
    print(f"{'=' * 8} {'=' * 14} {'=' * 14}\n{'corner':8} {'Ron C (ps)':14} {'R Ron (ohm)':14}\n{'=' * 8} {'=' * 14} {'=' * 14}")
    for name, ronc, ronr in gains:
        print(f"{name:8} {ronc:<14.1f} {ronr:<14.1f}")
    print(f"{'=' * 8} {'=' * 14} {'=' * 14}\n")

    reachable = []
    for c_code in range(64):
        widths = [tank(c_code, r_code, typical, *ron["tt"], 27) for r_code in range(32)]
        if any(abs(width / 50e6 - 1) <= 0.1 for _, width, _, _ in widths):
            reachable.append(widths[0][0])
    print(f"At tt, a code pair holds 50 MHz within 10% for centres from {min(reachable) / 1e6:.0f} MHz to "
          f"{max(reachable) / 1e6:.0f} MHz, which bounds a third centre setting.")
    print("\n\nLevers on the quad's loss\n-------------------------\n")
    print("The conversion bandwidth exceeds the held one by the quad's loss. These runs at tt (signoff sim, "
          "conv and ac benches, schematic unless the row says extracted) weighed the levers. The last "
          "row is the circuit as built: 70% of bleed compressed at -14.1 dBm at ss_cold, so the bleed "
          "was set back to 60%.\n")
    for line in LEVERS:
        print(line)
    return 1 if worst_centre > 0.10 or narrowest < 37.5e6 or widest > 62.5e6 else 0


if __name__ == "__main__":
    sys.exit(main())
