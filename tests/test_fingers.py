"""Output fingers of the inverter, buffer and MUX2 families"""

import pathlib

import klayout.db as db
import pytest

from urmux import library
from urmux import template as t

CASES = pathlib.Path(__file__).resolve().parent / "cases/fingers"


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



def outline(polygon):
    """Write a polygon's hull and holes as x,y points."""
    rings = [polygon.each_point_hull()] + [polygon.each_point_hole(h) for h in range(polygon.holes())]
    return " | ".join(";".join(f"{point.x},{point.y}" for point in ring) for ring in rings)


def shapes_text(drawing):
    """List every merged polygon and label of a drawing, layer by layer, in nm."""
    lines = []
    for key in sorted(drawing.index):
        lines += sorted(f"{key} {outline(polygon)}" for polygon in region(drawing, key).merged().each())
        texts = drawing.cell.shapes(drawing.index[key]).each(db.Shapes.STexts)
        lines += sorted(f"{key} text {shape.text.string} {shape.text.x} {shape.text.y}" for shape in texts)
    return "\n".join(lines) + "\n"


def test_one_finger_ptl_mux2_is_urmux_mux2ptl_1():
    drawing, named = draw("mux2ptl", {}), library.draw("urmux_mux2ptl_1")
    for key in ("activ", "gatpoly", "cont", "metal1", "metal1_pin"):
        assert (region(drawing, key) ^ region(named, key)).is_empty(), key


def test_urmux_mux2ptl_1_is_drawn_as_before_the_fingers():
    reference = (CASES / "urmux_mux2ptl_1.shapes").read_text().split("\n", 1)
    assert reference[0].startswith("# urmux_mux2ptl_1 as drawn at commit")
    now = shapes_text(library.draw("urmux_mux2ptl_1"))
    print(f"comparing {now.count(chr(10))} shapes and labels with the reference")
    assert now == reference[1]


def test_shape_listing_sees_a_moved_contact():
    drawing = library.draw("urmux_mux2ptl_1")
    before = shapes_text(drawing)
    drawing.contact(4340 + 5, 3000)
    assert shapes_text(drawing) != before


@pytest.mark.parametrize("fingers, sites", [(1, 10), (2, 11), (3, 13), (4, 14)])
def test_ptl_mux2_fingers_and_sites(fingers, sites):
    drawing = draw("mux2ptl", {"fingers": fingers})
    print(f"pass-transistor MUX2, {fingers} output fingers: {t.sites_of(drawing.width)} sites, "
          f"{gates(drawing)} devices")
    assert t.sites_of(drawing.width) == sites
    assert gates(drawing) == 7 + 2 * fingers


def test_ptl_pins_stay_on_their_tracks_with_more_fingers():
    one, two = draw("mux2ptl", {}), draw("mux2ptl", {"fingers": 2})
    for pin in ("A", "B", "S"):
        assert one.pins[pin] == two.pins[pin], pin
    assert (one.pins["Y"][0], one.pins["Y"][2]) == (two.pins["Y"][0], two.pins["Y"][2])


def test_ptl_slide_just_past_its_limit_takes_a_site():
    # I1's PMOS lengthens the restorer strip by twice its half length, rounded up to the 5 nm
    # grid; two fingers slide 30 nm, and at most 55 nm
    print("I1 PMOS 0.28 um keeps eleven sites (slide 50 nm), 0.285 um needs twelve (60 nm)")
    fits = draw("mux2ptl", {"fingers": 2, "restorer": {"lp": 0.28}})
    over = draw("mux2ptl", {"fingers": 2, "restorer": {"lp": 0.285}})
    assert t.sites_of(fits.width) == 11
    assert t.sites_of(over.width) == 12
    # the keeper's diffusion keeps 0.21 um to the select inverter's PMOS, which ends at 1.125 um
    boxes = [polygon.bbox() for polygon in region(fits, "activ").merged().each()]
    keeper_left = min(box.left for box in boxes if box.bottom > t.NWELL_BOTTOM and box.left > 1125)
    print(f"keeper diffusion from {keeper_left} nm")
    assert keeper_left - 1125 >= 210


