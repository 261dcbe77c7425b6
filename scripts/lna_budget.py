#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lna_budget.py    hand budget of the LNA against its benches
# ----------------------------------------------------------------------------
import argparse
import cmath
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
import error_budget  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
BOLTZMANN = 1.380649e-23

# ----------------------------------------------------------------------------
# design values
# ----------------------------------------------------------------------------
NETLISTS = ["ip/elkhorn_lna.spice", "ip/elkhorn_lnabias.spice", "ip/elkhorn_lnacap.spice"]
WIRES = "benches/lna_wires.inc"
SOURCE_OHMS = 50.0
VDD = 1.8
RF_HZ = {"A": 2.2e9, "B": 2.15e9, "C": 2.25e9}
# Mixer's RF pin at 2.2 GHz with both pins driven in antiphase, extracted
# macro at tt in setting A (0.36 pF when driven in phase).
MIXER_PIN_F = 0.467e-12
MIXER_PIN_S = 0.38e-3
# mixer's held noise figure against 100 ohm, noise bench, extracted macro, tt
MIXER_NF_HELD_DB = {"A": 4.92, "B": 5.69, "C": 5.55}
CASCODE_DRAIN_V = 0.45          # set by the cascode replica
TAIL_DRAIN_V = 0.62             # the tail's diode voltage, copied by its replica
# stage: (instance, replica it copies)
STAGES = {
    "common gate":   ("XM1", "XM1R"),
    "common source": ("XM2", "XM2R"),
    "cascode":       ("XM2C", "XM2R"),
    "output pair":   ("XM3P", "XM3R"),
    "tail":          ("XMT", "XMTD"),
}
CORNER_FILES = ["signoff/elkhorn.limits.toml", "crossings/elkhorn_crossings.toml"]

# ----------------------------------------------------------------------------
# bench figures
# ----------------------------------------------------------------------------
REPORT = ROOT / "doc" / "crossings.rst"
RUNS = ROOT / "build" / "signoff"
RUN_CONFIG = "elkhorn_crossings"
EVERY = "every"
# bench: (corners, figures)
NEEDED = {
    "lna":         (EVERY, ["s11_db", "gain_db", "nf_db", "node_g_ms", "node_c_pf", "headroom_v"]),
    "chain_conv":  (EVERY, ["cg_a_db", "cg_b_db", "cg_c_db"]),
    "chain_p1db":  (EVERY, ["chain_p1db_dbm", "lna_drop_db"]),
    "chain_noise": (["tt"], ["nf_a_db", "nf_b_db", "nf_c_db"]),
    "power":       (["tt"], ["lna_ma", "rx_power_mw"]),
}
DIGITS = {"dB": 2, "dBm": 2, "mS": 1, "pF": 3, "mA": 2, "mW": 1}
NOISE_GROUPS = ["cs", "cg", "sink", "pair", "cs_load", "cascode", "bias", "mixer"]
SPLIT = [f"noise_{group}_a" for group in NOISE_GROUPS] + ["noise_f_a"]
FIVE = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
# figure, bench figure, corners, worst, budget (low, high), row (low, high), unit
BUDGET = [
    ("LNA noise figure at tt",           "lna.nf_db",                 ["tt"], "max", (None, 3.5),  (None, 5),   "dB"),
    ("LNA noise figure, worst corner",   "lna.nf_db",                 FIVE,   "max", (None, 4.3),  (None, 5),   "dB"),
    ("chain noise estimate A at tt",     "chain_noise.nf_a_db",       ["tt"], "max", (None, 10.7), (None, 11),  "dB"),
    ("chain noise estimate B at tt",     "chain_noise.nf_b_db",       ["tt"], "max", (None, 10.7), (None, 11),  "dB"),
    ("chain noise estimate C at tt",     "chain_noise.nf_c_db",       ["tt"], "max", (None, 10.7), (None, 11),  "dB"),
    ("LNA gain, lowest",                 "lna.gain_db",               EVERY,  "min", (18.5, 22),   (17, None),  "dB"),
    ("LNA gain, highest",                "lna.gain_db",               EVERY,  "max", (18.5, 22),   (17, None),  "dB"),
    ("chain gain A, worst corner",       "chain_conv.cg_a_db",        FIVE,   "min", (25, None),   (24, None),  "dB"),
    ("chain gain B, worst corner",       "chain_conv.cg_b_db",        FIVE,   "min", (20, None),   (19, None),  "dB"),
    ("chain gain C, worst corner",       "chain_conv.cg_c_db",        FIVE,   "min", (25, None),   (24, None),  "dB"),
    ("chain P1dB",                       "chain_p1db.chain_p1db_dbm", EVERY,  "min", (-27.3, None), (-28, None), "dBm"),
    ("LNA compression at chain P1dB",    "chain_p1db.lna_drop_db",    EVERY,  "max", (None, 0.55), None,        "dB"),
    ("S11",                              "lna.s11_db",                EVERY,  "max", (None, -11),  (None, -10), "dB"),
    ("input node conductance",           "lna.node_g_ms",             EVERY,  "min", (17, None),   None,        "mS"),
    ("input node capacitance at tt",     "lna.node_c_pf",             ["tt"], "max", (None, 0.65), None,        "pF"),
    ("LNA current at tt",                "power.lna_ma",              ["tt"], "max", (None, 12),   (None, 12),  "mA"),
    ("receive top power at tt",          "power.rx_power_mw",         ["tt"], "max", (None, 55),   (None, 55),  "mW"),
]


class BenchError(Exception):
    pass


class Absent(BenchError):
    pass


def corner_names(root=ROOT):
    names = []
    for path in CORNER_FILES:
        names += [corner["name"] for corner in tomllib.loads((root / path).read_text())["corner"]]
    return names


