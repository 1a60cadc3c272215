import pytest

from separation import MeasureError, measure, synthetic

# two rows of the same n-type boxes, as in a double-height cell, 2.72 um apart
ROWS = (0.0, 2.72)
BOXES = [(0.0, 0.3), (1.5, 1.8)]


def test_an_extent_found_in_both_rows_needs_a_y(tmp_path):
    path = synthetic(tmp_path / "two_rows.gds", BOXES, ROWS)
    with pytest.raises(MeasureError, match="2 n-type regions run from x = 0.0 to 0.3; give a y for A"):
        measure(path, {"A": [(0.0, 0.3, "n")], "B": [(1.5, 1.8, "n", 0.4)]}, [("A", "B")])


# across the rows: 1.2 um in x and 2.3 um in y between the boxes, sqrt(1.2^2 + 2.3^2) = 2.594 um
@pytest.mark.parametrize("y_a, y_b, distance", [(0.4, 0.4, 1.2), (3.1, 3.1, 1.2), (0.4, 3.1, 2.594)])
def test_a_y_picks_the_region_of_its_row(tmp_path, y_a, y_b, distance):
    path = synthetic(tmp_path / "two_rows.gds", BOXES, ROWS)
    measured = measure(path, {"A": [(0.0, 0.3, "n", y_a)], "B": [(1.5, 1.8, "n", y_b)]}, [("A", "B")])
    assert measured[("A", "B")] == pytest.approx(distance)


def test_a_y_outside_every_region_fails(tmp_path):
    path = synthetic(tmp_path / "two_rows.gds", BOXES, ROWS)
    with pytest.raises(MeasureError, match="no n-type source/drain region of A from x = 0.0 to 0.3"):
        measure(path, {"A": [(0.0, 0.3, "n", 2.0)], "B": [(1.5, 1.8, "n", 0.4)]}, [("A", "B")])
