import pytest

from arbmeas import crossings
from arbmeas.crossings import CrossingsError


def passing():
    return {"applied": 3, "edge": False, "best": 3, "rx_iso": 23.0, "rx_il": 2.8, "rx_iso_best": 23.0,
            "tx_il": 2.0, "tx_iso": 40.0, "comp20": 0.3, "comp24": 0.9, "settle": 12.0, "rise": 12.0, "fall": 8.0}


def test_no_misses():
    assert crossings.misses(passing()) == []


@pytest.mark.parametrize("name, value", [
    ("tx_il", 2.51), ("rx_il", 3.01), ("comp20", 1.01), ("settle", 50.1),
    ("tx_iso", 24.9), ("rx_iso", 19.9),
])
def test_each_limit_side(name, value):
    figures = passing()
    figures[name] = value
    assert crossings.misses(figures) == [name]


def test_limits_are_not_swapped():
    # a large isolation and a small loss are both fine
    figures = passing()
    figures.update(tx_iso=60.0, rx_iso=30.0, tx_il=0.5, rx_il=0.5)
    assert crossings.misses(figures) == []


def test_edge_is_a_miss():
    figures = passing()
    figures["edge"] = True
    assert crossings.misses(figures) == ["range"]


def test_missing_run(tmp_path):
    with pytest.raises(CrossingsError):
        crossings.case_figures(str(tmp_path), "ff_cold")


def test_markdown_lists_misses():
    figures = passing()
    figures["rx_il"] = 3.2
    text = crossings.markdown([("ff_cold", "ff, res and cap low, -25 C, 1.98 V", figures)], "make crossings", "2026-12-23", "commit abc")
    assert "| ff_cold |" in text
    assert "| rx_il |" in text
    assert "3.20" in text