def read_report(text):
    """{bench: {corner: {figure: text}}} of every 'Figures printed by' table."""
    lines = text.splitlines()
    benches = {}
    for index, line in enumerate(lines):
        match = re.match(r"^Figures printed by the (\w+) bench\.$", line)
        if not match:
            continue
        start = next((number for number in range(index + 1, len(lines)) if lines[number].startswith("=")), None)
        if start is None:
            raise BenchError(f"the {match[1]} table has no rule")
        spans = [(rule.start(), rule.end()) for rule in re.finditer(r"=+", lines[start])]
        cells = lambda row: [row[begin:end if column < len(spans) - 1 else None].strip()
                             for column, (begin, end) in enumerate(spans)]
        header = cells(lines[start + 1])
        rows = {}
        for row in lines[start + 3:]:
            if row.startswith("="):
                break
            values = cells(row)
            rows[values[0]] = dict(zip(header[1:], values[1:]))
        benches[match[1]] = rows
    return benches


def read_runs(folder, benches=NEEDED):
    """{bench: {corner: {figure: text}}} from the bench logs of signoff sim."""
    figures = {}
    for bench in benches:
        spec = folder / f"{RUN_CONFIG}.sim.{bench}" / "spec" / bench
        if not spec.is_dir():
            continue
        for corner in sorted(path for path in spec.iterdir() if path.is_dir()):
            values = {}
            for log in ("run.log", "post.log"):
                if (corner / log).exists():
                    values.update(re.findall(r"^(\w+) = (\S+)$", (corner / log).read_text(), re.M))
            figures.setdefault(bench, {})[corner.name] = values
    return figures


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where} reads '{text}', not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where} reads '{text}', not a number")
    return value


def collect(figures, corners, source, needed=NEEDED):
    """{bench: {corner: {figure: value}}} of every needed figure. A missing
    table, corner or figure raises Absent, a cell that is no number BenchError."""
    gaps, values = {}, {}
    for bench, (scope, names) in needed.items():
        table = figures.get(bench)
        if table is None:
            gaps[f"the {bench} table"] = []
            continue
        for corner in corners if scope == EVERY else scope:
            for name in names:
                if name not in table.get(corner, {}):
                    gaps.setdefault(f"{bench}.{name}", []).append(corner)
                    continue
                text = table[corner][name]
                values.setdefault(bench, {}).setdefault(corner, {})[name] = \
                    number(text, f"{source}: {bench}.{name} at {corner}")
    if gaps:
        listed = [what if not where else f"{what} at {', '.join(where) if len(where) < 4 else f'{len(where)} corners'}"
                  for what, where in gaps.items()]
        raise Absent(f"{source} lacks {'; '.join(listed)}")
    return values


def noise_split(runs, source):
    table = runs.get("lna", {}).get("tt")
    if table is None:
        raise BenchError(f"{source} has no lna bench at tt, whose log holds the noise split")
    missing = [name for name in SPLIT if name not in table]
    if missing:
        raise BenchError(f"{source} has no {', '.join(missing)} in the lna bench's log at tt")
    return {name: number(table[name], f"{source}: lna.{name} at tt") for name in SPLIT}


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def bench_figures(report_path=REPORT, runs_path=RUNS, root=ROOT):
    """Figures, noise split and the name of the source they were read from.
    The report is read when it holds every figure; a report without some table
    or figure is older than the benches, and the run's logs are read instead."""
    corners = corner_names(root)
    runs = read_runs(runs_path)
    runs_name = shown(runs_path)
    try:
        if not report_path.exists():
            raise Absent(f"{shown(report_path)} does not exist")
        figures = collect(read_report(report_path.read_text()), corners, shown(report_path))
        source = "report"
    except Absent as gap:
        try:
            figures = collect(runs, corners, runs_name)
        except Absent as run_gap:
            raise BenchError(f"{gap}. {run_gap}. Run make crossings.") from None
        source = "runs"
    split = noise_split(runs, runs_name)

    # The noise split is only in the logs, so they must be the report's own run.
    if source == "report":
        own = runs["lna"]["tt"]
        for name, value in figures["lna"]["tt"].items():
            logged = number(own.get(name, "none"), f"{runs_name}: lna.{name} at tt")
            if abs(logged - value) > 1e-3 * max(abs(value), 1e-3):
                raise BenchError(f"lna.{name} at tt reads {value} in {shown(report_path)} but {logged} in {runs_name}; "
                                 f"the logs are from another run. Run make crossings.")
    return figures, split, source, corners


