import numpy as np
import pytest

from arbmeas.sparams import WrdataError, band_db, read_wrdata

FREQUENCY = np.array([2.4e9, 2.45e9, 2.5e9])


def write_wrdata(path, s):
    ports = s.shape[1]
    names = [f"s_{i}_{j}" for i in range(1, ports + 1) for j in range(1, ports + 1)]
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    lines = [header]
    for k, f in enumerate(FREQUENCY):
        values = [f"{f:.8e}"]
        for i in range(ports):
            for j in range(ports):
                values += [f"{s[k, i, j].real:.8e}", f"{s[k, i, j].imag:.8e}"]
        lines.append(" ".join(values))
    path.write_text("\n".join(lines) + "\n")


def from_db(decibels, degrees=0.0):
    return 10 ** (np.asarray(decibels) / 20) * np.exp(1j * np.radians(degrees))


def three_port(s21_db, s31_db):
    s = np.full((3, 3, 3), from_db(-40.0), dtype=complex)
    s[:, 0, 1] = from_db(s21_db, 30)      # S12, ant from tx
    s[:, 1, 0] = from_db(-6.0, -60)       # S21 kept distinct from S12
    s[:, 2, 0] = from_db(s31_db, 120)
    return s


def test_three_port_known_values(tmp_path):
    path = tmp_path / "three.dat"
    s = three_port([-1.0, -2.0, -1.5], [-30.0, -27.0, -35.0])
    write_wrdata(path, s)
    network = read_wrdata(path)

    assert network.nports == 3
    np.testing.assert_allclose(network.s, s, rtol=1e-6)
    assert band_db(network, 1, 2) == pytest.approx(-2.0, abs=1e-6)
    assert band_db(network, 1, 2, worst="max") == pytest.approx(-1.0, abs=1e-6)
    assert band_db(network, 2, 1) == pytest.approx(-6.0, abs=1e-6)
    assert band_db(network, 3, 1, worst="max") == pytest.approx(-27.0, abs=1e-6)


@pytest.mark.parametrize("values, lowest, highest", [
    ([-3.0, -1.0, -2.0], -3.0, -1.0),
    ([-1.0, -2.0, -3.0], -3.0, -1.0),
    ([-2.0, -3.0, -1.0], -3.0, -1.0),
])
def test_worst_in_any_position(tmp_path, values, lowest, highest):
    path = tmp_path / "order.dat"
    write_wrdata(path, three_port(values, [-30.0] * 3))
    network = read_wrdata(path)
    assert band_db(network, 1, 2, worst="min") == pytest.approx(lowest, abs=1e-6)
    assert band_db(network, 1, 2, worst="max") == pytest.approx(highest, abs=1e-6)


def test_two_port_and_sub_band(tmp_path):
    path = tmp_path / "two.dat"
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = from_db([-0.5, -0.7, -3.0])
    write_wrdata(path, s)
    network = read_wrdata(path)
    assert network.nports == 2
    assert band_db(network, 2, 1, f_lo=2.4e9, f_hi=2.45e9) == pytest.approx(-0.7, abs=1e-6)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize("text", [
    "",
    "frequency s_1_1 s_1_1\n",
    "frequency s_1_1 s_1_1 s_1_2 s_1_2 s_2_1 s_2_1\n2.4e9 1 0 1 0 1 0\n",
    "frequency s_1_1 s_1_1\n2.4e9 0.1 nan\n",
    "frequency s_1_1 s_1_1\n2.4e9 0.1 0.2\n2.5e9 0.1\n",
    "frequency s_1_1 s_1_1\n2.4e9 0.1 x\n",
    "frequency s_1_1 s_1_2\n2.4e9 0.1 0.2\n",
    "time v(a) v(a)\n2.4e9 0.1 0.2\n",
])
def test_garbled_input_raises(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(WrdataError):
        read_wrdata(path)


def test_band_outside_sweep_raises(tmp_path):
    path = tmp_path / "three.dat"
    write_wrdata(path, three_port([-1.0] * 3, [-30.0] * 3))
    network = read_wrdata(path)
    with pytest.raises(ValueError):
        band_db(network, 1, 2, f_lo=2.3e9)
    with pytest.raises(ValueError):
        band_db(network, 4, 1)
    with pytest.raises(ValueError):
        band_db(network, 1, 2, worst="mean")


# bench post-processing

def test_transmit_figures(tmp_path):
    from arbmeas import post_sparam_tx

    write_wrdata(tmp_path / "sparam_tx.dat", three_port([-1.9, -1.7, -1.8], [-44.0, -40.0, -42.0]))
    figures = post_sparam_tx.figures(tmp_path / "sparam_tx.dat")
    assert figures["il_db"] == pytest.approx(1.9, abs=1e-6)
    assert figures["iso_db"] == pytest.approx(40.0, abs=1e-6)


def test_transmit_figures_need_three_ports(tmp_path):
    from arbmeas import post_sparam_tx

    write_wrdata(tmp_path / "sparam_tx.dat", np.zeros((3, 2, 2), dtype=complex) + 0.1)
    with pytest.raises(ValueError):
        post_sparam_tx.figures(tmp_path / "sparam_tx.dat")


def write_codes(folder, isolation_db):
    for code, isolation in enumerate(isolation_db):
        s = np.full((3, 3, 3), from_db(-30.0), dtype=complex)
        s[:, 1, 0] = from_db([-isolation - 1.0, -isolation, -isolation - 2.0])
        s[:, 2, 0] = from_db([-2.5, -2.6 - 0.1 * code, -2.4])
        write_wrdata(folder / f"sparam_rx_code{code}.dat", s)


@pytest.mark.parametrize("isolation, best", [
    ([14, 17, 20, 23, 22, 19, 16, 13], 3),
    ([13, 16, 19, 22, 23, 20, 17, 14], 4),
    ([10, 10, 24, 10, 10, 24, 10, 10], 2),
])
def test_receive_best_code(tmp_path, isolation, best):
    from arbmeas import post_sparam_rx

    write_codes(tmp_path, isolation)
    figures = post_sparam_rx.figures(tmp_path)
    assert figures["best_code"] == best
    assert figures[f"iso_code{best}_db"] == pytest.approx(isolation[best], abs=1e-6)
    assert figures["rxil_code7_db"] == pytest.approx(3.3, abs=1e-6)


def test_receive_missing_code(tmp_path):
    from arbmeas import post_sparam_rx

    write_codes(tmp_path, [14, 17, 20, 23, 22, 19, 16, 13])
    (tmp_path / "sparam_rx_code5.dat").unlink()
    with pytest.raises(FileNotFoundError):
        post_sparam_rx.figures(tmp_path)
