import math

import pytest

from easel.worst import worst


@pytest.mark.parametrize("values", [[62.0, 48.5, 71.2], [71.2, 48.5, 62.0]])
def test_min_in_both_orders(values):
    assert worst(values, "min") == (48.5, 1)
    assert worst(list(reversed(values)), "min") == (48.5, 1)


def test_max_in_both_orders():
    assert worst([0.01, 0.3, 0.02], "max") == (0.3, 1)
    assert worst([0.3, 0.02, 0.01], "max") == (0.3, 0)
    assert worst([0.01, 0.02, 0.3], "max") == (0.3, 2)


def test_labels_from_mapping():
    corners = {"tt": 61.0, "ss": 52.0, "ff": 66.0}
    assert worst(corners, "min") == (52.0, "ss")
    assert worst(dict(reversed(corners.items())), "min") == (52.0, "ss")
    assert worst(corners, "max") == (66.0, "ff")


@pytest.mark.parametrize("values, kind", [([], "min"), ({}, "max"), ([1.0, math.nan], "min"),
                                          ([math.nan, 1.0], "max"), ([1.0], "mean")])
def test_rejects(values, kind):
    with pytest.raises(ValueError):
        worst(values, kind)
