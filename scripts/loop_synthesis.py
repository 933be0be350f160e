#!/usr/bin/env python3
"""Loop synthesis of the first stage."""

import argparse
import ast
import math
import sys
from pathlib import Path

import numpy as np
from scipy import linalg, signal

ROOT = Path(__file__).resolve().parent.parent

# Loop and scaling
CLOCK_HZ = 256e3
TS = 1.0 / CLOCK_HZ
OSR = 64
BAND_HZ = 2e3
NTF_ORDER = 2
NTF_PEAK = 1.5
HALF_FS_CU = 15
INPUT_V_PER_CU = 0.06
Y_V_PER_CU = 0.02
G1 = 0.08
VREF = 0.9
K1 = 1.0
ELD_TS = 0.5

# Balanced code held by reset
RESET_CODE = -1

# Quantizer thresholds in cu
COARSE_THRESHOLD = 4.0
COARSE_STEP = 8
FLASH_THRESHOLDS = np.array([-6.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0])

# Swing limits
Y_LIMIT_CU = 25.0
RESIDUE_LIMIT_CU = 8.0
X1_LIMIT_V_SIDE = 0.25
SQNR_FLOOR_DB = 68.0
DC_TRACK_CU = 0.05

# A DC step from reset drives x1 to about 10 cu before the first code reaches the
# DAC, so the swings are judged after the 36 clocks that the dc testbench discards.
STARTUP_CLOCKS = 36

# Kit devices at nominal
RES_SHEET = 325.0
RES_HEAD = 345.8312
RU_W = 0.35
RU_L = 3010.0
MIM_F_PER_UM2 = 2e-15
MIM_EDGE_UM = 0.15
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
RES_MODEL = "sky130_fd_pr__res_high_po"

RC_SCALES = (0.61, 0.70, 0.80, 0.90, 1.00, 1.10, 1.20, 1.35, 1.55)
DC_INPUTS = (-0.7, 0.0, 0.7)
NETLIST_TOLERANCE = 0.01


class NetlistError(Exception):
    pass


def res_high_po(width, length):
    weff = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    leff = length + 0.247
    return RES_SHEET * leff / weff + RES_HEAD / (weff + 0.1558)


def mim_cap(width, length):
    return MIM_F_PER_UM2 * (width + MIM_EDGE_UM) * (length + MIM_EDGE_UM)


# NTF

def synthesize_ntf():
    from pydsm.delsig import synthesizeNTF

    zeros, poles, gain = synthesizeNTF(order=NTF_ORDER, osr=OSR, opt=0, H_inf=NTF_PEAK, f0=0)
    numerator = np.real(np.poly(zeros)) * gain
    denominator = np.real(np.poly(poles))
    omega = np.linspace(0.0, np.pi, 8193)
    _, response = signal.freqz(numerator, denominator, worN=omega)
    return {
        "zeros": np.asarray(zeros),
        "poles": np.asarray(poles),
        "numerator": numerator,
        "denominator": denominator,
        "a": denominator[1],
        "b": denominator[2],
        "peak": float(np.max(np.abs(response))),
    }


def loop_impulse_response(ntf, count):
    # L(z) = 1/NTF - 1 = (D - N) / N
    numerator = ntf["denominator"] - ntf["numerator"]
    impulse = np.zeros(count)
    impulse[0] = 1.0
    return signal.lfilter(numerator, ntf["numerator"], impulse)


# Continuous-time loop

def ct_pulse_response(k1, k2, kp, k0, count, eld=ELD_TS):
    """Sampled quantizer input for a unit DAC pulse from eld to eld + 1 (Ts units)."""
    state_matrix = np.array([[0.0, 0.0], [k2, 0.0]])
    input_vector = np.array([k1, 0.0])
    output_vector = np.array([kp, 1.0])

    def advance(state, duration, drive):
        augmented = np.zeros((3, 3))
        augmented[:2, :2] = state_matrix
        augmented[:2, 2] = input_vector * drive
        step = linalg.expm(augmented * duration)
        return step[:2, :2] @ state + step[:2, 2]

    # Split each period at the pulse edges
    edges = sorted({eld, eld + 1.0})
    response = np.zeros(count)
    state = np.zeros(2)
    time = 0.0
    for n in range(1, count):
        stops = [e for e in edges if time < e < n] + [float(n)]
        for stop in stops:
            middle = 0.5 * (time + stop)
            drive = 1.0 if eld <= middle < eld + 1.0 else 0.0
            state = advance(state, stop - time, drive)
            time = stop
        response[n] = output_vector @ state
        if n == 1:
            response[n] += k0
    return response


