import math

import numpy as np
import pytest

from arbmeas import model
from arbmeas.model import ModelError

OMEGA = 2 * math.pi * 2.45e9


def write_currents(path, currents, frequency=2.45e9):
    header = "frequency " + " ".join(f"i({port}) i({port})" for port in model.PORTS)
    values = [f"{frequency:.12e}"]
    for current in currents:
        values += [f"{current.real:.12e}", f"{current.imag:.12e}"]
    path.write_text(header + "\n" + " ".join(values) + "\n")


def write_matrix(folder, prefix, matrix):
    for column, port in enumerate(model.PORTS):
        write_currents(folder / f"{prefix}_{port}.txt", -matrix[:, column])


def write_dc(folder, port, voltage, current):
    lines = [f"v-sweep i({port})"]
    lines += [f"{v:.12e} {-i:.12e}" for v, i in zip(voltage, current)]
    (folder / f"core_dc_{port}.txt").write_text("\n".join(lines) + "\n")


def node_matrix(diagonal, coupling=0.0):
    matrix = np.full((4, 4), coupling, dtype=complex)
    np.fill_diagonal(matrix, diagonal)
    return matrix


def test_admittance_known_matrix_and_sign(tmp_path):
    matrix = np.array([[1 + 2j, 0.1, 0.2j, 0.3],
                       [0.4, 5 - 1j, 0.5, 0.6j],
                       [0.7, 0.8, 9 + 3j, 1.1],
                       [1.2j, 1.3, 1.4, 2 + 0.5j]]) * 1e-3
    write_matrix(tmp_path, "core_rx_code0", matrix)
    np.testing.assert_allclose(model.admittance(tmp_path, "core_rx_code0"), matrix, rtol=1e-9)


def test_admittance_wrong_frequency_and_missing_file(tmp_path):
    write_matrix(tmp_path, "core_tx", node_matrix([1.0] * 4))
    write_currents(tmp_path / "core_tx_vnb.txt", np.ones(4), frequency=2.4e9)
    with pytest.raises(ModelError, match="2.45"):
        model.admittance(tmp_path, "core_tx")
    (tmp_path / "core_tx_vnb.txt").unlink()
    with pytest.raises(ModelError, match="cannot read"):
        model.admittance(tmp_path, "core_tx")


