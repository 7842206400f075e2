"""Datasheet plots from the run folders that `signoff sim` leaves under build/."""

import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from arbmeas import post_compression, spread, top, waveform  # noqa: E402
from arbmeas.post_switching import edge_envelope  # noqa: E402
from arbmeas.sparams import read_wrdata  # noqa: E402

ANT, TX, RX = 1, 2, 3
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "k", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
TONE_HZ = 2.45e9
DPI = 80


class PlotError(ValueError):
    pass


def corner_folder(root, corner):
    folder = os.path.join(root, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"no run of {corner} in {root}")
    return folder


def decibels(values):
    return 20 * np.log10(np.abs(values))


def limit_line(axis, value):
    axis.axhline(value, color="0.3", linestyle="--", linewidth=0.8)


def finish(figure, output, footer):
    if footer:
        figure.text(0.01, 0.005, footer, fontsize=6, color="0.4", va="bottom")
    figure.tight_layout(rect=(0, 0.025 if footer else 0, 1, 1))
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def applied_codes(root):
    """The code the calibration applies at each corner, predicted from the eight-code run at the nominal trip."""
    codes = {}
    for corner in CORNERS:
        case = spread.read_case(corner_folder(root, corner))
        outcome = spread.calibrate(case["rejection"], spread.NOMINAL_TRIP_DB)
        if outcome["applied"] is None:
            raise PlotError(f"{corner}: the calibration applies no code ({outcome['range_failure']})")
        codes[corner] = outcome["applied"]
    return codes


# transmit mode

def three_panels(title):
    figure, axes = plt.subplots(3, 1, figsize=(6, 6.5), sharex=True)
    for axis in axes:
        axis.grid(True, alpha=0.4)
    axes[0].set_title(title)
    axes[-1].set_xlabel("frequency (GHz)")
    return figure, axes


def sparam_tx(root, output, footer):
    figure, (loss, isolation, match) = three_panels("Transmit mode, extracted core")
    for corner in CORNERS:
        network = read_wrdata(os.path.join(corner_folder(root, corner), "sparam_tx.dat"))
        ghz = network.f / 1e9
        colour = COLOURS[corner]
        loss.plot(ghz, -decibels(network.s[:, ANT - 1, TX - 1]), color=colour, label=corner)
        isolation.plot(ghz, -decibels(network.s[:, RX - 1, ANT - 1]), color=colour)
        match.plot(ghz, -decibels(network.s[:, ANT - 1, ANT - 1]), color=colour)
        match.plot(ghz, -decibels(network.s[:, TX - 1, TX - 1]), color=colour, linestyle=":")
    limit_line(loss, 2.5)
    limit_line(isolation, 25)
    loss.set_ylim(0, 3)
    loss.set_ylabel("TX to ANT loss (dB)")
    isolation.set_ylabel("ANT to RX isolation (dB)")
    match.set_ylabel("return loss (dB)")
    match.text(0.01, 0.04, "solid ANT, dotted TX", transform=match.transAxes, fontsize=7)
    loss.legend(fontsize=8, ncol=4, loc="lower center")
    finish(figure, output, footer)


# receive mode

def sparam_rx(root, output, footer):
    codes = applied_codes(root)
    figure, (isolation, loss, match) = three_panels("Receive mode at the applied code, extracted core")
    for corner in CORNERS:
        code = codes[corner]
        network = read_wrdata(os.path.join(root, corner, f"sparam_rx_code{code}.dat"))
        ghz = network.f / 1e9
        colour = COLOURS[corner]
        isolation.plot(ghz, -decibels(network.s[:, TX - 1, ANT - 1]), color=colour, label=f"{corner}, code {code}")
        loss.plot(ghz, -decibels(network.s[:, RX - 1, ANT - 1]), color=colour)
        match.plot(ghz, -decibels(network.s[:, ANT - 1, ANT - 1]), color=colour)
        match.plot(ghz, -decibels(network.s[:, RX - 1, RX - 1]), color=colour, linestyle=":")
    limit_line(isolation, 20)
    limit_line(loss, 3.0)
    loss.set_ylim(1.5, 3.5)
    isolation.set_ylabel("ANT to TX isolation (dB)")
    loss.set_ylabel("ANT to RX loss (dB)")
    match.set_ylabel("return loss (dB)")
    match.text(0.01, 0.04, "solid ANT, dotted RX", transform=match.transAxes, fontsize=7)
    isolation.legend(fontsize=7, ncol=2)
    finish(figure, output, footer)