def derive_coefficients(ntf, count=24):
    """Fit the three loop paths so that the sampled pulse response equals L(z)."""
    target = loop_impulse_response(ntf, count)
    paths = np.column_stack([
        ct_pulse_response(1.0, 1.0, 0.0, 0.0, count),
        ct_pulse_response(1.0, 0.0, 1.0, 0.0, count),
        ct_pulse_response(0.0, 0.0, 0.0, 1.0, count),
    ])
    solution, *_ = np.linalg.lstsq(paths, target, rcond=None)
    return {"k1k2": solution[0], "kpk1": solution[1], "k0": solution[2]}


def closed_form(ntf):
    # A unit pulse over 0.5..1.5 Ts gives y[1] = k1 k2 / 8 + kp k1 / 2 + k0 and
    # y[n] = k1 k2 (n - 1) + kp k1 after it, while L(z) = ((a + 2) z + b - 1) / (z - 1)^2
    # gives l[1] = a + 2 and l[n] = (a + b + 1)(n - 1) + a + 2.
    a, b = ntf["a"], ntf["b"]
    k1k2 = a + b + 1.0
    kpk1 = a + 2.0
    k0 = (a + 2.0) / 2.0 - (a + b + 1.0) / 8.0
    return {"k1k2": k1k2, "kpk1": kpk1, "k0": k0}


def synthesize(count=24):
    ntf = synthesize_ntf()
    fitted = derive_coefficients(ntf, count)
    formula = closed_form(ntf)
    coefficients = {
        "k1": K1,
        "k2": fitted["k1k2"] / K1,
        "kp": fitted["kpk1"] / K1,
        "k0": fitted["k0"],
    }
    pulse = ct_pulse_response(coefficients["k1"], coefficients["k2"], coefficients["kp"],
                              coefficients["k0"], count)
    target = loop_impulse_response(ntf, count)
    return {
        "ntf": ntf,
        "coefficients": coefficients,
        "formula": formula,
        "formula_error": max(abs(fitted[key] - formula[key]) for key in formula),
        "pulse_error": float(np.max(np.abs(pulse - target))),
        "pulse": pulse,
        "target": target,
    }


# Components

def components(coefficients):
    k1, k2, kp, k0 = (coefficients[key] for key in ("k1", "k2", "kp", "k0"))
    ru = res_high_po(RU_W, RU_L)
    rin = ru / HALF_FS_CU
    r2 = 2.0 * ru
    unit_current = (INPUT_V_PER_CU / 2.0) / rin
    c1 = 2.0 * unit_current * TS / G1
    r2c2 = TS * G1 / (Y_V_PER_CU * k1 * k2)
    return {
        "Ru": ru,
        "Rin": rin,
        "R2": r2,
        "C1": c1,
        "C2": r2c2 / r2,
        "Rz": kp * Y_V_PER_CU * r2 * k1 / G1,
        "eld_ratio": k0 * Y_V_PER_CU / VREF,
        "v1_ratio": COARSE_STEP * Y_V_PER_CU / VREF,
        "unit_current": unit_current,
        "r2c2": r2c2,
    }


# Behavioural loop

def quantize(q):
    coarse = 1 if q > COARSE_THRESHOLD else (-1 if q < -COARSE_THRESHOLD else 0)
    residue = q - COARSE_STEP * coarse
    flash = int(np.sum(np.where(residue > FLASH_THRESHOLDS, 1, -1)))
    return coarse, residue, COARSE_STEP * coarse + flash


