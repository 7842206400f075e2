"""Figures of the top bench from its calibration and S-parameter runs."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from arbmeas.sparams import band_db, read_wrdata

TONE_HZ = 2.45e9
WINDOW_S = 50e-9
# the ring settles to 0.001 dB within 30 ns of a tx_en edge or of the tone's move
SETTLE_S = 40e-9
# The tone at cal_start is specified within 5 MHz, so the frequency at which the steps make the
# ring see the source may stray no further, averaged over any clock cycle.
TONE_TOLERANCE_HZ = 5e6
CLOCK_PERIOD_S = 100e-9
RESET_CODE = 4
# report_power's figures are at the tt Liberty's own supply
LIBERTY_VDD = 1.8
LOGIC_INPUTS = ["clk", "rst_n", "cal_start", "tx_en", "cmp_out"]
RTL = Path(__file__).resolve().parents[1] / "rtl" / "cal_fsm.sv"
COUNT_NAMES = ("LEAD", "CAP", "CHECK_LEAD", "CHECK_CAP")


class TopError(ValueError):
    pass


# files

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise TopError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise TopError(f"{path} has no data")
    names = lines[0]
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise TopError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise TopError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise TopError(f"{path}: non-finite value")
    if len(data) > 1 and np.any(np.diff(data[:, 0]) <= 0):
        raise TopError(f"{path}: time not increasing")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    for key in (name, f"v({name})", f"{name}#branch"):
        if key in table:
            return table[key]
    raise TopError(f"no column {name}")


def read_scalar(path):
    """The one number in a file that the deck's echo wrote."""
    path = Path(path)
    try:
        words = path.read_text().split()
    except OSError as error:
        raise TopError(f"cannot read {path}: {error}") from error
    if len(words) != 1:
        raise TopError(f"{path} should hold one value")
    try:
        value = float(words[0])
    except ValueError as error:
        raise TopError(f"{path}: {error}") from error
    if not math.isfinite(value):
        raise TopError(f"{path}: non-finite value")
    return value


# calibration

def rising_edges(time, signal, threshold):
    high = signal > threshold
    return time[1:][high[1:] & ~high[:-1]]


def value_at(time, signal, at):
    if at < time[0] or at > time[-1]:
        raise TopError(f"{at:g} s is outside the record")
    return float(np.interp(at, time, signal))


def code_at(table, at, vdd):
    bits = [value_at(table["time"], column(table, f"trim{bit}"), at) > vdd / 2 for bit in range(3)]
    return bits[0] + 2 * bits[1] + 4 * bits[2]


def decisions(table, vdd, clock_period=CLOCK_PERIOD_S):
    """(kind, code, fails) for every comparator firing, in order.

    Kinds follow cal_fsm: the flush at the end of the bias start-up, the tone check
    (tone_chk high), a code of the sweep, and for an even run the live firing
    (az_live high) at the lower middle code and the pair decision after it. The
    decision is read just before the next clock edge after the firing, which is
    when the first synchroniser flip-flop samples it.
    """
    time = table["time"]
    fires = rising_edges(time, column(table, "cmp_clk"), vdd / 2)
    result = []
    for index, fire in enumerate(fires):
        code = code_at(table, fire, vdd)
        fails = value_at(time, column(table, "cmp_out"), fire + 0.95 * clock_period) > vdd / 2
        if value_at(time, column(table, "tone_chk"), fire) > vdd / 2:
            kind = "check"
        elif value_at(time, column(table, "az_live"), fire) > vdd / 2:
            kind = "live"
        elif index == 0:
            kind = "flush"
        elif result[-1][0] == "live":
            kind = "pair"
        else:
            kind = "code"
        result.append((kind, code, bool(fails)))
    return result


def latch_margins(table, vdd):
    """s2p less s2n in V 1 ns before every comparator firing, positive toward fail."""
    time = table["time"]
    fires = rising_edges(time, column(table, "cmp_clk"), vdd / 2)
    positive = column(table, "xip.xsense.xcmp.s2p")
    negative = column(table, "xip.xsense.xcmp.s2n")
    return [value_at(time, positive, fire - 1e-9) - value_at(time, negative, fire - 1e-9) for fire in fires]


def longest_run(passes):
    """(first, last, lower middle) of the longest run of passing codes, lowest on a tie.

    None when every code passes or none does, as the logic then keeps its code.
    """
    if all(passes) or not any(passes):
        return None
    best = None
    start = None
    for code, passing in enumerate(list(passes) + [False]):
        if passing and start is None:
            start = code
        elif not passing and start is not None:
            if best is None or code - start > best[1] - best[0] + 1:
                best = (start, code - 1)
            start = None
    first, last = best
    return first, last, first + (last - first) // 2


