"""Figure of the switching bench: control edge to the turned-on path's envelope within 1 dB of final."""

import os
import sys

from arbmeas import waveform

FREQUENCY = 2.45e9


def edge_envelope(path, control, output, edge):
    """Time of the control edge, and the output envelope's window centres and amplitudes."""
    columns = waveform.read_wrdata(path)
    time = columns["time"]
    level = columns[control]
    half = (level[0] + level[-1]) / 2
    if abs(level[-1] - level[0]) < 0.5:
        raise waveform.WaveformError(f"{path}: {control} does not switch")
    t_edge = waveform.crossing_time(time, level, half, edge)
    centres, amplitudes = waveform.envelope(time, columns[output], FREQUENCY)
    return t_edge, centres, amplitudes


def edge_settle_s(path, control, output, edge):
    t_edge, centres, amplitudes = edge_envelope(path, control, output, edge)
    return waveform.settle_time(centres, amplitudes, t_edge)


def figures(folder):
    rise = edge_settle_s(os.path.join(folder, "switching_rise.dat"), "v(tx_en)", "v(ant)", "rise")
    fall = edge_settle_s(os.path.join(folder, "switching_fall.dat"), "v(tx_en)", "v(rx)", "fall")
    return {"settle_ns": max(rise, fall) * 1e9}, {"rise_ns": rise * 1e9, "fall_ns": fall * 1e9}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    judged, detail = figures(folder)
    # only the judged figure goes out as name = value
    print(f"edges: receive to transmit {detail['rise_ns']:.2f} ns, transmit to receive {detail['fall_ns']:.2f} ns")
    for name, value in judged.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
