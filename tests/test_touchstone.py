import numpy as np
import pytest
import skrf

from arbmeas import touchstone
from arbmeas.touchstone import TouchstoneError
from tests.test_sparams import three_port, write_wrdata


def make_runs(tmp_path, corners):
    tx = tmp_path / "sparam_tx"
    rx = tmp_path / "sparam_rx"
    for corner in corners:
        (tx / corner).mkdir(parents=True)
        write_wrdata(tx / corner / "sparam_tx.dat", three_port([-1.0, -2.0, -1.5], [-30.0, -27.0, -35.0]))
        (rx / corner).mkdir(parents=True)
        for code in range(8):
            write_wrdata(rx / corner / f"sparam_rx_code{code}.dat",
                         three_port([-20.0 - code, -21.0, -22.0], [-2.0, -2.5, -3.0]))
    return str(tx), str(rx)


def test_files_read_back(tmp_path):
    tx, rx = make_runs(tmp_path, ["tt"])
    paths = touchstone.export(tx, rx, str(tmp_path / "out"), "run abc", corners=["tt"])
    assert len(paths) == 9
    network = skrf.Network(str(tmp_path / "out" / "arbringswitch_rx_tt_code5.s3p"))
    assert network.nports == 3
    # S12 is ant from tx, and S21 is kept distinct from it
    assert np.isclose(20 * np.log10(abs(network.s[0, 0, 1])), -25.0, atol=1e-6)
    assert np.isclose(20 * np.log10(abs(network.s[0, 1, 0])), -6.0, atol=1e-6)
    assert "receive mode, trim code 5, tt" in (tmp_path / "out" / "arbringswitch_rx_tt_code5.s3p").read_text()


def test_missing_code_fails(tmp_path):
    tx, rx = make_runs(tmp_path, ["tt"])
    (tmp_path / "sparam_rx" / "tt" / "sparam_rx_code7.dat").unlink()
    with pytest.raises(TouchstoneError):
        touchstone.export(tx, rx, str(tmp_path / "out"), "run abc", corners=["tt"])


def test_garbled_run_fails(tmp_path):
    tx, rx = make_runs(tmp_path, ["tt"])
    (tmp_path / "sparam_tx" / "tt" / "sparam_tx.dat").write_text("frequency s_1_1\n1 2\n")
    with pytest.raises(ValueError):
        touchstone.export(tx, rx, str(tmp_path / "out"), "run abc", corners=["tt"])