def vote_counts(path=RTL):
    """cal_fsm's lead and cap for codes and pairs, and for the tone check, from its parameters."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TopError(f"cannot read {path}: {error}") from error
    counts = {}
    for name in COUNT_NAMES:
        found = re.findall(rf"^\s*parameter int {name} = (\d+)", text, re.M)
        if len(found) != 1:
            raise TopError(f"{path} should set {name} once")
        counts[name] = int(found[0])
    return counts


def counted(fails, lead, cap, what):
    """The decision of a run of firings (1 for fail), which must stop exactly where cal_fsm's
    counting stops: a lead of `lead` either way or `cap` firings, a cap without a lead failing."""
    margin = 0
    for number, fail in enumerate(fails, 1):
        margin += 1 if fail else -1
        if margin <= -lead or margin >= lead or number == cap:
            if number != len(fails):
                raise TopError(f"{what} fired {len(fails)} times, its count ended at {number}")
            return margin > -lead
    raise TopError(f"{what} stopped after {len(fails)} firings with no lead of {lead} and under the cap of {cap}")


def expected_code(fired, kept=RESET_CODE, counts=None):
    """The code and flag that cal_fsm's rule gives for a list of firings.

    Checks the order and the counts of the firings on the way: a flush, the counted tone
    check, each code from 0 counted until the sweep ends (at code 7, or after a failing code
    when the codes above it cannot make a longer run), and counted pair votes exactly when
    the longest run is even.
    """
    counts = vote_counts() if counts is None else counts
    lead, cap = counts["LEAD"], counts["CAP"]
    kinds = [kind for kind, _, _ in fired]
    if not kinds or kinds[0] != "flush":
        raise TopError(f"firings start {kinds[:1]}, not a flush")
    checks = 1
    while checks < len(fired) and kinds[checks] == "check":
        checks += 1
    check_fails = counted([fail for _, _, fail in fired[1:checks]], counts["CHECK_LEAD"], counts["CHECK_CAP"],
                          "the tone check")
    if check_fails:
        print(f"tone check fails after {checks - 1} firings, so the logic keeps its code")
        if len(fired) != checks:
            raise TopError("the comparator fired again after a failed tone check")
        return kept, False
    print(f"tone check passes after {checks - 1} firings")

    passes = []
    index = checks
    best = current = 0
    while index < len(fired) and kinds[index] == "code":
        code = len(passes)
        votes = []
        while index < len(fired) and kinds[index] == "code" and fired[index][1] == code:
            votes.append(fired[index][2])
            index += 1
        if not votes:
            raise TopError(f"sweep fired at code {fired[index][1]} where code {code} was due")
        fails = counted(votes, lead, cap, f"code {code}")
        print(f"code {code} {'fails' if fails else 'passes'} after {len(votes)} firings")
        passes.append(not fails)
        current = 0 if fails else current + 1
        best = max(best, current)
        if code == 7 or (fails and 7 - code <= best):
            break
    if not passes:
        raise TopError("no code was fired after the tone check")
    last = len(passes) - 1
    if last < 7 and not (not passes[last] and 7 - last <= best):
        raise TopError(f"the sweep stopped after code {last}, where a longer run could still come")
    if len(passes) < 8:
        print(f"codes above {last} cannot make a longer run and are not fired")
    run = longest_run(passes + [False] * (8 - len(passes)))
    rest = fired[index:]
    if run is None:
        print("no passing run with a failing code, so the logic keeps its code")
        if rest:
            raise TopError("the comparator fired after an all-pass or no-pass sweep")
        return kept, False

    first, last, lower = run
    if (last - first) % 2 == 0:
        print(f"passing run from code {first} to {last}, centre {lower}")
        if rest:
            raise TopError("the comparator fired after an odd run")
        return lower, True

    pairs = [(kind, code) for kind, code, _ in rest]
    if len(rest) % 2 or pairs != [("live", lower), ("pair", lower + 1)] * (len(rest) // 2):
        raise TopError(f"even run {first} to {last} was followed by {pairs}, not live firings at {lower} "
                       f"each followed by a decision at {lower + 1}")
    upper_worse = counted([fail for _, _, fail in rest[1::2]], lead, cap, "the pair comparison")
    chosen = lower if upper_worse else lower + 1
    print(f"passing run from code {first} to {last}, middle codes {lower} and {lower + 1}; after "
          f"{len(rest) // 2} votes code {lower + 1} leaks {'more' if upper_worse else 'less'}, so {chosen} is kept")
    return chosen, True


def tone_amplitude(time, signal, start, stop, frequency=TONE_HZ):
    """Amplitude at `frequency` over a whole number of cycles ending at `stop`."""
    cycles = math.floor((stop - start) * frequency)
    if cycles < 10:
        raise TopError("window shorter than ten carrier cycles")
    begin = stop - cycles / frequency
    if begin < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise TopError(f"window {begin:g} to {stop:g} s is outside the record")
    inside = (time > begin) & (time < stop)
    grid = np.concatenate(([begin], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    phasor = values * np.exp(-2j * np.pi * frequency * grid)
    integral = np.sum((phasor[1:] + phasor[:-1]) * np.diff(grid)) / 2
    return float(2 * abs(integral) / (stop - begin))


def route_gains(logic, rf, vdd, frequency=TONE_HZ):
    """TX-to-ANT gain while tx_en is high and ANT-to-RX gain at the end, in dB."""
    time = logic["time"]
    enable = column(logic, "tx_en") > vdd / 2
    falls = time[1:][~enable[1:] & enable[:-1]]
    rises = time[1:][enable[1:] & ~enable[:-1]]
    if len(rises) != 1 or len(falls) != 1 or falls[0] - rises[0] < SETTLE_S + WINDOW_S:
        raise TopError(f"tx_en should be high once, for at least {(SETTLE_S + WINDOW_S) * 1e9:.0f} ns")
    rf_time = rf["time"]
    tx_stop = falls[0] - 1e-9
    rx_stop = rf_time[-1]
    if rx_stop - falls[0] < SETTLE_S + WINDOW_S:
        raise TopError("record ends too soon after tx_en falls")

    def gain(output, source, stop):
        out = tone_amplitude(rf_time, column(rf, output), stop - WINDOW_S, stop, frequency)
        available = tone_amplitude(rf_time, column(rf, source), stop - WINDOW_S, stop, frequency) / 2
        if available <= 0 or out <= 0:
            raise TopError(f"no tone at {source} or {output}")
        return 20 * math.log10(out / available)

    return gain("ant", "txs", tx_stop), gain("rx", "ants", rx_stop)


def calibration_window(logic, vdd):
    time = logic["time"]
    bias = column(logic, "bias_en") > vdd / 2
    rises = time[1:][bias[1:] & ~bias[:-1]]
    falls = time[1:][~bias[1:] & bias[:-1]]
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise TopError("bias_en should be high exactly once during the calibration")
    return float(rises[0]), float(falls[0])


def average_current(logic, start, stop):
    """Average supply current in A from the integrated vdd source current."""
    charge = column(logic, "charge")
    delta = value_at(logic["time"], charge, stop) - value_at(logic["time"], charge, start)
    # ngspice counts source current into the positive terminal, so a load reads negative
    current = -delta / (stop - start)
    if current <= 0:
        raise TopError("supply current is not positive")
    return current


def seen_frequency(step, source=TONE_HZ):
    """Frequency at which a trapezoidal step makes a linear network see a sampled source,
    (2/h) tan(pi f h) / (2 pi); step may be an array."""
    return np.tan(np.pi * source * step) / (np.pi * step)


def step_frequency(path, source, nominal_step, window=CLOCK_PERIOD_S):
    """(target, worst) in Hz: the frequency the nominal step maps the source onto, and the
    furthest that the time-weighted mean over any window of the record strays from it."""
    table = read_table(path)
    start, size = table["time"], column(table, "size")
    if np.any(size <= 0) or np.any(size > 1.001 * nominal_step):
        raise TopError(f"{path}: steps outside 0 to {nominal_step * 1e12:g} ps")
    target = float(seen_frequency(nominal_step, source))
    seen = seen_frequency(size, source)
    bins = np.floor((start - start[0]) / window).astype(int)
    weight = np.bincount(bins, size)
    mean = np.bincount(bins, seen * size)[weight > 0] / weight[weight > 0]
    return target, float(np.max(np.abs(mean - target)))


def calibration(folder, vdd, power_report, replay, tone=TONE_HZ, step=None):
    folder = Path(folder)
    logic = read_table(folder / "logic.txt")
    rf = read_table(folder / "rf.txt")

    fired = decisions(logic, vdd)
    margins = latch_margins(logic, vdd)
    for (kind, code, fails), margin in zip(fired, margins):
        print(f"firing {kind} at code {code}: latch inputs {margin * 1e3:+.3f} mV, "
              f"{'fail' if fails else 'pass'}")
    expected, expect_done = expected_code(fired)

    start, stop = calibration_window(logic, vdd)
    settled = stop + 20e-9
    applied = code_at(logic, settled, vdd)
    done = value_at(logic["time"], column(logic, "cal_done"), settled) > vdd / 2
    error = value_at(logic["time"], column(logic, "cal_err"), settled) > vdd / 2
    if done == error:
        raise TopError(f"cal_done {int(done)} and cal_err {int(error)} after the calibration")
    print(f"logic applied code {applied} with {'cal_done' if done else 'cal_err'}")
    if applied != expected or done != expect_done:
        raise TopError(f"logic applied code {applied} with {'cal_done' if done else 'cal_err'}, "
                       f"the decisions give {expected} with {'cal_done' if expect_done else 'cal_err'}")

    if read_replay(replay) != (applied, done, error):
        raise TopError(f"the synthesized netlist replayed gave {read_replay(replay)}, "
                       f"not code {applied} with cal_done {int(done)} and cal_err {int(error)}")
    print("the synthesized netlist, replayed with the same inputs, applied the same code and flags")

    tx_gain, rx_gain = route_gains(logic, rf, vdd, tone)
    print(f"route gains at low level: TX to ANT {tx_gain:.3f} dB, ANT to RX {rx_gain:.3f} dB")

    analog = average_current(logic, start, stop)
    logic_part = read_total_power(power_report) / LIBERTY_VDD
    print(f"calibration lasts {(stop - start) * 1e6:.2f} us; analog supply current from the "
          f"transient {analog * 1e6:.2f} uA; logic current of the synthesized netlist from "
          f"report_power over the replayed calibration at the tt Liberty and {LIBERTY_VDD:g} V "
          f"{logic_part * 1e6:.2f} uA")

    if step is None:
        raise TopError("the calibration's nominal step is needed to judge the pre-warped source")
    target, worst = step_frequency(folder / "steps.txt", tone, step)
    print(f"the steps put the ring at {target / 1e9:.4f} GHz, and any clock cycle's mean "
          f"at most {worst / 1e6:.2f} MHz from it")
    if worst > TONE_TOLERANCE_HZ:
        raise TopError(f"the steps moved the frequency seen by the ring by {worst / 1e6:.1f} MHz "
                       f"over a clock cycle, beyond the tone's {TONE_TOLERANCE_HZ / 1e6:g} MHz")

    vth = read_scalar(folder / "vth_calibrate.txt")
    print(f"probe device threshold in the calibration run {vth * 1e3:.4f} mV")
    (folder / "chosen_code.txt").write_text(f"{applied}\n")

    figures = {"route_db": min(tx_gain, rx_gain), "cal_idd_ua": (analog + logic_part) * 1e6}
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return figures


# logic activity and power

def transitions(time, signal, threshold):
    """(time, level) of the first sample and of every crossing of `threshold` after it."""
    high = signal > threshold
    edges = np.flatnonzero(high[1:] != high[:-1]) + 1
    return [(float(time[0]), int(high[0]))] + [(float(time[i]), int(high[i])) for i in edges]


def stimulus(logic, vdd):
    """Input events of cal_fsm from the calibration record, as (ps, input, level) in time order."""
    events = []
    for number, name in enumerate(LOGIC_INPUTS):
        for at, level in transitions(logic["time"], column(logic, name), vdd / 2):
            events.append((round(at * 1e12), number, level))
    events.sort()
    return events


def write_stimulus(folder, vdd):
    """stimulus.txt for benches/top/power_tb.sv, and the calibration window in ps."""
    folder = Path(folder)
    logic = read_table(folder / "logic.txt")
    start, stop = calibration_window(logic, vdd)
    events = stimulus(logic, vdd)
    clock_edges = sum(1 for at, number, level in events if number == 0 and level == 1
                      and start * 1e12 <= at < stop * 1e12)
    if clock_edges < 10:
        raise TopError(f"only {clock_edges} clock edges in the calibration window")
    with open(folder / "stimulus.txt", "w") as handle:
        for at, number, level in events:
            handle.write(f"{at} {number} {level}\n")
    window = f"{round(start * 1e12)} {round(stop * 1e12)}"
    (folder / "window.txt").write_text(window + "\n")
    print(f"stimulus of {len(events)} input events, calibration window {window} ps, "
          f"{clock_edges} clock edges")
    return window


def read_replay(path):
    """(code, cal_done, cal_err) that the replayed netlist gave after the window."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TopError(f"cannot read {path}: {error}") from error
    found = re.findall(r"^power_tb: trim (\d) cal_done ([01]) cal_err ([01]) after the window$", text, re.M)
    if len(found) != 1:
        raise TopError(f"{path} should hold one line of the replay's outputs")
    code, done, error = found[0]
    return int(code), done == "1", error == "1"


