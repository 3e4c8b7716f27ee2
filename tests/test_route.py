import klayout.db as db
import pytest

from guidra import route
from guidra.route import PITCH, Grid, RouteError


def grid_of(width=20.0, height=12.0):
    return Grid(db.DBox(0, 0, width, height))


def test_path_goes_around_a_blocked_cell():
    grid = grid_of()
    grid.block(db.DBox(6.0, -1.0, 10.0, 9.0))
    net = grid.net("a")
    net.terminals = [[grid.at(2.4, 4.0, "met3")], [grid.at(14.4, 4.0, "met3")]]
    grid.connect(net)
    assert len(net.paths) == 1
    for node in net.paths[0]:
        x, y = grid.xy(node)
        assert not (6.0 < x < 10.0 and y < 9.0)


def test_walled_in_terminal_fails():
    grid = grid_of()
    grid.block(db.DBox(5.0, -1.0, 7.0, 13.0))
    net = grid.net("a")
    net.terminals = [[grid.at(2.4, 4.0, "met3")], [grid.at(14.4, 4.0, "met3")]]
    with pytest.raises(RouteError, match="no path for a"):
        grid.connect(net)


def test_a_pin_with_no_free_terminal_fails():
    grid = grid_of()
    net = grid.net("a")
    net.terminals = [[grid.at(2.4, 4.0, "met3")], []]
    with pytest.raises(RouteError, match="no free terminal"):
        grid.connect(net)


def test_nets_never_share_a_node():
    grid = grid_of()
    first, second = grid.net("a"), grid.net("b")
    first.terminals = [[grid.at(0.8, 4.0, "met2")], [grid.at(16.0, 4.0, "met2")]]
    second.terminals = [[grid.at(8.0, 0.8, "met2")], [grid.at(8.0, 9.6, "met2")]]
    grid.connect(first)
    grid.connect(second)
    assert not first.tree & second.tree
    with pytest.raises(RouteError, match="which a holds"):
        grid.claim(next(iter(first.tree)), second)


def test_off_grid_point_and_outside_point():
    grid = grid_of()
    assert grid.on_grid(2.4) and not grid.on_grid(2.5)
    with pytest.raises(RouteError, match="outside the routing grid"):
        grid.at(40.0, 4.0, "met3")


def test_mirror_of_a_node_is_about_x_zero():
    grid = Grid(db.DBox(-8.0, 0, 8.0, 4.0))
    node = grid.at(-2.4, 1.6, "met4")
    (other,) = grid.mirrored([node])
    assert grid.xy(other) == (2.4, 1.6)
    assert grid.place(other)[2] == 2


def test_drawn_path_has_one_via_per_layer_change():
    grid = grid_of()
    net = grid.net("a")
    net.terminals = [[grid.at(2.4, 4.0, "met2")], [grid.at(2.4, 8.0, "met4")]]
    grid.connect(net)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")
    grid.draw(cell, net)
    changes = sum(1 for a, b in zip(net.paths[0], net.paths[0][1:]) if grid.place(a)[2] != grid.place(b)[2])
    vias = sum(cell.shapes(layout.layer(*layer)).size() for layer in ((69, 44), (70, 44)))
    assert changes == vias >= 2
    assert PITCH == 0.8
