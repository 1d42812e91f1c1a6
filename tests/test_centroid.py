import pytest

from caplib import centroid

PITCH = (12.345, 7.89)


def verdict(pattern):
    rows = centroid.parse(pattern)
    units = centroid.positions(rows, *PITCH, origin=(3.0, -2.0))
    return centroid.off_centre(units, centroid.centre(rows, *PITCH, origin=(3.0, -2.0)))


# GOOD PATTERNS
@pytest.mark.parametrize("pattern", ["ABBA/BAAB", "-ABBA-/-BAAB-", "BBABB", "ABCDDCBA/DCBAABCD",
                                     "ACBD/DBCA/CADB/BDAC", "-BAB-"])
def test_centred_patterns_pass(pattern):
    assert verdict(pattern) == []


def test_counts():
    assert centroid.counts(centroid.parse("-BBABB-/-BBABB-")) == {"A": 2, "B": 8}


# SWAPPED UNITS
def test_two_units_swapped_fail():
    bad = verdict("ABBA/BABA")
    assert {group for group, _, _ in bad} == {"A", "B"}
    with pytest.raises(ValueError, match="centroid"):
        centroid.check_pattern("ABBA/BABA", "mirror m1")


def test_swap_across_rows_fails():
    assert [group for group, _, _ in verdict("ABBA/BAAB/ABBA/BAAB")] == []
    assert {group for group, _, _ in verdict("ABBA/BAAB/ABBA/ABAB")} == {"A", "B"}


# UNEQUAL GROUPS, BOTH ORDERS
@pytest.mark.parametrize("pattern", ["BBABB", "AABAA", "-BBBABBB-", "-AAABAAA-"])
def test_unequal_groups_centred(pattern):
    assert verdict(pattern) == []


@pytest.mark.parametrize("pattern,group", [("ABBBB", "A"), ("BAAAA", "B"), ("BBBBA", "A"), ("AAAAB", "B")])
def test_unequal_groups_off_centre(pattern, group):
    worst = verdict(pattern)[0]
    assert worst[0] == group


@pytest.mark.parametrize("pattern,worst", [("ABC--", "A"), ("--CBA", "A")])
def test_worst_group_named_first(pattern, worst):
    # A sits two pitches from the middle, B one, so A is named first in either order.
    bad = verdict(pattern)
    assert bad[0][0] == worst
    assert [group for group, _, _ in bad] == ["A", "B"]
    with pytest.raises(ValueError, match=f"group {worst} .* and 1 more"):
        centroid.check_pattern(pattern, "array")


def test_one_grid_step_tolerance():
    middle = (10.0, 0.0)
    assert centroid.off_centre({"A": [(10.005, 0.0)]}, middle) == []
    assert centroid.off_centre({"A": [(10.01, 0.0)]}, middle)[0][0] == "A"
    assert centroid.off_centre({"A": [(10.0, -0.01)]}, middle)[0][0] == "A"


# GARBLED PATTERNS
@pytest.mark.parametrize("pattern", ["", "   ", "ABBA/BAA", "AB1A", "ab/ba", "ABBA//BAAB", "----", None, 42,
                                     "AB BA"])
def test_garbled_pattern_fails(pattern):
    with pytest.raises(ValueError, match="pattern"):
        centroid.parse(pattern)


def test_group_without_units_fails():
    with pytest.raises(ValueError, match="no units"):
        centroid.offsets({"A": []}, (0.0, 0.0))