def read_total_power(path):
    """Total power in W from the Total line of OpenSTA's report_power.

    The report must follow report_activity_annotation with no pin left to the
    default activity, since a VCD scope that misses the netlist would otherwise
    pass unnoticed.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TopError(f"cannot read {path}: {error}") from error
    unannotated = [line.split() for line in lines if line.split()[:1] == ["unannotated"]]
    if len(unannotated) != 1 or unannotated[0][1:] != ["0"]:
        raise TopError(f"{path}: every pin must take its activity from the VCD "
                       f"(report_activity_annotation gave {unannotated})")
    totals = [line.split() for line in lines if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise TopError(f"{path} should hold one Total line of report_power, not {len(totals)}")
    try:
        internal, switching, leakage, total = (float(word) for word in totals[0][1:5])
    except ValueError as error:
        raise TopError(f"{path}: Total line {' '.join(totals[0])!r}: {error}") from error
    parts = (internal, switching, leakage, total)
    if not all(math.isfinite(part) and part >= 0 for part in parts) or total <= 0:
        raise TopError(f"{path}: power figures {parts} are not positive")
    if abs(internal + switching + leakage - total) > 0.01 * total:
        raise TopError(f"{path}: the parts do not add up to the total")
    return total


# s-parameters

def sparam_figures(folder, chosen):
    """Isolation and loss at the chosen code and at the reset code, with the best code."""
    folder = Path(folder)
    isolation = {}
    loss = {}
    for code in range(8):
        network = read_wrdata(folder / f"sparam_code{code}.txt")
        if network.nports != 3:
            raise TopError(f"sparam_code{code}.txt is not a three-port")
        isolation[code] = -band_db(network, 2, 1, worst="max")
        loss[code] = -band_db(network, 3, 1, worst="min")
        rejection = -20 * math.log10(abs(np.interp(TONE_HZ, network.f, network.s[:, 2, 1])))
        print(f"code {code}: ANT to TX isolation {isolation[code]:.2f} dB, "
              f"TX to RX rejection at 2.45 GHz {rejection:.2f} dB, "
              f"ANT to RX loss {loss[code]:.3f} dB")
    best = max(range(8), key=lambda code: (isolation[code], -code))
    near = abs(best - chosen) <= 1
    print(f"best code {best}; the chosen code {chosen} is {'within' if near else 'not within'} one of it")
    return {"iso_db": isolation[chosen], "iso_untrimmed_db": isolation[RESET_CODE],
            "rx_il_db": loss[chosen]}


def sparams(folder, chosen):
    folder = Path(folder)
    if chosen not in range(8):
        raise TopError(f"code {chosen} out of range")
    figures = sparam_figures(folder, chosen)

    first = read_scalar(folder / "vth_calibrate.txt")
    second = read_scalar(folder / "vth_sparam.txt")
    print(f"probe device threshold in the S-parameter run {second * 1e3:.4f} mV, "
          f"{(second - first) * 1e6:.1f} uV from the calibration run")
    # A different draw moves a small device by millivolts
    if abs(second - first) > 0.5e-3:
        raise TopError("the two runs did not see the same mismatch draw")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="step", required=True)
    replay = commands.add_parser("stimulus")
    replay.add_argument("folder")
    replay.add_argument("--vdd", type=float, required=True)
    first = commands.add_parser("calibration")
    first.add_argument("folder")
    first.add_argument("--vdd", type=float, required=True)
    first.add_argument("--power", required=True, help="report_power output over the calibration")
    first.add_argument("--replay", required=True, help="log of the replay run without a VCD")
    first.add_argument("--tone", type=float, default=TONE_HZ, help="frequency of the tone in the record in Hz (the pre-warped source)")
    first.add_argument("--step", dest="time_step", type=float, required=True,
                       help="the calibration's nominal step in s")
    second = commands.add_parser("sparams")
    second.add_argument("folder")
    second.add_argument("--code", type=int, required=True)
    args = parser.parse_args(argv)

    if args.step == "stimulus":
        return write_stimulus(args.folder, args.vdd)
    if args.step == "calibration":
        return calibration(args.folder, args.vdd, args.power, args.replay, args.tone, args.time_step)
    return sparams(args.folder, args.code)


if __name__ == "__main__":
    try:
        main()
    except (TopError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
