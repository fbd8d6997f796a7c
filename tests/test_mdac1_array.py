# ============================================================================
# test_mdac1_array.py   stage-1 capacitor array placement
# ============================================================================

import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import kunar_mdac1  # noqa: E402

SIGNAL = {"SP", "SN"}


def groups(array):
    places = defaultdict(list)
    for row, (tops, bottoms) in enumerate(array):
        for column, pair in enumerate(zip(tops, bottoms)):
            places[pair].append((row, column))
    return places


def centroid(points):
    return (sum(r for r, _ in points) / len(points), sum(c for _, c in points) / len(points))


def test_signal_units_share_one_centroid():
    places = groups(kunar_mdac1.ARRAY)
    signal = [p for pair, points in places.items() if pair[0] in SIGNAL for p in points]
    assert len(signal) == 16
    centre = centroid(signal)
    for pair, points in places.items():
        if pair[0] in SIGNAL:
            assert centroid(points) == centre, pair


def test_each_side_has_four_feedback_and_two_of_each_half():
    places = groups(kunar_mdac1.ARRAY)
    for side in "PN":
        counts = {half: len(places[("S" + side, half + side)]) for half in "FAB"}
        assert counts == {"F": 4, "A": 2, "B": 2}


def test_cmfb_units_match_side_to_side():
    places = groups(kunar_mdac1.ARRAY)
    for top_p, bottom_p in [("RTP", "RBP"), ("CSP", "CMC")]:
        top_n, bottom_n = top_p[:-1] + "N", bottom_p if bottom_p == "CMC" else bottom_p[:-1] + "N"
        assert len(places[(top_p, bottom_p)]) == len(places[(top_n, bottom_n)]) > 0


def test_a_shifted_unit_is_refused():
    array = [(list(tops), list(bottoms)) for tops, bottoms in kunar_mdac1.ARRAY]
    array[1][1][0], array[1][1][1] = array[1][1][1], array[1][1][0]
    places = groups(array)
    assert centroid(places[("SP", "FP")]) != centroid(places[("SP", "AP")])
