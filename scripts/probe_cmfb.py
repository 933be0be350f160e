#!/usr/bin/env python3
"""OTA netlist with a loop-gain probe in its CMFB sense path."""

import argparse
import re
import sys

SENSE_NET = "CMS"
PROBED_NET = "CMSG"


def probe(text, suffix="_probed"):
    """Rename the subcircuit and break the sense net at the gate that reads it."""
    lines = text.splitlines()
    header = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(header) != 1 or len(ends) != 1:
        raise ValueError("expected exactly one .subckt and one .ends")

    # rename the subcircuit
    fields = lines[header[0]].split()
    if len(fields) < 3:
        raise ValueError("subcircuit line has no ports")
    fields[1] += suffix
    lines[header[0]] = " ".join(fields)

    # move the gate that senses CMS onto CMSG
    readers = []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X"):
            continue
        if not re.search(r"fet", fields[5], re.IGNORECASE):
            continue
        if fields[2] == SENSE_NET:
            readers.append(index)
    if len(readers) != 1:
        raise ValueError(f"expected one transistor gate on {SENSE_NET}, found {len(readers)}")
    fields = lines[readers[0]].split(" ")
    fields[2] = PROBED_NET
    lines[readers[0]] = " ".join(fields)

    # Tian probe: voltage in series towards the gate, current into the sense side
    probe_lines = [
        f"VPROBE {PROBED_NET} {SENSE_NET} DC 0 AC 0",
        f"IPROBE 0 {SENSE_NET} DC 0 AC 0",
    ]
    lines[ends[0]:ends[0]] = probe_lines
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args()
    with open(args.netlist) as handle:
        text = handle.read()
    try:
        result = probe(text)
    except ValueError as error:
        sys.exit(f"{args.netlist}: {error}")
    with open(args.output, "w") as handle:
        handle.write(result)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
