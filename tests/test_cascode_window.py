"""Cascode gate window study"""
import math

import pytest

from benches.studies import cascode_window as study
from mesta import headroom, spice


def tent(low=0.30, high=0.70, step=0.01, top=0.10, centre=0.50):
    """Margins that fall by 1 V/V on both sides of centre: top - |v - centre|."""
    count = int(round((high - low) / step)) + 1
    return [(low + index * step, top - abs(low + index * step - centre)) for index in range(count)]


def test_window_edges_are_interpolated():
    low, high = study.window(tent(centre=0.503))
    assert math.isclose(low, 0.453, abs_tol=1e-9) and math.isclose(high, 0.553, abs_tol=1e-9)


def test_a_margin_just_past_the_limit_opens_a_window_and_just_short_of_it_none():
    points = [(0.40, 0.0), (0.41, headroom.LIMIT_V + 1e-4), (0.42, 0.0)]
    span = study.window(points)
    assert span is not None and span[0] < 0.41 < span[1]
    assert study.window([(0.40, 0.0), (0.41, headroom.LIMIT_V - 1e-4), (0.42, 0.0)]) is None


@pytest.mark.parametrize("points, message", [
    ([(0.40, 0.0), (0.41, 0.06), (0.42, 0.0), (0.43, 0.06), (0.44, 0.0)], "dips"),
    ([(0.40, 0.06), (0.41, 0.06), (0.42, 0.0)], "end of the sweep"),
    ([(0.40, 0.0), (0.41, 0.06), (0.42, 0.06)], "end of the sweep"),
    ([(0.41, 0.0), (0.40, 0.06), (0.42, 0.0)], "rising order"),
    ([(0.40, 0.0), (0.41, float("nan")), (0.42, 0.0)], "not finite"),
    ([(0.40, 0.0), (0.41, 0.06)], "too few"),
])
def test_a_window_that_cannot_be_read_is_refused(points, message):
    with pytest.raises(study.WindowError, match=message):
        study.window(points)


@pytest.mark.parametrize("value, expected", [(0.50, 0.05), (0.46, 0.01), (0.54, 0.01), (0.56, -0.01), (0.44, -0.01)])
def test_depth_is_the_nearer_edge_on_either_side(value, expected):
    assert math.isclose(study.depth(value, (0.45, 0.55)), expected, abs_tol=1e-12)


def test_depth_without_a_window_is_none():
    assert study.depth(0.5, None) is None


def test_a_netlist_without_the_cascodes_is_refused():
    lines = [".subckt gm_cell_ideal inp inn outp outn vcm ibias vdd vss",
             "XMK1 outn ibias g1 vss sg13_lv_nmos w=1u l=1u", ".ends"]
    with pytest.raises(study.WindowError, match="lacks"):
        study.ideal_gates(lines)


def test_a_missing_netlist_fails_the_command(tmp_path, capsys):
    assert study.main(["--netlist", str(tmp_path / "missing.spice"), "--folder", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_bias_depth_against_the_headroom_margins_at_tt(schematic_netlist, tmp_path):
    # A second measurement of the same quantity: the depth of the cell's own NMOS cascode bias inside its
    # window is, to first order, the smaller judged margin of XMN1 and XMK1 less the limit.
    corner = spice.corner_named("tt")
    lines = study.cell_lines(schematic_netlist)
    plain = spice.subcircuit_text(schematic_netlist, "gm_cell")
    span, bias = study.run(corner, lines, plain, 10e-6, "n", tmp_path / "window")
    _, subckt, devices = headroom.read_devices(schematic_netlist)
    run = headroom.run_corner(corner, subckt, devices, tmp_path / "headroom")
    margin = min(run.margins[name][state] for name in ("XMN1", "XMK1", "XMN2", "XMK2") for state in headroom.JUDGED)
    depth = study.depth(bias, span)
    print(f"window {span[0]:.3f} to {span[1]:.3f} V, bias {bias:.3f} V, depth {depth * 1e3:.1f} mV, "
          f"headroom margin less the limit {(margin - headroom.LIMIT_V) * 1e3:.1f} mV")
    assert depth > 0 and margin > headroom.LIMIT_V
    assert 1 / 1.6 < depth / (margin - headroom.LIMIT_V) < 1.6
