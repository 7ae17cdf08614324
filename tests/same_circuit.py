"""Same circuit check of the xschem cells against another revision."""

import argparse
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

KIT = "ihp-sg13g2"


def pdk_file(*parts):
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT, "libs.tech", *parts)


def netlist(schematic, out_dir):
    """Netlist one cell as the Makefile does."""
    out_dir.mkdir(parents=True, exist_ok=True)
    (Path(os.environ.get("HOME", "/tmp")) / ".xschem").mkdir(exist_ok=True)
    cell = schematic.stem
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(pdk_file("xschem", "xschemrc")),
               "--tcl", "set undo_type memory; set top_is_subckt 1",
               "-o", str(out_dir), "-N", f"{cell}.spice", str(schematic)]
    log = out_dir / f"{cell}.log"
    with open(log, "w") as handle:
        subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, check=True,
                       env=dict(os.environ, PDK=KIT))
    return out_dir / f"{cell}.spice"


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def ports(lines):
    for line in lines:
        if line.lower().startswith(".subckt"):
            return line.split()[1:]
    return None


def devices(lines):
    """Count of each model with its parameters, which netgen does not all compare (ng, b)."""
    count = Counter()
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "XxCcRrMm" or line.startswith("*"):
            continue
        plain = [field for field in fields[1:] if "=" not in field]
        params = tuple(sorted(field for field in fields[1:] if "=" in field))
        count[(plain[-1], params)] += 1
    return count


def for_netgen(lines, path):
    """Write the netlist with wire loads as plain capacitors, which netgen then compares."""
    out = []
    for line in lines:
        match = re.match(r"^X(\S+)\s+(\S+)\s+(\S+)\s+cparasitic\s+C=(\S+)", line)
        out.append(f"C{match.group(1)} {match.group(2)} {match.group(3)} {match.group(4)}" if match else line)
    Path(path).write_text("\n".join(out) + "\n")


def compare(cell, old, new, work):
    old_lines, new_lines = logical_lines(old), logical_lines(new)
    problems = []

    # Compare port order, which netgen ignores
    if ports(old_lines) != ports(new_lines):
        problems.append(f"ports {ports(old_lines)} against {ports(new_lines)}")

    # Compare every device's model and parameters
    old_devices, new_devices = devices(old_lines), devices(new_lines)
    if old_devices != new_devices:
        for key in sorted(set(old_devices) | set(new_devices)):
            if old_devices[key] != new_devices[key]:
                problems.append(f"{old_devices[key]} against {new_devices[key]} of {key[0]} {' '.join(key[1])}")

    # Match the circuits with netgen
    old_copy, new_copy = work / f"{cell}.old.spice", work / f"{cell}.new.spice"
    for_netgen(old_lines, old_copy)
    for_netgen(new_lines, new_copy)
    report = work / f"{cell}.netgen.txt"
    command = ["netgen", "-batch", "lvs", f"{old_copy} {cell}", f"{new_copy} {cell}",
               str(pdk_file("netgen", f"{KIT}_setup.tcl")), str(report)]
    with open(work / f"{cell}.netgen.log", "w") as handle:
        subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    text = report.read_text() if report.exists() else ""
    if "Circuits match uniquely." not in text:
        problems.append(f"netgen finds no unique match, see {report}")
    if "Property errors were found" in text:
        problems.append(f"netgen finds property errors, see {report}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--rev", default="HEAD", help="revision whose cells are the reference")
    parser.add_argument("--new", default="build/xschem", help="folder of the netlists to check")
    parser.add_argument("--out", default="build/same-circuit")
    args = parser.parse_args(argv)

    # Netlist the reference cells from the revision's own files
    rev = subprocess.run(["git", "rev-parse", "--short", args.rev], capture_output=True, text=True,
                         check=True).stdout.strip()
    work = Path(args.out) / rev
    source = work / "cells"
    source.mkdir(parents=True, exist_ok=True)
    archive = subprocess.run(["git", "archive", rev, "cells"], capture_output=True, check=True).stdout
    subprocess.run(["tar", "-x", "-C", str(work)], input=archive, check=True)
    print(f"reference: cells of {rev} in {source}")

    failed = 0
    for cell in args.cells:
        print(f"{cell}: netlist {rev}")
        old = netlist(source / f"{cell}.sch", work / "xschem")
        problems = compare(cell, old, Path(args.new) / f"{cell}.spice", work)
        if problems:
            failed += 1
            print(f"{cell}: FAIL")
            for problem in problems:
                print(f"  {problem}")
        else:
            print(f"{cell}: same circuit, netgen matches uniquely with equal sizes")
    print(f"{len(args.cells) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