def isolation_code(root, output, footer):
    codes = applied_codes(root)
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        worst, tone = [], []
        for code in spread.CODES:
            network = read_wrdata(os.path.join(root, corner, f"sparam_rx_code{code}.dat"))
            worst.append(-decibels(network.s[:, TX - 1, ANT - 1]).max())
            tone.append(-20 * np.log10(np.interp(TONE_HZ, network.f, np.abs(network.s[:, TX - 1, ANT - 1]))))
        colour = COLOURS[corner]
        axis.plot(spread.CODES, worst, color=colour, marker="o", markersize=3, label=f"{corner}, band-worst")
        axis.plot(spread.CODES, tone, color=colour, linestyle=":", label=f"{corner}, 2.45 GHz")
        applied = codes[corner]
        axis.plot([applied], [worst[applied]], color=colour, marker="s", markersize=8, fillstyle="none")
    limit_line(axis, 20)
    axis.set_xlabel("trim code")
    axis.set_ylabel("ANT to TX isolation (dB)")
    axis.set_xticks(list(spread.CODES))
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=6, ncol=2)
    axis.set_title("Receive-mode isolation against code (squares: applied code)")
    finish(figure, output, footer)


# compression

LEVEL = re.compile(r"_pa_dbm_(-?[\d.]+)$")


def compression_points(root, corner):
    """(available PA power in dBm, TX to ANT transducer gain in dB) of every level run at one corner."""
    points = []
    for folder in glob.glob(os.path.join(root, f"{corner}_pa_dbm_*")):
        match = LEVEL.search(folder)
        if not match:
            continue
        # the source is 50 ohm and so is the load, so twice v(ant) over the open-circuit v(pa) is the transducer gain
        gain = post_compression.path_gain_db(os.path.join(folder, "compression_level.dat")) + 20 * np.log10(2)
        points.append((float(match.group(1)), gain))
    if len(points) < 3:
        raise PlotError(f"fewer than three levels at {corner} in {root}")
    return sorted(points)


def compression(root, output, footer, corner="tt"):
    levels, gains = np.array(compression_points(root, corner)).T
    small = gains[0]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(levels, gains, color="k", marker="o", markersize=3)
    upper.axhline(small - 1, color="0.3", linestyle="--", linewidth=0.8)
    upper.text(levels[0], small - 0.95, "1 dB below the small-signal gain", fontsize=7, va="bottom")
    upper.set_ylim(small - 1.5, small + 0.5)
    upper.set_ylabel("TX to ANT gain (dB)")
    lower.plot(levels, 1e3 * (small - gains), color="k", marker="o", markersize=3)
    lower.set_ylabel(f"compression against {levels[0]:g} dBm (mdB)")
    lower.set_xlabel("available PA power (dBm)")
    for level in (20, 24):
        for axis in (upper, lower):
            axis.axvline(level, color="0.6", linewidth=0.8)
    for axis in (upper, lower):
        axis.grid(True, alpha=0.4)
    upper.set_title(f"Transmit compression at 2.45 GHz, extracted core, {corner}")
    finish(figure, output, footer)


# switching

def switching(root, output, footer):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.5), sharey=True)
    edges = [("rise", "v(ant)", "receive to transmit, ANT"), ("fall", "v(rx)", "transmit to receive, RX")]
    for axis, (name, port, title) in zip(axes, edges):
        for corner in CORNERS:
            path = os.path.join(corner_folder(root, corner), f"switching_{name}.dat")
            edge, centres, amplitudes = edge_envelope(path, "v(tx_en)", port, name)
            settle = waveform.settle_time(centres, amplitudes, edge)
            final = np.mean(amplitudes[-8:])
            level = 20 * np.log10(np.maximum(amplitudes, 1e-6) / final)
            axis.plot((centres - edge) * 1e9, level, color=COLOURS[corner], label=f"{corner}, {settle * 1e9:.1f} ns")
            axis.plot([settle * 1e9], [np.interp(edge + settle, centres, level)], color=COLOURS[corner],
                      marker="v", markersize=7)
        axis.axhspan(-1, 1, color="0.85", zorder=0)
        axis.set_xlim(-2, 30)
        axis.set_ylim(-30, 3)
        axis.grid(True, alpha=0.4)
        axis.legend(fontsize=7, loc="lower right", title="settled within 1 dB", title_fontsize=7)
        axis.set_xlabel("time from the tx_en edge (ns)")
        axis.set_title(title, fontsize=9)
    axes[0].set_ylabel("envelope against final (dB)")
    finish(figure, output, footer)