# ----------------------------------------------------------------------------
# netlists and wire loads
# ----------------------------------------------------------------------------
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise SystemExit(f"error: {text} is no SPICE number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def instances():
    """{instance: (model, nodes, parameters)} of the LNA's netlists."""
    found = {}
    for path in NETLISTS:
        for line in (ROOT / path).read_text().splitlines():
            match = re.match(r"^(X\w+)\s+(.+?)\s+(sky130_fd_pr__\w+)\s+(.*)$", line)
            if match:
                parameters = dict(re.findall(r"(\w+)=([-+0-9.e]+)", match[4]))
                found[match[1].upper()] = (match[3], match[2].split(), parameters)
    return found


def wire_loads():
    """{node: capacitance} of the bench's estimated plates and routes."""
    text = (ROOT / WIRES).read_text()
    namespace = {}
    for line in re.findall(r"^\.param\s+(.*)$", text, re.M):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            namespace[name] = spice_number(value)
    # The include's functions and expressions are plain arithmetic, so Python
    # evaluates them as written.
    for name, arguments, body in re.findall(r"^\.func\s+(\w+)\(([^)]*)\)\s*\{(.*)\}", text, re.M):
        namespace[name] = eval(f"lambda {arguments}: {body}", namespace)
    loads = {}
    for node, expression in re.findall(r"^Cw_\w+\s+(\S+)\s+0\s+\{(.*)\}", text, re.M):
        loads[node.split(".")[-1]] = eval(expression, namespace)
    return loads


def mim(parameters, kit):
    width, length = float(parameters["W"]), float(parameters["L"])
    return kit["mim_area"] * (width + kit["mim_dw"]) * (length + kit["mim_dw"])


def passive_values(parts, res, cap, temp):
    kit = error_budget.passives(res, cap)
    ohms = lambda name: error_budget.poly_resistance(kit, float(parts[name][2]["W"]), float(parts[name][2]["L"]), temp)
    farads = lambda prefix: sum(mim(parameters, kit) for name, (_, _, parameters) in parts.items()
                                if re.fullmatch(prefix + r"\d*", name))
    return {
        "R1": ohms("XR1"), "R2": ohms("XR2"), "R3": ohms("XR3P"), "Rsink": ohms("XRSINK"),
        "Rdeg": 1 / sum(1 / ohms(name) for name in parts if re.fullmatch(r"XRSP\d", name)),
        "RS": ohms("XRS"),
        "Cin": farads("XCL") + farads("XCU"), "Ccb": farads("XCB"), "Ccc": farads("XCC"), "C3": farads("XC3P"),
        "C_K": farads("XCK"),
    }


# ----------------------------------------------------------------------------
# kit devices from ngspice
# ----------------------------------------------------------------------------
READ = ["gm", "gmbs", "gds", "vdsat", "id", "cgs", "cgd", "cgso", "cgdo", "capbd", "capbs"]


def run_ngspice(name, deck):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        Path(folder, f"{name}.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise SystemExit(f"error: ngspice failed on the budget's {name} deck")
    return done.stdout


def geometry(parameters):
    return " ".join(f"{key}={value}" for key, value in parameters.items())


def device_points(process, temp, devices):
    """{device: point} at each device's budget current. Each device sits at its
    working source and drain voltages with its gate on a noiseless source;
    three Newton steps bring its current to the budget's, and a
    current-sensing source then reads its channel noise."""
    header = f"LNA budget devices\n.lib {KIT}/sky130.lib.spice {process}\n.temp {temp}"
    gates = [0.85] * len(devices)
    for step in range(4):
        lines = [header]
        for index, (parameters, current, source, drain) in enumerate(devices.values()):
            lines += [f"Vg{index} g{index} 0 dc {source + gates[index]} ac 1",
                      f"Vs{index} s{index} 0 {source}",
                      f"Vd{index} d{index} 0 {drain}",
                      f"Vm{index} d{index} dm{index} 0",
                      f"X{index} dm{index} g{index} s{index} 0 sky130_fd_pr__nfet_01v8 {geometry(parameters)}",
                      f"H{index} out{index} 0 Vm{index} 1"]
        lines.append(".control\nop")
        for index in range(len(devices)):
            device = f"@m.x{index}.msky130_fd_pr__nfet_01v8"
            lines += [f"let p{index}_{name} = {device}[{name}]" for name in READ]
            lines.append(f"echo \"point {index} " + " ".join(f"$&p{index}_{name}" for name in READ) + "\"")
            lines.append(f"set gmv{index} = \"$&p{index}_gm\"")
        if step == 3:
            for index in range(len(devices)):
                lines.append(f"noise v(out{index}) vg{index} lin 1 {RF_HZ['A']} {RF_HZ['A']}\n"
                             f"let gamma = onoise_spectrum^2/(4*{BOLTZMANN}*({temp}+273.15)*$gmv{index})\n"
                             f"echo \"noise {index} $&gamma\"")
        lines.append(".endc\n.end\n")
        output = run_ngspice("devices", "\n".join(lines))
        points = dict((int(match[1]), dict(zip(READ, map(float, match[2].split()))))
                      for match in re.finditer(r"^point (\d+) (.+)$", output, re.M))
        if len(points) != len(devices):
            raise SystemExit(f"error: ngspice gave no device points at {process} {temp} C")
        if step < 3:
            for index, spec in enumerate(devices.values()):
                gates[index] += (spec[1] - points[index]["id"]) / points[index]["gm"]
    noise = dict((int(match[1]), float(match[2])) for match in re.finditer(r"^noise (\d+) (\S+)$", output, re.M))
    if len(noise) != len(devices):
        raise SystemExit(f"error: ngspice gave no channel noise at {process} {temp} C")
    result = {}
    for index, (name, spec) in enumerate(devices.items()):
        point = points[index]
        result[name] = dict(
            current=spec[1], gm=point["gm"], gmb=point["gmbs"], gds=point["gds"], vgs=gates[index],
            vdsat=point["vdsat"], gamma=noise[index],
            cgs=-point["cgs"] + point["cgso"], cgd=point["cgd"] + point["cgdo"],
            cdb=point["capbd"], csb=point["capbs"])
    return result


def bias_branches(parts, values, process, temp, vdd):
    """Reference branch and common-gate replica branch, from an operating
    point of the beta multiplier and the replica with their pfet mirrors."""
    nfet = lambda name, nodes: f"{name} {nodes} sky130_fd_pr__nfet_01v8 {geometry(parts[name][2])}"
    pfet = lambda name, nodes: f"{name} {nodes} vdd vdd sky130_fd_pr__pfet_01v8 {geometry(parts[name][2])}"
    deck = "\n".join([
        "LNA budget bias", f".lib {KIT}/sky130.lib.spice {process}", f".temp {temp}",
        f"Vdd vdd 0 {vdd}",
        pfet("XMP1", "pg pg"), pfet("XMP2", "nb pg"), nfet("XMN1", "nb nb 0 0"), nfet("XMN2", "pg nb rs 0"),
        f"RS rs 0 {values['RS']}",
        pfet("XMPG", "vbcg pg"), nfet("XM1R", "vbcg vbcg xr 0"),
        f"RX xr 0 {21 * values['Rsink']}",
        ".nodeset v(nb)=0.8 v(rs)=0.08 v(pg)=0.9",
        ".control", "op",
        "let reference = @m.xmn2.msky130_fd_pr__nfet_01v8[id]",
        "let replica = @m.xm1r.msky130_fd_pr__nfet_01v8[id]",
        "let vbcg = v(vbcg)",
        'echo "bias $&reference $&replica $&vbcg"', ".endc", ".end", ""])
    match = re.search(r"^bias (\S+) (\S+) (\S+)$", run_ngspice("bias", deck), re.M)
    if not match or float(match[1]) < 1e-6:
        raise SystemExit(f"error: the LNA reference did not start at {process} {temp} C")
    return dict(reference=float(match[1]), replica=float(match[2]), vbcg=float(match[3]))


def ratio(parts, stage):
    instance, replica = STAGES[stage]
    width = lambda name: float(parts[name][2]["W"])
    return width(instance) / width(replica)


def budget_devices(parts, values, bias, vdd):
    reference = bias["reference"]
    current = {stage: ratio(parts, stage) * reference for stage in STAGES}
    first = ratio(parts, "common gate") * bias["replica"]
    pair = current["tail"] / 2
    second = current["common source"]
    geometry_of = lambda stage: parts[STAGES[stage][0]][2]
    return {
        "common gate":           (geometry_of("common gate"), first, first * values["Rsink"],
                                  vdd - first * values["R1"]),
        "common source":         (geometry_of("common source"), second, 0.0, CASCODE_DRAIN_V),
        "cascode":               (geometry_of("cascode"), second, CASCODE_DRAIN_V, vdd - second * values["R2"]),
        "output pair":           (geometry_of("output pair"), pair, TAIL_DRAIN_V + pair * values["Rdeg"],
                                  vdd - pair * values["R3"]),
        "tail":                  (geometry_of("tail"), current["tail"], 0.0, TAIL_DRAIN_V),
        "common-source replica": (parts["XM2R"][2], reference, 0.0, CASCODE_DRAIN_V),
    }


# ----------------------------------------------------------------------------
# small-signal equations
# ----------------------------------------------------------------------------
def series(first, second):
    return first * second / (first + second)


def lna(points, values, wires, frequency, boost=1.0):
    """Named small-signal quantities of the LNA at one frequency."""
    s = 2j * math.pi * frequency
    cg, cs, cc, pair = (points[name] for name in ("common gate", "common source", "cascode", "output pair"))
    r1, r2, r3, rdeg, rsink = (values[name] for name in ("R1", "R2", "R3", "Rdeg", "Rsink"))
    q = {}

    # output pair and the first-stage nodes
    pair_gm = pair["gm"] + pair["gmb"]
    q["Gm3"] = pair["gm"] / (1 + pair_gm * rdeg)
    pair_gds = pair["gds"] / (1 + (pair_gm + pair["gds"]) * rdeg)
    q["R_out"] = 1 / (1 / r3 + MIXER_PIN_S + pair_gds)
    q["C_out"] = wires["rfp"] + MIXER_PIN_F + pair["cdb"] + pair["cgd"]
    q["Z_out"] = 1 / (1 / q["R_out"] + s * q["C_out"])
    miller = 1 + q["Gm3"] * q["Z_out"].real
    q["C_g3"] = wires["g3n"] + pair["cgs"] / (1 + pair_gm * rdeg) + pair["cgd"] * miller
    q["c3"] = values["C3"] / (values["C3"] + q["C_g3"])
    q["C_d1"] = wires["d1"] + cg["cdb"] + cg["cgd"] + series(values["C3"], q["C_g3"])
    q["C_d2"] = wires["d2"] + cc["cdb"] + cc["cgd"] + series(values["C3"], q["C_g3"])
    q["Z1"] = 1 / (1 / r1 + s * q["C_d1"])
    q["Z2"] = 1 / (1 / r2 + s * q["C_d2"])

    # cascode, its gate moving with its source and drain over XCK
    bounce = 0.0
    for _ in range(6):
        cascode_in = (cc["gm"] * (1 - bounce) + cc["gmb"] + cc["gds"]) / (1 + cc["gds"] * q["Z2"])
        swing = q["Z2"] * cascode_in
        bounce = (cc["cgs"] + cc["cgd"] * swing) / (values["C_K"] + cc["cgs"] + cc["cgd"])
    q["bounce"] = bounce

    # gm boost
    q["C_d2c"] = wires["d2c"] + cs["cdb"] + cs["cgd"] + cc["cgs"] * (1 - bounce) + cc["csb"]
    q["Y_d2c"] = cascode_in + cs["gds"] + s * q["C_d2c"]
    q["C_g2"] = wires["g2"] + cs["cgs"] + cs["cgd"] * (1 + abs(cs["gm"] / q["Y_d2c"]))
    q["C_g1"] = wires["g1"] + cg["cgs"] + cg["cgd"]
    q["c_cc"] = values["Ccc"] / (values["Ccc"] + q["C_g2"])
    q["c_b"] = values["Ccb"] / (values["Ccb"] + q["C_g1"])
    q["k"] = boost * q["c_cc"] * q["c_b"] * cs["gm"] / q["Y_d2c"]
    q["G1"] = cg["gm"] * (1 + q["k"]) + cg["gmb"]

    # input node
    q["Y1"] = (q["G1"] + cg["gds"]) / (1 + cg["gds"] * q["Z1"])
    q["C_x"] = (wires["x"] + cg["csb"] + series(values["Ccc"], q["C_g2"])
                + cg["cgs"] * (1 + q["k"].real))
    q["Y_x"] = q["Y1"] + 1 / rsink + s * q["C_x"]
    z_cin = 1 / (s * values["Cin"])
    q["Y_pin"] = s * wires["rfin"] + 1 / (z_cin + 1 / q["Y_x"])
    q["Y_node"] = 1 / (1 / q["Y_pin"] - z_cin)
    z_pin = 1 / q["Y_pin"]
    q["s11"] = abs((z_pin - SOURCE_OHMS) / (z_pin + SOURCE_OHMS))

    # gain: first stage per volt at x, then the pair
    alpha = cascode_in / q["Y_d2c"]
    q["A1"] = q["Z1"] * q["Y1"]
    q["A2"] = cs["gm"] * q["c_cc"] * alpha * q["Z2"]
    first = q["A1"] + q["A2"]
    second = q["Gm3"] * q["c3"] * q["Z_out"]
    q["pin_gain"] = abs(first * second / (1 + z_cin * q["Y_x"]))
    source = (1 / SOURCE_OHMS) / (1 / SOURCE_OHMS + q["Y_pin"]) / (1 + z_cin * q["Y_x"])
    q["emf_gain"] = abs(source * first * second)

    # noise: each source's output over the antenna's, at the first stage's
    # difference (the pair's terms at its drains)
    y_source = 1 / (z_cin + 1 / (1 / SOURCE_OHMS + s * wires["rfin"]))
    y_p = q["Y_p"] = y_source + 1 / rsink + s * q["C_x"]
    antenna = SOURCE_OHMS * abs(source * first) ** 2
    feedback = 1 + cg["gds"] * q["Z1"]
    current_m1 = 1 / (feedback + (q["G1"] + cg["gds"]) / y_p)
    m1 = current_m1 * (q["A2"] / y_p - q["Z1"])
    loop = 1 + (q["G1"] + cg["gds"]) / y_p
    drain_r1 = q["Z1"] / (1 + q["Z1"] * cg["gds"] / loop)
    r1_out = drain_r1 * (1 + q["A2"] * cg["gds"] / (loop * y_p))
    drive = cg["gm"] * q["k"] / (q["c_cc"] * feedback)
    x_cs = -drive / (y_p + q["Y1"])
    cs_out = q["Z1"] * (q["Y1"] * x_cs + drive) + q["A2"] * (x_cs + 1 / q["c_cc"])
    degenerated = 1 + cc["gds"] * q["Z2"]
    leak = 1 / (degenerated + degenerated * cascode_in / (cs["gds"] + s * q["C_d2c"]))
    pair_side = (pair["gamma"] * pair["gm"] / (1 + pair_gm * rdeg) ** 2 + rdeg * q["Gm3"] ** 2 + 1 / r3)
    q["noise"] = {
        "cs":      cs["gamma"] / cs["gm"] * abs(cs_out) ** 2 / antenna,
        "cg":      (cg["gamma"] * cg["gm"] * abs(m1) ** 2 + abs(r1_out) ** 2 / r1) / antenna,
        "sink":    abs(first / (y_p + q["Y1"])) ** 2 / rsink / antenna,
        "pair":    2 * pair_side / abs(q["Gm3"] * q["c3"]) ** 2 / antenna,
        "cs_load": abs(q["Z2"]) ** 2 / r2 / antenna,
        "cascode": cc["gamma"] * cc["gm"] * abs(q["Z2"] * leak) ** 2 / antenna,
    }
    q["factor"] = 1 + sum(q["noise"].values())
    q["Rp"] = 1 / (1 / SOURCE_OHMS + 1 / rsink)
    return q


def chain_noise_db(factor_lna, emf_gain, nf_held_db):
    return 10 * math.log10(factor_lna + (10 ** (nf_held_db / 10) - 1) * 2 / emf_gain ** 2) + 3.92 + 3.01


def pole_hz(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


# ----------------------------------------------------------------------------
# page
# ----------------------------------------------------------------------------
def table(header, rows):
    cells = [[str(cell) for cell in row] for row in [header] + rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule, ""])


def percent(hand, bench):
    return f"{100 * (hand - bench) / abs(bench):+.1f}%"


def limits_text(limits, unit):
    if limits is None:
        return "none"
    low, high = limits
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    return f"at least {low:g} {unit}" if low is not None else f"at most {high:g} {unit}"


def within(limits, value):
    low, high = limits
    return (low is None or value >= low) and (high is None or value <= high)


def budget_rows(figures, corners):
    rows, misses = [], []
    for name, figure, scope, worst, budget, row, unit in BUDGET:
        bench, key = figure.split(".")
        names = corners if scope == EVERY else scope
        pick = max if worst == "max" else min
        corner = pick(names, key=lambda corner: figures[bench][corner][key])
        value = figures[bench][corner][key]
        status = "met" if within(budget, value) else "MISSED"
        if status == "MISSED":
            misses.append(name)
        where = "tt" if scope == ["tt"] else f"{corner} (worst of {len(names)})"
        rows.append([name, limits_text(budget, unit), limits_text(row, unit), f"{value:.{DIGITS[unit]}f} {unit}",
                     where, status])
    return rows, misses


def page(figures, split, source, corners, typical, hot, values, hot_values, wires, bias, hot_bias):
    bench = lambda name, corner="tt": figures[name.split(".")[0]][corner][name.split(".")[1]]
    at = {setting: lna(typical, values, wires, frequency) for setting, frequency in RF_HZ.items()}
    main = at["A"]
    decibels = lambda ratio: 20 * math.log10(ratio)
    worst_gain = lambda results: min(decibels(q["pin_gain"]) for q in results.values())
    out = []
    write = out.append
    if source == "report":
        origin = ("the crossings run (make crossings), as its report Corners and crossings prints them, with the "
                  "noise split from the same run's lna bench log at tt")
    else:
        origin = ("signoff sim runs of the lna, chain_conv, chain_p1db, chain_noise and power benches on the "
                  "crossings configuration, read from their bench logs, because the report Corners and crossings "
                  "was written before those benches printed every figure used here")

    write(".. Generated by scripts/lna_budget.py (make budget); do not edit by hand.\n")
    write("Budget of the LNA and the receive chain")
    write("=======================================\n")
    write("The LNA is an inductorless, noise-cancelling balun that drives the mixer's RF pins in the receive top. "
          f"RFIN reaches the input node x through {values['Cin'] * 1e12:.1f} pF of stacked MIM. Its met3 and met5 "
          "plates are on the pin and its shared met4 plates on x, so x carries no plate to the substrate. The "
          "common-gate device XM1 matches the antenna and gives the noninverting output on R1. Its gate is "
          "driven in antiphase from the common-source cascode's source through XCB, which raises its "
          "transconductance by (1 + k). The "
          "common-source device XM2, AC-coupled from x and under the cascode XM2C, gives the inverting output "
          "on R2 and cancels XM1's noise. A differential pair with degeneration and a tail current source takes "
          "the difference of the two outputs, rejects their common mode and drives the mixer's pins through R3. "
          "A constant-gm reference and one replica per stage set the currents.\n")
    write("The figures below are hand equations on kit devices. Each device's gm, gmb, gds, Vgs, Vdsat, "
          "capacitances and channel noise factor gamma come from one ngspice operating point and noise point at "
          "its budget current, at tt and 27 C, and at ff and 85 C for the headroom. The branch currents come "
          "from an operating point of the reference with its pfet mirrors. Plates and routes are the LNA bench's "
          "estimated wire loads, and the mixer's pin and held noise figure are those of the extracted macro at "
          f"tt. Each hand figure is set beside the bench's, from {origin}. The benches simulate the LNA "
          "schematic with its estimated wire loads and the mixer as its extracted macro.\n")

    # kit devices
    write("1. Kit devices\n--------------\n")
    reference, replica = bias["reference"], bias["replica"]
    write(f"The reference runs {reference * 1e6:.1f} uA a branch at tt and the common-gate replica "
          f"{replica * 1e6:.1f} uA, because the replica's pfet has only {VDD - bias['vbcg']:.2f} V across it. "
          f"Each stage's budget current is its branch times its width over its replica's. The following table "
          f"gives the devices at their budget currents at tt.\n")
    rows = []
    for name, point in typical.items():
        rows.append([name, f"{point['current'] * 1e3:.3f}", f"{point['gm'] * 1e3:.1f}", f"{point['gmb'] * 1e3:.2f}",
                     f"{point['gds'] * 1e3:.2f}", f"{point['vgs']:.3f}", f"{point['vdsat']:.3f}",
                     f"{point['gamma']:.2f}", f"{point['cgs'] * 1e15:.0f}", f"{point['cdb'] * 1e15:.0f}"])
    write(table(["Device", "I mA", "gm mS", "gmb mS", "gds mS", "Vgs V", "Vdsat V", "gamma", "Cgs fF", "Cdb fF"],
                rows))
    second = typical["common source"]
    shift = typical["common-source replica"]["vgs"] - second["vgs"]
    copy = 1 + shift * second["gm"] / second["current"]
    lna_ma = (sum(typical[name]["current"] for name in ("common gate", "common source", "tail"))
              + 6 * reference + replica) * 1e3
    write(f"With its seven bias branches the LNA draws {lna_ma:.2f} mA at tt, against the power bench's "
          f"{bench('power.lna_ma'):.2f} mA. Most of the difference is XM2's. Its replica is one 2.41 um finger, "
          f"which needs {shift * 1e3:.0f} mV more gate than XM2's 4 um fingers at the same current density, so "
          f"XM2 runs about {copy:.2f} times its budget current.\n")

    # match
    write("2. Match\n--------\n")
    k = main["k"]
    write("The boost gain k = c_cc c_b gm2 / Y_d2c is the coupling of XCC into XM2's gate, times that of XCB into "
          "XM1's gate, times XM2's transconductance over the admittance at the cascode's source. Only gm1 is "
          "boosted, because XM1's body is on VSS, so G1 = gm1 (1 + k) + gmb1, and gds1 into Z1 lowers what x "
          "sees to Y1 = (G1 + gds1) / (1 + gds1 Z1). The cascode's gate is held by XCK alone "
          f"({values['C_K'] * 1e12:.2f} pF), and at 2.2 GHz it follows the cascode's source by "
          f"{abs(main['bounce']):.2f}, which lowers the cascode's transconductance and raises k. The following "
          "table gives the input node at 2.2 GHz.\n")
    hand_g = main["Y_node"].real * 1e3
    hand_c = main["Y_node"].imag / (2 * math.pi * RF_HZ["A"]) * 1e12
    hand_s11 = max(decibels(q["s11"]) for q in at.values())
    source_c = main["C_x"] - wires["x"] - series(values["Ccc"], main["C_g2"])
    rows = [
        ["c_cc, XCC over XM2's gate", f"{main['c_cc']:.3f}", ""],
        ["c_b, XCB over XM1's gate", f"{main['c_b']:.3f}", ""],
        ["cascode gate over its source", f"{abs(main['bounce']):.2f}", ""],
        ["k, boost gain", f"{abs(k):.2f} at {math.degrees(cmath.phase(k)):.0f} deg", ""],
        ["G1, XM1 with the boost (mS)", f"{abs(main['G1']) * 1e3:.1f}", ""],
        ["Re Y1, XM1 with gds1 into Z1 (mS)", f"{main['Y1'].real * 1e3:.1f}", ""],
        ["1 / Rsink (mS)", f"{1e3 / values['Rsink']:.2f}", ""],
        ["node conductance (mS)", f"{hand_g:.1f}", f"{bench('lna.node_g_ms'):.1f}"],
        ["plates and routes on x (pF)", f"{wires['x'] * 1e12:.3f}", ""],
        ["XM2's gate through XCC (pF)", f"{series(values['Ccc'], main['C_g2']) * 1e12:.3f}", ""],
        ["XM1's source, Cgs (1 + k) + Csb (pF)", f"{source_c * 1e12:.3f}", ""],
        ["RFIN pin's plates and route (pF)", f"{wires['rfin'] * 1e12:.3f}", ""],
        ["node capacitance with the pin (pF)", f"{hand_c:.3f}", f"{bench('lna.node_c_pf'):.3f}"],
        ["S11, worst of 2.15 to 2.25 GHz (dB)", f"{hand_s11:.1f}", f"{bench('lna.s11_db'):.1f}"],
    ]
    write(table(["Term", "Hand", "Bench at tt"], rows))
    write(f"The hand node conductance is {percent(hand_g, bench('lna.node_g_ms'))} from the bench's, its "
          f"capacitance {percent(hand_c, bench('lna.node_c_pf'))} and S11 {hand_s11 - bench('lna.s11_db'):+.1f} dB. "
          f"Both terms rest on k, which the hand model takes through the cascode's moving gate and an estimated "
          f"capacitance at d2c, and on single Miller factors for the gate capacitances behind XCC.\n")

    # gain
    write("3. Gain\n-------\n")
    write("Per volt at x, the common-gate output is A1 = Z1 Y1 and the common-source output A2 = gm2 c_cc alpha Z2, "
          "alpha being the cascode's current gain. The pair takes their difference through its coupling "
          "capacitors (c3) with Gm3 = gm3 / (1 + (gm3 + gmb3) Rdeg), into R3 in parallel with the mixer's pin "
          "and the pair's own output conductance. The following table gives the terms at 2.2 GHz.\n")
    hand_gain = worst_gain(at)
    lower_k = worst_gain({setting: lna(typical, values, wires, frequency, boost=0.9)
                          for setting, frequency in RF_HZ.items()})
    rows = [
        ["d1: R1, C, pole", f"{values['R1']:.0f} ohm, {main['C_d1'] * 1e15:.0f} fF, "
                            f"{pole_hz(values['R1'], main['C_d1']) / 1e9:.2f} GHz"],
        ["d2: R2, C, pole", f"{values['R2']:.0f} ohm, {main['C_d2'] * 1e15:.0f} fF, "
                            f"{pole_hz(values['R2'], main['C_d2']) / 1e9:.2f} GHz"],
        ["outputs: R, C, pole", f"{main['R_out']:.0f} ohm, {main['C_out'] * 1e15:.0f} fF, "
                                f"{pole_hz(main['R_out'], main['C_out']) / 1e9:.2f} GHz"],
        ["A1, common gate", f"{abs(main['A1']):.2f} at {math.degrees(cmath.phase(main['A1'])):.0f} deg"],
        ["A2, common source", f"{abs(main['A2']):.2f} at {math.degrees(cmath.phase(main['A2'])):.0f} deg"],
        ["XC3P and XC3N, each", f"{values['C3'] * 1e12:.2f} pF"],
        ["Gm3, c3", f"{main['Gm3'] * 1e3:.1f} mS, {main['c3']:.3f}"],
        ["gain, RFIN pin to mixer pins", f"{decibels(main['pin_gain']):.1f} dB"],
        ["gain, worst of 2.15 to 2.25 GHz", f"{hand_gain:.1f} dB"],
        ["lna bench at tt, worst of the three", f"{bench('lna.gain_db'):.1f} dB"],
    ]
    write(table(["Term", "Value"], rows))
    write(f"The hand gain is {hand_gain - bench('lna.gain_db'):+.1f} dB from the bench's. The difference sits "
          f"mostly in the common-gate output A1, which rests on k, on gds1 and on the estimated capacitance at "
          f"d1. The hand gain moves by {hand_gain - lower_k:.1f} dB for 10% of k.\n")

    # noise
    write("4. Noise\n--------\n")
    write(f"Each term is one noise source's output over the antenna's at the difference of the first stage's "
          f"outputs, the pair's own terms being referred through Gm3 c3. XM1's noise current leaves x through "
          f"the antenna, the sink and the common-source path, and the first stage cancels it when "
          f"A2 = Z1 Y_p, Y_p being everything at x but XM1's channel. At low frequency that is "
          f"gm2 R2 = R1 / Rp with Rp = Rs || Rsink = {main['Rp']:.1f} ohm, while equal outputs need "
          f"gm2 R2 = G1 R1. At 2.2 GHz cancelling needs |A2| = {abs(main['Z1'] * main['Y_p']):.1f} and equal "
          f"outputs {abs(main['A1']):.1f}, against |A2| = {abs(main['A2']):.1f}, so XM1's noise is cancelled in "
          f"part and the pair's tail rejects the unequal outputs' common mode. The sink adds about Rs / Rsink. "
          f"The following table gives each term at 2.2 GHz beside the lna bench's noise split at tt in "
          f"setting A.\n")
    names = {"cs": "common source", "cg": "common gate and R1", "sink": "sink", "pair": "output pair",
             "cs_load": "common-source load R2", "cascode": "cascode", "bias": "bias", "mixer": "mixer"}
    rows = []
    for group, title in names.items():
        hand = main["noise"].get(group)
        rows.append([title, f"{hand:.3f}" if hand is not None else "bench only",
                     f"{split[f'noise_{group}_a']:.3f}"])
    rows.append(["noise factor F_L", f"{main['factor']:.3f}", f"{split['noise_f_a']:.3f}"])
    rows.append(["noise figure (dB)", f"{10 * math.log10(main['factor']):.2f}",
                 f"{10 * math.log10(split['noise_f_a']):.2f}"])
    write(table(["F - 1 of", "Hand", "Bench"], rows))
    spread = max(main["noise"], key=lambda group: abs(main["noise"][group] / split[f"noise_{group}_a"] - 1))
    write(f"The hand noise figure is {10 * math.log10(main['factor'] / split['noise_f_a']):+.2f} dB from the "
          f"bench's, and the terms differ by up to {percent(main['noise'][spread], split[f'noise_{spread}_a'])} "
          f"({names[spread]}). The hand XM2 runs at its budget current, about {copy - 1:.0%} below the bench's "
          f"copy of its replica. The terms behind the first stage are referred through the hand first stage's "
          f"gain, which puts the hand LNA {hand_gain - bench('lna.gain_db'):+.1f} dB from the bench's gain "
          f"(section 3). The bias network's and the mixer's noise are left to the bench.\n")

    # headroom
    write("5. Headroom at ff, 85 C, 1.62 V\n-------------------------------\n")
    first = hot["common gate"]
    drain = 1.62 - first["current"] * hot_values["R1"]
    node = first["current"] * hot_values["Rsink"]
    margin = drain - node - first["vdsat"]
    write(f"XM1's source sits at I1 Rsink, because the sink carries its whole current, and its gate at its "
          f"replica's, whose source sits on 21 sink units at a 21st of that current. The replica's stack hangs "
          f"from a pfet of the mirror. At ff, 85 C, low R and 1.62 V the reference rises to "
          f"{hot_bias['reference'] * 1e6:.1f} uA, but the stack reaches {hot_bias['vbcg']:.2f} V and leaves that "
          f"pfet {1.62 - hot_bias['vbcg']:.2f} V, so the replica's branch stays at {hot_bias['replica'] * 1e6:.1f} uA "
          f"and I1 at {first['current'] * 1e3:.2f} mA. The drain then sits at 1.62 V - I1 R1 = {drain:.2f} V and x "
          f"at {node:.2f} V, and with Vdsat {first['vdsat']:.3f} V the headroom Vds - Vdsat is {margin:.2f} V "
          f"against the 0.1 V row (lna bench at ff_hot {bench('lna.headroom_v', 'ff_hot'):.2f} V). Note that the "
          f"replica's supply limit, not the reference, sets I1 and the headroom at the low supply. XM2 keeps "
          f"{CASCODE_DRAIN_V} V of drain under its cascode.\n")
    worst = min(corners, key=lambda corner: bench("lna.headroom_v", corner))
    write(f"The bench's lowest headroom over the corners and crossings is {bench('lna.headroom_v', worst):.2f} V, "
          f"at {worst}.\n")

    # chain
    write("6. The chain\n------------\n")
    write("With A the gain from the antenna EMF to the mixer's pins and F_H the mixer's held noise factor against "
          "100 ohm, the chain's estimate is 10 log(F_L + (F_H - 1) 2 / A^2) + 3.92 dB + 3.01 dB. The following "
          "table gives each setting at tt beside the chain_noise bench.\n")
    rows, shares, gaps = [], [], []
    for setting, q in at.items():
        estimate = chain_noise_db(q["factor"], q["emf_gain"], MIXER_NF_HELD_DB[setting])
        shares.append((10 ** (MIXER_NF_HELD_DB[setting] / 10) - 1) * 2 / q["emf_gain"] ** 2)
        gaps.append(estimate - bench(f"chain_noise.nf_{setting.lower()}_db"))
        rows.append([setting, f"{RF_HZ[setting] / 1e9:.2f}", f"{q['emf_gain']:.2f}", f"{q['factor']:.3f}",
                     f"{MIXER_NF_HELD_DB[setting]:.2f}", f"{estimate:.2f}",
                     f"{bench(f'chain_noise.nf_{setting.lower()}_db'):.2f}"])
    write(table(["Setting", "RF GHz", "A", "F_L", "F_H dB", "Hand dB", "Bench dB"], rows))
    write(f"The mixer's share, (F_H - 1) 2 / A^2, is {min(shares):.2f} to {max(shares):.2f} against F_L near "
          f"{main['factor']:.1f}, so the estimate follows the LNA's noise factor. The hand estimates are "
          f"{min(gaps):+.2f} to {max(gaps):+.2f} dB from the bench's, as they inherit the hand F_L and A.\n")

    # budget
    write("7. Budget against the bench\n---------------------------\n")
    rows, misses = budget_rows(figures, corners)
    write(f"The bench figures below are those of {origin}. A line that holds at every corner and crossing is "
          f"taken at the worst of the {len(corners)}, a line at the worst corner at the worst of the five "
          f"corners. A line is met when its figure lies inside the budget, which sits inside the sign-off row "
          f"where there is one. The following table gives each line of the LNA's budget.\n")
    write(table(["Line", "Budget", "Row", "Bench", "Where", "Status"], rows))
    if misses:
        write(f"{len(misses)} of the {len(rows)} lines are missed: {'; '.join(misses)}.\n")
    else:
        write(f"Every one of the {len(rows)} lines is met.\n")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--output", type=Path)
    arguments = parser.parse_args()

    try:
        figures, split, source, corners = bench_figures(arguments.report, arguments.runs)
    except BenchError as error:
        sys.exit(f"lna_budget: {error}")

    parts = instances()
    wires = wire_loads()
    values = passive_values(parts, "nom", "nom", 27)
    hot_values = passive_values(parts, "low", "low", 85)
    bias = bias_branches(parts, values, "tt", 27, VDD)
    hot_bias = bias_branches(parts, hot_values, "ff", 85, 1.62)
    typical = device_points("tt", 27, budget_devices(parts, values, bias, VDD))
    hot_first = budget_devices(parts, hot_values, hot_bias, 1.62)["common gate"]
    hot = device_points("ff", 85, {"common gate": hot_first})

    text = page(figures, split, source, corners, typical, hot, values, hot_values, wires, bias, hot_bias)
    if arguments.output:
        arguments.output.write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
