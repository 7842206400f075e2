import math

import pytest

from arbmeas import tone_check
from arbmeas.tone_check import CheckError, check_rates, over_offset, passes, phi


def test_one_firing_is_the_firing():
    assert passes(0.3, 1, 1) == pytest.approx(0.3)
    assert passes(0.3, 1, 9) == pytest.approx(0.3)


def test_two_firings_with_a_lead_of_two():
    # pass, pass; any split of the first two goes to the cap and fails
    assert passes(0.6, 2, 2) == pytest.approx(0.36)
    # after a split the third and fourth must both pass
    assert passes(0.6, 2, 4) == pytest.approx(0.36 + 2 * 0.6 * 0.4 * 0.36)


def test_long_cap_is_the_gamblers_ruin():
    p, lead = 0.3, 3
    ruin = 1 / (1 + ((1 - p) / p) ** lead)
    assert passes(p, lead, 400) == pytest.approx(ruin, rel=1e-9)
    assert passes(1 - p, lead, 400) == pytest.approx(1 - ruin, rel=1e-9)


def test_a_cap_without_a_lead_fails():
    # alternate outcomes never lead, so a fair coin at a short cap passes less than half
    assert passes(0.5, 3, 5) < 0.5
    assert passes(0.5, 3, 400) == pytest.approx(0.5, rel=1e-9)


def test_offset_integral_of_one_firing():
    # the mean of Phi((a + o) / s) over o ~ N(0, t) is Phi(a / sqrt(s^2 + t^2))
    a, s, t = 1.2, 1.0, 0.7
    value = over_offset(lambda offset: phi((a + offset) / s), t)
    assert value == pytest.approx(phi(a / math.hypot(s, t)), rel=1e-6)
    assert over_offset(lambda offset: phi((a + offset) / s), 0.0) == pytest.approx(phi(a))


def test_check_rates_of_one_firing():
    no_tone, refused = check_rates(1, 1, noise_mv=2.0, step_mv=1.0, reference_mv=3.0, offset_mv=0.5)
    spread = math.hypot(2.0, 0.5)
    assert no_tone == pytest.approx(phi(-1.0 / spread), rel=1e-6)
    assert refused == pytest.approx(phi(-2.0 / spread), rel=1e-6)
    # a bigger step makes the no-tone pass rarer and the refusal likelier
    more = check_rates(1, 1, noise_mv=2.0, step_mv=1.5, reference_mv=3.0, offset_mv=0.5)
    assert more[0] < no_tone and more[1] > refused


def test_counting_helps_both_ways():
    one = check_rates(1, 1, noise_mv=1.0, step_mv=1.5, reference_mv=3.0, offset_mv=0.0)
    counted = check_rates(4, 15, noise_mv=1.0, step_mv=1.5, reference_mv=3.0, offset_mv=0.0)
    assert counted[0] < one[0] / 100 and counted[1] < one[1] / 100


@pytest.mark.parametrize("arguments", [
    dict(lead=0, cap=3), dict(lead=2, cap=0),
])
def test_bad_counts_fail(arguments):
    with pytest.raises(CheckError):
        passes(0.5, **arguments)


@pytest.mark.parametrize("inputs", [
    dict(noise_mv=0.0), dict(step_mv=-1.0), dict(reference_mv=float("nan")), dict(offset_mv=-0.1),
])
def test_bad_inputs_fail(inputs):
    good = dict(noise_mv=2.0, step_mv=1.0, reference_mv=3.0, offset_mv=0.5)
    with pytest.raises(CheckError):
        check_rates(2, 5, **{**good, **inputs})


def test_table_gives_every_corner(tmp_path):
    table = tmp_path / "noise_table.txt"
    table.write_text("# header\nalpha 1.0 0.3 0.2 50 40 200 17.6\nbeta 2.0 0.7 0.4 50 45 110 17.6\n")
    corners = tone_check.read_corners(table)
    assert corners["beta"] == dict(noise_mv=50.0, step_mv=45.0, reference_mv=110.0, offset_mv=17.6)
    no_tone, refused = tone_check.report(5, 31, corners)
    assert refused == pytest.approx(check_rates(5, 31, **corners["beta"])[1])
    assert no_tone == max(check_rates(5, 31, **inputs)[0] for inputs in corners.values())


@pytest.mark.parametrize("line", ["alpha 1.0 0.3 0.2 50 40 200", "alpha 1.0 0.3 0.2 50 x 200 17.6"])
def test_short_table_line_fails(tmp_path, line):
    table = tmp_path / "noise_table.txt"
    table.write_text(line + "\n")
    with pytest.raises(CheckError):
        tone_check.read_corners(table)


def test_bad_probability_fails():
    with pytest.raises(CheckError):
        passes(1.2, 2, 5)


def test_missing_log_fails(tmp_path):
    with pytest.raises(CheckError):
        tone_check.rtl_counts(tmp_path / "none.log")
