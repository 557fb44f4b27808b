"""The lpf4 layout's placement of a C1 pair over its gap and the Router's spacing of wide Metal5."""

import pytest

from euclay.blocks.lpf4.layout import Router, c1_shift
from euclay.primitive import Builder, RuleError

# a pair's stubs by their left edges (300 nm wide, so centres 150 nm right of these): n p n p
STUBS = {"a_bot": [0, "n"], "a_top": [3040, "p"], "b_top": [4180, "n"], "b_bot": [7220, "p"]}
ZONE = (10000, 13000)
FREE = (-10 ** 9, 10 ** 9)


def test_inner_stubs_centred_in_the_zone():
    """Only the inner stubs (centres 3190 and 4330, 1140 apart) fit a 3000 nm zone; centred on its
    middle 11500 they sit at 10930 and 12070: a shift of 7740."""
    assert c1_shift(STUBS, ZONE, *FREE) == 7740


@pytest.mark.parametrize("least, most, shift", [(-10 ** 9, 7000, 7000), (8000, 10 ** 9, 8000),
                                                (6810, 6810, 6810), (8670, 8670, 8670)])
def test_bounds_move_the_pair_within_the_zone(least, most, shift):
    assert c1_shift(STUBS, ZONE, least, most) == shift


@pytest.mark.parametrize("least, most", [(-10 ** 9, 6805), (8675, 10 ** 9)])
def test_no_shift_that_fits_fails(least, most):
    with pytest.raises(RuleError, match="no shift within"):
        c1_shift(STUBS, ZONE, least, most)


def test_outer_pair_taken_where_the_inner_cannot_go():
    """With the pair held to shifts of 5900 or less, the inner stubs cannot reach a zone of
    10000..13500, but the right-hand p (7370) and n (4330) stubs can: their middle on the zone's
    middle (11750) is a shift of 5900."""
    assert c1_shift(STUBS, (10000, 13500), -10 ** 9, 5900) == 5900


@pytest.mark.parametrize("width, other, gap, fails", [
    (720, 720, 720 + 240, False), (720, 720, 720 + 235, True),      # wide: M5.e, 240 nm
    (720, 300, 510 + 240, False), (720, 300, 510 + 235, True),
    (300, 300, 300 + 210, False), (300, 300, 300 + 205, True),      # narrow: M5.b, 210 nm
])
def test_verticals_of_two_nets_keep_their_space(width, other, gap, fails):
    router = Router(Builder("t"), [])
    router.vertical(0, 0, 5000, "a", width)
    if fails:
        with pytest.raises(RuleError, match="Metal5 of b"):
            router.vertical(gap, 0, 5000, "b", other)
    else:
        router.vertical(gap, 0, 5000, "b", other)


def test_verticals_of_one_net_may_overlap():
    router = Router(Builder("t"), [])
    router.vertical(0, 0, 5000, "a", 720)
    router.vertical(100, 2000, 8000, "a", 300)
    assert len(router.verticals) == 2