@pytest.mark.parametrize("fingers, sites", [(1, 10), (2, 11), (3, 12), (4, 13)])
def test_tg_mux2_fingers_and_sites(fingers, sites):
    drawing = draw("mux2tg", {"fingers": fingers})
    print(f"transmission-gate MUX2, {fingers} output fingers: {t.sites_of(drawing.width)} sites, "
          f"{gates(drawing)} devices")
    assert t.sites_of(drawing.width) == sites
    assert gates(drawing) == 8 + 2 * fingers


def test_one_finger_tg_mux2_is_urmux_mux2tg_1():
    drawing, named = draw("mux2tg", {}), library.draw("urmux_mux2tg_1")
    assert t.sites_of(named.width) == 10
    for key in ("activ", "gatpoly", "cont", "metal1", "metal1_pin"):
        assert (region(drawing, key) ^ region(named, key)).is_empty(), key


def test_tg_pins_stay_on_their_tracks_with_more_fingers():
    one, two = draw("mux2tg", {}), draw("mux2tg", {"fingers": 2})
    for pin in ("A", "B", "S"):
        assert one.pins[pin] == two.pins[pin], pin
    assert (one.pins["Y"][0], one.pins["Y"][2]) == (two.pins["Y"][0], two.pins["Y"][2])


def test_tg_pass_width_just_past_its_limit():
    # the select lines and the B gate's nS gate need 0.8 um of band between the pair's diffusions
    print("pass width 1.020 um draws, 1.025 um leaves no room for the select lines")
    draw("mux2tg", {"pass_width": 1.02})
    with pytest.raises(t.TemplateError, match="no room for the select lines"):
        draw("mux2tg", {"pass_width": 1.025})


def test_tg_output_nmos_just_past_the_shared_contact():
    print("output NMOS 0.790 um shares a source contact with the first inverter, 0.785 um can't")
    draw("mux2tg", {"wn_out": 0.79})
    with pytest.raises(t.TemplateError, match="wn_out = 0.785 um is under 0.790 um: the output NMOS shares"):
        draw("mux2tg", {"wn_out": 0.785})


@pytest.mark.parametrize("params, message", [
    ({"pass_width": "wide"}, "pass_width must be a positive length"),
    ({"pass_width": 0.802}, "off the 5 nm grid"),
    ({"pass_width": 0.8025}, "not on the 1 nm database grid"),
    ({"fingers": 0}, "fingers must be a positive whole number"),
    ({"fingers": 1.5}, "fingers must be a positive whole number"),
    ({"footprint": "urmux mux2tg"}, "footprint must be a name"),
    ({"keeper": 0.3}, "unknown parameter keeper"),
    ("pass_width=0.8", "parameters must be a table"),
])
def test_tg_refuses_a_garbled_parameter(params, message):
    print(f"{params!r}: refused with '{message}'")
    with pytest.raises(t.TemplateError, match=message):
        draw("mux2tg", params)


