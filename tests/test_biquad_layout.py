"""Floorplan and wiring of the loop filter"""
import pytest

from mesta.layout.blocks import biquad
from mesta.layout.tcl import Box, Layout


def cell(name, width, height, left=(), right=(), spines=()):
    """A stand-in subcell with port labels on its sides: (pin, y, layer) in nm"""
    layout = Layout(name)
    layout.paint("m1", Box(0, 0, width, height))
    index = 0
    for pins, x0 in ((left, 0), (right, width - 500)):
        for pin, y, layer in pins:
            layout.label(pin, layer, Box(x0, y, x0 + 500, y + 300), port=index)
            index += 1
    for pin, x in spines:
        layout.label(pin, "m3", Box(x, 1000, x + 800, height - 1000), port=index)
        index += 1
    return layout


CELLS = {
    "amp": cell("amp", 30000, 70000, left=[("vss", 160, "m2"), ("inp", 40000, "m4"), ("ibias", 20000, "m4")],
                right=[("outp", 35000, "m4"), ("inn", 42000, "m4")]),
    "cap": cell("cap", 40000, 50000, spines=[("a", 2000), ("b", 4000)]),
}
INSTANCES = {
    "x1": ("amp", {"vss": "vss", "inp": "up", "inn": "un", "outp": "xp", "ibias": "ib1"}),
    "x2": ("amp", {"vss": "vss", "inp": "xp", "inn": "xn", "outp": "xn", "ibias": "ib2"}),
    "xc": ("cap", {"a": "xp", "b": "xn"}),
}
PORTS = {"up": "in", "un": "in", "xp": "inout", "xn": "inout", "vss": "inout"}
ORDER = (("x1", "x2"), ("xc",))


@pytest.fixture
def stand_ins(monkeypatch):
    monkeypatch.setattr(biquad, "subcell", lambda name: CELLS[name])


def test_every_port_reaches_its_bus(stand_ins):
    top = biquad.draw(ORDER, INSTANCES, PORTS)
    labels = {label.text: label for label in top.labels if label.port is not None}
    assert sorted(labels) == sorted(PORTS)
    assert [labels[port].port for port in PORTS] == list(range(len(PORTS)))
    for label in labels.values():
        assert label.layer == "m4"


def test_pair_buses_lie_side_by_side_and_reach_equally_far(stand_ins):
    top = biquad.draw(ORDER, INSTANCES, PORTS)
    buses = {}
    for shape in top.shapes:
        if shape.layer == "m4" and shape.box.width > 20000:
            buses.setdefault(shape.box.y0, []).append(shape.box)
    rows = sorted(buses)
    print("bus heights", rows)
    labelled = {label.text: label.box for label in top.labels if label.port is not None}
    xp, xn = labelled["xp"], labelled["xn"]
    assert xn.y0 - xp.y0 == biquad.BUS_PITCH
    assert xp.x0 == xn.x0
    spans = {y: max(box.x1 for box in boxes) for y, boxes in buses.items()}
    assert spans[xp.y0] == spans[xn.y0]


def test_bus_order_keeps_x_and_w_between_quiet_nets():
    order = biquad.bus_order({"wn", "xp", "vdd", "ibq", "xn", "vss", "wp", "vcm", "up", "un", "trim0"})
    assert order[:9] == ["vss", "xp", "xn", "vdd", "wp", "wn", "vcm", "up", "un"]
    assert order[9:] == ["ibq", "trim0"]


def test_upper_row_stands_above_the_band(stand_ins):
    top = biquad.draw(ORDER, INSTANCES, PORTS)
    places = {instance.name: instance.transform.dy for instance in top.instances}
    lower = max(CELLS["amp"].bbox.height, 0)
    assert places["x1"] == places["x2"] == 0
    assert places["xc"] > lower + 2 * biquad.BAND_GAP


def test_ports_too_close_for_their_stubs_are_refused(monkeypatch):
    close = cell("close", 30000, 70000, left=[("inp", 40000, "m4"), ("ibias", 40000 + 300 + 200, "m4")])
    monkeypatch.setattr(biquad, "subcell", lambda name: close)
    instances = {"x1": ("close", {"inp": "up", "ibias": "ib1"})}
    with pytest.raises(biquad.FloorplanError, match="too close"):
        biquad.draw((("x1",), ()), instances, {"up": "in"})


def test_ports_just_far_enough_apart_are_drawn(monkeypatch):
    apart = cell("apart", 30000, 70000, left=[("inp", 40000, "m4"), ("ibias", 40000 + 300 + 240, "m4")])
    monkeypatch.setattr(biquad, "subcell", lambda name: apart)
    instances = {"x1": ("apart", {"inp": "up", "ibias": "ib1"})}
    top = biquad.draw((("x1",), ()), instances, {"up": "in"})
    assert any(label.text == "up" for label in top.labels)


def test_a_port_inside_the_cell_is_refused(monkeypatch):
    inner = Layout("inner")
    inner.paint("m1", Box(0, 0, 30000, 70000))
    inner.label("inp", "m4", Box(10000, 40000, 10500, 40300), port=0)
    monkeypatch.setattr(biquad, "subcell", lambda name: inner)
    with pytest.raises(biquad.FloorplanError, match="neither side"):
        biquad.draw((("x1",), ()), {"x1": ("inner", {"inp": "up"})}, {"up": "in"})


def test_a_pin_without_a_label_is_refused(stand_ins):
    instances = dict(INSTANCES, x2=("amp", {"vss": "vss", "inp": "xp", "vcm": "vcm"}))
    with pytest.raises(biquad.FloorplanError, match="no port label for vcm"):
        biquad.draw(ORDER, instances, PORTS)


def test_a_port_that_reaches_no_cell_is_refused(stand_ins):
    with pytest.raises(biquad.FloorplanError, match="ports wn reach no cell"):
        biquad.draw(ORDER, INSTANCES, dict(PORTS, wn="inout"))
