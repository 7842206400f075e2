"""Datasheet plots from the run folders that `signoff sim` leaves under build/signoff."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from arbmeas import sparams  # noqa: E402
from arbmeas.post_switching import edge_envelope  # noqa: E402

ANT, TX, RX = 1, 2, 3


def sparam_rx(folder, output, label):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for code in range(8):
        network = sparams.read_wrdata(os.path.join(folder, f"sparam_rx_code{code}.dat"))
        ghz = network.f / 1e9
        top.plot(ghz, -20 * np.log10(np.abs(network.s[:, TX - 1, ANT - 1])), label=f"code {code}")
        bottom.plot(ghz, -20 * np.log10(np.abs(network.s[:, RX - 1, ANT - 1])), label=f"code {code}")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.4)
    top.axhline(20, color="k", linestyle="--", linewidth=0.8)
    bottom.axhline(3.0, color="k", linestyle="--", linewidth=0.8)
    top.set_ylabel("ANT-TX isolation (dB)")
    bottom.set_ylabel("ANT-RX loss (dB)")
    bottom.set_xlabel("frequency (GHz)")
    top.legend(fontsize=7, ncol=4)
    top.set_title(f"Receive mode at every trim code, {label}")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def sparam_tx(folder, output, label):
    network = sparams.read_wrdata(os.path.join(folder, "sparam_tx.dat"))
    ghz = network.f / 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(ghz, -20 * np.log10(np.abs(network.s[:, ANT - 1, TX - 1])))
    top.axhline(2.5, color="k", linestyle="--", linewidth=0.8)
    top.set_ylabel("TX-ANT loss (dB)")
    bottom.plot(ghz, -20 * np.log10(np.abs(network.s[:, RX - 1, ANT - 1])))
    bottom.axhline(25, color="k", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("ANT-RX isolation (dB)")
    bottom.set_xlabel("frequency (GHz)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.4)
    top.set_title(f"Transmit mode, {label}")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def switching(folder, output, label):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for name, port, title in [("rise", "v(ant)", "receive to transmit, ANT"),
                              ("fall", "v(rx)", "transmit to receive, RX")]:
        edge, centres, amplitudes = edge_envelope(os.path.join(folder, f"switching_{name}.dat"), "v(tx_en)", port, name)
        final = amplitudes[-1]
        axis.plot((centres - edge) * 1e9, 20 * np.log10(np.maximum(amplitudes, 1e-6) / final), label=title)
    axis.axhline(-1, color="k", linestyle="--", linewidth=0.8)
    axis.set_ylim(-30, 3)
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8)
    axis.set_xlabel("time from the tx_en edge (ns)")
    axis.set_ylabel("envelope against final (dB)")
    axis.set_title(f"Switching with 0 dBm tones, {label}")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


PLOTS = {"sparam_rx": sparam_rx, "sparam_tx": sparam_tx, "switching": switching}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(PLOTS))
    parser.add_argument("folder", help="run folder of the bench, e.g. build/signoff/.../tt")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--label", default="tt")
    args = parser.parse_args(argv)
    PLOTS[args.bench](args.folder, args.output, args.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
