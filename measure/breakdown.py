"""Current that each block draws from VIN in the efficiency bench."""

import argparse
import os
import re
import sys

from measure import efficiency, signal, wave

TOP = "sc_converter"
METERED = TOP + "_meter"
SUPPLY = "VIN"
# the blocks must add up to the current from VIN within this share
CLOSURE = 0.01
# a block that delivers more than this on average into VIN is a wrong sign or a wrong meter
LEAST_A = -1e-9


class BreakdownError(Exception):
    pass


def statements(lines):
    """Group a netlist's lines into statements, each a list of line indices, joining '+' lines."""
    groups = []
    for index, line in enumerate(lines):
        if line.startswith("+") and groups:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def top(text):
    """The top level with a meter vm_NAME in the VIN pin of each instance xNAME, and the meters' names."""
    lines = text.splitlines()
    begin = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{TOP}\s", line, re.I)]
    end = [i for i, line in enumerate(lines) if re.match(rf"\.ends\s+{TOP}\s*$", line, re.I)]
    if len(begin) != 1 or len(end) != 1 or end[0] < begin[0]:
        raise BreakdownError(f"no single subcircuit {TOP}")
    if SUPPLY not in lines[begin[0]].split()[2:]:
        raise BreakdownError(f"{TOP} has no pin {SUPPLY}")
    lines[begin[0]] = re.sub(rf"\b{TOP}\b", METERED, lines[begin[0]], count=1)
    lines[end[0]] = f".ends {METERED}"
    meters = []
    body = list(range(begin[0] + 1, end[0]))
    inserted = {}
    for group in statements([lines[i] for i in body]):
        indices = [body[i] for i in group]
        first = lines[indices[0]].split()
        if not first or not first[0].lower().startswith("x"):
            continue
        hits = 0
        for index in indices:
            fields = lines[index].split()
            # the first field of the first line is the instance, the last of the statement the subcircuit
            skip = 1 if index == indices[0] else 0
            for position in range(skip, len(fields)):
                if fields[position] == SUPPLY:
                    fields[position] = f"vin_{first[0][1:]}"
                    hits += 1
            lines[index] = " ".join(fields)
        if hits:
            name = f"vm_{first[0][1:]}"
            meters.append(name)
            inserted[indices[0]] = f"{name} {SUPPLY} vin_{first[0][1:]} 0"
    if not meters:
        raise BreakdownError(f"no instance of {TOP} is on {SUPPLY}")
    out = []
    for index, line in enumerate(lines):
        if index in inserted:
            out.append(inserted[index])
        out.append(line)
    return "\n".join(out) + "\n", meters


def probes(meters):
    return " ".join(f"i(v.xdut.{name})" for name in meters)


def deck(text, meters, metered_top):
    """benches/efficiency.sp, simulating the metered top level and writing the meters' currents."""
    lines = text.splitlines()

    def single(pattern, what):
        found = [i for i, line in enumerate(lines) if re.match(pattern, line)]
        if len(found) != 1:
            raise BreakdownError(f"{len(found)} {what} in the efficiency deck, one expected")
        return found[0]

    include = single(rf"\.include\s+\S*/spice/{TOP}\.spice\s*$", "includes of the top level")
    lines[include] = f".include {metered_top}"
    dut = single(rf"xdut\s.*\s{TOP}\s*$", "instances of the top level")
    lines[dut] = re.sub(rf"\s{TOP}\s*$", f" {METERED}", lines[dut])
    save = single(r"save\s", "save commands")
    written = single(r"wrdata\s+efficiency\.txt\s", "wrdata commands")
    lines.insert(written + 1, "+ " + probes(meters))
    lines.insert(save + 1, "+ " + probes(meters))
    return "\n".join(lines) + "\n"


def measure(path, settle, least):
    """Mean current of each metered block in A over the efficiency window, by meter name, and VIN's."""
    waves = wave.read(path)
    time = wave.column(waves, "time")
    _, _, first, last = efficiency.window(waves, settle, least)
    meters = sorted(name for name in waves if name.startswith("i(v.xdut.vm_"))
    if not meters:
        raise wave.WaveError("no block meters in the waveform")
    blocks = {}
    for name in meters:
        # a meter's current runs from VIN into the block, positive while the block draws
        drawn = signal.mean(time, wave.column(waves, name), first, last)
        if drawn < LEAST_A:
            raise wave.WaveError(f"{name} delivers {-drawn:g} A into VIN")
        blocks[name[len("i(v.xdut.vm_"):-1]] = drawn
    total = -signal.mean(time, wave.column(waves, "i(vin)"), first, last)
    if total <= 0 or abs(sum(blocks.values()) - total) > CLOSURE * total:
        raise wave.WaveError(f"blocks add up to {sum(blocks.values()):g} A, VIN gives {total:g} A")
    return blocks, total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="write the metered top level and the deck")
    build.add_argument("top_level")
    build.add_argument("efficiency_deck")
    build.add_argument("folder")
    post = commands.add_parser("post", help="measure in a signoff run folder")
    post.add_argument("--settle", type=float, required=True, help="wait after the return to 1/2, s")
    post.add_argument("--least", type=float, required=True, help="shortest window that is judged, s")
    arguments = parser.parse_args()

    if arguments.command == "build":
        try:
            with open(arguments.top_level) as handle:
                metered, meters = top(handle.read())
            with open(arguments.efficiency_deck) as handle:
                bench = deck(handle.read(), meters, os.path.abspath(os.path.join(arguments.folder, f"{METERED}.spice")))
        except (OSError, BreakdownError) as error:
            sys.exit(f"breakdown: {error}")
        with open(f"{arguments.folder}/{METERED}.spice", "w") as handle:
            handle.write(f"* generated by measure/breakdown.py from {arguments.top_level}\n" + metered)
        with open(f"{arguments.folder}/breakdown.sp", "w") as handle:
            handle.write(bench.replace("\n", f"\n* generated by measure/breakdown.py from {arguments.efficiency_deck}\n", 1))
        return

    def body():
        wave.check_log(wave.run_file("run.log"))
        blocks, total = measure(wave.run_file("efficiency.txt"), arguments.settle, arguments.least)
        for name, drawn in blocks.items():
            wave.emit(f"{name}_ua", 1e6 * drawn)
        wave.emit("total_ua", 1e6 * total)
        wave.emit("efficiency_pct", efficiency.measure(wave.run_file("efficiency.txt"), arguments.settle, arguments.least)[0])

    wave.main(body)


if __name__ == "__main__":
    main()
