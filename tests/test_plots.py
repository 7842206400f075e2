import numpy as np
import pytest

from arbmeas import plots
from arbmeas.plots import PlotError

FREQUENCY = 2.45e9


def write_level(folder, source, antenna):
    folder.mkdir(parents=True)
    time = np.arange(0, 10e-9, 2e-12)
    phase = 2 * np.pi * FREQUENCY * time
    lines = ["time v(pa) v(ant)"]
    lines += [f"{t:.9e} {source * np.sin(p):.9e} {antenna * np.sin(p - 0.3):.9e}" for t, p in zip(time, phase)]
    (folder / "compression_level.dat").write_text("\n".join(lines) + "\n")


def test_compression_points_known_gain(tmp_path):
    # 0.4 V at the antenna from 1 V open circuit into 50 ohm is 20 log 0.8 of transducer gain
    write_level(tmp_path / "tt_pa_dbm_20.0", 6.3, 0.4 * 6.3 * 0.99)
    write_level(tmp_path / "tt_pa_dbm_0.0", 0.63, 0.4 * 0.63)
    write_level(tmp_path / "tt_pa_dbm_10.0", 2.0, 0.4 * 2.0)
    points = plots.compression_points(str(tmp_path), "tt")
    assert [level for level, _ in points] == [0.0, 10.0, 20.0]
    assert points[0][1] == pytest.approx(20 * np.log10(0.8), abs=1e-3)
    assert points[2][1] == pytest.approx(20 * np.log10(0.8 * 0.99), abs=1e-3)


def test_compression_needs_levels(tmp_path):
    write_level(tmp_path / "tt_pa_dbm_0.0", 0.63, 0.25)
    with pytest.raises(PlotError):
        plots.compression_points(str(tmp_path), "tt")


def test_missing_corner_fails(tmp_path):
    with pytest.raises(PlotError):
        plots.corner_folder(str(tmp_path), "ss_hot")
