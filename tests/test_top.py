import math
from pathlib import Path

import numpy as np
import pytest

from arbmeas import top
from arbmeas.top import TopError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
F = 2.45e9
STEP = 48e-12
# the source that a 48 ps step maps onto 2.45 GHz
SOURCE = math.atan(math.pi * 2.45e9 * STEP) / (math.pi * STEP)


def steps_record(path, pattern, span=1e-6):
    """Steps as the deck writes them, repeating the pattern of sizes over the span."""
    sizes = []
    while sum(sizes) < span:
        sizes += list(pattern)
    start = np.concatenate(([0.0], np.cumsum(sizes)[:-1]))
    write_table(path, ["time", "size"], [start, np.array(sizes)])


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


COUNTS = top.vote_counts()
LEAD = COUNTS["LEAD"]
CHECK_LEAD = COUNTS["CHECK_LEAD"]
SPACING = 120e-9


def swept(fails):
    """The codes that cal_fsm fires: up to code 7, or to a failing code above which no longer run fits."""
    best = current = 0
    for code, fail in enumerate(fails):
        current = 0 if fail else current + 1
        best = max(best, current)
        if fail and 7 - code <= best:
            return list(fails[:code + 1])
    return list(fails)


def logic_record(path, fails, applied, done=True, current=30e-6, tone=True, upper_worse=None,
                 tx_window=(5450e-9, 5600e-9), votes=None, stop_early=True):
    """A calibration as the deck writes it, 1 ns grid.

    Flush at 900 ns, then firings every 120 ns: the tone check's, each code's and for an even
    run the pair votes (live, then decision). Every decision takes LEAD agreeing firings (the
    check CHECK_LEAD) unless votes gives a code's firings.
    """
    time = np.arange(0, 5750e-9 + 0.5e-9, 1e-9)
    code = np.full(len(time), 4)
    cmp_clk = np.zeros(len(time))
    cmp_out = np.zeros(len(time))
    # latch inputs 5 mV toward each decision, s2n at 1 V
    latch = np.full(len(time), 1.0)
    tone_chk = np.zeros(len(time))
    az_live = np.zeros(len(time))
    votes = votes or {}

    def fire(at, fail):
        cmp_clk[(time >= at) & (time < at + 100e-9)] = VDD
        cmp_out[time >= at + 3e-9] = VDD if fail else 0.0
        latch[(time >= at - 20e-9) & (time < at)] = 1.005 if fail else 0.995

    fire(900e-9, True)
    at = 1100e-9
    tone_chk[(time >= at - 50e-9) & (time < at + SPACING * CHECK_LEAD - 50e-9)] = VDD
    for _ in range(CHECK_LEAD):
        fire(at, not tone)
        at += SPACING
    end = at
    if tone:
        for index, fail in enumerate(swept(fails) if stop_early else fails):
            for vote in votes.get(index, [fail] * LEAD):
                code[(time >= at - 50e-9) & (time < at + SPACING - 50e-9)] = index
                fire(at, vote)
                at += SPACING
        end = at
        if upper_worse is not None:
            lower = top.longest_run([not fail for fail in fails])[2]
            pair_votes = upper_worse if isinstance(upper_worse, list) else [upper_worse] * LEAD
            for vote in pair_votes:
                code[(time >= at - 50e-9) & (time < at + SPACING - 50e-9)] = lower
                az_live[(time >= at - 50e-9) & (time < at + SPACING - 50e-9)] = VDD
                fire(at, False)
                at += SPACING
                code[(time >= at - 50e-9) & (time < at + SPACING - 50e-9)] = lower + 1
                fire(at, vote)
                at += SPACING
            end = at
    assert end < tx_window[0] - 100e-9
    # on the grid point where the last firing's slot ends
    end = round(end * 1e9) * 1e-9 - 0.5e-9
    code[time >= end] = applied
    bias = np.where((time >= 300e-9) & (time < end), VDD, 0.0)
    flag = np.where(time >= end, VDD, 0.0)
    zero = np.zeros(len(time))
    tx_en = np.where((time >= tx_window[0]) & (time < tx_window[1]), VDD, 0.0)
    columns = [time] + [VDD * ((code >> bit) & 1) for bit in range(3)]
    clock = np.where((time >= 100e-9) & ((time - 100e-9) % 100e-9 < 50e-9), VDD, 0.0)
    reset = np.where((time >= 10e-9) & (time < 30e-9) | (time >= 60e-9), VDD, 0.0)
    start = np.where((time >= 70e-9) & (time < 370e-9), VDD, 0.0)
    columns += [bias, cmp_clk, tone_chk, az_live, cmp_out, flag if done else zero,
                zero if done else flag, tx_en, clock, reset, start, latch, np.ones(len(time)),
                -current * time]
    names = ["time", "v(trim0)", "v(trim1)", "v(trim2)", "v(bias_en)", "v(cmp_clk)", "v(tone_chk)",
             "v(az_live)", "v(cmp_out)", "v(cal_done)", "v(cal_err)", "v(tx_en)", "v(clk)", "v(rst_n)",
             "v(cal_start)", "v(xip.xsense.xcmp.s2p)", "v(xip.xsense.xcmp.s2n)", "charge"]
    write_table(path, names, columns)


