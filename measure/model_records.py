"""Records made with the real-number model: line drops, efficiency against load and load steps."""

import argparse
import csv
import glob
import os
import subprocess
import sys

from measure import model, signal, wave

US = 1e-6

# line drops at the ends of the Vref range, as benches/drop_low.sp and drop_high.sp
DROPS = {
    "drop_low": {"vref_mv": 350, "iload_ua": 3.0, "drop_us": 82.0, "stop_us": 96.0, "start": 83 * US},
    "drop_high": {"vref_mv": 500, "iload_ua": 6.0, "drop_us": 50.0, "stop_us": 62.0, "start": 51 * US},
}
DROP_VIN = (1.2, 0.9)

LOADS_UA = (0.5, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0)
EFFICIENCY_STOP_US = 120.0
SETTLE = 5 * US
LEAST = 20 * US
HALF = 2
RATIOS = {1: "1/3", 2: "1/2", 3: "2/3"}

CASES_CSV = "model_cases.csv"
EFFICIENCY_CSV = "model_efficiency.csv"


def held_since(time, ratio):
    """The ratio that the controller holds at the end of the run, and the time from which it holds it."""
    final = round(ratio[-1])
    if final not in RATIOS:
        raise wave.WaveError(f"no ratio at the end of the run ({ratio[-1]:g})")
    since = time[0]
    for at, value in zip(time, ratio):
        if round(value) != final:
            since = None
        elif since is None:
            since = at
    return final, since


def efficiency(path, cout_pf):
    """Efficiency in percent at the ratio held at the end, from SETTLE after it was reached.

    The output capacitor's energy change is counted as delivered. A load that keeps
    the stage at 2/3 is measured there, and the ratio is returned with the figure.
    """
    waves = wave.read(path)
    time = wave.column(waves, "time")
    final, since = held_since(time, wave.column(waves, "ratio"))
    start = since + SETTLE
    stop = time[-1]
    if stop - start < LEAST:
        raise wave.WaveError(f"only {(stop - start) * 1e6:.1f} us at {RATIOS[final]} after settling, "
                             f"{LEAST * 1e6:g} us needed")
    energy_in = wave.column(waves, "energy_in_pj")
    energy_out = wave.column(waves, "energy_out_pj")
    vout = wave.column(waves, "v(vout)")
    delivered = signal.interpolate(time, energy_in, stop) - signal.interpolate(time, energy_in, start)
    used = signal.interpolate(time, energy_out, stop) - signal.interpolate(time, energy_out, start)
    stored = 0.5 * cout_pf * (signal.interpolate(time, vout, stop) ** 2 - signal.interpolate(time, vout, start) ** 2)
    if delivered <= 0 or used <= 0:
        raise wave.WaveError(f"energy in {delivered:g} pJ, out {used:g} pJ")
    return 100 * (used + stored) / delivered, RATIOS[final]


def lowest(path, start):
    waves = wave.read(path)
    time = wave.column(waves, "time")
    return signal.minimum(time, wave.column(waves, "v(vout)"), start, time[-1])


def ratio_at(path, at):
    waves = wave.read(path)
    return round(signal.interpolate(wave.column(waves, "time"), wave.column(waves, "ratio"), at))


def run_records(folder, vin):
    """Block runs and every model case at this corner; returns rows of (case, figure, value) and of efficiency."""
    core, comparators = model.block_runs(folder, vin)
    model.emit_blocks(core, comparators)
    binary = model.build_model(folder)
    cases = []

    # load steps at the ends of the Vref range
    for level in (350, 500):
        path = model.run_model(binary, folder, f"load_step_{level}", model.plant_figures(core, comparators, level),
                               model.load_step_case(level, vin))
        waves = wave.read(path)
        time = wave.column(waves, "time")
        vout = wave.column(waves, "v(vout)")
        cases.append((f"load_step_{level}", "vout_max_mv", signal.maximum(time, vout, model.START, model.STOP) * 1e3))
        cases.append((f"load_step_{level}", "vout_min_mv", signal.minimum(time, vout, model.START, model.STOP) * 1e3))
        cases.append((f"load_step_{level}", "vout_mean_mv", signal.mean(time, vout, model.START, model.STOP) * 1e3))

    # line drops from 1.2 to 0.9 V in 1 us
    for name, case in DROPS.items():
        arguments = [f"+vref_mv={case['vref_mv']}", f"+vin={DROP_VIN[0]}", f"+vin_end={DROP_VIN[1]}",
                     f"+drop_us={case['drop_us']}", f"+iload_ua={case['iload_ua']}", f"+stop_us={case['stop_us']}"]
        path = model.run_model(binary, folder, name, model.plant_figures(core, comparators, case["vref_mv"]), arguments)
        cases.append((name, "ratio_before_drop", ratio_at(path, case["drop_us"] * US - 0.5 * US)))
        cases.append((name, "vout_min_mv", lowest(path, case["start"]) * 1e3))

    # efficiency against load after the return to 1/2
    rows = []
    figures = model.plant_figures(core, comparators, 400)
    for load in LOADS_UA:
        arguments = ["+vref_mv=400", f"+vin={vin}", f"+iload_ua={load}", f"+stop_us={EFFICIENCY_STOP_US}"]
        path = model.run_model(binary, folder, f"efficiency_{load:g}", figures, arguments)
        rows.append((load,) + efficiency(path, core["cout_pf"]))
    return cases, rows


