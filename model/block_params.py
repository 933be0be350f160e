#!/usr/bin/env python3
"""Block parameters for the real-number model"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
LOOP_FILTER = ROOT / "spice" / "loop_filter.spice"
CLOCK_HZ = 256e3
DECK_MINUTES = 10

# Each deck and the figures that it must print, in the order of the file
SIMULATIONS = [
    ("passives", ["rin", "r2", "rz", "c1", "c2"]),
    ("ota", ["ota1_a0", "ota1_gbw", "ota1_offset", "ota2_a0", "ota2_gbw", "ota2_offset"]),
    ("swing", ["ota1_swing", "ota2_swing"]),
    ("dac", [f"dac_unit_{index}" for index in range(15)] + ["dac_offset"]),
    ("residue", ["d1eff", "k0"]),
    ("thresholds", ["coarse_high", "coarse_low"] + [f"flash_{index}" for index in range(7)]),
    ("noise", ["noise_input_uvrms", "noise_density"]),
]

ORDER = (["rin", "r2", "rz", "c1", "c2"]
         + [f"ota{ota}_{name}" for ota in (1, 2) for name in ("a0", "gbw", "swing", "offset")]
         + [f"dac_unit_{index}" for index in range(15)] + ["dac_offset", "d1eff", "k0", "coarse_high", "coarse_low"]
         + [f"flash_{index}" for index in range(7)] + ["noise_input_uvrms", "noise_density", "vref", "clock_hz"])

# Quantities that only a broken run gives as zero or negative
POSITIVE = {"rin", "r2", "rz", "c1", "c2", "ota1_a0", "ota1_gbw", "ota1_swing", "ota2_a0", "ota2_gbw", "ota2_swing",
            "d1eff", "k0", "noise_input_uvrms", "noise_density", "vref", "clock_hz"} | {f"dac_unit_{index}" for index in range(15)}

NOTES = """\
# Differential quantities are P minus N. rin, r2 and rz are one side's resistance and
# c1 and c2 one side's capacitance, measured on the loop filter's own groups of units.
# ota*_a0 and ota*_gbw are a single-pole fit, DC gain and A0 times the -3 dB frequency, of
# each OTA with its loads and the far ends of C1, R2 and Rz held at VCM. ota*_swing is the
# smaller side of the differential output at which the gain has fallen to A0/10.
# ota*_offset is a source in series with the input, output = A0 (input + offset).
# dac_unit_k is half the change of the differential-mode current (I into VGP - I into
# VGN)/2 that element k pushes into the virtual grounds, from bit set to bit clear, so it
# is one side's current and positive. With dac_offset, the sum of that current halfway
# between set and clear, the DAC pushes dac_offset + sum(clear ? w : -w) into VGP.
# Elements 0-3 follow HI, 4-7 !LO and 8-14 T0 to T6.
# d1eff is the top-plate step for V1 = +1 and k0 the ELD group's step per unit of c[n-1],
# both as differential magnitudes: top = y - k0 c[n-1], residue = top - d1eff V1.
# Thresholds are static: each comparator decides once from its settled operating point on
# the real ladder taps, offsets included, and a residue above flash_k sets T_k.
# noise_input_uvrms is a .noise estimate of the loop filter, input-referred, 10 Hz to
# 2 kHz, and noise_density the white density with the same power in that band.
# Under mismatch each deck draws its own sample, so figures from different decks (for
# example ota1_a0 and ota1_swing) come from different draws of the same cell."""

FIGURE = re.compile(r"^\s*(?:[a-z]+\d+\.)?([a-z_]\w*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+\S+|\.?meas(?:ure)?\s+\w+\s+\S+.*failed!)", re.IGNORECASE)
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Too (few|many) parameters for subcircuit|"
                   r"is not available or has zero length|no such vector")
WITHHELD = re.compile(r"\bwithheld\b|\bundecided\b")
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)(.*)$", re.IGNORECASE)
PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")
DEVICE = re.compile(r"^(x\S+)\s.*?\s(sky130_fd_pr__(?:res_high_po|cap_mim_m3_1))\s(.*)$", re.IGNORECASE)


class DeckError(Exception):
    pass


def read_figures(text, expected):
    """The expected figures of an ngspice log, each finite and, where it must be, positive."""
    problems = [line.strip() for line in text.splitlines() if ERROR.search(line) or FAILED_MEASURE.match(line)]
    if problems:
        raise DeckError(f"ngspice reported: {problems[0]}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() in expected:
            found.setdefault(match[1].lower(), []).append(match[2])
    figures = {}
    for name in expected:
        if name not in found:
            reasons = [line.strip() for line in text.splitlines() if WITHHELD.search(line)]
            raise DeckError(f"no figure {name}" + (f" ({reasons[0]})" if reasons else ""))
        values = []
        for word in found[name]:
            try:
                values.append(float(word))
            except ValueError:
                raise DeckError(f"{name} is printed as {word!r}, not a number") from None
        if not all(map(math.isfinite, values)):
            raise DeckError(f"{name} is not finite: {found[name][-1]}")
        if name in POSITIVE and values[-1] <= 0:
            raise DeckError(f"{name} is {values[-1]:g}, and it must be positive")
        figures[name] = values[-1]
    return figures


def compose_deck(text, header, netlist, where):
    """A run deck: the deck's title, the corner's models and cells, then the deck's body."""
    title, _, body = text.partition("\n")
    lines = []
    for line in body.splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match[2]).is_absolute():
            line = f"{match[1]}{ROOT / match[2]}{match[3]}"
        lines.append(line)
    return f"{title.strip()} at {where}\n.include {header}\n.include {netlist}\n" + "\n".join(lines) + "\n"


