#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lna_budget.py    hand budget of the LNA and the receive chain
# ----------------------------------------------------------------------------
"""Print the LNA's budget as an RST page (make budget writes it to
doc/lna_budget.rst). The equations are the small-signal ones of a
noise-cancelling balun; the devices' gm, gmb, Vgs, Vdsat and channel noise come
from one ngspice operating point and noise point each, at the budget's current."""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
BOLTZMANN = 1.380649e-23

# ----------------------------------------------------------------------------
# design values
# ----------------------------------------------------------------------------
SOURCE_OHMS = 50.0
RF_HZ = 2.2e9
MIXER_PIN_F = 0.47e-12          # mixer's RF pin, extracted macro, each side
OUTPUT_DRAIN_F = 0.13e-12       # output pair's drain, load resistor and wiring
FIRST_NODE_F = 0.11e-12         # first-stage drains, coupling plates, pair gates
COUPLING = 0.94                 # common-source gate over input node (6.3 pF over 0.4 pF)
PAIR_COUPLING = 0.97            # pair gate over first-stage drain (3.2 pF over 0.1 pF)
R1, R2, R3 = 400.0, 119.0, 178.0
SINK_DEGENERATION = 210.0
PAIR_DEGENERATION = 20.9        # each side of the output pair
BIAS_MA = 0.55                  # reference and five replica branches
# device: (W um, L um, fingers, current A, source volts, drain volts)
DEVICES = {
    "common gate":    (56, 0.15, 14, 1.29e-3, 0.53, 1.28),
    "common source":  (240, 0.15, 60, 7.23e-3, 0.0, 0.55),
    "output pair":    (64, 0.15, 16, 1.20e-3, 0.27, 1.59),
    "sink":           (32, 0.5, 4, 1.29e-3, 0.28, 0.53),
}
# the mixer at tt, extracted macro: held noise figure against 100 ohm and
# conversion gain (noise and conv benches), and its input compression
MIXER_NF_HELD_DB = {"A": 4.92, "B": 5.69, "C": 5.55}
MIXER_CG_DB = {"A": 10.15, "B": 5.61, "C": 10.37}
MIXER_P1DB_DBM = -12.4
# ff_hot against tt: the mixer's constant-gm currents rise about 1.44 times
FF_HOT_CURRENT = 1.44
FF_HOT_RES = 0.9


