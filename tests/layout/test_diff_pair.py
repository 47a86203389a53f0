import pytest

from molcap import LayoutError
from molcap.diff_pair import check_pattern, diff_pair, diffusions
from conftest import polygons, region

NETS = {"DA": "DINP", "DB": "DINN", "GA": "INP", "GB": "INN", "S": "TAIL"}


def test_pair_made_with_dummies(layout):
    pair = diff_pair(layout, "pair", 2.0, 1.0, "AABBBBAA", NETS)
    assert region(pair.cell, "GatPoly").count() == 4
    columns = [t.net for t in sorted(pair.terminals, key=lambda t: t.x) if t.net not in ("INP", "INN")]
    assert columns == ["TAIL", "TAIL", "DINP", "TAIL", "TAIL", "DINN", "TAIL", "TAIL", "TAIL"]
    middle = sum(pair.bbox()[::2]) / 2
    place = {t.net: t.x for t in pair.terminals if t.net in ("INP", "INN", "DINP", "DINN")}
    assert place["INP"] < middle < place["INN"]
    assert place["DINP"] < middle < place["DINN"]


def test_drain_straps_alike(layout):
    pair = diff_pair(layout, "pair", 2.0, 1.0, "AABBBBAA", NETS)
    straps = sorted((p.bbox().width(), p.bbox().height()) for p in polygons(region(pair.cell, "Metal3")) if p.bbox().width() > 2000)
    assert len(straps) == 2 and straps[0] == straps[1]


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
    with pytest.raises(LayoutError, match="drain straps"):
        diff_pair(layout, "pair", 1.79, 1.0, "AABBBBAA", NETS)
    with pytest.raises(LayoutError, match="under the hv minimum"):
        diff_pair(layout, "pair", 2.0, 0.4, "AABBBBAA", NETS)
    with pytest.raises(LayoutError, match="needs nets"):
        diff_pair(layout, "pair", 2.0, 1.0, "AABBBBAA", {"DA": "X"})
    assert layout.cells() == 0
