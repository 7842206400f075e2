import math
import os

import pytest

from arbmeas import loss_breakdown as lb
from arbmeas.loss_breakdown import BreakdownError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DECK = """* small deck
.subckt tx_ring ant tx na nb vss
Xs1 ant tx vss qwave z0=50
Xs2 tx na vss qwave z0=50
Xs3 na nb vss qwave z0=70.71
Xs4 nb ant vss qwave z0=70.71
Xtank1 na vss coil lval=7.5n
Xtank2 na vss coil lval=7.5n
Xtank3 nb vss coil lval=6n
Xtank4 nb vss coil lval=6n
.ends tx_ring
.subckt rx_branch ant rx r1 r2 vss
Xs5 ant r1 vss qwave z0=50 cb=0.81p
Xhalf r1 r2 vss qwave z0=35.36 ca=0.54p cb=0.43p
.ends rx_branch
.subckt arbringswitch ant tx rx tx_en trim0 trim1 trim2 bias_en cmp_clk tone_chk az_live cmp_out vdd vss
xcore na nb r1 r2 gate t0 t1 t2 vss sw_core
xsense rx tx bias_en cmp_clk tone_chk az_live cmp_out vdd vss cal_sense
.ends arbringswitch
.param code=0
Vant ant 0 dc 0 ac 1 portnum 1 z0 50
Vtx tx 0 dc 0 ac 0 portnum 2 z0 50
Vrx rx 0 dc 0 ac 0 portnum 3 z0 50
.control
sp lin 21 2.4G 2.5G
.endc
.end
"""


def quiet_vectors():
    names = [name.lower() for name in lb.VECTORS + lb.coil_vectors(lb.coil_values(DECK))]
    return {name: 0j for name in names}


def test_power_sign_and_phase():
    assert lb.power(2.0, 1.0) == pytest.approx(1.0)
    assert lb.power(1.0, 1j) == pytest.approx(0.0)
    assert lb.power(1.0, -1.0) == pytest.approx(-0.5)


def test_coil_values_from_deck():
    coils = lb.coil_values(DECK)
    assert coils["xring.xs1"] == pytest.approx(50 / 12)
    assert coils["xring.xs3"] == pytest.approx(70.71 / 12)
    assert coils["xrx.xhalf"] == pytest.approx(35.36 / 12)
    assert coils["xring.xtank1"] == pytest.approx(2 * math.pi * 2.45e9 * 7.5e-9 / 12)
    assert coils["xring.xtank3"] == pytest.approx(2 * math.pi * 2.45e9 * 6e-9 / 12)


def test_known_powers():
    vectors = quiet_vectors()
    # 2 V behind 50 ohm into 1 V at ant: 20 mA, every available watt taken in
    vectors["v(src)"] = 2.0
    vectors["v(ant)"] = 1.0
    vectors["v(rx)"] = 0.5
    vectors["v(xdut.xring.xtank1.mid)"] = 0.1
    vectors["v(xdut.na)"] = 1.0
    vectors["i(v.xdut.vcore_na)"] = 0.002
    vectors["i(vfix_shunt)"] = -0.0005
    vectors["i(vfix_trim1)"] = -0.0003
    # section coils ending at ant and na carry no drop
    vectors["v(xdut.xring.xs4.xline.mid)"] = 1.0
    vectors["v(xdut.xring.xs2.xline.mid)"] = 1.0
    coils = lb.coil_values(DECK)
    result = lb.breakdown(vectors, coils)
    assert result["available"] == pytest.approx(0.01)
    assert result["incident"] == pytest.approx(0.01)
    assert result["rx"] == pytest.approx(0.0025)

    table = lb.groups(result)
    assert table["ring section coils (S1 to S4)"] == pytest.approx(0.0)
    assert table["mismatch at ant"] == pytest.approx(0.0)
    assert table["tank coils"] == pytest.approx(0.5 * 0.01 / coils["xring.xtank1"])
    assert table["off ring shunts"] == pytest.approx(0.0005)
    assert table["trim banks"] == pytest.approx(0.0003)
    assert table["straps, returns and gate networks"] == pytest.approx(0.001 - 0.0008)

    # the section coil reads its drop from mid to the far end, here the tx port
    vectors["v(xdut.xring.xs1.xline.mid)"] = 0.3
    vectors["v(tx)"] = 0.1
    table = lb.groups(lb.breakdown(vectors, coils))
    assert table["ring section coils (S1 to S4)"] == pytest.approx(0.5 * 0.04 / coils["xring.xs1"])
    assert table["leakage to the tx port"] == pytest.approx(0.5 * 0.01 / 50)


def test_mismatch_when_reflected():
    vectors = quiet_vectors()
    vectors["v(src)"] = 2.0
    vectors["v(ant)"] = 0.5
    result = lb.breakdown(vectors, lb.coil_values(DECK))
    # 0.5 V across 25 ohm of load: 10 mW available, 0.5 * 0.5 * 0.03 taken in
    assert lb.groups(result)["mismatch at ant"] == pytest.approx(0.01 - 0.0075)


def test_missing_vector():
    vectors = quiet_vectors()
    del vectors["i(v.xdut.vcore_nb)"]
    with pytest.raises(BreakdownError):
        lb.breakdown(vectors, lb.coil_values(DECK))


def test_build_deck_terminates_and_senses():
    generator = lb.load_generator(ROOT)
    text = lb.build_deck(DECK, generator, 5)
    assert ".param code=5" in text
    assert "Rant src ant 50" in text and "Rtx tx 0 50" in text and "Rrx rx 0 50" in text
    assert "portnum" not in text
    assert "xcore na_c nb_c r1_c r2_c gate" in text
    assert "vcore_na na na_c 0" in text and "vtap_rx rx rx_t 0" in text
    assert "ac lin 1 2.45e+09 2.45e+09" in text
    # code 5 turns bits 0 and 2 on in the fixtures
    assert "vfix_gate0 ft0_g 0 dc {vdd}" in text
    assert "vfix_gate1 ft1_g 0 dc {0}" in text
    assert "vfix_gate2 ft2_g 0 dc {vdd}" in text
    units = sum(generator.TRIM_UNITS)
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == units


def test_build_deck_needs_its_lines():
    generator = lb.load_generator(ROOT)
    with pytest.raises(BreakdownError):
        lb.build_deck(DECK.replace("Vtx tx 0", "Vtx tx2 0"), generator, 1)
    with pytest.raises(BreakdownError):
        lb.build_deck(DECK, generator, 8)
    with pytest.raises(BreakdownError):
        lb.coil_values(DECK.replace("Xtank2 na vss coil lval=7.5n\n", ""))


def test_read_vectors(tmp_path):
    path = tmp_path / "breakdown.dat"
    path.write_text("frequency v(ant) v(ant) i(vfix_rx1) i(vfix_rx1)\n2.45e9 0.5 -0.25 1e-3 0\n")
    vectors = lb.read_vectors(path)
    assert vectors["v(ant)"] == complex(0.5, -0.25)
    assert vectors["i(vfix_rx1)"] == complex(1e-3, 0)


@pytest.mark.parametrize("text", [
    "",
    "frequency v(ant) v(ant)\n",
    "frequency v(ant) v(tx)\n2.45e9 1 0\n",
    "frequency v(ant) v(ant)\n2.45e9 1 oops\n",
    "frequency v(ant) v(ant)\n2.45e9 1 0\n2.5e9 1 0\n",
])
def test_garbled_vectors(tmp_path, text):
    path = tmp_path / "breakdown.dat"
    path.write_text(text)
    with pytest.raises(BreakdownError):
        lb.read_vectors(path)
