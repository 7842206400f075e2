"""Figures of the receive-mode S-parameter bench, one set for each trim code."""

import os
import sys

from arbmeas.sparams import band_db, read_wrdata

ANT, TX, RX = 1, 2, 3
CODES = range(8)


def figures(folder):
    isolation = {}
    loss = {}
    for code in CODES:
        network = read_wrdata(os.path.join(folder, f"sparam_rx_code{code}.dat"))
        if network.nports != 3:
            raise ValueError(f"code {code}: {network.nports} ports, not 3")
        isolation[code] = -band_db(network, TX, ANT, worst="max")
        loss[code] = -band_db(network, RX, ANT, worst="min")

    # on a tie the lower code wins, as in the calibration search
    best = max(CODES, key=lambda code: (isolation[code], -code))
    result = {f"iso_code{code}_db": isolation[code] for code in CODES}
    result.update({f"rxil_code{code}_db": loss[code] for code in CODES})
    result["best_code"] = best
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for name, value in figures(folder).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