# ----------------------------------------------------------------------------
# kit devices from ngspice
# ----------------------------------------------------------------------------
def run_ngspice(name, deck):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        Path(folder, f"{name}.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise SystemExit(f"error: ngspice failed on the budget's {name} deck")
    return done.stdout


def geometry(width, length, fingers):
    area, perimeter = 0.29 * width, 2.116 * width
    return f"W={width} L={length} nf={fingers} ad={area} as={area} pd={perimeter} ps={perimeter}"


def device_points(process, temp, scale):
    """{device: (gm, gmb, vgs, vdsat, gamma)} at each budget current times scale.
    Each device sits at its working source and drain voltages with its gate on
    a noiseless source; three Newton steps bring its current to the budget's,
    and a current-sensing source then reads its channel noise."""
    header = f"LNA budget devices\n.lib {KIT}/sky130.lib.spice {process}\n.temp {temp}"
    gates = [0.85] * len(DEVICES)
    for step in range(4):
        lines = [header]
        for index, (width, length, fingers, current, source, drain) in enumerate(DEVICES.values()):
            lines += [f"Vg{index} g{index} 0 dc {source + gates[index]} ac 1",
                      f"Vs{index} s{index} 0 {source}",
                      f"Vd{index} d{index} 0 {drain}",
                      f"Vm{index} d{index} dm{index} 0",
                      f"X{index} dm{index} g{index} s{index} 0 sky130_fd_pr__nfet_01v8 {geometry(width, length, fingers)}",
                      f"H{index} out{index} 0 Vm{index} 1"]
        lines.append(".control\nop")
        for index in range(len(DEVICES)):
            device = f"@m.x{index}.msky130_fd_pr__nfet_01v8"
            lines.append(f"let gm{index} = {device}[gm]\nlet gmb{index} = {device}[gmbs]\nlet vdsat{index} = {device}[vdsat]\n"
                         f"let id{index} = {device}[id]\n"
                         f"echo \"point {index} $&gm{index} $&gmb{index} $&vdsat{index} $&id{index}\"\n"
                         f"set gmv{index} = \"$&gm{index}\"")
        if step == 3:
            for index in range(len(DEVICES)):
                lines.append(f"noise v(out{index}) vg{index} lin 1 {RF_HZ} {RF_HZ}\n"
                             f"let gamma = onoise_spectrum^2/(4*{BOLTZMANN}*({temp}+273.15)*$gmv{index})\n"
                             f"echo \"noise {index} $&gamma\"")
        lines.append(".endc\n.end\n")
        output = run_ngspice("devices", "\n".join(lines))
        points = dict((int(match[1]), [float(value) for value in match[2].split()])
                      for match in re.finditer(r"^point (\d+) (.+)$", output, re.M))
        if len(points) != len(DEVICES):
            raise SystemExit(f"error: ngspice gave no device points at {process} {temp} C")
        if step < 3:
            for index, spec in enumerate(DEVICES.values()):
                gm, _, _, current = points[index]
                gates[index] += (spec[3] * scale - current) / gm
    noise = dict((int(match[1]), float(match[2])) for match in re.finditer(r"^noise (\d+) (\S+)$", output, re.M))
    if len(noise) != len(DEVICES):
        raise SystemExit(f"error: ngspice gave no channel noise at {process} {temp} C")
    return {name: (points[index][0], points[index][1], gates[index], points[index][2], noise[index])
            for index, name in enumerate(DEVICES)}


# ----------------------------------------------------------------------------
# equations
# ----------------------------------------------------------------------------
def pole(resistance, capacitance):
    """|H| and phase in degrees of a single RC pole at the RF."""
    product = 2 * math.pi * RF_HZ * resistance * capacitance
    return 1 / math.sqrt(1 + product ** 2), math.degrees(math.atan(product))


def parallel(first, second):
    return first * second / (first + second)


def one_stage(points):
    """Balanced single balun stage straight into the mixer: equal loads and
    equal capacitances, so gm2 = gm1 and the gain is bound by the pin's C."""
    gm1 = sum(points["common gate"][:2])
    load_f = MIXER_PIN_F + OUTPUT_DRAIN_F
    bound = 2 * gm1 / (2 * math.pi * RF_HZ * load_f)
    gamma = points["common source"][4]
    factor = 1 + gamma / (gm1 * SOURCE_OHMS)
    return 20 * math.log10(bound), 10 * math.log10(factor)


def two_stages(points):
    gm1 = sum(points["common gate"][:2])
    gm2 = points["common source"][0]
    gm3 = points["output pair"][0]
    first, first_phase = pole(R1, FIRST_NODE_F)
    output, _ = pole(R3, MIXER_PIN_F + OUTPUT_DRAIN_F)
    first_gain = gm1 * R1 * first                       # each side, from the pin
    pair_gm = gm3 / (1 + gm3 * PAIR_DEGENERATION)
    second_gain = pair_gm * R3 * output * PAIR_COUPLING
    pin_gain = 2 * first_gain * second_gain

    # noise factor, balanced stage and full cancellation
    sink_gm = points["sink"][0]
    loop = sink_gm * SINK_DEGENERATION
    sink_conductance = (points["sink"][4] * sink_gm / (1 + loop) ** 2
                        + (loop / (1 + loop)) ** 2 / SINK_DEGENERATION)
    terms = {
        "common source": points["common source"][4] / (gm2 * COUPLING ** 2 * SOURCE_OHMS),
        "loads R1 and R2": SOURCE_OHMS / R1 * (1 / (gm1 * SOURCE_OHMS) ** 2) + SOURCE_OHMS * R2 / R1 ** 2
                           / (gm1 * SOURCE_OHMS) ** 2,
        "sink": sink_conductance * SOURCE_OHMS,
        "output pair": 2 * (points["output pair"][4] / gm3 + PAIR_DEGENERATION)
                       / (SOURCE_OHMS * (gm1 * R1 * first * PAIR_COUPLING) ** 2),
    }
    return {"gm1": gm1, "gm2": gm2, "gm3": gm3, "pair_gm": pair_gm, "first": first, "first_phase": first_phase,
            "pin_gain": pin_gain, "terms": terms, "factor": 1 + sum(terms.values()),
            "match": 1 / gm1}


def chain_noise_db(factor_lna, emf_gain, nf_held_db):
    return 10 * math.log10(factor_lna + (10 ** (nf_held_db / 10) - 1) * 2 / emf_gain ** 2) + 3.92 + 3.01


def main():
    typical = device_points("tt", 27, 1.0)
    hot = device_points("ff", 85, FF_HOT_CURRENT)
    single_gain_db, single_nf_db = one_stage(typical)
    budget = two_stages(typical)
    pin_gain_db = 20 * math.log10(budget["pin_gain"])
    nf_db = 10 * math.log10(budget["factor"])
    current_ma = sum(spec[3] for name, spec in DEVICES.items() if name != "sink") * 1e3 \
        + DEVICES["output pair"][3] * 1e3 + BIAS_MA

    print(".. Generated by scripts/lna_budget.py (make budget); do not edit by hand.\n")
    print("Budget of the LNA and the receive chain")
    print("=======================================\n")
    print("The figures below are hand equations on kit devices: each device's gm, gmb, Vgs, Vdsat and "
          "channel noise factor gamma come from one ngspice operating point and noise point at its budget "
          "current (tt, 27 C; ff, 85 C at 1.44 times the current for the headroom). The mixer's figures are "
          "those of its benches on the extracted macro at tt.\n")

    print("1. Kit devices\n--------------\n")
    print("The following table gives the devices at their budget currents at tt.\n")
    rule = " ".join("=" * width for width in (14, 10, 8, 8, 8, 8, 8))
    print(rule)
    print(f"{'device':14} {'current mA':10} {'gm mS':8} {'gmb mS':8} {'Vgs V':8} {'Vdsat V':8} {'gamma':8}")
    print(rule)
    for name, (gm, gmb, vgs, vdsat, gamma) in typical.items():
        print(f"{name:14} {DEVICES[name][3] * 1e3:<10.2f} {gm * 1e3:<8.2f} {gmb * 1e3:<8.2f} {vgs:<8.3f} "
              f"{vdsat:<8.3f} {gamma:<8.2f}")
    print(rule + "\n")
    print("The kit's channel noise factor reads 1.2 to 1.7 at L = 0.15 um, about twice the long-channel 2/3, "
          "so the common-source device's noise, gamma / (gm2 Rs), sets the LNA's noise figure and its current.\n")

    print("2. One stage or two\n-------------------\n")
    print(f"A single balun stage that drives the mixer's pins must load both outputs alike (R1 = R2, gm2 = gm1) "
          f"for equal time constants, because each pin carries {MIXER_PIN_F * 1e12:.2f} pF. Its gain from the pin "
          f"is then bounded by 2 gm1 / (omega C), {single_gain_db:.1f} dB however large R is, under the 17 dB row, "
          f"and with gm2 Rs = 1 its common-source noise alone gives a noise figure of {single_nf_db:.1f} dB. The "
          f"LNA therefore has two stages: the balun with R1 = {R1:.0f} ohm and R2 = {R2:.0f} ohm on a light node "
          f"({FIRST_NODE_F * 1e12:.2f} pF), and a differential pair with {PAIR_DEGENERATION:.0f} ohm of degeneration a side and {R3:.0f} ohm loads into the mixer.\n")

    print("3. Gain, match and noise at tt\n------------------------------\n")
    print("The following table gives the two-stage budget.\n")
    rule = " ".join("=" * width for width in (44, 12))
    print(rule)
    print(f"{'figure':44} {'value':12}")
    print(rule)
    rows = [
        ("common gate gm + gmb (mS)", budget["gm1"] * 1e3),
        ("1 / (gm + gmb) alone (ohm)", budget["match"]),
        ("common source gm2 (mS), gm2 R2 / gm1 R1", budget["gm2"] * 1e3),
        ("first-stage pole loss (dB)", 20 * math.log10(budget["first"])),
        ("output pair gm, degenerated Gm (mS)", f"{budget['gm3'] * 1e3:.1f}, {budget['pair_gm'] * 1e3:.1f}"),
        ("gain, RFIN pin to mixer pins (dB)", pin_gain_db),
    ]
    rows[2] = (rows[2][0], f"{budget['gm2'] * 1e3:.1f}, {budget['gm2'] * R2 * COUPLING / (budget['gm1'] * R1):.2f}")
    for name, term in budget["terms"].items():
        rows.append((f"F - 1 of the {name}", term))
    rows += [("LNA noise factor F_L", budget["factor"]), ("LNA noise figure (dB)", nf_db),
             ("LNA current with bias (mA)", current_ma)]
    for name, value in rows:
        text = value if isinstance(value, str) else f"{value:.3g}"
        print(f"{name:44} {text:12}")
    print(rule + "\n")
    print("The sink is a long device over a degeneration resistor, so its noise current, "
          "4kT [gamma gm / (1 + gm R)^2 + (gm R / (1 + gm R))^2 / R], is close to the resistor's while its current "
          "follows the reference. A bare transistor sink with the same headroom would add about twice as much.\n")

    print("4. Headroom at ff, 85 C, 1.62 V\n-------------------------------\n")
    gm, gmb, vgs, vdsat, _ = hot["common gate"]
    drain = 1.62 - FF_HOT_CURRENT * DEVICES["common gate"][3] * R1 * FF_HOT_RES
    print(f"The common-gate gate comes from a replica diode at one sixteenth of its current whose source sits on "
          f"a resistor, so the input node is I R (about 0.53 V at tt, scaled like the sink's degeneration drop "
          f"beneath it) and the device's own Vds is its drain less that node. At ff_hot the drain sits at "
          f"{drain:.2f} V, the input node near {0.53 * FF_HOT_CURRENT * FF_HOT_RES:.2f} V, so Vds - Vdsat is about "
          f"{drain - 0.53 * FF_HOT_CURRENT * FF_HOT_RES - vdsat:.2f} V (Vdsat {vdsat:.3f} V, Vgs {vgs:.3f} V), "
          f"against the 0.1 V row. The common-source device sits under a cascode whose gate is the common-gate "
          f"gate, so its Vds stays near its replica's at every supply.\n")

    print("5. The chain\n------------\n")
    emf_gain = budget["pin_gain"] / 2
    print(f"With A = {emf_gain:.2f} from the antenna EMF to the mixer's pins (half the pin gain, matched), the "
          f"chain's estimate is 10 log(F_L + (F_H - 1) 2 / A^2) + 3.92 dB + 3.01 dB, and the chain compresses "
          f"where the mixer does (about 0.21 V differential at its pins, {MIXER_P1DB_DBM} dBm from 100 ohm), so "
          f"its input P1dB from 50 ohm is the mixer's plus 9.03 dB less the pin gain. The following table gives "
          f"each setting at tt.\n")
    rule = " ".join("=" * width for width in (8, 14, 14, 16))
    print(rule)
    print(f"{'setting':8} {'gain dB':14} {'NF est. dB':14} {'P1dB dBm':16}")
    print(rule)
    for setting, nf_held in MIXER_NF_HELD_DB.items():
        print(f"{setting:8} {pin_gain_db + MIXER_CG_DB[setting]:<14.1f} "
              f"{chain_noise_db(budget['factor'], emf_gain, nf_held):<14.2f} "
              f"{MIXER_P1DB_DBM + 9.03 - pin_gain_db:<16.1f}")
    print(rule + "\n")
    print(f"Two stages reach about {pin_gain_db:.0f} dB from the RFIN pin with an LNA noise figure near "
          f"{nf_db:.1f} dB at about {current_ma:.0f} mA. The estimate stays under the 11 dB row only while F_L "
          f"stays near 2.3, so the common-source current is the one figure that the noise row leaves no room to "
          f"cut.\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
