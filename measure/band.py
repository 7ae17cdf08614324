"""Highest and lowest Vout over a regulation window."""

import argparse

from measure import signal, wave

# half of the lowest logic supply, 0.9 V
LOGIC_THRESHOLD = 0.45


def measure(path, start, stop, high=None, at=None):
    waves = wave.read(path)
    time = wave.column(waves, "time")
    vout = wave.column(waves, "v(vout)")
    if high is not None:
        level = signal.interpolate(time, wave.column(waves, high), at)
        if level < LOGIC_THRESHOLD:
            raise wave.WaveError(f"{high} is low ({level:.3f} V) at {at:g} s")
    return signal.maximum(time, vout, start, stop), signal.minimum(time, vout, start, stop)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window end, s")
    parser.add_argument("--high", help="a logic column that must be high at --at")
    parser.add_argument("--at", type=float, help="time of the --high check, s")
    arguments = parser.parse_args()
    if (arguments.high is None) != (arguments.at is None):
        parser.error("--high and --at go together")

    def body():
        wave.check_log(wave.run_file("run.log"))
        highest, lowest = measure(wave.run_file(f"{arguments.bench}.txt"), arguments.start, arguments.stop,
                                  arguments.high, arguments.at)
        wave.emit("vout_max", highest)
        wave.emit("vout_min", lowest)

    wave.main(body)


if __name__ == "__main__":
    main()
