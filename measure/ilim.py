"""Mean current of one limiter stack."""

import argparse

from measure import signal, wave


def measure(path, start, stop):
    waves = wave.read(path)
    time = wave.column(waves, "time")
    # ngspice gives the ammeter's current from VIN into the limiter source
    current = signal.mean(time, wave.column(waves, "i(vlims)"), start, stop)
    if current <= 0:
        raise wave.WaveError(f"limiter carries no current from VIN ({current:g} A)")
    return current


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    arguments = parser.parse_args()

    def body():
        wave.emit("ilim_ua", measure(wave.run_file("ilim.txt"), arguments.start, arguments.stop) * 1e6)

    wave.main(body)


if __name__ == "__main__":
    main()
