# ============================================================================
# test_mdac1_array.py   capacitor array placement of stages 1 to 3
# ============================================================================

import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import kunar_mdac1  # noqa: E402

SIGNAL = {"SP", "SN"}
STAGES = ["kunar_mdac1", "kunar_mdac2", "kunar_mdac3"]
COUNTS = {
    "kunar_mdac1": {"F": 4, "A": 2, "B": 2},
    "kunar_mdac2": {"F": 2, "A": 1, "B": 1},
    "kunar_mdac3": {"F": 2, "A": 1, "B": 1},
}


def groups(array):
    places = defaultdict(list)
    for row, (tops, bottoms, _) in enumerate(array):
        for column, pair in enumerate(zip(tops, bottoms)):
            places[pair].append((row, column))
    return places


def sizes(array):
    found = defaultdict(set)
    for tops, bottoms, size in array:
        for pair in zip(tops, bottoms):
            found[pair].add(size)
    return found


def capacitors(stage):
    return kunar_mdac1.ARRAYS[stage] + kunar_mdac1.CMFB_ARRAYS.get(stage, [])


def centroid(points):
    return (sum(r for r, _ in points) / len(points), sum(c for _, c in points) / len(points))


def signal_centre(places):
    return centroid([p for pair, points in places.items() if pair[0] in SIGNAL for p in points])


def test_stage1_signal_units_share_one_centroid():
    places = groups(kunar_mdac1.ARRAYS["kunar_mdac1"])
    centre = signal_centre(places)
    for pair, points in places.items():
        if pair[0] in SIGNAL:
            assert centroid(points) == centre, pair


@pytest.mark.parametrize("stage", STAGES)
def test_feedback_and_sampling_share_one_centroid(stage):
    places = groups(kunar_mdac1.ARRAYS[stage])
    centre = signal_centre(places)
    for side in "PN":
        feedback = places[("S" + side, "F" + side)]
        sampling = places[("S" + side, "A" + side)] + places[("S" + side, "B" + side)]
        assert centroid(feedback) == centre
        assert centroid(sampling) == centre


@pytest.mark.parametrize("stage", STAGES)
def test_each_side_has_its_units(stage):
    places = groups(kunar_mdac1.ARRAYS[stage])
    for side in "PN":
        counts = {half: len(places[("S" + side, half + side)]) for half in "FAB"}
        assert counts == COUNTS[stage]


@pytest.mark.parametrize("stage", STAGES)
def test_signal_units_have_one_size(stage):
    found = sizes(kunar_mdac1.ARRAYS[stage])
    signal = set().union(*(s for pair, s in found.items() if pair[0] in SIGNAL))
    assert len(signal) == 1


@pytest.mark.parametrize("stage", STAGES)
def test_cmfb_units_match_side_to_side(stage):
    array = capacitors(stage)
    places, found = groups(array), sizes(array)
    for top_p, bottom_p in [("RTP", "RBP"), ("CSP", "CMC")]:
        top_n, bottom_n = top_p[:-1] + "N", bottom_p if bottom_p == "CMC" else bottom_p[:-1] + "N"
        assert len(places[(top_p, bottom_p)]) == len(places[(top_n, bottom_n)]) > 0
        assert found[(top_p, bottom_p)] == found[(top_n, bottom_n)]


def test_stage3_sizes_follow_the_schematic():
    found = sizes(capacitors("kunar_mdac3"))
    assert found[("SP", "FP")] == found[("CSP", "CMC")] == {kunar_mdac1.HALF_UNIT}
    assert found[("RTP", "RBP")] == {kunar_mdac1.UNIT}


def test_a_shifted_unit_is_refused():
    array = [(list(tops), list(bottoms), size) for tops, bottoms, size in kunar_mdac1.ARRAYS["kunar_mdac1"]]
    array[1][1][0], array[1][1][1] = array[1][1][1], array[1][1][0]
    places = groups(array)
    assert centroid(places[("SP", "FP")]) != centroid(places[("SP", "AP")])


def test_a_moved_stage2_feedback_unit_is_refused():
    array = [(list(tops), list(bottoms), size) for tops, bottoms, size in kunar_mdac1.ARRAYS["kunar_mdac2"]]
    array[3][1][0], array[3][1][1] = array[3][1][1], array[3][1][0]
    places = groups(array)
    centre = signal_centre(places)
    assert centroid(places[("SP", "FP")]) != centre


@pytest.mark.parametrize("stage", sorted(kunar_mdac1.CMFB_ARRAYS))
def test_cmfb_array_is_mirrored(stage):
    places = groups(kunar_mdac1.CMFB_ARRAYS[stage])
    columns = len(kunar_mdac1.CMFB_ARRAYS[stage][0][0])
    for top_p, bottom_p, top_n, bottom_n in [("RTP", "RBP", "RTN", "RBN"), ("CSP", "CMC", "CSN", "CMC")]:
        p_side = sorted(places[(top_p, bottom_p)])
        n_side = sorted((row, columns - 1 - column) for row, column in places[(top_n, bottom_n)])
        assert p_side == n_side


def test_stage3_cmfb_units_leave_the_signal_array():
    nets = {net for tops, bottoms, _ in kunar_mdac1.ARRAYS["kunar_mdac3"] for net in tops + bottoms}
    assert not nets & {"RTP", "RTN", "RBP", "RBN", "CSP", "CSN", "CMC"}


def test_an_unmirrored_cmfb_array_is_refused():
    array = [(list(tops), list(bottoms), size) for tops, bottoms, size in kunar_mdac1.CMFB_ARRAYS["kunar_mdac3"]]
    array[0] = (["RTP", "RTP"], ["RBP", "RBP"], array[0][2])
    array.append((["RTN", "RTN"], ["RBN", "RBN"], array[0][2]))
    places = groups(array)
    p_side = sorted(places[("RTP", "RBP")])
    n_side = sorted((row, 1 - column) for row, column in places[("RTN", "RBN")])
    assert p_side != n_side
