"""The geometry core: integer nanometres on the 5 nm grid (x.1b), known layers, rectilinear shapes.
Every fault is an error when the shape is made."""
import pytest

from targe.errors import GridError, LayerError
from targe.geom import GRID_NM, Label, Polygon, Rect, nm


def test_grid_is_the_kits_manufacturing_grid(R):
    assert GRID_NM == R.nm("grid.manufacturing")


@pytest.mark.parametrize("um_value, nm_value", [(0.005, 5), (0.0, 0), (-0.19, -190), (2.72, 2720),
                                                (1, 1000), (0.235, 235)])
def test_nm_takes_grid_values(um_value, nm_value):
    assert nm(um_value) == nm_value
    assert isinstance(nm(um_value), int)


@pytest.mark.parametrize("bad", [0.001, 0.004, 0.0051, 0.2351, -0.001, 1.0025])
def test_nm_rejects_off_grid(bad):
    with pytest.raises(GridError, match="off the 5 nm grid"):
        nm(bad, "probe")


@pytest.mark.parametrize("bad", ["0.005", None, True, [0.005]])
def test_nm_rejects_what_is_not_a_number(bad):
    with pytest.raises(GridError, match="not a number"):
        nm(bad)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf")])
def test_nm_rejects_non_finite(bad):
    with pytest.raises(GridError):
        nm(bad, "probe")


# -- Rect ------------------------------------------------------------------------------------------
def test_rect_on_grid():
    r = Rect("met1", 0, -240, 1380, 240, "VGND")
    assert (r.width, r.height) == (1380, 480)


@pytest.mark.parametrize("field", range(4))
@pytest.mark.parametrize("step, ok", [(GRID_NM, True), (1, False)])
def test_rect_grid_each_coordinate(field, step, ok):
    coords = [0, 0, 100, 100]
    coords[field] += step
    if ok:
        Rect("li1", *coords)
    else:
        with pytest.raises(GridError, match="off the 5 nm grid"):
            Rect("li1", *coords)


def test_rect_rejects_float_coordinates():
    with pytest.raises(GridError, match="not an integer"):
        Rect("li1", 0, 0, 100.0, 100)


@pytest.mark.parametrize("coords", [(0, 0, 0, 100), (0, 0, 100, 0), (100, 0, 0, 100), (0, 100, 100, 0)])
def test_rect_without_area(coords):
    with pytest.raises(GridError, match="no area"):
        Rect("li1", *coords)


def test_rect_unknown_layer_is_named():
    with pytest.raises(LayerError, match="'li2'"):
        Rect("li2", 0, 0, 100, 100)


def test_rect_moved_stays_checked():
    with pytest.raises(GridError):
        Rect("li1", 0, 0, 100, 100).moved(3, 0)


# -- Polygon ---------------------------------------------------------------------------------------
L_SHAPE = [(0, 0), (300, 0), (300, 100), (100, 100), (100, 300), (0, 300)]


def test_polygon_rectilinear():
    p = Polygon("met1", L_SHAPE)
    assert p.bbox() == Rect("met1", 0, 0, 300, 300)


def test_polygon_off_grid_vertex():
    pts = list(L_SHAPE)
    pts[3] = (101, 100)
    pts[4] = (101, 300)
    with pytest.raises(GridError, match="vertex 3 x"):
        Polygon("met1", pts)


def test_polygon_five_nm_step_accepted():
    pts = list(L_SHAPE)
    pts[3] = (105, 100)
    pts[4] = (105, 300)
    Polygon("met1", pts)


def test_polygon_non_rectilinear():
    with pytest.raises(GridError, match="not horizontal or vertical"):
        Polygon("met1", [(0, 0), (300, 0), (300, 100), (100, 300), (0, 300)])


def test_polygon_closing_edge_is_checked():
    # Every listed edge is axis-parallel; only the implicit last-to-first edge is diagonal.
    with pytest.raises(GridError, match="edge 3"):
        Polygon("met1", [(0, 0), (300, 0), (300, 300), (100, 300)])


def test_polygon_too_few_vertices():
    with pytest.raises(GridError, match="3 vertices"):
        Polygon("met1", [(0, 0), (300, 0), (300, 300)])


def test_polygon_unknown_layer_is_named():
    with pytest.raises(LayerError, match="'metal9'"):
        Polygon("metal9", L_SHAPE)


# -- Label -----------------------------------------------------------------------------------------
def test_label_on_grid():
    Label("li1.label", "A", 230, 1190)


@pytest.mark.parametrize("x, y", [(231, 1190), (230, 1191)])
def test_label_off_grid(x, y):
    with pytest.raises(GridError, match="label A"):
        Label("li1.label", "A", x, y)


def test_label_unknown_layer_is_named():
    with pytest.raises(LayerError, match="'li1.text'"):
        Label("li1.text", "A", 230, 1190)
