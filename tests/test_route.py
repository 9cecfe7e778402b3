import pytest

from arden.route import RouteError, left_edge


def test_overlapping_nets_on_different_tracks():
    result = left_edge({"a": (0, 2), "b": (1, 3)}, [1, 2, 3])
    assert result["a"] != result["b"]


def test_disjoint_nets_share_a_track():
    result = left_edge({"a": (0, 1), "b": (2, 3)}, [1, 2])
    assert result["a"] == result["b"] == 1


def test_spacing_counts():
    result = left_edge({"a": (0, 1), "b": (1.1, 2)}, [1, 2], spacing=0.18)
    assert result["a"] != result["b"]


def test_pinned_net_keeps_its_track():
    result = left_edge({"a": (0, 2), "b": (1, 3)}, [1, 2, 3], pinned={"b": 1})
    assert result["b"] == 1 and result["a"] != 1


def test_too_many_nets_fail_clearly():
    with pytest.raises(RouteError, match="net c does not fit"):
        left_edge({"a": (0, 2), "b": (0, 2), "c": (0, 2)}, [1, 2])


def test_pin_to_unknown_track_fails():
    with pytest.raises(RouteError, match="not a routing track"):
        left_edge({"a": (0, 1)}, [1, 2], pinned={"a": 9})
