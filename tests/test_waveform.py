import numpy as np
import pytest

from arbmeas import post_compression, post_switching, waveform
from arbmeas.waveform import WaveformError

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY


def uneven_time(t_stop, step=4e-12, seed=1):
    # ngspice steps are uneven, so the tests are too
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(t_stop / step * 1.2))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= t_stop]


def write_columns(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def tone(time, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * FREQUENCY * time + phase)


# amplitude

def test_amplitude_of_known_tone():
    time = uneven_time(10e-9)
    signal = 0.2 + tone(time, 0.7) + 0.05 * np.sin(4 * np.pi * FREQUENCY * time)
    value = waveform.amplitude(time, signal, FREQUENCY, 2e-9, 2e-9 + 10 * PERIOD)
    assert value == pytest.approx(0.7, rel=2e-3)


def test_amplitude_needs_whole_periods():
    time = uneven_time(10e-9)
    with pytest.raises(WaveformError):
        waveform.amplitude(time, tone(time, 1.0), FREQUENCY, 2e-9, 2e-9 + 2.5 * PERIOD)
    with pytest.raises(WaveformError):
        waveform.amplitude(time, tone(time, 1.0), FREQUENCY, 8e-9, 8e-9 + 10 * PERIOD)


def test_gain_and_compression_signs():
    assert waveform.gain_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-4)
    assert waveform.compression_db(-2.0, -3.0) == pytest.approx(1.0)
    assert waveform.compression_db(-3.0, -2.0) == pytest.approx(-1.0)
    with pytest.raises(WaveformError):
        waveform.gain_db(0.0, 1.0)


# edges and settling

def test_crossing_picks_the_asked_edge():
    time = np.linspace(0, 30e-9, 3001)
    level = np.where((time > 5e-9) & (time < 20e-9), 1.8, 0.0)
    assert waveform.crossing_time(time, level, 0.9, "rise") == pytest.approx(5e-9, abs=2e-11)
    assert waveform.crossing_time(time, level, 0.9, "fall") == pytest.approx(20e-9, abs=2e-11)
    with pytest.raises(WaveformError):
        waveform.crossing_time(time, level, 0.9, "rise", after=10e-9)


def envelope_record(shape, t_stop=60e-9):
    time = uneven_time(t_stop)
    return time, tone(time, 1.0) * shape(time)


def test_settle_rising_envelope():
    tau, t_edge = 5e-9, 10e-9
    rising = lambda t: np.where(t > t_edge, 1 - 0.99 * np.exp(-(t - t_edge) / tau), 0.01)
    time, signal = envelope_record(rising)
    centres, amplitudes = waveform.envelope(time, signal, FREQUENCY)
    expected = tau * np.log(0.99 / (1 - 10 ** (-1 / 20)))
    assert waveform.settle_time(centres, amplitudes, t_edge) == pytest.approx(expected, abs=1.5 * PERIOD)


def test_settle_falling_envelope():
    tau, t_edge = 5e-9, 10e-9
    start = 10 ** (6 / 20) - 1
    falling = lambda t: np.where(t > t_edge, 1 + start * np.exp(-(t - t_edge) / tau), 1 + start)
    time, signal = envelope_record(falling)
    centres, amplitudes = waveform.envelope(time, signal, FREQUENCY)
    expected = tau * np.log(start / (10 ** (1 / 20) - 1))
    assert waveform.settle_time(centres, amplitudes, t_edge) == pytest.approx(expected, abs=1.5 * PERIOD)


def test_settle_needs_a_flat_end():
    rising = lambda t: 1 - 0.9 * np.exp(-t / 40e-9)
    time, signal = envelope_record(rising)
    centres, amplitudes = waveform.envelope(time, signal, FREQUENCY)
    with pytest.raises(WaveformError):
        waveform.settle_time(centres, amplitudes, 5e-9)


# file reading

@pytest.mark.parametrize("text", [
    "",
    "time v(ant)\n",
    "time v(ant)\n0 1\n1e-12 x\n",
    "time v(ant)\n0 1\n1e-12\n",
    "time v(ant)\n1e-12 1\n0 2\n",
    "time time\n0 1\n1e-12 2\n",
])
def test_garbled_waveform_raises(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(WaveformError):
        waveform.read_wrdata(path)


def test_missing_waveform_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        waveform.read_wrdata(tmp_path / "absent.dat")


# bench post-processing on synthetic records

def write_compression(folder, gains):
    time = uneven_time(10e-9)
    for label, gain in gains.items():
        write_columns(folder / f"compression_{label}.dat",
                      {"time": time, "v(pa)": tone(time, 2.0), "v(ant)": tone(time, 2.0 * gain, 1.9)})


def test_compression_figures(tmp_path):
    write_compression(tmp_path, {"0dbm": 0.5, "20dbm": 0.45, "24dbm": 0.55})
    figures = post_compression.figures(tmp_path)
    assert figures["comp20_db"] == pytest.approx(-20 * np.log10(0.9), abs=0.01)
    assert figures["comp24_db"] == pytest.approx(-20 * np.log10(1.1), abs=0.01)


def test_compression_missing_level(tmp_path):
    write_compression(tmp_path, {"0dbm": 0.5, "20dbm": 0.45})
    with pytest.raises(FileNotFoundError):
        post_compression.figures(tmp_path)


def write_edge(path, rising_control, output, t_edge, tau):
    time = uneven_time(60e-9)
    high = time > t_edge
    control = np.where(high == rising_control, 1.8, 0.0)
    shape = np.where(high, 1 - 0.99 * np.exp(-(time - t_edge) / tau), 0.01)
    write_columns(path, {"time": time, "v(tx_en)": control, output: tone(time, 0.3) * shape})


@pytest.mark.parametrize("rise_tau, fall_tau", [(2e-9, 6e-9), (6e-9, 2e-9)])
def test_switching_takes_the_worse_edge(tmp_path, rise_tau, fall_tau):
    write_edge(tmp_path / "switching_rise.dat", True, "v(ant)", 5e-9, rise_tau)
    write_edge(tmp_path / "switching_fall.dat", False, "v(rx)", 5e-9, fall_tau)
    judged, detail = post_switching.figures(tmp_path)
    factor = np.log(0.99 / (1 - 10 ** (-1 / 20)))
    assert judged["settle_ns"] == pytest.approx(max(rise_tau, fall_tau) * factor * 1e9, abs=0.6)
    assert detail["rise_ns"] == pytest.approx(rise_tau * factor * 1e9, abs=0.6)


def test_switching_edge_in_the_wrong_direction(tmp_path):
    write_edge(tmp_path / "switching_rise.dat", True, "v(ant)", 5e-9, 2e-9)
    write_edge(tmp_path / "switching_fall.dat", True, "v(rx)", 5e-9, 2e-9)
    with pytest.raises(WaveformError):
        post_switching.figures(tmp_path)