def rf_record(path, tx_out, rx_out):
    """Tone at tx until 5600 ns, then at ant; uneven steps as a transient gives."""
    rng = np.random.default_rng(1)
    steps = rng.uniform(15e-12, 25e-12, 14000)
    time = 5500e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 5750e-9]
    carrier = np.sin(2 * np.pi * F * time)
    before = time < 5600e-9
    ant = np.where(before, tx_out * carrier, 0.001 * carrier)
    rx = np.where(before, 0.01 * carrier, rx_out * carrier)
    txs = np.where(before, 0.632 * carrier, 0.0)
    ants = np.where(before, 0.0, 0.632 * carrier)
    write_table(path, ["time", "ant", "rx", "txs", "ants"], [time, ant, rx, txs, ants])


def scalar(path, value):
    Path(path).write_text(f"{value:.6g}\n")


def sparam_file(path, iso_db, loss_db, slope_db=0.0):
    """Three-port file with |S21| = -iso and |S31| = -loss at 2.4 GHz, moving by slope to 2.5 GHz."""
    frequency = np.linspace(2.4e9, 2.5e9, 5)
    ramp = np.linspace(0, 1, 5) * slope_db
    s21 = 10 ** ((-iso_db + ramp) / 20) * np.exp(0.3j)
    s31 = 10 ** ((-loss_db - ramp) / 20) * np.exp(-0.2j)
    s = {"s_2_1": s21, "s_1_2": s21, "s_3_1": s31, "s_1_3": s31}
    names = ["frequency"]
    columns = [frequency]
    for i in range(1, 4):
        for j in range(1, 4):
            value = s.get(f"s_{i}_{j}", np.full(5, 0.05 + 0.01j))
            names += [f"s_{i}_{j}", f"s_{i}_{j}"]
            columns += [value.real, value.imag]
    write_table(path, names, columns)


def gain_db(amplitude):
    return 20 * math.log10(2 * amplitude / 0.632)


# longest run

@pytest.mark.parametrize("passes, expected", [
    ([0, 0, 1, 1, 1, 0, 0, 0], (2, 4, 3)),
    ([0, 0, 1, 1, 1, 1, 0, 0], (2, 5, 3)),
    ([1, 1, 1, 0, 0, 0, 0, 0], (0, 2, 1)),
    ([0, 0, 0, 0, 0, 1, 1, 1], (5, 7, 6)),
    ([0, 1, 1, 1, 0, 1, 1, 1], (1, 3, 2)),
    ([1, 0, 1, 1, 1, 0, 0, 0], (2, 4, 3)),
    ([1, 1, 1, 0, 1, 0, 0, 0], (0, 2, 1)),
])
def test_longest_run(passes, expected):
    assert top.longest_run([bool(value) for value in passes]) == expected


def test_all_or_none_pass():
    assert top.longest_run([True] * 8) is None
    assert top.longest_run([False] * 8) is None


# tone and routes