def simulate(coefficients, rc_scale, clocks, dc_cu=0.0, amplitude_cu=0.0,
             frequency_hz=1e3, substeps=64, startup_clocks=STARTUP_CLOCKS, initial_code=RESET_CODE):
    k1 = coefficients["k1"] / rc_scale
    k2 = coefficients["k2"] / rc_scale
    kp = coefficients["kp"]
    k0 = coefficients["k0"]
    if substeps % 2:
        raise ValueError("substeps must be even to place the DAC edge on the grid")

    # Integrate the input inside each half period
    points = substeps // 2 + 1
    tau = np.linspace(0.0, ELD_TS, points)
    step = tau[1]
    starts = np.arange(2 * clocks) * ELD_TS
    time = starts[:, None] + tau[None, :]
    drive = dc_cu + amplitude_cu * np.sin(2.0 * np.pi * frequency_hz * TS * time)
    first = np.zeros_like(drive)
    first[:, 1:] = np.cumsum(0.5 * step * (drive[:, 1:] + drive[:, :-1]), axis=1)
    second = np.zeros_like(drive)
    second[:, 1:] = np.cumsum(0.5 * step * (first[:, 1:] + first[:, :-1]), axis=1)

    # Run the sampled loop, exact for the DAC levels
    codes = np.zeros(clocks, dtype=int)
    levels = np.zeros(2 * clocks)
    x1_start = np.zeros(2 * clocks)
    x2_start = np.zeros(2 * clocks)
    samples_q = np.zeros(clocks)
    residues = np.zeros(clocks)
    x1 = 0.0
    x2 = 0.0
    previous = initial_code
    for n in range(clocks):
        q = x2 + kp * x1 - k0 * previous
        _, residue, code = quantize(q)
        codes[n] = code
        samples_q[n] = q
        residues[n] = residue
        for segment, level in ((2 * n, previous), (2 * n + 1, code)):
            levels[segment] = level
            x1_start[segment] = x1
            x2_start[segment] = x2
            x2 += k2 * (x1 * ELD_TS + k1 * (second[segment, -1] - level * ELD_TS ** 2 / 2.0))
            x1 += k1 * (first[segment, -1] - level * ELD_TS)
        previous = code

    # Rebuild the waveforms inside each half period
    x1_fine = x1_start[:, None] + k1 * (first - levels[:, None] * tau[None, :])
    x2_fine = x2_start[:, None] + k2 * (x1_start[:, None] * tau[None, :]
                                        + k1 * (second - levels[:, None] * tau[None, :] ** 2 / 2.0))
    y_fine = x2_fine + kp * x1_fine

    # Split the start-up from the settled swings
    x1_volts_side = np.abs(0.5 * G1 / coefficients["k1"] * x1_fine)
    y_fine = np.abs(y_fine)
    settled = 2 * startup_clocks
    if settled >= 2 * clocks:
        raise ValueError("the run is shorter than its start-up")
    return {
        "codes": codes,
        "q": samples_q,
        "y_peak_cu": float(np.max(y_fine[settled:])),
        "x1_peak_v_side": float(np.max(x1_volts_side[settled:])),
        "q_peak_cu": float(np.max(np.abs(samples_q[startup_clocks:]))),
        "residue_peak_cu": float(np.max(np.abs(residues[startup_clocks:]))),
        "startup_y_peak_cu": float(np.max(y_fine[:settled])),
        "startup_x1_peak_v_side": float(np.max(x1_volts_side[:settled])),
    }


def sqnr_db(codes, frequency_hz, band_hz=BAND_HZ):
    # Window the record because the integrator states differ at its two ends,
    # and a rectangular window turns that step into a flat floor.
    count = len(codes)
    window = signal.windows.hann(count, sym=False)
    power = np.abs(np.fft.rfft((codes - np.mean(codes)) * window)) ** 2
    signal_bin = int(round(frequency_hz * count / CLOCK_HZ))
    band_bin = int(math.floor(band_hz * count / CLOCK_HZ))
    tone = np.sum(power[signal_bin - 1:signal_bin + 2])
    noise = np.sum(power[3:band_bin + 1]) - tone
    if noise <= 0:
        return float("inf")
    return float(10.0 * np.log10(tone / noise))