# calibration

def calibration(run, output, footer, vdd=1.8):
    table = top.read_table(os.path.join(run, "logic.txt"))
    time = table["time"]
    fired = top.decisions(table, vdd)
    code = np.array([top.code_at(table, at, vdd) for at in time])
    done = top.column(table, "cal_done") > vdd / 2
    error = top.column(table, "cal_err") > vdd / 2
    start = top.rising_edges(time, top.column(table, "bias_en"), vdd / 2)[0]
    stop = time[np.argmax(done | error)] if (done | error).any() else time[-1]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1.4]})
    microseconds = time * 1e6
    upper.step(microseconds, code, where="post", color="k")
    fires = top.rising_edges(time, top.column(table, "cmp_clk"), vdd / 2)
    for at, (kind, fired_code, fails) in zip(fires, fired):
        # the flush and the live firing only auto-zero, so their outputs are no decision
        colour = "0.6" if kind in ("flush", "live") else "tab:red" if fails else "tab:green"
        upper.plot([at * 1e6], [fired_code + 0.35], marker="v", color=colour, markersize=6)
        label = {"flush": "az", "check": "tone", "live": "az", "pair": "pair"}.get(kind, str(fired_code))
        upper.text(at * 1e6, fired_code + 0.6, label, fontsize=6, ha="center")
    upper.plot([], [], marker="v", color="tab:green", linestyle="", label="decision: passes")
    upper.plot([], [], marker="v", color="tab:red", linestyle="", label="decision: fails")
    final = code[-1]
    outcome = "cal_done" if done[-1] else "cal_err" if error[-1] else "no outcome"
    upper.annotate(f"code {final} applied, {outcome}", (stop * 1e6, final), xytext=(stop * 1e6 - 1.2, final - 1.5),
                   fontsize=7, arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    upper.set_ylim(-0.5, 8.2)
    upper.set_yticks(range(8))
    upper.set_ylabel("trim code")
    upper.legend(fontsize=7, loc="upper left")
    upper.grid(True, alpha=0.4)

    traces = [("cmp_clk", "cmp_clk"), ("cmp_out", "cmp_out"), ("tone_chk", "tone_chk"), ("az_live", "az_live"),
              ("bias_en", "bias_en"), ("cal_done", "cal_done"), ("cal_err", "cal_err")]
    for index, (name, label) in enumerate(traces):
        offset = 1.5 * (len(traces) - 1 - index)
        lower.plot(microseconds, offset + top.column(table, name) / vdd, color="k", linewidth=0.8)
        lower.text(-0.05, offset + 0.3, label, fontsize=7, ha="right")
    lower.set_yticks([])
    lower.set_xlabel("time (us)")
    lower.set_xlim(-0.1, (stop + 300e-9) * 1e6)
    upper.set_title(f"Calibration, {(stop - start) * 1e6:.2f} us from bias_en to the outcome", fontsize=10)
    finish(figure, output, footer)


PLOTS = {
    "sparam_tx": sparam_tx,
    "sparam_rx": sparam_rx,
    "isolation_code": isolation_code,
    "compression": compression,
    "switching": switching,
    "calibration": calibration,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arbmeas.plots")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("folder", help="the bench's folder of corner runs (spec/BENCH), or a top run folder")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--footer", default="", help="the run, printed small under the plot")
    args = parser.parse_args(argv)
    PLOTS[args.plot](args.folder, args.output, args.footer)
    return 0


if __name__ == "__main__":
    sys.exit(main())