def test_tone_amplitude():
    rng = np.random.default_rng(2)
    time = np.cumsum(rng.uniform(10e-12, 30e-12, 6000))
    signal = 0.3 * np.sin(2 * np.pi * F * time + 0.7) + 0.2 + 0.05 * np.sin(2 * np.pi * 0.8e9 * time)
    amplitude = top.tone_amplitude(time, signal, time[-1] - 50e-9, time[-1])
    assert amplitude == pytest.approx(0.3, rel=0.01)


def test_tone_window_outside_record():
    time = np.linspace(0, 100e-9, 5000)
    with pytest.raises(TopError):
        top.tone_amplitude(time, np.sin(2 * np.pi * F * time), 80e-9, 120e-9)


@pytest.mark.parametrize("tx_out, rx_out", [(0.25, 0.22), (0.22, 0.25)])
def test_route_gains_both_orders(tmp_path, tx_out, rx_out):
    logic_record(tmp_path / "logic.txt", [1, 1, 0, 0, 0, 1, 1, 1], 3)
    rf_record(tmp_path / "rf.txt", tx_out, rx_out)
    logic = top.read_table(tmp_path / "logic.txt")
    rf = top.read_table(tmp_path / "rf.txt")
    tx_gain, rx_gain = top.route_gains(logic, rf, VDD)
    assert tx_gain == pytest.approx(gain_db(tx_out), abs=0.02)
    assert rx_gain == pytest.approx(gain_db(rx_out), abs=0.02)


# calibration run

# report_power after report_activity_annotation, as OpenSTA prints them, 20 uW in all
POWER_REPORT = """Annotated 1388 pin activities.
vcd          1388
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.500000e-05 1.000000e-06 5.000000e-10 1.600050e-05  80.0%
Combinational        2.000000e-06 1.999000e-06 5.000000e-10 3.999500e-06  20.0%
Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.700000e-05 2.999000e-06 1.000000e-09 2.000000e-05 100.0%
                            85.0%        15.0%         0.0%
"""


def replay_line(code, done):
    return f"power_tb: trim {code} cal_done {int(done)} cal_err {int(not done)} after the window\n"


def calibration_folder(folder, fails, applied, done=True, tx_out=0.26, rx_out=0.24, **record):
    logic_record(folder / "logic.txt", fails, applied, done, **record)
    rf_record(folder / "rf.txt", tx_out, rx_out)
    scalar(folder / "vth_calibrate.txt", 0.45)
    steps_record(folder / "steps.txt", [STEP])
    (folder / "power.log").write_text(POWER_REPORT)
    (folder / "replay.log").write_text(replay_line(applied, done))


def calibrate(folder):
    return top.calibration(folder, VDD, folder / "power.log", folder / "replay.log", F, STEP)


def test_calibration_known_answer(tmp_path, capsys):
    calibration_folder(tmp_path, [1, 1, 0, 0, 0, 1, 1, 1], 3)
    figures = calibrate(tmp_path)
    assert figures["cal_idd_ua"] == pytest.approx(30 + 20 / 1.8, rel=1e-4)
    assert figures["route_db"] == pytest.approx(gain_db(0.24), abs=0.02)
    assert (tmp_path / "chosen_code.txt").read_text().strip() == "3"
    out = capsys.readouterr().out
    assert "tone check passes" in out
    assert "code 0 fails" in out and "code 2 passes" in out
    assert "from code 2 to 4, centre 3" in out
    printed = [line for line in out.splitlines() if " = " in line]
    assert [line.split(" = ")[0] for line in printed] == ["route_db", "cal_idd_ua"]


@pytest.mark.parametrize("upper_worse, applied", [(True, 3), (False, 4)])
def test_calibration_even_run(tmp_path, capsys, upper_worse, applied):
    calibration_folder(tmp_path, [1, 1, 0, 0, 0, 0, 1, 1], applied, upper_worse=upper_worse)
    calibrate(tmp_path)
    assert (tmp_path / "chosen_code.txt").read_text().strip() == str(applied)
    assert "middle codes 3 and 4" in capsys.readouterr().out


def test_calibration_even_run_without_pair_fails(tmp_path):
    calibration_folder(tmp_path, [1, 1, 0, 0, 0, 0, 1, 1], 3)
    with pytest.raises(TopError):
        calibrate(tmp_path)


