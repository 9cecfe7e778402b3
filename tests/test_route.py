import pytest

from arden.layout.route import M2, RouteError, Router, Terminal, _pieces
from arden.layout.rules import kit_rules
from arden.layout.template import build_template

RULES = kit_rules()
TEMPLATE = build_template(RULES)


def strap(net, x, low, high):
    return Terminal(net, x, (x - 80, low, x + 80, high))


def router(terminals, width=4.8, ports=(), fixed=None):
    return Router(RULES, TEMPLATE, width, terminals, fixed or {}, ports)


def test_two_terminals_join_on_metal1():
    routes = router([strap("a", 1000, 320, 580), strap("a", 2000, 320, 580)]).route()
    assert routes["a"].m1 and not routes["a"].vias


def test_crossing_nets_use_metal2():
    # a joins NMOS and PMOS straps in one column; b runs across that column between gate contacts
    terminals = [strap("a", 2000, 320, 580), strap("a", 2000, 2780, 3040),
                 Terminal("b", 1000, None, (1680,)), Terminal("b", 3000, None, (1680,))]
    routes = router(terminals).route()
    assert routes["a"].vias or routes["b"].vias
    assert any(node[2] == M2 for route in routes.values() for node in route.nodes)


def test_gate_contact_takes_an_allowed_height():
    terminals = [strap("a", 1000, 320, 580), Terminal("a", 2000, None, (1260, 2100))]
    r = router(terminals)
    r.route()
    assert r.height_of(terminals[1]) in (1260, 2100)


def test_drawn_metal_of_two_nets_on_one_node_fails():
    with pytest.raises(RouteError, match="meet"):
        router([strap("a", 1000, 320, 580), strap("b", 1000, 320, 580)])


def test_walled_in_terminal_fails():
    # b's only contact height is inside a's drawn strap band, so it can never be reached
    fixed = {"VSS": [(0, -130, 4800, 130)]}
    terminals = [strap("a", 1000, 320, 3040), Terminal("b", 1000, None, (1680,)), strap("b", 3000, 320, 580)]
    with pytest.raises(RouteError) as failed:
        router(terminals, fixed=fixed).route()
    assert failed.value.shared == []        # no congestion, so nothing for the generator to widen


def test_port_lands_on_two_metal2_tracks():
    terminals = [strap("a", 1000, 320, 580), strap("a", 1000, 2780, 3040)]
    r = router(terminals, ports=["a"])
    routes = r.route()
    columns = {node[0] for node in routes["a"].landings}
    assert len(columns) == 2
    assert all(r.xs[i] in r.m2_x for i in columns)


@pytest.mark.parametrize("boxes,count", [([(0, 0, 10, 10), (10, 0, 20, 10)], 1),
                                          ([(0, 0, 10, 10), (11, 0, 20, 10)], 2),
                                          ([(11, 0, 20, 10), (0, 0, 10, 10), (10, 5, 11, 6)], 1)])
def test_touching_pieces(boxes, count):
    assert len(_pieces(boxes)) == count
