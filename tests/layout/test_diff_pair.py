import pytest

from molcap import LayoutError
from molcap.diff_pair import check_pattern, diff_pair, diffusions
from conftest import region

NETS = {"DA": "DINP", "DB": "DINN", "GA": "INP", "GB": "INN", "S": "TAIL"}


def test_pair_made_with_dummies(layout):
    pair = diff_pair(layout, "pair", 2.0, 1.0, "AABBBBAA", NETS)
    assert region(pair.cell, "GatPoly").count() == 4
    columns = [t.net for t in sorted(pair.terminals, key=lambda t: t.x) if t.net not in ("INP", "INN")]
    assert columns == ["TAIL", "TAIL", "DINP", "TAIL", "DINN", "TAIL", "DINN", "TAIL", "DINP", "TAIL", "TAIL"]
    assert sorted(t.net for t in pair.terminals if t.net in ("INP", "INN")) == ["INN", "INP"]


def test_diffusions_share_the_source():
    assert diffusions("AABBBBAA") == ["S", "DA", "S", "DB", "S", "DB", "S", "DA", "S"]
    assert diffusions("BBAAAABB")[1] == "DB"


@pytest.mark.parametrize(
    "pattern, says",
    [
        ("ABBA", "other device's drain"),
        ("BAAB", "other device's drain"),
        ("AABBB", "unequal"),
        ("AABB", "common-centroid"),
        ("AACBBA", "letters A and B"),
        ("", "letters A and B"),
        ("AAAA", "both"),
    ],
)
def test_bad_patterns_refused(pattern, says):
    with pytest.raises(LayoutError, match=says):
        check_pattern(pattern)
        diffusions(pattern)


def test_bad_pair_refused_and_nothing_drawn(layout):
    with pytest.raises(LayoutError, match="under 0.3"):
        diff_pair(layout, "pair", 0.25, 1.0, "AABBBBAA", NETS)
    with pytest.raises(LayoutError, match="needs nets"):
        diff_pair(layout, "pair", 2.0, 1.0, "AABBBBAA", {"DA": "X"})
    assert layout.cells() == 0