def test_calibration_error_keeps_reset_code(tmp_path):
    calibration_folder(tmp_path, [0] * 8, 4, done=False)
    calibrate(tmp_path)
    assert (tmp_path / "chosen_code.txt").read_text().strip() == "4"


def test_calibration_no_tone(tmp_path, capsys):
    calibration_folder(tmp_path, [0] * 8, 4, done=False, tone=False)
    calibrate(tmp_path)
    assert "tone check fails" in capsys.readouterr().out
    calibration_folder(tmp_path, [0] * 8, 4, done=True, tone=False)
    with pytest.raises(TopError):
        calibrate(tmp_path)


def test_calibration_wrong_code_fails(tmp_path):
    calibration_folder(tmp_path, [1, 1, 0, 0, 0, 1, 1, 1], 4)
    with pytest.raises(TopError):
        calibrate(tmp_path)


def test_decision_read_after_firing(tmp_path):
    fails = [1, 0, 0, 0, 0, 1, 1, 0]
    logic_record(tmp_path / "logic.txt", fails, 2, upper_worse=True)
    result = top.decisions(top.read_table(tmp_path / "logic.txt"), VDD)
    expected = [("flush", 4, True)] + [("check", 4, False)] * CHECK_LEAD
    for code, fail in enumerate(fails[:6]):
        expected += [("code", code, bool(fail))] * LEAD
    expected += [("live", 2, False), ("pair", 3, True)] * LEAD
    assert result == expected


# counted decisions

@pytest.mark.parametrize("fails, lead, cap, decision", [
    ([1, 1], 2, 5, True),
    ([0, 0], 2, 5, False),
    ([1, 0, 0, 0], 2, 5, False),
    ([0, 1, 0, 1, 0], 2, 5, True),
    ([1, 0, 1, 0, 1], 2, 5, True),
    ([0], 1, 1, False),
])
def test_counted_known_answers(fails, lead, cap, decision):
    assert top.counted(fails, lead, cap, "code") is decision


@pytest.mark.parametrize("fails", [[1], [1, 0, 1], [1, 1, 1], [0, 1, 0, 1, 0, 1], []])
def test_counted_wrong_length_fails(fails):
    with pytest.raises(TopError):
        top.counted(fails, 2, 5, "code")


def test_contested_code_and_pair(tmp_path, capsys):
    # code 4 passes after fail, pass, pass; the pair passes after a contest, so code 4 is kept
    fails = [1, 1, 0, 0, 0, 0, 1, 1]
    calibration_folder(tmp_path, fails, 4, votes={4: [True, False] + [False] * LEAD},
                       upper_worse=[False, True] + [False] * LEAD)
    calibrate(tmp_path)
    out = capsys.readouterr().out
    assert f"code 4 passes after {LEAD + 2} firings" in out
    assert f"after {LEAD + 2} votes code 4 leaks less, so 4 is kept" in out


def test_code_capped_without_lead_fails(tmp_path, capsys):
    cap = COUNTS["CAP"]
    contest = [bool(firing % 2) for firing in range(cap - 1)] + [False]
    # code 4 ends at the cap with the passes ahead by one, a fail, so the run is 2-3
    calibration_folder(tmp_path, [1, 1, 0, 0, 1, 1, 1, 1], 3, votes={4: contest}, upper_worse=False)
    calibrate(tmp_path)
    assert f"code 4 fails after {cap} firings" in capsys.readouterr().out


def test_extra_firing_fails(tmp_path):
    calibration_folder(tmp_path, [1, 1, 0, 0, 0, 1, 1, 1], 3, votes={2: [False] * (LEAD + 1)})
    with pytest.raises(TopError):
        calibrate(tmp_path)


def test_sweep_that_goes_past_its_stop_fails(tmp_path):
    calibration_folder(tmp_path, [1, 1, 0, 0, 0, 1, 1, 1], 3, stop_early=False)
    with pytest.raises(TopError):
        calibrate(tmp_path)


