"""Template module and generator parameters"""

import pytest

from urmux import library
from urmux import template as t
from urmux.cells import parameters

TOP = t.CELL_HEIGHT


def test_template_numbers_hold_together():
    print("checking the template's derived numbers")
    assert t.CELL_HEIGHT == 11 * t.M1_PITCH
    assert len(t.m1_tracks_within(t.SIGNAL_M1_BOTTOM, t.SIGNAL_M1_TOP)) == 9
    assert t.M1_EDGE_KEEPOUT * 2 == t.M1_SPACE
    assert t.CONTACTED_PITCH == 510 > t.SITE_WIDTH
    assert t.TAPCELL_COMMAND == "tapcell -distance 15 -tapcell_master urmux_tap -endcap_master urmux_tap"


def test_layer_map_has_kit_numbers():
    layers = t.layer_map()
    assert layers["activ"] == (1, 0)
    assert layers["metal1"] == (8, 0)
    assert layers["metal1_pin"] == (8, 2)
    assert layers["nwell"] == (31, 0)


def test_width_in_whole_sites():
    assert t.sites_of(960) == 2
    for width in (965, 955, 0, -480, 960.0):
        with pytest.raises(t.TemplateError):
            t.sites_of(width)


def pin(x_centre, half=80, y0=1800, y1=2400):
    return (x_centre - half, y0, x_centre + half, y1)


def test_pin_on_metal2_track():
    t.check_pin("A", pin(720), 1440)
    for centre in (725, 715):
        with pytest.raises(t.TemplateError, match="Metal2 track"):
            t.check_pin("A", pin(centre), 1440)


def test_pin_outside_edge_keepout():
    # left edge: 90 nm passes, 85 nm is just inside the keep-out
    t.check_pin("A", (90, 1800, 390, 2400), 960)
    with pytest.raises(t.TemplateError, match="keep-out"):
        t.check_pin("A", (85, 1800, 395, 2400), 960)
    # right edge of a 960 nm cell: 870 nm passes, 875 nm does not
    t.check_pin("A", (570, 1800, 870, 2400), 960)
    with pytest.raises(t.TemplateError, match="keep-out"):
        t.check_pin("A", (565, 1800, 875, 2400), 960)


def test_pin_width_and_tracks():
    t.check_pin("A", pin(720, half=80), 1440)
    with pytest.raises(t.TemplateError, match="wide"):
        t.check_pin("A", pin(720, half=75), 1440)
    # tracks at 1890 and 2310: exactly two pass, one does not
    t.check_pin("A", pin(720, y0=1890, y1=2310), 1440)
    with pytest.raises(t.TemplateError, match="tracks"):
        t.check_pin("A", pin(720, y0=1890, y1=2305), 1440)


@pytest.mark.parametrize("given, message", [
    ({"wn": "wide"}, "positive length"),
    ({"wn": -0.8}, "positive length"),
    ({"wn": 0.802}, "grid"),
    ({"wn": True}, "positive length"),
    ({"fingers": 0}, "whole number"),
    ({"fingers": 1.5}, "whole number"),
    ({"width": 1.0}, "unknown parameter"),
    ({"footprint": "inv 1"}, "name"),
    ("wn=0.8", "table"),
])
def test_garbled_parameters_refused(given, message):
    with pytest.raises(t.TemplateError, match=message):
        parameters("inv", given, {"wn": 0.80, "fingers": 1, "footprint": "inv"})


def test_garbled_library_entries_refused():
    with pytest.raises(t.TemplateError, match="unknown family"):
        library.draw("x", {"x": ("nand", {})})
    with pytest.raises(t.TemplateError, match="output must be"):
        library.draw("x", {"x": ("tie", {"output": "MID"})})
    with pytest.raises(t.TemplateError, match="wn = 1.500 um is over 1.490 um: the NMOS region"):
        library.draw("x", {"x": ("inv", {"wn": 1.50})})


def test_every_cell_draws_on_whole_sites():
    for name in library.CELLS:
        drawing = library.draw(name)
        print(f"{name}: {t.sites_of(drawing.width)} sites")
        assert set(drawing.pins) >= {"VDD", "VSS"}


def test_garbled_nested_parameter_refused():
    with pytest.raises(t.TemplateError, match="mux2ptl.restorer: wn"):
        library.draw("x", {"x": ("mux2ptl", {"restorer": {"wn": "wide"}})})
    with pytest.raises(t.TemplateError, match="unknown parameter"):
        library.draw("x", {"x": ("mux2ptl", {"restorer": {"wq": 1.0}})})
    with pytest.raises(t.TemplateError, match="must be a table"):
        library.draw("x", {"x": ("mux2ptl", {"restorer": 1.0})})


def test_pass_width_just_past_the_nmos_region():
    library.draw("x", {"x": ("mux2ptl", {"pass_width": 1.45})})
    with pytest.raises(t.TemplateError, match="pass_width = 1.495 um is over 1.490 um: the NMOS region"):
        library.draw("x", {"x": ("mux2ptl", {"pass_width": 1.495})})
