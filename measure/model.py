"""Real-number model against the transistors on the load-step stimulus."""

import argparse
import os
import re
import resource
import subprocess
import sys

from measure import comparator, model_core, signal, wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
STDCELL = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

MODEL_SOURCES = ("model/sc_plant.sv", "model/sc_model.sv", "rtl/controller.sv", "benches/model_bench.sv")

# the window that the load_step rows judge
START = 24e-6
STOP = 84e-6
LEVELS = (350, 400, 500)

# ngspice goes on after these, so a figure alone would not show them
FATAL = ("error", "timestep too small", "failed to load simulation binary",
         "no such file", "could not find")


def write_spiceinit(folder):
    """The kit's device libraries and the sign-off's own settings, one thread a run."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(KIT, 'libs.tech', 'ngspice', 'osdi', name)}" for name in OSDI]
    # restore the usual trtol that XSPICE devices cut, as signoff/sc_converter.toml does
    lines.append("set xtrtol=7")
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write("\n".join(lines) + "\n")


def expand(text):
    """Inline every .include of a project file, with $ROOT and $PDK_ROOT resolved."""
    text = text.replace("$ROOT", ROOT).replace("$PDK_ROOT", PDK_ROOT)
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1).startswith(ROOT + "/"):
            with open(match.group(1)) as handle:
                lines.append(expand(handle.read()))
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(deck, folder, name):
    """Write deck into folder under name, on the corner's header and netlist."""
    with open(os.path.join(ROOT, deck)) as handle:
        title, _, body = handle.read().partition("\n")
    body = expand(body)
    cells = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    if "sg13g2_inv_1" in body and "sg13g2_stdcell.spice" not in body:
        cells.append(f".include {STDCELL}")
    with open(os.path.join(folder, name), "w") as out:
        out.write(title + "\n" + "\n".join(cells) + "\n" + body + "\n")


def ngspice(folder, name):
    """Run one deck in its folder and fail on any sign that the run went wrong."""
    log = os.path.join(folder, name.replace(".sp", ".log"))
    print(f"run   ngspice {name} in {folder}", file=sys.stderr)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise wave.WaveError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    check_run_log(log)


def check_run_log(path):
    """Fail on an ngspice log that shows an error, a stopped run or a controller that never loaded."""
    if not os.path.isfile(path):
        raise wave.WaveError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            lowered = line.lower()
            if any(text in lowered for text in FATAL) and "warning" not in lowered:
                raise wave.WaveError(f"{path}:{number}: {line.strip()}")


def comparator_figures(path):
    """Trip centre against Vref, hysteresis, both delays and the supply, at every level."""
    waves = wave.read(path)
    times = wave.column(waves, "time")
    phase = wave.column(waves, "v(phase)")
    falling, rising, down, up = (comparator.phase_window(times, phase, number) for number in (1, 2, 3, 4))
    threshold = wave.column(waves, "v(vin)")[-1] / 2
    figures = {}
    for level in LEVELS:
        label = f"Vref {level} mV"
        inn = wave.column(waves, f"v(inn{level})")
        out = wave.column(waves, f"v(out{level})")
        ref = comparator.value_at(times, wave.column(waves, f"v(inp{level})"), falling[0])
        low, high = comparator.trip_points(times, inn, out, threshold, falling, rising, label)
        if high <= low:
            raise wave.WaveError(f"{label}: upper trip {high:.4f} V not above lower trip {low:.4f} V")
        figures[level] = {
            "cmp_offset_mv": ((low + high) / 2 - ref) * 1e3,
            "hysteresis_mv": (high - low) * 1e3,
            "cmp_rise_delay_ns": comparator.delay(times, inn, out, threshold, low, down, True, label) * 1e9,
            "cmp_fall_delay_ns": comparator.delay(times, inn, out, threshold, high, up, False, label) * 1e9,
        }
    supply = wave.column(waves, "i(vsup400)")
    settled = [comparator.value_at(times, supply, window[0] - comparator.SUPPLY_MARGIN) for window in (down, up)]
    for level in LEVELS:
        figures[level]["comparator_ua"] = max(settled) * 1e6
    return figures


def plant_figures(core, comparators, level):
    """The plant's plusargs for a run at Vref level mV."""
    tag = str(level)
    figures = {name: value for name, value in core.items() if not re.search(r"_kohm_\d+$", name)}
    for switch in ("c_low", "c_high", "d", "e", "f", "g", "h", "i"):
        figures[f"r_{switch}_kohm"] = core[f"r_{switch}_kohm_{tag}"]
    figures["ilim_ua"] = core["limiter_a_4_ua"]
    figures.update(comparators[level])
    return figures


