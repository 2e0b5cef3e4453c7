# ------------------------------------------------------------------------------
# tests/test_follower_dc_deck.py      Greatest and least error of the dc bench
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from drosh.bench import compose, figures, ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "follower_dc.sp"

# Stand-ins: a follower whose error is a given size at one step each of two
# inputs and zero elsewhere, and a switch that loads nothing.
FOLLOWER = """.subckt follower IN OUT VDDA VSS
B1 OUT VSS V = V(IN) + {first} * (abs(V(IN) - {at_first}) < 0.01) + {second} * (abs(V(IN) - {at_second}) < 0.01)
.ends
"""
SWITCH = """.subckt sw_tg A B GN GP PW NW VSS
R1 A VSS 1G
.ends
"""


def run(tmp_path, first, at_first, second, at_second):
    follower = FOLLOWER.format(first=first, at_first=at_first, second=second, at_second=at_second)
    log = ngspice(compose(DECK.read_text(), [follower, SWITCH], corner="tt", vdd=3.3, temp=27),
                  tmp_path)
    return figures(log)


@pytest.mark.parametrize("first, at_first, second, at_second", [
    (2e-3, 0.3, -1e-3, 2.7),
    (-1e-3, 0.3, 2e-3, 2.7),
    (1e-3, 0.3, -2e-3, 2.7),
    (-2e-3, 0.3, 1e-3, 2.7),
])
def test_greatest_and_least_error_of_the_sweep(tmp_path, first, at_first, second, at_second):
    found = run(tmp_path, first, at_first, second, at_second)
    assert len(found["error_mv"]) == 31
    assert found["error_high_mv"] == [pytest.approx(max(first, second) * 1e3, rel=1e-6)]
    assert found["error_low_mv"] == [pytest.approx(min(first, second) * 1e3, rel=1e-6)]


def test_error_just_past_the_limit_is_printed_past_it(tmp_path):
    found = run(tmp_path, 5.001e-3, 1.5, -5.001e-3, 2.0)
    assert found["error_high_mv"][0] > 5
    assert found["error_low_mv"][0] < -5
