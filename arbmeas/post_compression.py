"""Figures of the compression bench: gain at 20 and 24 dBm against the small level, or at one level."""

import os
import sys

from arbmeas import waveform

FREQUENCY = 2.45e9
PERIODS = 8


def path_gain_db(path):
    columns = waveform.read_wrdata(path)
    time = columns["time"]
    t_stop = time[-1]
    t_start = t_stop - PERIODS / FREQUENCY
    source = waveform.amplitude(time, columns["v(pa)"], FREQUENCY, t_start, t_stop)
    antenna = waveform.amplitude(time, columns["v(ant)"], FREQUENCY, t_start, t_stop)
    return waveform.gain_db(antenna, source)


def figures(folder):
    small = path_gain_db(os.path.join(folder, "compression_0dbm.dat"))
    return {
        "comp20_db": waveform.compression_db(small, path_gain_db(os.path.join(folder, "compression_20dbm.dat"))),
        "comp24_db": waveform.compression_db(small, path_gain_db(os.path.join(folder, "compression_24dbm.dat"))),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR", ".")

    # one level of the datasheet's sweep
    if argv == ["level"]:
        print(f"gain_db = {path_gain_db(os.path.join(folder, 'compression_level.dat')):.4f}")
        return 0
    if argv:
        raise SystemExit(f"unknown arguments {argv}")

    for name, value in figures(folder).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
