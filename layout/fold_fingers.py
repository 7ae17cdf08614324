"""Fold parallel MOS fingers of an extracted netlist."""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(ValueError):
    """A line that cannot be read as the extractor writes it."""


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    """Join continuation lines, so that each device is one line."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def parse_mos(line):
    """Name, nodes, model and parameters of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "Xx" or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"parameter without a value: {line}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            raise NetlistError(f"no {key} in: {line}")
        number(params[key])
    if number(params.get("ng", "1")) != 1 or number(params.get("m", "1")) != 1:
        raise NetlistError(f"already folded: {line}")
    return fields[0], fields[1:5], fields[5], params


def fold(text):
    """Netlist text with parallel fingers folded, and the number of devices before and after.

    Fingers fold when model, gate, bulk, both diffusions, length and width
    agree. The folded device has ng fingers, the summed width and the summed
    junction areas and perimeters, which the kit's model takes as given.
    """
    groups = {}
    order = []
    before = 0
    for line in logical_lines(text):
        mos = parse_mos(line)
        if mos is None:
            order.append(("line", line))
            continue
        before += 1
        name, (drain, gate, source, bulk), model, params = mos
        key = (model, gate, bulk, frozenset((drain, source)), params["l"], params["w"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate,
                           "bulk": bulk, "model": model, "params": params, "count": 0,
                           "sums": dict.fromkeys(JUNCTION, 0.0)}
            order.append(("mos", key))
        group = groups[key]
        group["count"] += 1

        # a finger written source first adds its source side to the group's drain side
        flipped = drain != group["drain"]
        for key_name in JUNCTION:
            target = SWAPPED[key_name] if flipped else key_name
            group["sums"][target] += number(params[key_name])

    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        count = group["count"]
        params = dict(group["params"])
        params["w"] = f"{number(params['w']) * count:.6g}"
        params["ng"] = str(count)
        for key_name in JUNCTION:
            params[key_name] = f"{group['sums'][key_name]:.6g}"
        words = [group["name"], group["drain"], group["gate"], group["source"], group["bulk"],
                 group["model"]]
        words += [f"{key}={value}" for key, value in params.items()]
        out.append(" ".join(words))
    return "\n".join(out) + "\n", before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        folded, before, after = fold(text)
    except (OSError, NetlistError) as error:
        print(f"fold_fingers: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"fold_fingers: no transistor in {args.netlist}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(folded)
    print(f"fold_fingers: {before} fingers into {after} devices, {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