def devices(text):
    """{instance: (model, W, L)} of the poly resistors and MIM capacitors in a netlist."""
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            params.update((name.lower(), value) for name, value in PARAM.findall(line))
    found = {}
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        sizes = {name.lower(): value for name, value in PARAM.findall(match[3])}
        resolved = []
        for key in ("w", "l"):
            value = sizes.get(key, "").strip("{}'").lower()
            resolved.append(float(params.get(value, value)))
        found[match[1].upper()] = (match[2].lower(), *resolved)
    return found


def check_copies(deck_text, source_text):
    """Problems of a deck's copies of the loop filter's resistor and capacitor groups."""
    copied, source = devices(deck_text), devices(source_text)
    problems = []
    for name in sorted(set(copied) & set(source)):
        if copied[name][0] != source[name][0] or any(
                not math.isclose(mine, theirs, rel_tol=1e-9) for mine, theirs in zip(copied[name][1:], source[name][1:])):
            problems.append(f"{name} is {copied[name]} here and {source[name]} in the loop filter")
    groups = {name.rsplit("_", 1)[0] for name in copied if name in source}
    for group in sorted(groups):
        members = {name for name in source if name.rsplit("_", 1)[0] == group}
        mine = {name for name in copied if name.rsplit("_", 1)[0] == group}
        if missing := sorted(members - mine):
            problems.append(f"group {group} lacks {', '.join(missing)}")
        if extra := sorted(mine - members):
            problems.append(f"group {group} has {', '.join(extra)}, which the loop filter has not")
    return problems


def format_parameters(values, header_lines):
    """The parameter file: comments, then one 'name value' line a parameter."""
    lines = ["# Block parameters for the real-number model"] + [f"# {line}" for line in header_lines] + [NOTES]
    lines += [f"{name} {values[name]:.9g}" for name in ORDER]
    return "\n".join(lines) + "\n"


def read_vref(header):
    match = re.search(r"(?im)^\.param\s+vref\s*=\s*([-+0-9.eE]+)\s*$", header)
    if not match:
        raise DeckError("the header sets no .param vref")
    return float(match[1])


def run_deck(name, expected, header, netlist, folder, where):
    path = DECKS / f"{name}.sp"
    text = path.read_text()
    if problems := check_copies(text, LOOP_FILTER.read_text()):
        raise DeckError(f"{path.relative_to(ROOT)} no longer copies the loop filter: {problems[0]}")
    deck = folder / f"params_{name}.sp"
    log = folder / f"params_{name}.log"
    deck.write_text(compose_deck(text, header, netlist, where))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=DECK_MINUTES * 60)
    except FileNotFoundError:
        raise DeckError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise DeckError(f"ngspice ran out of its {DECK_MINUTES} minutes") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise DeckError(f"ngspice exited with {done.returncode}; see {log}")
    try:
        return read_figures(done.stdout + done.stderr, expected)
    except DeckError as error:
        raise DeckError(f"{error}; see {log}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="parameter file (default: model_params.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    # read the run's setting
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"block_params: {', '.join(missing)} not set; run it as a signoff command bench")
        return 1
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    out = (arguments.out or folder / "model_params.txt").resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    where = f"{corner}, {os.environ.get('SIGNOFF_TEMP', '?')} C, {os.environ.get('SIGNOFF_VDD', '?')} V, seed {seed}"
    if out.exists():
        out.unlink()

    # run every deck, and go on past a failure to report them all
    values, failures = {}, []
    try:
        values["vref"] = read_vref(header.read_text())
    except (OSError, DeckError) as error:
        failures.append(f"header: {error}")
    values["clock_hz"] = CLOCK_HZ
    started = time.time()
    print(f"block_params at {where}")
    for name, expected in SIMULATIONS:
        began = time.time()
        print(f"{name}: running", flush=True)
        try:
            figures = run_deck(name, expected, header, netlist, folder, where)
        except DeckError as error:
            failures.append(f"{name}: {error}")
            print(f"{name}: failed after {time.time() - began:.1f} s", flush=True)
            continue
        for figure in expected:
            print(f"{figure} = {figures[figure]:.9g}")
        values.update(figures)
        print(f"{name}: done in {time.time() - began:.1f} s", flush=True)

    if failures:
        for failure in failures:
            print(f"block_params failed, {failure}")
        print(f"block_params: no parameter file written, {len(failures)} of {len(SIMULATIONS)} simulations failed")
        return 1

    # write the file
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(format_parameters(values, [f"corner {where}", f"cells {netlist}"]))
    print(f"block_params: {len(ORDER)} parameters in {out}, {time.time() - started:.1f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