def check_scale(coefficients, rc_scale, sine_clocks=8192, settle_clocks=512, dc_clocks=4096,
                startup_clocks=STARTUP_CLOCKS):
    """Run the sine and the DC inputs at one RC scale; return a row and its failures."""
    amplitude = HALF_FS_CU * 10.0 ** (-3.0 / 20.0)
    runs = []
    sine = simulate(coefficients, rc_scale, sine_clocks + settle_clocks, amplitude_cu=amplitude,
                    startup_clocks=startup_clocks)
    runs.append(sine)
    sqnr = sqnr_db(sine["codes"][settle_clocks:], 1e3)

    failures = []
    dc_errors = []
    for level in DC_INPUTS:
        run = simulate(coefficients, rc_scale, dc_clocks, dc_cu=HALF_FS_CU * level,
                       startup_clocks=startup_clocks)
        runs.append(run)
        tail = run["codes"][dc_clocks // 2:]
        error = float(np.mean(tail) - HALF_FS_CU * level)
        dc_errors.append(error)
        if abs(error) > DC_TRACK_CU:
            failures.append(f"rc {rc_scale:.2f}: DC {level:+.1f} mean code off by {error:+.3f} cu")

    row = {"rc": rc_scale, "sqnr_db": sqnr, "dc_error_cu": max(dc_errors, key=abs)}
    for key in ("y_peak_cu", "x1_peak_v_side", "q_peak_cu", "residue_peak_cu",
                "startup_y_peak_cu", "startup_x1_peak_v_side"):
        row[key] = max(run[key] for run in runs)
    if not row["y_peak_cu"] <= Y_LIMIT_CU:
        failures.append(f"rc {rc_scale:.2f}: y reaches {row['y_peak_cu']:.2f} cu (limit {Y_LIMIT_CU:g})")
    if not row["residue_peak_cu"] <= RESIDUE_LIMIT_CU:
        failures.append(f"rc {rc_scale:.2f}: residue reaches {row['residue_peak_cu']:.2f} cu "
                        f"(flash range {RESIDUE_LIMIT_CU:g})")
    if not row["x1_peak_v_side"] <= X1_LIMIT_V_SIDE:
        failures.append(f"rc {rc_scale:.2f}: x1 reaches {row['x1_peak_v_side']:.3f} V a side "
                        f"(limit {X1_LIMIT_V_SIDE:g})")
    if not sqnr >= SQNR_FLOOR_DB:
        failures.append(f"rc {rc_scale:.2f}: SQNR {sqnr:.1f} dB below {SQNR_FLOOR_DB:g} dB")
    return row, failures


# Netlist reading

def evaluate_number(text, names=None):
    names = names or {}
    text = text.strip()
    if len(text) >= 2 and text[0] + text[-1] in ("{}", "''", '""'):
        text = text[1:-1]
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise NetlistError(f"cannot read value '{text}'") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            value = names[node.id.lower()]
            if isinstance(value, NetlistError):
                raise value
            return value
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            value = walk(node.operand)
            return value if isinstance(node.op, ast.UAdd) else -value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise NetlistError(f"division by zero in '{text}'")
            return left / right
        raise NetlistError(f"cannot read value '{text}'")

    value = walk(tree)
    if not math.isfinite(value):
        raise NetlistError(f"value '{text}' is not finite")
    return value


def tokenize(line):
    tokens = []
    index = 0
    while index < len(line):
        if line[index].isspace():
            index += 1
            continue
        start = index
        depth = 0
        quote = None
        while index < len(line):
            char = line[index]
            if quote:
                if char == quote:
                    quote = None
            elif char in "'\"":
                quote = char
            elif char == "{":
                depth += 1
            elif char == "}":
                depth -= 1
            elif char.isspace() and depth == 0:
                break
            index += 1
        if quote or depth:
            raise NetlistError(f"unbalanced braces or quotes in '{line}'")
        tokens.append(line[start:index])
    return tokens


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    logical = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        for marker in (" $ ", ";"):
            if marker in line:
                line = line.split(marker, 1)[0].rstrip()
        if line.startswith("+"):
            if not logical:
                raise NetlistError(f"{path}:{number}: continuation without a line to continue")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + line[1:])
        else:
            logical.append((number, line))

    instances = []
    ports = set()
    other_nodes = []
    names = {}
    for number, line in logical:
        # Join "key = value" into one token
        while " =" in line or "= " in line:
            line = line.replace(" =", "=").replace("= ", "=")
        tokens = tokenize(line)
        head = tokens[0]
        if head.startswith("."):
            if head.lower() == ".subckt":
                ports.update(t.upper() for t in tokens[2:] if "=" not in t)
            elif head.lower() == ".param":
                for token in tokens[1:]:
                    key, _, value = token.partition("=")
                    try:
                        names[key.lower()] = evaluate_number(value, names)
                    except NetlistError as error:
                        # Keep the failure until a checked device uses the name
                        names[key.lower()] = NetlistError(f"{path}:{number}: .param {key}: {error}")
            continue
        positional = []
        parameters = {}
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                if not key:
                    raise NetlistError(f"{path}:{number}: cannot read '{token}'")
                parameters[key.upper()] = value
            elif parameters:
                raise NetlistError(f"{path}:{number}: '{token}' follows the parameters")
            else:
                positional.append(token)
        if head[0] in "xX":
            if len(positional) < 2:
                raise NetlistError(f"{path}:{number}: instance {head} has no nodes")
            instances.append({
                "name": head.upper(),
                "nodes": [t.upper() for t in positional[:-1]],
                "model": positional[-1].lower(),
                "parameters": parameters,
                "line": number,
                "path": path,
                "names": names,
            })
        else:
            other_nodes.append((head.upper(), [t.upper() for t in positional]))
    return {"instances": instances, "ports": ports, "other_nodes": other_nodes, "path": path}