def test_garbled_columns_fail(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("frequency i(vna) i(vna)\n2.45e9 1.0 nan\n")
    with pytest.raises(ModelError, match="non-finite"):
        model.read_columns(path)
    path.write_text("frequency i(vna) i(vna)\n2.45e9 1.0\n")
    with pytest.raises(ModelError, match="rows"):
        model.read_columns(path)
    path.write_text("frequency i(vna) i(vna)\n2.45e9 1.0 abc\n")
    with pytest.raises(ModelError):
        model.read_columns(path)


def test_current_limit_recovers_isat():
    voltage = np.linspace(0, 1.8, 91)
    current = 0.2 * np.tanh(voltage / (2.0 * 0.2))
    assert model.current_limit(voltage, current, 2.0, 1.8) == pytest.approx(0.2, rel=2e-3)

    # only 0 to v_max is fitted, so a curve that changes above it does not move the result
    bent = np.where(voltage > 1.0, current + (voltage - 1.0), current)
    assert model.current_limit(voltage, bent, 2.0, 1.0) == pytest.approx(0.2, rel=2e-3)


def test_current_limit_needs_current():
    voltage = np.linspace(0, 1.8, 10)
    with pytest.raises(ModelError):
        model.current_limit(voltage, -voltage, 2.0, 1.8)
    with pytest.raises(ModelError):
        model.current_limit(voltage[:2], voltage[:2], 2.0, 1.8)


def synthetic_core(folder, coupling=0.0):
    # node values; na and nb carry two units, r1 and r2 one
    base_c = {"na": 1.2e-12, "nb": 1.0e-12, "r1": 0.7e-12, "r2": 0.05e-12}
    base_g = {"na": 160e-6, "nb": 140e-6, "r1": 50e-6, "r2": 13e-6}
    bit_c = (180e-15, 360e-15, 720e-15)
    bit_g = (130e-6, 260e-6, 540e-6)
    for code in model.CODES:
        diagonal = []
        for node in model.NODES:
            c, g = base_c[node], base_g[node]
            if node in model.TRIM_NODES:
                for bit in model.BITS:
                    if code >> bit & 1:
                        c += bit_c[bit]
                        g += bit_g[bit]
            diagonal.append(g + 1j * OMEGA * c)
        write_matrix(folder, f"core_rx_code{code}", node_matrix(diagonal, coupling))
    write_matrix(folder, "core_tx", node_matrix([1 / 1.0 + 0.02j, 1 / 1.1, 1 / 1.2, 1 / 15.0]))
    voltage = np.linspace(0, 1.8, 91)
    for port, isat, ron in zip(model.PORTS, (0.4, 0.36, 0.3, 0.02), (1.0, 1.1, 1.2, 15.0)):
        write_dc(folder, port, voltage, isat * np.tanh(voltage / (ron * isat)))


def test_characterize_unit_values(tmp_path):
    synthetic_core(tmp_path, coupling=1e-5)
    parameters, residual, coupling = model.characterize(tmp_path, 1.8)

    na = parameters["na"]
    assert na["ron"] == pytest.approx(2.0, rel=1e-6)
    assert na["isat"] == pytest.approx(0.2, rel=3e-3)
    assert na["coff"] == pytest.approx(0.6e-12, rel=1e-6)
    assert na["goff"] == pytest.approx(80e-6, rel=1e-6)
    assert na["ctrim0"] == pytest.approx(90e-15, rel=1e-6)
    assert na["ctrim2"] == pytest.approx(360e-15, rel=1e-6)
    assert na["gtrim1"] == pytest.approx(130e-6, rel=1e-6)
    assert parameters["nb"]["ron"] == pytest.approx(2.2, rel=1e-6)

    r1 = parameters["r1"]
    assert r1["ron"] == pytest.approx(1.2, rel=1e-6)
    assert r1["isat"] == pytest.approx(0.3, rel=3e-3)
    assert r1["coff"] == pytest.approx(0.7e-12, rel=1e-6)
    assert "ctrim0" not in r1

    assert residual < 1e-9
    assert coupling > 0


def test_superposition_error_seen(tmp_path):
    synthetic_core(tmp_path)
    # code 7 with an extra 5 percent of capacitance at na breaks the bit sum there
    matrix = model.admittance(tmp_path, "core_rx_code7")
    matrix[0, 0] = matrix[0, 0].real + 1.05j * matrix[0, 0].imag
    write_matrix(tmp_path, "core_rx_code7", matrix)
    _, residual, _ = model.characterize(tmp_path, 1.8)
    assert 0.04 < residual < 0.06


def test_negative_off_capacitance_fails(tmp_path):
    synthetic_core(tmp_path)
    matrix = model.admittance(tmp_path, "core_rx_code0")
    matrix[2, 2] = matrix[2, 2].conjugate()
    write_matrix(tmp_path, "core_rx_code0", matrix)
    with pytest.raises(ModelError, match="r1"):
        model.characterize(tmp_path, 1.8)


def test_parameter_file(tmp_path):
    synthetic_core(tmp_path)
    parameters, _, _ = model.characterize(tmp_path, 1.8)
    path = tmp_path / "model_params.spice"
    model.write_parameters(path, parameters)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("*")
    values = dict(line.split()[1].split("=") for line in lines[1:])
    assert len(values) == 2 * 10 + 2 * 4
    assert float(values["unit_na_ron"]) == pytest.approx(2.0, rel=1e-6)
    assert float(values["unit_r2_coff"]) == pytest.approx(0.05e-12, rel=1e-6)


def write_sparams(path, s21, frequency=2.45e9):
    s = np.full((3, 3), 0.1 + 0.05j, dtype=complex)
    s[1, 0] = s21
    s[0, 1] = 0.5  # S12 kept apart from S21
    names = [f"s_{i}_{j}" for i in range(1, 4) for j in range(1, 4)]
    values = [f"{frequency:.12e}"]
    for i in range(3):
        for j in range(3):
            values += [f"{s[i, j].real:.12e}", f"{s[i, j].imag:.12e}"]
    path.write_text("frequency " + " ".join(f"{n} {n}" for n in names) + "\n" + " ".join(values) + "\n")


def test_isolation_reads_s21(tmp_path):
    path = tmp_path / "ring.txt"
    write_sparams(path, 10 ** (-25 / 20) * np.exp(1j * 0.7))
    assert model.isolation_db(path) == pytest.approx(25.0, abs=1e-6)


@pytest.mark.parametrize("core, model_view, code, error", [
    ({0: 20.0, 1: 30.0}, {0: 20.5, 1: 28.8}, 1, -1.2),
    ({0: 30.0, 1: 20.0}, {0: 28.8, 1: 20.5}, 0, -1.2),
    ({0: 20.0, 1: 30.0}, {0: 21.2, 1: 29.5}, 0, 1.2),
    ({0: 30.0, 1: 20.0}, {0: 29.5, 1: 21.2}, 1, 1.2),
])
def test_agreement_worst_either_order(core, model_view, code, error):
    errors, worst = model.agreement(core, model_view)
    assert worst == code
    assert errors[worst] == pytest.approx(error)


def test_agreement_needs_same_codes():
    with pytest.raises(ModelError):
        model.agreement({0: 20.0, 1: 21.0}, {0: 20.0})


def test_compare_whole_folder(tmp_path):
    for code in model.CODES:
        write_sparams(tmp_path / f"ring_core_code{code}.txt", 10 ** (-(10 + code) / 20))
        write_sparams(tmp_path / f"ring_model_code{code}.txt", 10 ** (-(10 + code + (0.7 if code == 5 else 0.1)) / 20))
    core, _, errors, worst = model.compare(tmp_path)
    assert core[3] == pytest.approx(13.0, abs=1e-6)
    assert worst == 5
    assert errors[5] == pytest.approx(0.7, abs=1e-6)

    assert model.main(["compare", str(tmp_path)]) == 0
    (tmp_path / "ring_model_code6.txt").unlink()
    assert model.main(["compare", str(tmp_path)]) == 1