def build_model(folder):
    binary = os.path.join(folder, "model.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    print(f"build model {binary}", file=sys.stderr)
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise wave.WaveError(f"iverilog failed: {result.stdout}{result.stderr}")
    return binary


def run_model(binary, folder, name, figures, case):
    """Run the model with the block figures and a case's plusargs, and return its waveform file."""
    path = os.path.join(folder, f"{name}.txt")
    arguments = ["vvp", "-n", binary] + [f"+{key}={value:.6g}" for key, value in sorted(figures.items())]
    arguments += case + [f"+wave={path}"]
    print(f"run   model {name}", file=sys.stderr)
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as out:
        out.write(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "done at" not in result.stdout:
        raise wave.WaveError(f"model run {name} failed: {result.stdout}{result.stderr}")
    return path


def mean_vout(path, start=START, stop=STOP):
    waves = wave.read(path)
    return signal.mean(wave.column(waves, "time"), wave.column(waves, "v(vout)"), start, stop)


def largest_distance(path, vref, start=START, stop=STOP):
    """Largest distance of Vout from vref over the window, in V."""
    waves = wave.read(path)
    time = wave.column(waves, "time")
    vout = wave.column(waves, "v(vout)")
    return max(signal.maximum(time, vout, start, stop) - vref, vref - signal.minimum(time, vout, start, stop))


def loop_latency(path, start=START, stop=STOP):
    """Longest time in ns from Vout crossing the upper trip point to the stage being stopped."""
    waves = wave.read(path)
    time = wave.column(waves, "time")
    latency = wave.column(waves, "latency_ns")
    inside = [value for at, value in zip(time, latency) if start <= at <= stop]
    if not inside or max(inside) <= 0:
        raise wave.WaveError(f"{path}: the stage never stopped between {start * 1e6:g} and {stop * 1e6:g} us")
    return max(inside)


def load_step_case(level, vin):
    return [f"+vref_mv={level}", f"+vin={vin}", "+load_step", "+stop_us=84"]


def block_runs(folder, vin):
    """Core and comparator block runs at the corner, and their figures."""
    write_spiceinit(folder)
    model_core.write_stimulus(os.path.join(folder, "model_core_stimulus.spice"), vin)
    compose("benches/model_core.sp", folder, "model_core.sp")
    ngspice(folder, "model_core.sp")
    core = model_core.measure(os.path.join(folder, "model_core.txt"), vin)
    compose("benches/comparator.sp", folder, "comparator.sp")
    ngspice(folder, "comparator.sp")
    comparators = comparator_figures(os.path.join(folder, "comparator.txt"))
    return core, comparators


def emit_blocks(core, comparators):
    for name, value in core.items():
        wave.emit(name, value)
    for level in LEVELS:
        for name, value in comparators[level].items():
            wave.emit(f"{name}_{level}", value)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-only", action="store_true",
                        help="skip the transistor load step and print the model's own figures")
    arguments = parser.parse_args()

    def body():
        folder = wave.run_file("")
        vin = float(os.environ.get("SIGNOFF_VDD", "1.0"))

        # block runs
        core, comparators = block_runs(folder, vin)
        emit_blocks(core, comparators)

        # model at the three levels
        binary = build_model(folder)
        model = {}
        for level in LEVELS:
            path = run_model(binary, folder, f"model_{level}", plant_figures(core, comparators, level),
                             load_step_case(level, vin))
            model[level] = path
            waves = wave.read(path)
            time = wave.column(waves, "time")
            vout = wave.column(waves, "v(vout)")
            wave.emit(f"model_vout_max_{level}", signal.maximum(time, vout, START, STOP))
            wave.emit(f"model_vout_min_{level}", signal.minimum(time, vout, START, STOP))
            wave.emit(f"model_vout_mean_{level}", signal.mean(time, vout, START, STOP))
        wave.emit("loop_latency_ns", loop_latency(model[400]))
        wave.emit("vref350_error_mv", largest_distance(model[350], 0.350) * 1e3)
        wave.emit("vref500_error_mv", largest_distance(model[500], 0.500) * 1e3)

        # transistor load step
        if not arguments.model_only:
            compose("benches/load_step.sp", folder, "load_step.sp")
            ngspice(folder, "load_step.sp")
            transistors = os.path.join(folder, "load_step.txt")
            waves = wave.read(transistors)
            time = wave.column(waves, "time")
            vout = wave.column(waves, "v(vout)")
            wave.emit("transistor_vout_max", signal.maximum(time, vout, START, STOP))
            wave.emit("transistor_vout_min", signal.minimum(time, vout, START, STOP))
            wave.emit("transistor_vout_mean", signal.mean(time, vout, START, STOP))
            wave.emit("mean_error_mv", abs(mean_vout(model[400]) - mean_vout(transistors)) * 1e3)

        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        wave.emit("cpu_minutes", (used.ru_utime + used.ru_stime) / 60)

    wave.main(body)


if __name__ == "__main__":
    main()
