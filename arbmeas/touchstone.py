"""Touchstone files of every mode, corner and code, from the sparam_tx and sparam_rx run folders."""

import argparse
import os
import sys

import numpy as np
import skrf

from arbmeas.sparams import read_wrdata

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CODES = range(8)
PORTS = "port 1 ant, port 2 tx, port 3 rx, 50 ohm"


class TouchstoneError(ValueError):
    pass


def write(network, path, comment):
    network.comments = comment
    folder, name = os.path.split(path)
    network.write_touchstone(filename=os.path.splitext(name)[0], dir=folder or ".", form="ri",
                             format_spec_A="{:.9e}", format_spec_B="{:.9e}")
    written = skrf.Network(path)
    if written.nports != network.nports or not np.allclose(written.f, network.f, rtol=1e-9) \
            or not np.allclose(written.s, network.s, rtol=1e-6, atol=1e-9):
        raise TouchstoneError(f"{path} does not read back as written")
    return path


def export(tx_root, rx_root, output, run, corners=CORNERS):
    os.makedirs(output, exist_ok=True)
    paths = []
    for corner in corners:
        source = os.path.join(tx_root, corner, "sparam_tx.dat")
        if not os.path.exists(source):
            raise TouchstoneError(f"no sparam_tx run of {corner} in {tx_root}")
        paths.append(write(read_wrdata(source), os.path.join(output, f"arbringswitch_tx_{corner}.s3p"),
                           f"arbringswitch transmit mode, {corner}, {PORTS}, {run}"))
        for code in CODES:
            source = os.path.join(rx_root, corner, f"sparam_rx_code{code}.dat")
            if not os.path.exists(source):
                raise TouchstoneError(f"no sparam_rx run of {corner} in {rx_root}")
            paths.append(write(read_wrdata(source), os.path.join(output, f"arbringswitch_rx_{corner}_code{code}.s3p"),
                               f"arbringswitch receive mode, trim code {code}, {corner}, {PORTS}, {run}"))
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arbmeas.touchstone")
    parser.add_argument("--tx", required=True, help="spec/sparam_tx folder of a signoff sim run")
    parser.add_argument("--rx", required=True, help="spec/sparam_rx folder of a signoff sim run")
    parser.add_argument("--output", required=True)
    parser.add_argument("--run", default="", help="the run, written into each file's comment")
    args = parser.parse_args(argv)
    paths = export(args.tx, args.rx, args.output, args.run)
    print(f"{len(paths)} Touchstone files in {args.output}, each read back with scikit-rf")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TouchstoneError, ValueError) as error:
        sys.exit(f"touchstone: {error}")
