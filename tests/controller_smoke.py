#!/usr/bin/python3
"""Controller smoke run"""

import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import signal, wave  # noqa: E402

USAGE = "usage: controller_smoke.py [RUN_FOLDER] [--corner typical|slow|fast] [--stop TIME]"

QUARTER = 96.15e-9
EDGE = 0.5e-9

HALF = ("ABDE", "FGHI")
TWO_THIRDS = ("ABDE", "CFI")
PRECHARGE = ("ABDE", "")
SOLO = ("AD", "FH")
OPEN = ("", "")


def mid(edge):
    """Middle of the quarter that starts at rising clock edge number edge."""
    return edge * QUARTER + EDGE + QUARTER / 2


# Expected levels, from the controller's rules and the stimulus in the deck
EXPECTED = [
    ("power-down holds every output low", mid(5), {"active": 0, "disch": 0, "run": 0}, OPEN),
    ("release takes two edges", mid(11), {"active": 0}, OPEN),
    ("wake-up wait starts", mid(12), {"active": 1, "disch": 1, "run": 0, "check": 0}, OPEN),
    ("wake-up wait lasts 48 quarters", mid(59), {"disch": 1, "check": 0}, OPEN),
    ("1/3 tap checked", mid(60), {"disch": 0, "check": 1, "tapsel": 0}, OPEN),
    ("1/3 tap checked for 8 quarters", mid(67), {"check": 1, "tapsel": 0}, OPEN),
    ("1/2 tap checked", mid(68), {"check": 1, "tapsel": 1}, OPEN),
    ("1/2 tap checked for 8 quarters", mid(75), {"check": 1, "tapsel": 1}, OPEN),
    ("ratio change, old set", mid(76), {"check": 0, "run": 0}, OPEN),
    ("1/2 chosen, new set before RUN", mid(77), {"run": 0, "phi": 1}, HALF),
    ("stage starts at 1/2 in P1", mid(78), {"run": 1, "phi": 1}, HALF),
    ("divider advanced to P2", mid(81), {"phi": 0}, HALF),
    ("next cycle in P1", mid(83), {"phi": 1}, HALF),
    ("P2 held while CMP is low", mid(86), {"run": 1, "phi": 0}, HALF),
    ("P2 still held while CMP is low", mid(91), {"run": 1, "phi": 0}, HALF),
    ("divider resumes", mid(92), {"phi": 1}, HALF),
    ("step up, old set", mid(108), {"run": 0}, HALF),
    ("step up, new set", mid(109), {"run": 0, "phi": 1}, TWO_THIRDS),
    ("stage runs at 2/3", mid(110), {"run": 1}, TWO_THIRDS),
    ("1/2 tap checked in regulation", mid(238), {"run": 1, "check": 1, "tapsel": 1}, TWO_THIRDS),
    ("check lasts 8 quarters", mid(245), {"check": 1, "tapsel": 1}, TWO_THIRDS),
    ("check ends", mid(246), {"check": 0}, TWO_THIRDS),
    ("step down, old set", mid(255), {"run": 0}, TWO_THIRDS),
    ("step down, precharge set", mid(256), {"run": 0, "phi": 1}, PRECHARGE),
    ("precharge runs", mid(257), {"run": 1}, PRECHARGE),
    ("precharge lasts six cycles", mid(284), {"run": 1}, PRECHARGE),
    ("CF1 alone", mid(285), {"run": 1}, SOLO),
    ("CF1 alone until the sampled CMP falls", mid(292), {"run": 1}, SOLO),
    ("whole 1/2 set", mid(293), {"run": 1}, HALF),
    ("regulation before power-down", 34.02e-6, {"run": 1, "active": 1}, HALF),
    ("power-down opens every switch within a quarter", 34.03e-6 + QUARTER,
     {"run": 0, "active": 0, "phi": 0, "check": 0, "disch": 0}, OPEN),
    ("release after power-down takes two edges", mid(360), {"active": 0}, OPEN),
    ("wake-up restarts", mid(361), {"active": 1, "disch": 1, "run": 0}, OPEN),
]


def level_at(waves, name, when):
    return signal.interpolate(waves["time"], wave.column(waves, f"v({name})"), when)