def test_vote_counts_from_the_rtl(tmp_path):
    counts = top.vote_counts()
    assert counts["LEAD"] >= 1 and counts["CAP"] >= counts["LEAD"]
    assert counts["CHECK_CAP"] >= counts["CHECK_LEAD"] >= 1
    text = top.RTL.read_text().replace("parameter int CAP", "parameter int LIMIT")
    (tmp_path / "cal_fsm.sv").write_text(text)
    with pytest.raises(TopError):
        top.vote_counts(tmp_path / "cal_fsm.sv")
    with pytest.raises(TopError):
        top.vote_counts(tmp_path / "none.sv")


def test_latch_margins(tmp_path):
    fails = [1, 0, 0, 0, 0, 1, 1, 0]
    logic_record(tmp_path / "logic.txt", fails, 2)
    margins = top.latch_margins(top.read_table(tmp_path / "logic.txt"), VDD)
    expected = [5e-3] + [-5e-3] * CHECK_LEAD
    expected += [5e-3 if fail else -5e-3 for fail in fails[:6] for _ in range(LEAD)]
    assert margins == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("window, accepted", [((5500e-9, 5600e-9), True), ((5520e-9, 5600e-9), False)])
def test_transmit_window_length(tmp_path, window, accepted):
    logic_record(tmp_path / "logic.txt", [1, 1, 0, 0, 0, 1, 1, 1], 3, tx_window=window)
    rf_record(tmp_path / "rf.txt", 0.25, 0.22)
    logic = top.read_table(tmp_path / "logic.txt")
    rf = top.read_table(tmp_path / "rf.txt")
    if accepted:
        assert top.route_gains(logic, rf, VDD)[0] == pytest.approx(gain_db(0.25), abs=0.02)
    else:
        with pytest.raises(TopError, match="tx_en should be high once"):
            top.route_gains(logic, rf, VDD)


def test_seen_frequency():
    # a 24 ps step shows a 2.45 GHz tone at about 2.478 GHz, and maps the pre-warped source back
    assert top.seen_frequency(24e-12, F) == pytest.approx(2.4783e9, rel=1e-4)
    assert top.seen_frequency(STEP, SOURCE) == pytest.approx(F, rel=1e-9)


@pytest.mark.parametrize("pattern, worst_mhz", [
    ([STEP], 0.0),
    # 24 percent of the time in 45 ps steps, which see the source 13.5 MHz low
    ([STEP, STEP, STEP, 45e-12, STEP, STEP, STEP, 45e-12, 45e-12, STEP, STEP, STEP], 3.2),
    # 9.4 percent of the time in 10 ps steps, which see it 98.9 MHz low
    ([STEP, STEP, 10e-12], 9.3),
])
def test_step_frequency(tmp_path, pattern, worst_mhz):
    steps_record(tmp_path / "steps.txt", pattern)
    target, worst = top.step_frequency(tmp_path / "steps.txt", SOURCE, STEP)
    assert target == pytest.approx(F, rel=1e-9)
    assert worst / 1e6 == pytest.approx(worst_mhz, abs=0.5)


def test_step_frequency_fails_calibration(tmp_path):
    calibration_folder(tmp_path, [1, 1, 0, 0, 0, 1, 1, 1], 3)
    steps_record(tmp_path / "steps.txt", [STEP, STEP, 10e-12])
    with pytest.raises(TopError, match="tone's 5 MHz"):
        calibrate(tmp_path)


@pytest.mark.parametrize("pattern", [[STEP, 60e-12], [STEP, 0.0]])
def test_step_frequency_garbled(tmp_path, pattern):
    steps_record(tmp_path / "steps.txt", pattern)
    with pytest.raises(TopError):
        top.step_frequency(tmp_path / "steps.txt", SOURCE, STEP)


def test_average_current(tmp_path):
    logic_record(tmp_path / "logic.txt", [1] * 8, 4, done=False, current=42e-6)
    logic = top.read_table(tmp_path / "logic.txt")
    assert top.average_current(logic, 300e-9, 4100e-9) == pytest.approx(42e-6, rel=1e-6)
    logic["charge"] = -logic["charge"]
    with pytest.raises(TopError):
        top.average_current(logic, 300e-9, 4100e-9)


