"""Wake-up time: from power-down release until Vout stays in its band."""

import argparse

from measure import signal, wave

LOW = 0.370
HIGH = 0.430


def measure(path, release, hold):
    waves = wave.read(path)
    time = wave.column(waves, "time")
    vout = wave.column(waves, "v(vout)")
    settled = signal.last_outside(time, vout, LOW, HIGH, release)
    if time[-1] - settled < hold:
        raise wave.WaveError(f"in band for only {(time[-1] - settled) * 1e6:.2f} us at the end, less than {hold * 1e6:g} us")
    return (settled - release) * 1e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--release", type=float, required=True, help="power-down release, s")
    parser.add_argument("--hold", type=float, required=True, help="least time in band at the end, s")
    arguments = parser.parse_args()
    def body():
        wave.check_log(wave.run_file("run.log"))
        wave.emit("settle_us", measure(wave.run_file("wake_up.txt"), arguments.release, arguments.hold))

    wave.main(body)


if __name__ == "__main__":
    main()
