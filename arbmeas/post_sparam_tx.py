"""Figures of the transmit-mode S-parameter bench."""

import os
import sys

from arbmeas.sparams import band_db, read_wrdata

ANT, TX, RX = 1, 2, 3


def figures(path):
    network = read_wrdata(path)
    if network.nports != 3:
        raise ValueError(f"{path} holds {network.nports} ports, not 3")
    return {
        "il_db": -band_db(network, ANT, TX, worst="min"),
        "iso_db": -band_db(network, RX, ANT, worst="max"),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for name, value in figures(os.path.join(folder, "sparam_tx.dat")).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