def test_calibration_replay_must_agree(tmp_path):
    calibration_folder(tmp_path, [1, 1, 0, 0, 0, 1, 1, 1], 3)
    (tmp_path / "replay.log").write_text(replay_line(2, True))
    with pytest.raises(TopError):
        calibrate(tmp_path)
    (tmp_path / "replay.log").write_text(replay_line(3, False))
    with pytest.raises(TopError):
        calibrate(tmp_path)
    (tmp_path / "replay.log").write_text("")
    with pytest.raises(TopError):
        calibrate(tmp_path)


# logic activity and power

def test_stimulus_known_answer(tmp_path, capsys):
    calibration_folder(tmp_path, [1, 1, 0, 0, 0, 1, 1, 1], 3)
    window = top.write_stimulus(tmp_path, VDD)
    # bias_en from 300 ns to the end of code 5's firings on the 1 ns grid
    stop = round(1100 + 120 * (CHECK_LEAD + 6 * LEAD))
    assert window == f"300000 {stop}000"
    assert (tmp_path / "window.txt").read_text().split() == ["300000", f"{stop}000"]
    events = [tuple(int(word) for word in line.split())
              for line in (tmp_path / "stimulus.txt").read_text().splitlines()]
    assert events == sorted(events)
    assert events[:5] == [(0, number, 0) for number in range(5)]
    assert (10000, 1, 1) in events and (30000, 1, 0) in events and (60000, 1, 1) in events
    assert (70000, 2, 1) in events and (370000, 2, 0) in events
    assert (5450000, 3, 1) in events and (5600000, 3, 0) in events
    rises = [at for at, number, level in events if number == 0 and level == 1]
    assert rises[:3] == [100000, 200000, 300000] and len(rises) == 57
    falls = [at for at, number, level in events if number == 0 and level == 0 and at > 0]
    assert falls[0] == 150000
    # cmp_out follows the record: the flush fails, the tone check passes, codes 0 and 1 fail
    cmp_out = [(at, level) for at, number, level in events if number == 4 and at > 0]
    code_0 = 1100 + 120 * CHECK_LEAD
    assert cmp_out[:4] == [(903000, 1), (1103000, 0), ((code_0 + 3) * 1000, 1),
                           ((code_0 + 120 * 2 * LEAD + 3) * 1000, 0)]
    assert f"{(stop - 300) // 100 + 1} clock edges" in capsys.readouterr().out