def parameter(instance, key, default=None):
    where = f"{instance['path']}:{instance['line']}: {instance['name']}"
    if key not in instance["parameters"]:
        if default is None:
            raise NetlistError(f"{where} has no {key}")
        return default
    try:
        return evaluate_number(instance["parameters"][key], instance["names"])
    except NetlistError as error:
        raise NetlistError(f"{where}: {error}") from None


def multiplier(instance, *keys):
    total = 1.0
    for key in keys:
        value = parameter(instance, key, 1.0)
        if value <= 0 or value != int(value):
            raise NetlistError(f"{instance['path']}:{instance['line']}: {instance['name']} "
                               f"has {key}={value:g}, not a positive integer")
        total *= value
    return total


def capacitance(instance):
    if instance["model"] != MIM_MODEL:
        raise NetlistError(f"{instance['path']}:{instance['line']}: {instance['name']} is "
                           f"{instance['model']}, not {MIM_MODEL}")
    if len(instance["nodes"]) != 2:
        raise NetlistError(f"{instance['path']}:{instance['line']}: {instance['name']} needs two nodes")
    width = parameter(instance, "W")
    length = parameter(instance, "L")
    return mim_cap(width, length) * multiplier(instance, "MF", "M")


def resistance(instance):
    if instance["model"] != RES_MODEL:
        raise NetlistError(f"{instance['path']}:{instance['line']}: {instance['name']} is "
                           f"{instance['model']}, not {RES_MODEL}")
    if len(instance["nodes"]) != 3:
        raise NetlistError(f"{instance['path']}:{instance['line']}: {instance['name']} needs three nodes")
    width = parameter(instance, "W")
    length = parameter(instance, "L")

    # The kit's mult only scales the mismatch, so anything but 1 is ambiguous here
    if multiplier(instance, "MULT") != 1:
        raise NetlistError(f"{instance['path']}:{instance['line']}: {instance['name']} has mult other than 1")
    return res_high_po(width, length) / multiplier(instance, "M")


def group(netlist, prefix):
    members = [i for i in netlist["instances"] if i["name"].startswith(prefix.upper())]
    if not members:
        raise NetlistError(f"{netlist['path']}: no instance named {prefix}*")
    return members


def parallel_caps(netlist, prefix):
    members = group(netlist, prefix)
    pairs = {frozenset(i["nodes"]) for i in members}
    if len(pairs) != 1 or len(next(iter(pairs))) != 2:
        raise NetlistError(f"{netlist['path']}: {prefix}* units do not share one node pair "
                           f"({', '.join(sorted('/'.join(sorted(p)) for p in pairs))})")
    return sum(capacitance(i) for i in members), len(members)


def resistor_network(netlist, prefix):
    members = group(netlist, prefix)
    names = {i["name"] for i in members}

    # Find the nodes that leave the group
    outside = set(netlist["ports"])
    for instance in netlist["instances"]:
        if instance["name"] not in names:
            outside.update(instance["nodes"])
    for _, nodes in netlist["other_nodes"]:
        outside.update(nodes)
    path_nodes = sorted({node for i in members for node in i["nodes"][:2]})
    terminals = [node for node in path_nodes if node in outside]
    if len(terminals) != 2:
        raise NetlistError(f"{netlist['path']}: {prefix}* is not one two-terminal resistor "
                           f"(outer nodes: {', '.join(terminals) or 'none'})")

    # Solve the conductance matrix with one terminal grounded
    index = {node: k for k, node in enumerate(path_nodes)}
    size = len(path_nodes)
    matrix = np.zeros((size, size))
    for instance in members:
        first, second = (index[node] for node in instance["nodes"][:2])
        if first == second:
            continue
        conductance = 1.0 / resistance(instance)
        matrix[first, first] += conductance
        matrix[second, second] += conductance
        matrix[first, second] -= conductance
        matrix[second, first] -= conductance
    drive, ground = index[terminals[0]], index[terminals[1]]
    keep = [k for k in range(size) if k != ground]
    reduced = matrix[np.ix_(keep, keep)]
    current = np.zeros(len(keep))
    current[keep.index(drive)] = 1.0
    try:
        voltages = np.linalg.solve(reduced, current)
    except np.linalg.LinAlgError:
        raise NetlistError(f"{netlist['path']}: {prefix}* has a floating node") from None
    return float(voltages[keep.index(drive)]), len(members)