def test_second_nmos_finger_of_i1_takes_a_site_and_one_device():
    one = draw("mux2ptl", {"fingers": 2, "restorer": {"lp": 0.15}})
    two = draw("mux2ptl", {"fingers": 2, "restorer": {"nmos_fingers": 2, "lp": 0.15}})
    print(f"I1 NMOS in one finger: {t.sites_of(one.width)} sites, in two: {t.sites_of(two.width)} sites")
    assert (t.sites_of(one.width), t.sites_of(two.width)) == (11, 12)
    assert gates(two) == gates(one) + 1
    for pin in ("A", "B", "S"):
        assert one.pins[pin] == two.pins[pin], pin
    print(f"pin Y from x = {two.pins['Y'][0]} nm")
    assert t.m2_track((two.pins["Y"][0] + two.pins["Y"][2]) // 2) == 10


def test_second_nmos_finger_just_past_the_slide_limit():
    # with the second NMOS finger, I1's PMOS of 0.25 um slides 50 nm into twelve sites
    print("I1 PMOS 0.25 um keeps twelve sites, 0.255 um needs thirteen")
    fits = draw("mux2ptl", {"fingers": 2, "restorer": {"nmos_fingers": 2, "lp": 0.25}})
    over = draw("mux2ptl", {"fingers": 2, "restorer": {"nmos_fingers": 2, "lp": 0.255}})
    assert t.sites_of(fits.width) == 12
    assert t.sites_of(over.width) == 13


def test_i1_nmos_in_three_fingers_is_refused():
    with pytest.raises(t.TemplateError, match="restorer.nmos_fingers = 3 is over 2: I1's NMOS is drawn in one or two fingers"):
        draw("mux2ptl", {"restorer": {"nmos_fingers": 3}})


def test_urmux_mux2ptl_2_has_i1_nmos_in_two_fingers():
    drawing = library.draw("urmux_mux2ptl_2")
    print(f"urmux_mux2ptl_2: {t.sites_of(drawing.width)} sites, {gates(drawing)} devices")
    assert t.sites_of(drawing.width) == 12
    assert gates(drawing) == 12


def test_tristate_buffer_takes_eight_sites_and_twelve_devices():
    drawing = library.draw("urmux_ebufn_2")
    area = drawing.width * t.CELL_HEIGHT * t.DBU_UM ** 2
    print(f"urmux_ebufn_2: {t.sites_of(drawing.width)} sites, {area:.3f} um2, {gates(drawing)} devices")
    assert t.sites_of(drawing.width) == 8
    # the area of sg13g2_ebufn_2
    assert area <= 18.144
    # two inverters and two fingers of a four-device stack
    assert gates(drawing) == 12


def test_tristate_buffer_pins_and_metal_clear_of_the_sides():
    drawing = library.draw("urmux_ebufn_2")
    tracks = {name: t.m2_track((box[0] + box[2]) // 2) for name, box in drawing.pins.items()
              if name not in ("VDD", "VSS")}
    print(f"Metal2 tracks of the pins: {tracks}")
    assert tracks == {"A": 0, "Z": 3, "TE_B": 6}
    metal = region(drawing, "metal1")
    for box in t.rail_boxes(drawing.width).values():
        metal -= db.Region(db.Box(*box))
    bounds = metal.bbox()
    print(f"Metal1 off the rails from x = {bounds.left} to {bounds.right} nm")
    assert bounds.left >= t.M1_EDGE_KEEPOUT and bounds.right <= drawing.width - t.M1_EDGE_KEEPOUT


@pytest.mark.parametrize("fingers", [1, 3, 4])
def test_tristate_buffer_refuses_other_finger_counts(fingers):
    print(f"fingers = {fingers}: refused")
    with pytest.raises(t.TemplateError, match=f"fingers = {fingers}, but the ebufn family"):
        draw("ebufn", {"fingers": fingers})


def test_tristate_inverters_just_past_the_output_stack():
    print("inverters as wide as the stack draw, 5 nm wider are refused")
    draw("ebufn", {"wn_in": 0.74, "wp_in": 1.12})
    with pytest.raises(t.TemplateError, match="wn_in = 0.745 um is wider than the output stack's wn"):
        draw("ebufn", {"wn_in": 0.745})
    with pytest.raises(t.TemplateError, match="wp_in = 1.125 um is wider than the output stack's wp"):
        draw("ebufn", {"wp_in": 1.125})


def test_tristate_drain_contact_just_past_its_least_width():
    # a drain contact keeps its Metal1 0.18 um from the rail, so it starts 0.15 um into the
    # diffusion and needs 0.16 um of contact and 0.07 um of enclosure above that
    print("inverters of 0.380 um draw, 0.375 um leave no room for a drain contact")
    draw("ebufn", {"wn_in": 0.38, "wp_in": 0.38})
    for key in ("wn_in", "wp_in"):
        with pytest.raises(t.TemplateError, match=f"{key} = 0.375 um leaves no room for a drain contact"):
            draw("ebufn", {key: 0.375})


def test_tristate_stack_just_past_its_region():
    print("NMOS 1.490 um and PMOS 1.740 um draw, 5 nm more leave the device regions")
    draw("ebufn", {"wn": 1.49})
    draw("ebufn", {"wp": 1.74})
    with pytest.raises(t.TemplateError, match="wn = 1.495 um leaves its device region"):
        draw("ebufn", {"wn": 1.495})
    with pytest.raises(t.TemplateError, match="wp = 1.745 um leaves its device region"):
        draw("ebufn", {"wp": 1.745})


def test_tristate_gate_lines_just_past_the_band():
    # with a 1.20 um NMOS the TE contact sits at 1.72 um, and the A_B line and the GatPoly
    # spacing on both sides of it need the TE_B contact 0.79 um higher
    print("NMOS 1.20 um with PMOS 1.590 um draws, with 1.595 um the band is 5 nm short")
    draw("ebufn", {"wn": 1.20, "wp": 1.59})
    with pytest.raises(t.TemplateError, match="wn = 1.200 um and wp = 1.595 um leave 0.785 um"):
        draw("ebufn", {"wn": 1.20, "wp": 1.595})


@pytest.mark.parametrize("params, message", [
    ({"wn": "wide"}, "wn must be a positive length"),
    ({"wp": 1.122}, "off the 5 nm grid"),
    ({"fingers": 2.0}, "fingers must be a positive whole number"),
    ({"fingers": 0}, "fingers must be a positive whole number"),
    ({"footprint": "urmux ebufn"}, "footprint must be a name"),
    ({"pass_width": 0.8}, "unknown parameter pass_width"),
    ("wn=0.74", "parameters must be a table"),
])
def test_tristate_buffer_refuses_a_garbled_parameter(params, message):
    print(f"{params!r}: refused with '{message}'")
    with pytest.raises(t.TemplateError, match=message):
        draw("ebufn", params)


def test_dual_rail_mux2_takes_eleven_sites_and_ten_devices():
    drawing = library.draw("urmux_mux2cpl_1")
    area = drawing.width * t.CELL_HEIGHT * t.DBU_UM ** 2
    print(f"urmux_mux2cpl_1: {t.sites_of(drawing.width)} sites, {area:.3f} um2, {gates(drawing)} devices")
    assert t.sites_of(drawing.width) == 11
    assert round(area, 3) == 24.394
    # four pass devices, two keepers and two output inverters
    assert gates(drawing) == 10
    family = draw("mux2cpl", {})
    for key in ("activ", "gatpoly", "cont", "metal1", "metal1_pin"):
        assert (region(family, key) ^ region(drawing, key)).is_empty(), key


def test_dual_rail_mux2_pins_on_their_own_tracks_and_metal_clear_of_the_sides():
    drawing = library.draw("urmux_mux2cpl_1")
    tracks = {name: t.m2_track((box[0] + box[2]) // 2) for name, box in drawing.pins.items()
              if name not in ("VDD", "VSS")}
    print(f"Metal2 tracks of the pins: {tracks}")
    assert tracks == {"A": 0, "A_N": 1, "S_N": 2, "B": 3, "S": 4, "B_N": 5, "Y_N": 7, "Y": 9}
    metal = region(drawing, "metal1")
    for box in t.rail_boxes(drawing.width).values():
        metal -= db.Region(db.Box(*box))
    bounds = metal.bbox()
    print(f"Metal1 off the rails from x = {bounds.left} to {bounds.right} nm")
    assert bounds.left >= t.M1_EDGE_KEEPOUT and bounds.right <= drawing.width - t.M1_EDGE_KEEPOUT


@pytest.mark.parametrize("params", [{}, {"pass_width": 0.38}, {"pass_width": 0.635}])
def test_dual_rail_long_runs_keep_clear_of_the_rails(params):
    # Metal1 that runs over 1 um beside a rail, which is wider than 0.3 um, keeps 0.22 um (M1.e)
    drawing = draw("mux2cpl", params)
    metal = region(drawing, "metal1")
    for box in t.rail_boxes(drawing.width).values():
        metal -= db.Region(db.Box(*box))
    low = t.RAIL_WIDTH // 2 + 220
    high = t.CELL_HEIGHT - low
    near = []
    for polygon in metal.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            if box.width() > 1000 and (box.bottom < low or box.top > high):
                near.append(box)
    print(f"{params}: {len(near)} long pieces of Metal1 within 0.22 um of a rail")
    assert near == []


@pytest.mark.parametrize("fingers", [2, 3])
def test_dual_rail_mux2_refuses_other_finger_counts(fingers):
    print(f"fingers = {fingers}: refused")
    with pytest.raises(t.TemplateError, match=f"fingers = {fingers}, but the mux2cpl family"):
        draw("mux2cpl", {"fingers": fingers})


def test_dual_rail_keeper_length_just_past_its_limits():
    print("keepers of 0.130 um draw, 0.125 um and 0.135 um are refused")
    draw("mux2cpl", {"keeper_length": 0.13})
    with pytest.raises(t.TemplateError, match=r"keeper_length = 0.125 um is under .* \(Gat.a2\)"):
        draw("mux2cpl", {"keeper_length": 0.125})
    with pytest.raises(t.TemplateError, match=r"keeper_length = 0.135 um: .* \(Cnt.f\)"):
        draw("mux2cpl", {"keeper_length": 0.135})


@pytest.mark.parametrize("key, least, message", [
    ("pass_width", 0.38, "keeps M1.b"), ("wn_out", 0.38, "keeps M1.b"),
    ("keeper_width", 0.30, r"\(Cnt.a, Cnt.c\)"), ("wp_out", 0.30, r"\(Cnt.a, Cnt.c\)"),
])
def test_dual_rail_widths_just_under_their_least(key, least, message):
    print(f"{key} = {least:.3f} um draws, {least - 0.005:.3f} um is refused")
    draw("mux2cpl", {key: least})
    with pytest.raises(t.TemplateError, match=f"{key} = {least - 0.005:.3f} um .*{message}"):
        draw("mux2cpl", {key: round(least - 0.005, 3)})


def test_dual_rail_pass_width_just_past_its_limit():
    # the upper pair's contacts come down as the pair widens, and keep 0.18 um above the run of
    # X_N and above a Via1 pad on the second track of A_N and B_N
    print("pass width 0.635 um draws, 0.640 um brings the upper contacts too low")
    draw("mux2cpl", {"pass_width": 0.635})
    with pytest.raises(t.TemplateError, match="pass_width = 0.640 um brings the upper pair's contact Metal1 down"):
        draw("mux2cpl", {"pass_width": 0.64})


@pytest.mark.parametrize("key, widest", [("wn_out", 0.67), ("wp_out", 0.95), ("keeper_width", 0.37)])
def test_dual_rail_output_strip_just_past_its_band(key, widest):
    # the gaps in the output gates need four pad heights between the output NMOS and PMOS
    print(f"{key} = {widest:.3f} um draws, {widest + 0.005:.3f} um leaves the gaps too little room")
    draw("mux2cpl", {key: widest})
    with pytest.raises(t.TemplateError, match=f"{key} = {widest + 0.005:.3f} um.*gaps in the output gates"):
        draw("mux2cpl", {key: round(widest + 0.005, 3)})


@pytest.mark.parametrize("params, message", [
    ({"pass_width": "wide"}, "pass_width must be a positive length"),
    ({"keeper_width": 0.302}, "off the 5 nm grid"),
    ({"fingers": 1.0}, "fingers must be a positive whole number"),
    ({"footprint": "urmux mux2cpl"}, "footprint must be a name"),
    ({"restorer": {"wk": 0.3}}, "unknown parameter restorer"),
    ("pass_width=0.5", "parameters must be a table"),
])
def test_dual_rail_mux2_refuses_a_garbled_parameter(params, message):
    print(f"{params!r}: refused with '{message}'")
    with pytest.raises(t.TemplateError, match=message):
        draw("mux2cpl", params)