def test_stimulus_needs_a_clock(tmp_path):
    calibration_folder(tmp_path, [1, 1, 0, 0, 0, 1, 1, 1], 3)
    text = (tmp_path / "logic.txt").read_text().splitlines()
    index = text[0].split().index("v(clk)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[index] = "0"
    (tmp_path / "logic.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(TopError):
        top.write_stimulus(tmp_path, VDD)


def test_stimulus_needs_every_input(tmp_path):
    calibration_folder(tmp_path, [1, 1, 0, 0, 0, 1, 1, 1], 3)
    text = (tmp_path / "logic.txt").read_text().replace("v(cal_start)", "v(other)")
    (tmp_path / "logic.txt").write_text(text)
    with pytest.raises(TopError):
        top.write_stimulus(tmp_path, VDD)


def test_total_power_known_answer(tmp_path):
    path = tmp_path / "power.log"
    path.write_text(POWER_REPORT)
    assert top.read_total_power(path) == pytest.approx(20e-6, rel=1e-9)


@pytest.mark.parametrize("change", [
    ("Total                1.7", "Totals               1.7"),
    ("2.000000e-05 100.0%", "nan 100.0%"),
    ("2.000000e-05 100.0%", "4.000000e-05 100.0%"),
    ("1.700000e-05 2.999000e-06", "-1.700000e-05 2.999000e-06"),
    ("1.700000e-05 2.999000e-06", "1.7e-05x 2.999000e-06"),
    ("unannotated     0", "unannotated    12"),
    ("unannotated     0\n", ""),
])
def test_total_power_garbled(tmp_path, change):
    path = tmp_path / "power.log"
    path.write_text(POWER_REPORT.replace(*change))
    with pytest.raises(TopError):
        top.read_total_power(path)


def test_total_power_missing_or_twice(tmp_path):
    with pytest.raises(TopError):
        top.read_total_power(tmp_path / "power.log")
    path = tmp_path / "power.log"
    path.write_text(POWER_REPORT + POWER_REPORT)
    with pytest.raises(TopError):
        top.read_total_power(path)


# missing and garbled inputs

def test_missing_files(tmp_path):
    with pytest.raises(TopError):
        calibrate(tmp_path)
    with pytest.raises((TopError, OSError, ValueError)):
        top.sparams(tmp_path, 3)


def test_garbled_table(tmp_path):
    path = tmp_path / "logic.txt"
    path.write_text("time v(trim0)\n0 1\n1e-9 abc\n")
    with pytest.raises(TopError):
        top.read_table(path)
    path.write_text("time v(trim0)\n0 1\n1e-9\n")
    with pytest.raises(TopError):
        top.read_table(path)
    path.write_text("")
    with pytest.raises(TopError):
        top.read_table(path)


def test_no_firing_fails(tmp_path):
    calibration_folder(tmp_path, [1, 1, 0, 0, 0, 1, 1, 1], 3)
    text = (tmp_path / "logic.txt").read_text().splitlines()
    names = text[0].split()
    index = names.index("v(cmp_clk)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[index] = "0"
    (tmp_path / "logic.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(TopError):
        calibrate(tmp_path)


# s-parameter run

def sparam_folder(folder, slope_db=0.0):
    for code in range(8):
        iso = 30 - 3 * abs(code - 5)
        sparam_file(folder / f"sparam_code{code}.txt", iso, 2.0 + 0.1 * code, slope_db)
    scalar(folder / "vth_calibrate.txt", 0.45)
    scalar(folder / "vth_sparam.txt", 0.45)


@pytest.mark.parametrize("slope_db", [1.0, -1.0])
def test_sparams_known_answer(tmp_path, capsys, slope_db):
    sparam_folder(tmp_path, slope_db)
    figures = top.sparams(tmp_path, 3)
    # the worse band edge is 1 dB off the 2.4 GHz value whichever way it slopes
    worse = 1.0 if slope_db > 0 else 0.0
    assert figures["iso_db"] == pytest.approx(24 - worse, abs=1e-6)
    assert figures["iso_untrimmed_db"] == pytest.approx(27 - worse, abs=1e-6)
    assert figures["rx_il_db"] == pytest.approx(2.3 + worse, abs=1e-6)
    out = capsys.readouterr().out
    assert "best code 5; the chosen code 3 is not within one of it" in out


def test_sparams_other_draw_fails(tmp_path):
    sparam_folder(tmp_path)
    scalar(tmp_path / "vth_sparam.txt", 0.452)
    with pytest.raises(TopError):
        top.sparams(tmp_path, 4)


def test_garbled_threshold_fails(tmp_path):
    sparam_folder(tmp_path)
    (tmp_path / "vth_sparam.txt").write_text("0.45 0.46\n")
    with pytest.raises(TopError):
        top.sparams(tmp_path, 4)
    (tmp_path / "vth_sparam.txt").write_text("nan\n")
    with pytest.raises(TopError):
        top.sparams(tmp_path, 4)


def test_sparams_missing_code_fails(tmp_path):
    sparam_folder(tmp_path)
    (tmp_path / "sparam_code6.txt").unlink()
    with pytest.raises((TopError, OSError, ValueError)):
        top.sparams(tmp_path, 4)


def test_steps_missing_fails(tmp_path):
    calibration_folder(tmp_path, [1, 1, 0, 0, 0, 1, 1, 1], 3)
    (tmp_path / "steps.txt").unlink()
    with pytest.raises(TopError, match="steps.txt"):
        calibrate(tmp_path)


def test_calibration_command_line(tmp_path):
    calibration_folder(tmp_path, [1, 1, 0, 0, 0, 1, 1, 1], 3)
    figures = top.main(["calibration", str(tmp_path), "--vdd", str(VDD), "--power", str(tmp_path / "power.log"),
                        "--replay", str(tmp_path / "replay.log"), "--tone", str(F), "--step", str(STEP)])
    assert figures["route_db"] == pytest.approx(gain_db(0.24), abs=0.02)