def mims_on(netlist, node):
    return [i for i in netlist["instances"] if i["model"] == MIM_MODEL and node in i["nodes"]]


def eld_ratio(netlist, side, cpar):
    units = group(netlist, f"XCE{side}_")
    top = f"TOP{side}"
    for unit in units:
        if top not in unit["nodes"]:
            raise NetlistError(f"{netlist['path']}:{unit['line']}: {unit['name']} has no terminal on {top}")
    if len(units) != HALF_FS_CU:
        raise NetlistError(f"{netlist['path']}: {len(units)} XCE{side}_ units, expected {HALF_FS_CU}")
    values = np.array([capacitance(u) for u in units])
    if np.ptp(values) > 1e-3 * np.mean(values):
        raise NetlistError(f"{netlist['path']}: XCE{side}_ units differ")
    total = sum(capacitance(i) for i in mims_on(netlist, top))
    return float(np.mean(values)) / (total + cpar), total


def check_netlists(parts, loop_filter, residue_array, cpar=0.0, tolerance=NETLIST_TOLERANCE):
    """Compare the drawn values with the synthesis; return the failures."""
    failures = []
    report = []

    def compare(label, value, target, unit, scale):
        error = value / target - 1.0
        verdict = "ok" if abs(error) <= tolerance else "FAIL"
        report.append(f"  {label:<10} {value * scale:12.4f} {unit:<4} target {target * scale:12.4f} "
                      f"{unit:<4} {100 * error:+7.3f} %  {verdict}")
        if verdict != "ok":
            failures.append(f"{label} is {100 * error:+.2f} % off the synthesis")

    filter_netlist = read_netlist(loop_filter)
    array_netlist = read_netlist(residue_array)
    for side in ("P", "N"):
        value, _ = parallel_caps(filter_netlist, f"XC1{side}_")
        compare(f"C1{side}", value, parts["C1"], "pF", 1e12)
        value, _ = parallel_caps(filter_netlist, f"XC2{side}_")
        compare(f"C2{side}", value, parts["C2"], "pF", 1e12)
        value, _ = resistor_network(filter_netlist, f"XRZ{side}")
        compare(f"Rz{side}", value, parts["Rz"], "kOhm", 1e-3)
        value, _ = resistor_network(filter_netlist, f"XR2{side}_")
        compare(f"R2{side}", value, parts["R2"], "kOhm", 1e-3)
        value, _ = resistor_network(filter_netlist, f"XRIN{side}_")
        compare(f"Rin{side}", value, parts["Rin"], "kOhm", 1e-3)

    sides = ["P"]
    if any(i["name"].startswith("XCEN_") for i in array_netlist["instances"]):
        sides.append("N")
    for side in sides:
        ratio, total = eld_ratio(array_netlist, side, cpar)
        compare(f"ELD {side}", ratio, parts["eld_ratio"], "%", 100.0)
        report.append(f"  {'':<10} MIM on TOP{side} {total * 1e12:.4f} pF, C_par {cpar * 1e15:g} fF")
    if len(sides) == 1:
        report.append("  ELD N      no XCEN_ units in the array, N side not checked")
    return report, failures


# Report

