"""The two-path cancellation expression against the whole ring's isolation, from S-parameter runs."""

import argparse
import cmath
import json
import math
import sys
from pathlib import Path

import numpy as np

from arbmeas.model import FREQUENCY, ModelError
from arbmeas.sparams import read_wrdata
from skrf.network import s2y, y2s

CODES = range(8)
ANT, TX = 1, 2
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def scattering(path):
    """The 3 by 3 S matrix at 2.45 GHz from a three-port wrdata file."""
    network = read_wrdata(path)
    if network.nports != 3:
        raise ModelError(f"{path}: {network.nports} ports, not 3")
    match = np.flatnonzero(np.isclose(network.f, FREQUENCY, rtol=1e-9))
    if len(match) != 1:
        raise ModelError(f"{path}: no point at {FREQUENCY:g} Hz")
    matrix = network.s[match[0]]
    if matrix[TX - 1, ANT - 1] == 0:
        raise ModelError(f"{path}: zero transmission")
    return matrix


def transmission(matrix):
    return complex(matrix[TX - 1, ANT - 1])


def transfer_admittance(matrix, z0=50.0):
    """Y(tx, ant) with every port shorted, which is what one path alone adds at a shorted tx."""
    return complex(s2y(matrix[None, :, :], z0)[0, TX - 1, ANT - 1])


def in_place_transmission(whole, path1, path2, z0=50.0):
    """S(tx, ant) of the whole ring with its transfer admittance replaced by the two paths' sum."""
    y = s2y(whole[None, :, :], z0)
    y[0, TX - 1, ANT - 1] = transfer_admittance(path1, z0) + transfer_admittance(path2, z0)
    return complex(y2s(y, z0)[0, TX - 1, ANT - 1])


def expression(path1, path2):
    """Mag of the paper's equation 6 with alpha and theta_LC from the two paths' gain and phase.

    Path 1 is the quarter wave and path 2 the three-quarter wave. theta_LC is path 2's phase lag
    beyond the 180 degrees that cancels path 1. Returns alpha, theta_LC in degrees, Mag, and the
    predicted isolation in dB, which is -20 log(A1 Mag).
    """
    a1, a2 = abs(path1), abs(path2)
    alpha = (a1 - a2) / a1
    theta = cmath.phase(path1) - cmath.phase(path2) - math.pi
    theta = math.atan2(math.sin(theta), math.cos(theta))
    magnitude = math.sqrt(max(1 + (1 - alpha) ** 2 - 2 * (1 - alpha) * math.cos(theta), 0.0))
    if magnitude == 0:
        raise ModelError("the two paths cancel exactly, no dB value")
    return alpha, math.degrees(theta), magnitude, -20 * math.log10(a1 * magnitude)


def corner_rows(folder):
    folder = Path(folder)
    rows = []
    for code in CODES:
        matrices = {name: scattering(folder / f"cancel_{name}_code{code}.txt")
                    for name in ("path1", "path2", "whole")}
        path1, path2 = transmission(matrices["path1"]), transmission(matrices["path2"])
        alpha, theta, magnitude, predicted = expression(path1, path2)
        isolation = -20 * math.log10(abs(transmission(matrices["whole"])))

        # the same expression on the paths' transfer admittances, which add exactly at a shorted tx
        y_alpha, y_theta, y_magnitude, _ = expression(transfer_admittance(matrices["path1"]),
                                                      transfer_admittance(matrices["path2"]))
        in_place = -20 * math.log10(abs(in_place_transmission(matrices["whole"], matrices["path1"],
                                                              matrices["path2"])))
        rows.append({
            "code": code,
            "path1_db": 20 * math.log10(abs(path1)), "path1_deg": math.degrees(cmath.phase(path1)),
            "path2_db": 20 * math.log10(abs(path2)), "path2_deg": math.degrees(cmath.phase(path2)),
            "alpha": alpha, "theta_deg": theta, "mag": magnitude,
            "predicted_db": predicted, "ring_db": isolation, "error_db": predicted - isolation,
            "y_alpha": y_alpha, "y_theta_deg": y_theta, "y_mag": y_magnitude,
            "in_place_db": in_place, "in_place_error_db": in_place - isolation,
        })
    return rows


def worst(rows, key="error_db"):
    return max(rows, key=lambda row: (abs(row[key]), -row["code"]))


def findings(tables):
    rows = [row for table in tables.values() for row in table]
    extra = [row["path1_db"] - row["path2_db"] for row in rows]
    alphas = [row["alpha"] for row in rows]
    in_place = max(abs(row["in_place_error_db"]) for row in rows)
    best = [max(table, key=lambda row: row["ring_db"]) for table in tables.values()]
    steps = [abs(table[row["code"] + side]["y_theta_deg"] - row["y_theta_deg"])
             for table, row in zip(tables.values(), best) for side in (-1, 1)
             if 0 <= row["code"] + side < len(table)]
    return [
        f"Taken between 50-ohm ports, path 2 alone loses {min(extra):.1f} to {max(extra):.1f} dB more than",
        f"path 1, so alpha lies between {min(alphas):.2f} and {max(alphas):.2f} and the expression predicts",
        "far less isolation than the ring has. In the ring each path is loaded by the other and by the",
        "ports, so the gains of the paths alone do not simply add. They do add exactly as transfer",
        "admittances, the current that each path drives into a shorted tx from a held ant. The in-place",
        "columns put those into the same expression for alpha, theta_LC and Mag, and convert the sum",
        "back to S21 with the whole ring's own port admittances. That prediction meets the ring within",
        f"{in_place:.2f} dB at every code and corner, the rest being the coupling of the two paths inside",
        "the core. The in-place figures also show how the ring cancels. At the best code of each corner",
        f"alpha is {min(row['y_alpha'] for row in best):.3f} to {max(row['y_alpha'] for row in best):.3f} "
        f"and theta_LC {min(row['y_theta_deg'] for row in best):+.1f} to "
        f"{max(row['y_theta_deg'] for row in best):+.1f} degrees. One code to either side moves theta_LC",
        f"by {min(steps):.1f} to {max(steps):.1f} degrees, which is the phase error that the trim corrects.",
    ]