def write_run(folder, cases, rows):
    with open(os.path.join(folder, "records.csv"), "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["kind", "case", "figure", "value"])
        for case, figure, value in cases:
            writer.writerow(["case", case, figure, f"{value:.6g}"])
        for load, value, ratio in rows:
            writer.writerow(["efficiency", f"{load:g}", f"efficiency_pct at {ratio}", f"{value:.6g}"])


def read_run(path):
    if not os.path.isfile(path):
        raise wave.WaveError(f"{path}: no such file")
    cases, rows = [], []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["kind", "case", "figure", "value"]:
            raise wave.WaveError(f"{path}: not a records file")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 4 or fields[0] not in ("case", "efficiency"):
                raise wave.WaveError(f"{path}:{number}: garbled row")
            try:
                value = float(fields[3])
                load = float(fields[1]) if fields[0] == "efficiency" else None
            except ValueError:
                raise wave.WaveError(f"{path}:{number}: not a number") from None
            if fields[0] == "case":
                cases.append((fields[1], fields[2], value))
            elif fields[2].startswith("efficiency_pct at ") and fields[2][18:] in RATIOS.values():
                rows.append((load, value, fields[2][18:]))
            else:
                raise wave.WaveError(f"{path}:{number}: unknown figure {fields[2]}")
    if not cases or not rows:
        raise wave.WaveError(f"{path}: no records")
    return cases, rows


def commit_label():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=model.ROOT, capture_output=True, text=True)
    commit = result.stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=model.ROOT,
                           capture_output=True, text=True).stdout.strip()
    return commit + (" with uncommitted changes" if dirty else "")


def collect(runs, target):
    """Join the records of every corner into the committed CSV files."""
    found = {}
    for path in sorted(glob.glob(os.path.join(runs, "spec", "records", "*", "records.csv"))):
        corner = os.path.basename(os.path.dirname(path)).split("_vdd")[0]
        found[corner] = read_run(path)
    if not found:
        raise wave.WaveError(f"{runs}: no records of any corner")
    header = (f"# generated by make records (python3 -m measure.model_records) at commit {commit_label()}, "
              "from the real-number model with block runs at each corner; figures labelled model\n")
    os.makedirs(target, exist_ok=True)
    with open(os.path.join(target, CASES_CSV), "w", newline="") as out:
        out.write(header)
        writer = csv.writer(out)
        writer.writerow(["corner", "case", "figure", "value", "source"])
        for corner, (cases, _) in found.items():
            for case, figure, value in cases:
                writer.writerow([corner, case, figure, f"{value:.4g}", "model"])
    with open(os.path.join(target, EFFICIENCY_CSV), "w", newline="") as out:
        out.write(header)
        writer = csv.writer(out)
        writer.writerow(["corner", "iload_ua", "efficiency_pct", "ratio", "source"])
        for corner, (_, rows) in found.items():
            for load, value, ratio in rows:
                writer.writerow([corner, f"{load:g}", f"{value:.4g}", ratio, "model"])
    print(f"wrote {CASES_CSV} and {EFFICIENCY_CSV} in {target} for {', '.join(found)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--collect", metavar="RUNS", help="join the corner runs under RUNS into doc/records")
    parser.add_argument("--target", default=os.path.join(model.ROOT, "doc", "records"))
    arguments = parser.parse_args()

    def body():
        if arguments.collect:
            collect(arguments.collect, arguments.target)
            return
        folder = wave.run_file("")
        cases, rows = run_records(folder, float(os.environ.get("SIGNOFF_VDD", "1.0")))
        write_run(folder, cases, rows)
        for case, figure, value in cases:
            wave.emit(f"{case}_{figure}", value)
        for load, value, _ in rows:
            wave.emit(f"efficiency_{load:g}ua_pct".replace(".", "p"), value)

    wave.main(body)


if __name__ == "__main__":
    main()