def main(argv=None):
    parser = argparse.ArgumentParser(description="First-stage loop synthesis and its checks")
    parser.add_argument("--scales", default=",".join(f"{s:g}" for s in RC_SCALES),
                        help="RC scales to simulate, comma separated")
    parser.add_argument("--no-sweep", action="store_true", help="skip the behavioural RC sweep")
    parser.add_argument("--check-netlist", action="store_true",
                        help="compare the loop filter and residue array netlists with the synthesis")
    parser.add_argument("--loop-filter", default=str(ROOT / "spice" / "loop_filter.spice"))
    parser.add_argument("--residue-array", default=str(ROOT / "build" / "netlist" / "residue_array.spice"))
    parser.add_argument("--cpar-ff", type=float, default=0.0,
                        help="top-plate parasitic per side added to the array total (fF)")
    args = parser.parse_args(argv)

    failures = []

    print("synthesizing the NTF", flush=True)
    result = synthesize()
    ntf = result["ntf"]
    coefficients = result["coefficients"]
    print(f"NTF(z) = (z - 1)^2 / (z^2 {ntf['a']:+.6f} z {ntf['b']:+.6f})")
    print(f"  poles {', '.join(f'{p.real:.6f}{p.imag:+.6f}j' for p in ntf['poles'])}")
    print(f"  peak gain {ntf['peak']:.4f} ({20 * math.log10(ntf['peak']):.2f} dB)")
    if abs(ntf["peak"] - NTF_PEAK) > 0.05:
        failures.append(f"NTF peak {ntf['peak']:.3f}, not near {NTF_PEAK}")

    print("loop coefficients (per Ts, ELD 0.5 Ts)")
    for key in ("k1", "k2", "kp", "k0"):
        print(f"  {key:<3} {coefficients[key]:.6f}")
    print(f"  closed form against fit: largest difference {result['formula_error']:.2e}")
    print(f"  sampled CT pulse response against L(z): largest difference {result['pulse_error']:.2e}")
    if result["formula_error"] > 1e-9 or result["pulse_error"] > 1e-9:
        failures.append("the CT pulse response does not match L(z)")

    parts = components(coefficients)
    print("components at nominal, per side")
    print(f"  Ru         {parts['Ru'] / 1e6:10.4f} MOhm  (res_high_po W={RU_W} L={RU_L:g})")
    print(f"  Rin        {parts['Rin'] / 1e3:10.3f} kOhm")
    print(f"  R2         {parts['R2'] / 1e6:10.4f} MOhm")
    print(f"  Rz         {parts['Rz'] / 1e3:10.3f} kOhm")
    print(f"  C1         {parts['C1'] * 1e12:10.4f} pF")
    print(f"  C2         {parts['C2'] * 1e12:10.4f} pF  (R2 C2 {parts['r2c2'] * 1e6:.3f} us)")
    print(f"  Cu_eld / (C_total + C_par) {parts['eld_ratio']:.6f}")
    print(f"  C_V1 / (C_total + C_par)   {parts['v1_ratio']:.6f}")
    print(f"  input unit current {parts['unit_current'] * 1e6:.4f} uA per cu a side")

    if not args.no_sweep:
        scales = [float(s) for s in args.scales.split(",") if s.strip()]
        print("behavioural loop: -3 dBFS 1 kHz sine and DC at "
              f"{', '.join(f'{d:+.1f}' for d in DC_INPUTS)} of half FS")
        print(f"  peaks after the first {STARTUP_CLOCKS} clocks; start-up peaks are not judged")
        print(f"  {'rc':>5} {'y cu':>7} {'x1 V':>7} {'q cu':>7} {'r cu':>7} {'SQNR dB':>8} "
              f"{'DC err cu':>10} {'start y cu':>11} {'start x1 V':>11}")
        for scale in scales:
            row, scale_failures = check_scale(coefficients, scale)
            failures += scale_failures
            flag = "" if not scale_failures else "  FAIL"
            print(f"  {row['rc']:5.2f} {row['y_peak_cu']:7.2f} {row['x1_peak_v_side']:7.3f} "
                  f"{row['q_peak_cu']:7.2f} {row['residue_peak_cu']:7.2f} {row['sqnr_db']:8.1f} "
                  f"{row['dc_error_cu']:+10.4f} {row['startup_y_peak_cu']:11.2f} "
                  f"{row['startup_x1_peak_v_side']:11.3f}{flag}", flush=True)

    if args.check_netlist:
        print(f"reading {args.loop_filter} and {args.residue_array}")
        try:
            report, netlist_failures = check_netlists(parts, args.loop_filter, args.residue_array,
                                                      cpar=args.cpar_ff * 1e-15)
        except NetlistError as error:
            report, netlist_failures = [], [f"netlist: {error}"]
        for line in report:
            print(line)
        failures += netlist_failures

    if failures:
        for failure in failures:
            print(f"FAIL {failure}")
        print(f"loop synthesis: {len(failures)} check(s) failed")
        return 1
    print("loop synthesis: every check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