def report(runs, output, command, date, commit):
    lines = [
        "<!-- generated by arbmeas/cancellation.py from the cancellation bench; edit the generator, not this file -->",
        "",
        "# Two-path cancellation against the whole ring",
        "",
        "In receive mode the signal from ant reaches tx by two paths, the quarter-wave S1 (path 1) and",
        "the three-quarter-wave S4, S3 and S2 through nb and na (path 2). Chen et al., \"A 90-GHz",
        "Asymmetrical Single-Pole Double-Throw Switch with >19.5-dBm 1-dB Compression Point in",
        "Transmission Mode Using 55-nm Bulk CMOS Technology\", Section III, writes the leakage at tx",
        "as the sum of the two paths, and its equation 6 gives the magnitude normalised to path 1",
        "",
        "    Mag = sqrt(1 + (1 - alpha)^2 - 2 (1 - alpha) cos(theta_LC)),  alpha = (A1 - A2) / A1",
        "",
        "where A1 and A2 are the gains of the two paths and theta_LC is the phase of path 2 beyond the",
        "180 degrees that cancels path 1. The predicted isolation is -20 log(A1 Mag).",
        "",
        "We take the gains and phases from ngspice. Each path is simulated on its own, with the other",
        "removed from tx_ring (S1 alone for path 1, S2 to S4 with the tanks and the core for path 2),",
        "and the whole ring gives the isolation that the expression is set against. Every run is a",
        "receive-mode S-parameter run of the whole IP at 2.45 GHz with the extracted sw_core and",
        "50-ohm ports, at every code.",
        "",
        "{findings}",
        "",
        f"The tables come from `{command}` on {date} at commit {commit}.",
        "",
    ]
    tables = {}
    for corner in CORNERS:
        path = Path(runs) / corner / "cancellation.json"
        try:
            tables[corner] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"cannot read {path}: {error}") from error
        if [row["code"] for row in tables[corner]] != list(CODES):
            raise ModelError(f"{path}: codes missing")
    index = lines.index("{findings}")
    lines[index:index + 1] = findings(tables)

    summary = []
    for corner, rows in tables.items():
        lines += [
            f"## {corner}",
            "",
            "| Code | Path 1 alone | Path 2 alone | alpha | theta_LC | Predicted | In place alpha | In place theta_LC | In place predicted | Ring isolation |",
            "|---|---|---|---|---|---|---|---|---|---|",
        ]
        for row in rows:
            lines.append(
                f"| {row['code']} | {row['path1_db']:.2f} dB, {row['path1_deg']:.1f} deg "
                f"| {row['path2_db']:.2f} dB, {row['path2_deg']:.1f} deg | {row['alpha']:.3f} "
                f"| {row['theta_deg']:+.1f} deg | {row['predicted_db']:.2f} dB "
                f"| {row['y_alpha']:+.3f} | {row['y_theta_deg']:+.1f} deg | {row['in_place_db']:.2f} dB "
                f"| {row['ring_db']:.2f} dB |")
        lines.append("")
        summary.append((corner, worst(rows), worst(rows, "in_place_error_db")))

    lines += ["## Summary", "",
              "| Corner | Paths alone, worst error | at code | In place, worst error | at code |",
              "|---|---|---|---|---|"]
    for corner, alone, in_place in summary:
        lines.append(f"| {corner} | {alone['error_db']:+.2f} dB | {alone['code']} "
                     f"| {in_place['in_place_error_db']:+.3f} dB | {in_place['code']} |")
    lines.append("")
    Path(output).write_text("\n".join(lines))
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="step", required=True)
    measure = sub.add_parser("measure")
    measure.add_argument("folder")
    write = sub.add_parser("report")
    write.add_argument("runs")
    write.add_argument("--output", required=True)
    write.add_argument("--command", required=True)
    write.add_argument("--date", required=True)
    write.add_argument("--commit", required=True)
    args = parser.parse_args(argv)

    try:
        if args.step == "measure":
            rows = corner_rows(args.folder)
            (Path(args.folder) / "cancellation.json").write_text(json.dumps(rows, indent=1))
            for row in rows:
                print(f"code {row['code']}: alpha {row['alpha']:.3f}, theta_LC {row['theta_deg']:+.1f} deg, "
                      f"predicted {row['predicted_db']:.2f} dB, ring {row['ring_db']:.2f} dB; in place "
                      f"alpha {row['y_alpha']:.3f}, theta_LC {row['y_theta_deg']:+.1f} deg, "
                      f"predicted {row['in_place_db']:.2f} dB")
            print(f"cancellation_error_db = {abs(worst(rows)['error_db']):.4f}")
            print(f"in_place_error_db = {abs(worst(rows, 'in_place_error_db')['in_place_error_db']):.4f}")
        else:
            for corner, alone, in_place in report(args.runs, args.output, args.command, args.date, args.commit):
                print(f"{corner}: paths alone {alone['error_db']:+.2f} dB at code {alone['code']}, "
                      f"in place {in_place['in_place_error_db']:+.3f} dB at code {in_place['code']}")
    except (ModelError, ValueError, OSError) as error:
        print(f"cancellation: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
