# Trim code choice

import math

import pytest

from sickle import rf


def from_db(db):
    return 10 ** (db / 20)


def both_orders(pairs):
    return dict(pairs), dict(reversed(pairs))


def sweep(best_code, best_db=-20.0):
    # Build a V-shaped S11 sweep with its minimum at best_code
    return [(code, from_db(best_db + 3 * abs(code - best_code))) for code in range(8)]


@pytest.mark.parametrize("best", [0, 2, 5, 7])
def test_pick_code_minimum_in_both_orders(best):
    forward, backward = both_orders(sweep(best))

    picked = (rf.pick_code(forward), rf.pick_code(backward))
    print(f"\nminimum at code {best}: picked {picked[0]} forward, {picked[1]} backward")
    assert picked == (best, best)


@pytest.mark.parametrize("lower", [3, 5])
def test_pick_code_near_tie(lower):
    # Give codes 3 and 5 S11 values 0.01 dB apart around an otherwise flat sweep
    higher = 8 - lower
    pairs = [(code, from_db(-10.0)) for code in range(8)]
    pairs[lower] = (lower, from_db(-18.01))
    pairs[higher] = (higher, from_db(-18.00))
    forward, backward = both_orders(pairs)

    picked = (rf.pick_code(forward), rf.pick_code(backward))
    print(f"\ncode {lower} lower by 0.01 dB than code {higher}: picked {picked}")
    assert picked == (lower, lower)


@pytest.mark.parametrize(
    "tied, expected",
    [((3, 5), 3), ((2, 5), 5), ((4, 6), 4), ((1, 6), 6), ((1, 7), 1), ((0, 1), 1)],
)
def test_pick_code_exact_tie(tied, expected):
    pairs = [(code, from_db(-10.0)) for code in range(8)]
    for code in tied:
        pairs[code] = (code, from_db(-15.0))
    forward, backward = both_orders(pairs)

    picked = (rf.pick_code(forward), rf.pick_code(backward))
    print(f"\nexact tie between codes {tied}: picked {picked}, expected {expected}")
    assert picked == (expected, expected)


def test_pick_code_uses_magnitude_of_complex_s11():
    # A strongly negative real part is a poor match, not a good one
    s11 = {2: -0.30 + 0.0j, 3: 0.05 - 0.04j, 4: 0.0 + 0.07j, 5: -0.06 + 0.0j}

    picked = rf.pick_code(s11)
    print(f"\ncomplex S11, picked code {picked}")
    assert picked == 5


def test_pick_code_refuses_bad_input():
    print("\nempty input, NaN and an out-of-range code must be refused")
    with pytest.raises(ValueError, match="no trim codes"):
        rf.pick_code({})
    with pytest.raises(ValueError, match="NaN"):
        rf.pick_code({3: 0.1, 4: float("nan")})
    with pytest.raises(ValueError, match="NaN"):
        rf.pick_code({3: 0.1, 4: complex(0.1, float("nan"))})
    with pytest.raises(ValueError, match="outside"):
        rf.pick_code({3: 0.1, 8: 0.05})


def test_trim_report():
    s11 = dict(sweep(6, best_db=-22.0))
    s11[6] = from_db(-22.0) * 1j

    report = rf.trim_report(s11)
    print(f"\ntrim report {report}")
    assert report["code"] == 6
    assert report["s11_mid_db"] == pytest.approx(-22.0 + 6.0, abs=1e-9)
    assert report["s11_picked_db"] == pytest.approx(-22.0, abs=1e-9)

    print("report without the mid code must be refused")
    del s11[4]
    with pytest.raises(ValueError, match="mid code"):
        rf.trim_report(s11)


def test_trim_report_at_mid():
    s11 = dict(sweep(4, best_db=-14.0))

    report = rf.trim_report(s11)
    print(f"\ntrim report with the minimum at mid code {report}")
    assert report["code"] == 4
    assert math.isclose(report["s11_mid_db"], report["s11_picked_db"])
