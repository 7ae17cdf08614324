"""Highest and lowest Vout over a regulation window."""

import argparse

from measure import signal, wave


def measure(path, start, stop):
    waves = wave.read(path)
    time = wave.column(waves, "time")
    vout = wave.column(waves, "v(vout)")
    return signal.maximum(time, vout, start, stop), signal.minimum(time, vout, start, stop)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window end, s")
    arguments = parser.parse_args()

    def body():
        highest, lowest = measure(wave.run_file(f"{arguments.bench}.txt"), arguments.start, arguments.stop)
        wave.emit("vout_max", highest)
        wave.emit("vout_min", lowest)

    wave.main(body)


if __name__ == "__main__":
    main()