def check(waves, stop):
    failures = skipped = 0
    for label, when, levels, switches in EXPECTED:
        if when > stop:
            print(f"skip  {label} (after the stop time)")
            skipped += 1
            continue
        wanted = dict(levels)
        for letter in "ABCDEFGHI":
            wanted[f"en1{letter.lower()}"] = int(letter in switches[0])
            wanted[f"en2{letter.lower()}"] = int(letter in switches[1])
        supply = level_at(waves, "vlogic", when)
        wrong = []
        for name, bit in wanted.items():
            value = level_at(waves, name, when)
            if bit and value < 0.8 * supply or not bit and value > 0.2 * supply:
                wrong.append(f"{name}={value:.3f} V")
        status = "ok  " if not wrong else "FAIL"
        print(f"{status}  {when * 1e6:7.3f} us  {label}" + (f": {', '.join(wrong)}" if wrong else ""))
        failures += bool(wrong)
    return failures, skipped


CORNERS = {"typical": ("mos_tt", 27), "slow": ("mos_ss", 0), "fast": ("mos_ff", 70)}


def option(args, name, default):
    if name not in args:
        return default
    index = args.index(name)
    if index + 1 >= len(args):
        raise SystemExit(f"{name} needs a value\n{USAGE}")
    value = args[index + 1]
    del args[index:index + 2]
    return value


def seconds_of(text):
    scale = {"n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([num]?)s?", text)
    if not match:
        raise SystemExit(f"not a time: {text}\n{USAGE}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def main(argv):
    args = list(argv)
    stop = option(args, "--stop", None)
    corner = option(args, "--corner", "typical")
    if corner not in CORNERS:
        raise SystemExit(f"unknown corner {corner}\n{USAGE}")
    run = args[0] if args else os.path.join("/tmp", os.environ.get("USER", "user"), "controller_smoke")

    library = os.path.join(ROOT, "build", "controller", "controller.so")
    if not os.path.isfile(library):
        print(f"FAIL  {library} is missing (make controller)")
        return 1

    # Prepare the run folder
    pdk_root = os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    os.environ["PDK"] = "ihp-sg13g2"
    os.makedirs(run, exist_ok=True)
    shutil.copy(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), run)
    with open(os.path.join(ROOT, "benches", "include", "controller.spice")) as handle:
        include = handle.read().replace("$ROOT", ROOT)
    with open(os.path.join(run, "controller.spice"), "w") as handle:
        handle.write(include)
    with open(os.path.join(ROOT, "tests", "controller_smoke.sp")) as handle:
        deck = handle.read()
    if stop:
        deck = re.sub(r"^tran (\S+) \S+$", rf"tran \1 {stop}", deck, flags=re.M)
    section, temperature = CORNERS[corner]
    deck = re.sub(r"cornerMOSlv.lib mos_tt$", f"cornerMOSlv.lib {section}", deck, flags=re.M)
    deck = re.sub(r"^\.temp 27$", f".temp {temperature}", deck, flags=re.M)
    print(f"run   {corner} corner, {section} at {temperature} C")
    with open(os.path.join(run, "controller_smoke.sp"), "w") as handle:
        handle.write(deck)
    match = re.search(r"^tran \S+ (\S+)$", deck, flags=re.M)
    stop_time = seconds_of(match.group(1))
    waves_path = os.path.join(run, "controller_smoke.txt")
    if os.path.exists(waves_path):
        os.remove(waves_path)

    # Run ngspice
    print(f"run   ngspice in {run}")
    with open(os.path.join(run, "controller_smoke.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "controller_smoke.sp"], cwd=run,
                                stdout=log, stderr=subprocess.STDOUT)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(os.path.join(run, "controller_smoke.log")) as log:
        text = log.read()
    print(f"cpu   {seconds:.1f} s for {stop_time * 1e6:g} us")
    if result.returncode != 0:
        print(f"FAIL  ngspice exited with {result.returncode}")
        return 1
    for message in ("failed to load", "Cannot open", "mismatched", "in the past", "Error",
                    "aborted", "Timestep too small"):
        if message in text:
            print(f"FAIL  ngspice log says '{message}'")
            return 1
    behind = text.count("XSPICE time is behind vtime")
    if behind:
        print(f"note  d_cosim reported its time ahead of ngspice {behind} times")

    # Check the levels
    try:
        waves = wave.read(waves_path)
        failures, skipped = check(waves, stop_time)
    except wave.WaveError as error:
        print(f"FAIL  {error}")
        return 1
    print(f"{failures} failed and {skipped} skipped of {len(EXPECTED)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
