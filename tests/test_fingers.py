"""Output fingers of the inverter, buffer and CMOS MUX2 families"""

import klayout.db as db
import pytest

from urmux import library
from urmux import template as t


def draw(family, params):
    return library.draw("x", {"x": (family, params)})


def region(drawing, key):
    return db.Region(drawing.cell.begin_shapes_rec(drawing.index[key]))


def gates(drawing):
    """Count the transistors: gate poly over diffusion, in one piece each."""
    return (region(drawing, "gatpoly") & region(drawing, "activ")).merged().count()


@pytest.mark.parametrize("fingers, sites", [(1, 3), (2, 5), (3, 6), (4, 7)])
def test_inverter_fingers_and_sites(fingers, sites):
    drawing = draw("inv", {"fingers": fingers})
    print(f"inverter, {fingers} fingers: {t.sites_of(drawing.width)} sites, {gates(drawing)} devices")
    assert t.sites_of(drawing.width) == sites
    assert gates(drawing) == 2 * fingers


def test_one_finger_inverter_is_urmux_inv_1():
    drawing, named = draw("inv", {}), library.draw("urmux_inv_1")
    for key in ("activ", "gatpoly", "cont", "metal1"):
        assert (region(drawing, key) ^ region(named, key)).is_empty(), key


@pytest.mark.parametrize("fingers, sites", [(1, 5), (2, 6), (4, 8)])
def test_buffer_fingers_and_sites(fingers, sites):
    drawing = draw("buf", {"fingers": fingers})
    print(f"buffer, {fingers} output fingers: {t.sites_of(drawing.width)} sites")
    assert t.sites_of(drawing.width) == sites
    assert gates(drawing) == 2 + 2 * fingers


def test_buffer_input_inverter_just_past_the_output_finger():
    draw("buf", {"wn_in": 0.80, "wp_in": 1.20})
    with pytest.raises(t.TemplateError, match="input inverter"):
        draw("buf", {"wn_in": 0.805})
    with pytest.raises(t.TemplateError, match="input inverter"):
        draw("buf", {"wp_in": 1.205})


@pytest.mark.parametrize("fingers, sites", [(1, 8), (2, 9), (3, 10), (4, 12)])
def test_mux2_fingers_and_sites(fingers, sites):
    drawing = draw("mux2", {"fingers": fingers})
    print(f"CMOS MUX2, {fingers} output fingers: {t.sites_of(drawing.width)} sites")
    assert t.sites_of(drawing.width) == sites
    assert gates(drawing) == 10 + 2 * fingers


def test_pins_stay_on_their_tracks_with_more_fingers():
    one, two = draw("mux2", {}), draw("mux2", {"fingers": 2})
    for pin in ("A", "B", "S"):
        assert one.pins[pin] == two.pins[pin], pin
    assert (one.pins["Y"][0], one.pins["Y"][2]) == (two.pins["Y"][0], two.pins["Y"][2])
    assert draw("inv", {"fingers": 4}).pins["A"][0] == t.M2_OFFSET - t.CONT_SIZE // 2
