"""Generator parameters, variants and the sweep"""

import collections
import contextlib
import io
import pathlib
import re
import tomllib

import klayout.db as db
import pytest

from test_fingers import shapes_text
from urmux import cli, library, sweep, variant
from urmux import template as t
from urmux.cells import MOST_SITES

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/generator"
DOC = ROOT / "doc/generator.md"
HEADER = re.compile(r"# (\S+) as drawn at commit [0-9a-f]{7}, ")


def draw(family, params):
    return library.draw(f"urmux_{family}", {f"urmux_{family}": (family, params)})


def refused(family, params, *words):
    with pytest.raises(t.TemplateError) as caught:
        draw(family, params)
    message = str(caught.value)
    print(f"{family} {params}: {message}")
    for word in words:
        assert word in message, word
    return message


# named cells

def reference(name, folder=CASES):
    """The listing of a named cell as drawn before the generator took parameters for its pins."""
    text = (folder / f"{name}.shapes").read_text()
    first, _, body = text.partition("\n")
    match = HEADER.match(first)
    if not match or match.group(1) != name:
        raise ValueError(f"{name}.shapes does not begin with its header: {first!r}")
    return body


@pytest.mark.parametrize("name", list(library.CELLS))
def test_named_cell_is_drawn_as_before(name):
    now = shapes_text(library.draw(name))
    print(f"{name}: {now.count(chr(10))} shapes and labels")
    assert now == reference(name)


def test_listing_missing_or_without_its_header_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        reference("urmux_inv_1", tmp_path)
    (tmp_path / "urmux_inv_1.shapes").write_text("urmux_inv_1\nactiv 0,0;1,1\n")
    with pytest.raises(ValueError, match="header"):
        reference("urmux_inv_1", tmp_path)
    (tmp_path / "urmux_inv_1.shapes").write_text("# urmux_inv_4 as drawn at commit 613af0c, x\nactiv\n")
    with pytest.raises(ValueError, match="header"):
        reference("urmux_inv_1", tmp_path)


# refusals the kit deck found

def test_select_devices_wider_than_the_core_are_refused():
    print("the set that the kit deck failed on Gat.d")
    refused("mux2", {"fingers": 3, "wn": 0.745, "wn_select": 1.285, "wp": 0.685}, "wn_select", "Gat.d")
    draw("mux2", {"wn_select": 0.74})
    draw("mux2", {"wp_select": 0.92})
    refused("mux2", {"wn_select": 0.745}, "wn_select = 0.745 um is over wn = 0.740 um", "Gat.d")
    refused("mux2", {"wp_select": 0.925}, "wp_select = 0.925 um is over wp = 0.920 um", "Gat.d")


@pytest.mark.parametrize("key, least, rule", [
    ("lp", 0.13, "Gat.a1"), ("lk", 0.13, "Gat.a1"), ("wp", 0.15, "Act.a"), ("wk", 0.30, "Cnt.a"),
])
def test_restorer_under_the_kit_minimum_is_refused(key, least, rule):
    draw("mux2ptl", {"restorer": {key: least}})
    refused("mux2ptl", {"restorer": {key: round(least - 0.005, 3)}}, f"restorer.{key}", rule)
    refused("mux2ptl", {"restorer": {key: 0.005}}, f"restorer.{key}", rule)


def test_restorer_nmos_under_the_output_nmos_is_refused():
    draw("mux2ptl", {"wn_out": 0.38, "restorer": {"wn": 0.38}})
    refused("mux2ptl", {"wn_out": 0.38, "restorer": {"wn": 0.375}}, "wn_out = 0.380 um is over restorer.wn")
    refused("mux2ptl", {"wn_out": 0.375, "restorer": {"wn": 0.375}}, "wn_out = 0.375 um is under 0.380 um")


def test_slide_of_the_pass_pair_keeps_a_metal_to_x():
    # A's Metal1 widens by the slide and would need M1.e to X's column at 0.30 um
    print("lp 0.28 um slides 50 nm within eleven sites, 0.285 um would slide 60 nm and takes twelve")
    assert t.sites_of(draw("mux2ptl", {"fingers": 2, "restorer": {"lp": 0.28}}).width) == 11
    assert t.sites_of(draw("mux2ptl", {"fingers": 2, "restorer": {"lp": 0.285}}).width) == 12


def test_output_stage_too_far_left_for_pin_y_names_what_placed_it():
    draw("mux2ptl", {"fingers": 2, "restorer": {"lp": 0.15}})
    refused("mux2ptl", {"fingers": 2, "restorer": {"lp": 0.13}}, "restorer.lp = 0.130 um", "M1.b")


def test_short_keeper_joins_its_contact_over_a_gate_length():
    drawing = draw("mux2ptl", {"restorer": {"lk": 0.13}})
    poly = db.Region(drawing.cell.begin_shapes_rec(drawing.index["gatpoly"])).merged()
    print(f"{poly.count()} GatPoly shapes, none narrower than 0.13 um")
    assert poly.width_check(t.GATE_LENGTH).is_empty()


# stated ranges

def doc_tables(text):
    """Yield (family, cells of a row) for every parameter row of the document's family tables."""
    family = None
    for line in text.splitlines():
        heading = re.match(r"(#+) (.+)", line)
        if heading:
            family = heading.group(2) if heading.group(1) == "###" else None
            continue
        if family and line.startswith("| `"):
            yield family, [cell.strip() for cell in line.strip("|").split("|")]


def bound(cell, params, family):
    """A stated bound as a number, or as the default of the parameter that it names."""
    named = re.match(r"`([\w.]+)`", cell)
    if named:
        value = library.MODULES[family].DEFAULTS
        for part in named.group(1).split("."):
            value = value[part]
        return value
    return float(cell) if cell else None


def stated_ranges(text=None):
    rows = []
    for family, cells in doc_tables(DOC.read_text() if text is None else text):
        key, unit, _, least, most = (cell.strip("`") if k == 0 else cell for k, cell in enumerate(cells[:5]))
        if unit not in ("um", "count"):
            continue
        rows.append((family, key, unit, bound(least, None, family), bound(most, None, family)))
    return rows


def nested(key, value):
    outer, _, inner = key.partition(".")
    return {outer: {inner: value}} if inner else {key: value}


def test_every_parameter_of_every_family_has_a_stated_range():
    stated = {(family, key) for family, key, *_ in stated_ranges()}
    for family, module in library.MODULES.items():
        for key, default in module.DEFAULTS.items():
            keys = [f"{key}.{inner}" for inner in default] if isinstance(default, dict) else [key]
            for name in keys:
                if name.startswith("pin_column") or isinstance(default, str) or name == "output":
                    continue
                assert (family, name) in stated, (family, name)
    print(f"{len(stated)} stated ranges")


@pytest.mark.parametrize("family, key, unit, least, most", stated_ranges())
def test_stated_range_draws_at_its_ends_and_is_refused_just_past_them(family, key, unit, least, most):
    step = 1 if unit == "count" else 0.005
    for value in (least, most):
        draw(family, nested(key, int(value) if unit == "count" else value))
    # a nested parameter is named by its table and its own key when it is garbled
    name = key.rsplit(".", 1)[-1]
    if unit == "count" or least - step > 0:
        refused(family, nested(key, int(least - step) if unit == "count" else round(least - step, 3)), name)
    refused(family, nested(key, int(most + step) if unit == "count" else round(most + step, 3)), name)


def test_range_reader_refuses_a_garbled_table():
    with pytest.raises(ValueError):
        stated_ranges("### inv\n| `wn` | um | 0.80 | wide | 1.49 | x |\n")
    with pytest.raises(KeyError):
        stated_ranges("### inv\n| `wn` | um | 0.80 | `wq` | 1.49 | x |\n")


def test_most_fingers_fill_the_room_between_taps():
    drawing = draw("mux2ptl", {"fingers": 48})
    print(f"48 fingers: {t.sites_of(drawing.width)} sites, at most {MOST_SITES}")
    assert t.sites_of(drawing.width) == MOST_SITES == 60
    refused("mux2ptl", {"fingers": 49}, "fingers = 49", "61 sites", "tapcell -distance 15")


# pin columns

def doc_columns(text=None):
    """{(family, pin, output): [columns]} from the document's table of pin columns."""
    table = {}
    text = DOC.read_text() if text is None else text
    section = text.split("## Pin columns", 1)[1].split("\n## ", 1)[0]
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 4 or not cells[1].isdigit():
            continue
        family, _, output = cells[0].partition(", output ")
        if not re.fullmatch(r"\d+(, \d+)*", cells[3]):
            raise ValueError(f"garbled pin columns {cells[3]!r}")
        table[(family, cells[2], output or None)] = [int(column) for column in cells[3].split(",")]
    return table


@pytest.mark.parametrize("family, pin, output", list(doc_columns()))
def test_pin_takes_exactly_its_stated_columns(family, pin, output):
    stated = doc_columns()[(family, pin, output)]
    base = {"output": output} if output else {}
    sites = t.sites_of(draw(family, base).width)
    drawn = []
    for column in range(sites + 1):
        params = dict(base, pin_column={pin: column})
        try:
            drawing = draw(family, params)
        except t.TemplateError as error:
            assert f"pin_column.{pin} = {column}" in str(error), str(error)
            continue
        box = drawing.pins[pin]
        assert t.m2_track((box[0] + box[2]) // 2) == column
        drawn.append(column)
    print(f"{family} {pin}: columns {drawn} of {sites}")
    assert drawn == stated


def test_column_reader_refuses_a_garbled_table():
    with pytest.raises(ValueError):
        doc_columns("## Pin columns\n| inv | 3 | A | zero |\n")


@pytest.mark.parametrize("params, message", [
    ({"pin_column": {"A": 3}}, "pin_column.A = 3 lies outside the cell, whose 3 sites are the columns 0 to 2"),
    ({"pin_column": {"A": 2}}, "pin_column.A = 2 is the column of pin Y"),
    ({"pin_column": {"A": -1}}, "pin_column.A must be a site index from 0"),
    ({"pin_column": {"A": 1.0}}, "pin_column.A must be a site index from 0"),
    ({"pin_column": {"A": True}}, "pin_column.A must be a site index from 0"),
    ({"pin_column": {"Z": 0}}, "pin_column names no pin Z"),
    ({"pin_column": 0}, "pin_column must be a table of pins"),
])
def test_garbled_or_clashing_pin_column_is_refused(params, message):
    refused("inv", params, message)


def test_tie_refuses_the_column_of_the_pin_it_lacks():
    draw("tie", {"output": "LO", "pin_column": {"LO": 1}})
    refused("tie", {"output": "HI", "pin_column": {"LO": 0}}, "pin_column.LO names no pin")


def test_moved_pin_is_led_from_its_own_metal():
    drawing = draw("mux2ptl", {"pin_column": {"S": 0}})
    box = drawing.pins["S"]
    metal = db.Region(drawing.cell.begin_shapes_rec(drawing.index["metal1"])).merged()
    default = library.draw("urmux_mux2ptl_1").pins["S"]
    joined = metal.interacting(db.Region(db.Box(*box)))
    print(f"S at x = {(box[0] + box[2]) / 2000:.2f} um, joined to its default at x = {(default[0] + default[2]) / 2000:.2f} um")
    assert not joined.interacting(db.Region(db.Box(*default))).is_empty()
    assert len(t.m1_tracks_within(box[1], box[3])) >= t.PIN_MIN_TRACKS


# schematic templates

def devices(text):
    """The devices of a schematic as a multiset of (model, drain and source, gate, body, w, l)."""
    found = collections.Counter()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0][0] in "Mm":
            continue
        d, g, s, b, model = words[1:6]
        size = dict(word.split("=") for word in words[6:])
        microns = [round(float(size[key].removesuffix("u")), 4) for key in ("w", "l")]
        found[(model, tuple(sorted((d, s))), g, b, *microns)] += int(size["m"])
    return found


def pins(text):
    subckt = re.search(r"^\.SUBCKT (\S+) (.*)$", text, re.M)
    return subckt.group(1), subckt.group(2).split(), re.search(r"^\*\.PININFO (.*)$", text, re.M).group(1)


@pytest.mark.parametrize("name", list(library.CELLS))
def test_template_gives_the_named_cells_devices(name):
    family, params = library.CELLS[name]
    drawn = variant.Variant(family, params)
    filled = variant.schematic(family, name, drawn.params)
    hand = (ROOT / f"cells/{name}.cdl").read_text()
    print(f"{name}: {sum(devices(hand).values())} devices")
    assert devices(filled) == devices(hand)
    assert pins(filled) == pins(hand)


def test_device_reader_sees_a_size_or_a_finger_changed():
    hand = (ROOT / "cells/urmux_mux2_2.cdl").read_text()
    assert devices(hand.replace("MN6 Y Z VSS VSS sg13_lv_nmos w=0.74u", "MN6 Y Z VSS VSS sg13_lv_nmos w=0.75u")) != devices(hand)
    assert devices(hand.replace("MP6 Y Z VDD VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1", "")) != devices(hand)


def test_template_missing_or_naming_no_parameter_fails(tmp_path):
    params = variant.Variant("inv", {}).params
    with pytest.raises(variant.VariantError, match="no schematic template"):
        variant.schematic("inv", "x", params, tmp_path)
    (tmp_path / "inv.cdl").write_text(".SUBCKT {name} A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w={width}u\n.ENDS\n")
    with pytest.raises(variant.VariantError, match=r"names \{width\}, which is no parameter"):
        variant.schematic("inv", "x", params, tmp_path)


# variants

def run(*argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = cli.main(["cell", *argv])
    print(out.getvalue() + err.getvalue())
    return status, out.getvalue(), err.getvalue()


def test_variant_writes_its_layout_abstract_and_schematic(tmp_path):
    status, out, _ = run("mux2ptl", "--set", "pin_column.S=0", "--set", "restorer.wk=0.45", "-o", str(tmp_path))
    assert status == 0
    name = re.search(r"drew (\S+):", out).group(1)
    assert re.fullmatch(r"urmux_mux2ptl_[0-9a-f]{8}", name)
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"{name}.{suffix}" for suffix in ("cdl", "gds", "lef")]
    lef_text = (tmp_path / f"{name}.lef").read_text()
    assert f"MACRO {name}\n" in lef_text and "SITE urmux_site\n" in lef_text
    assert "restorer.wk=0.45" in lef_text.splitlines()[0]
    assert f".SUBCKT {name} A B S Y VDD VSS" in (tmp_path / f"{name}.cdl").read_text()
    assert "MK X XB VDD VDD sg13_lv_pmos w=0.45u l=0.25u" in (tmp_path / f"{name}.cdl").read_text()
    layout = db.Layout()
    layout.read(str(tmp_path / f"{name}.gds"))
    assert layout.top_cell().name == name


def test_variant_name_is_the_hash_of_every_parameter():
    plain = variant.Variant("mux2ptl", {})
    spelled = variant.Variant("mux2ptl", {"fingers": 1, "pin_column": {"S": 1, "Y": 9}, "restorer": {"wk": 0.30}})
    other = variant.Variant("mux2ptl", {"restorer": {"wk": 0.305}})
    print(plain.name, spelled.name, other.name)
    assert plain.name == spelled.name != other.name
    assert variant.Variant("inv", {}).name.startswith("urmux_inv_")


def test_documented_example_has_its_stated_name():
    example = re.search(r"^urmux cell (\w+) (.*) -o \S+$", DOC.read_text(), re.M)
    family, sets = example.group(1), re.findall(r"--set (\S+)", example.group(2))
    name = variant.Variant(family, variant.settings(sets)).name
    print(f"the example draws {name}")
    assert f"`{name}` above" in DOC.read_text()


def test_refused_variant_writes_nothing(tmp_path):
    folder = tmp_path / "out"
    status, _, err = run("mux2", "--set", "fingers=3", "--set", "wn=0.745", "--set", "wn_select=1.285",
                         "--set", "wp=0.685", "-o", str(folder))
    assert status == 2 and "wn_select" in err and "Gat.d" in err
    assert not folder.exists()


@pytest.mark.parametrize("argv, message", [
    (["mux2", "--set", "fingers"], "is not KEY=VALUE"),
    (["mux2", "--set", "wn=wide"], "wn must be a positive length"),
    (["mux2", "--set", "fingers=2.0"], "fingers must be a positive whole number"),
    (["mux2", "--set", "wn=0.74", "--set", "wn=0.75"], "wn is given twice"),
    (["mux2", "--set", "wq=0.74"], "unknown parameter wq"),
    (["mux2ptl", "--set", "restorer=1", "--set", "restorer.wn=1.2"], "given as a value and as a table"),
    (["nand", "--set", "wn=0.5"], "no family named 'nand'"),
])
def test_garbled_setting_is_refused(tmp_path, argv, message):
    status, _, err = run(*argv, "-o", str(tmp_path / "out"))
    assert status == 2 and message in err
    assert not (tmp_path / "out").exists()


def test_pin_without_via1_access_is_refused(tmp_path):
    drawn = variant.Variant("inv", {})
    gds, cdl = tmp_path / f"{drawn.name}.gds", tmp_path / f"{drawn.name}.cdl"
    cdl.write_text(drawn.schematic())
    drawn.drawing.write(gds)
    variant.check_access(drawn, gds, cdl)

    # block every Via1 pad on A's track with Metal1 beside the pin
    x0, y0, x1, y1 = drawn.drawing.pins["A"]
    drawn.drawing.rect("metal1", x1 + 100, y0, x1 + 260, y1)
    drawn.drawing.rect("metal1", x0 - 260, y0, x0 - 100, y1)
    drawn.drawing.write(gds)
    with pytest.raises(variant.VariantError, match="pin A has no Via1 access point"):
        variant.check_access(drawn, gds, cdl)


# sweep

def configured():
    return tomllib.loads((ROOT / "signoff/sweep.toml").read_text())


def test_sweep_lists_the_variants_of_its_corners():
    drawn = sweep.variants()
    names = [each.name for each in drawn.values()]
    print("\n".join(f"{label}: {each.name}" for label, each in drawn.items()))
    config = configured()
    assert config["library"]["cells"] == names
    assert config["kind"] == "analog" and config["library"]["row"] is True
    assert config["library"]["tap"] == "urmux_tap"
    for label, family, params in sweep.CORNERS:
        assert drawn[label].name.startswith(f"urmux_{family}_")
    assert len(names) == len(set(names)) and 14 <= len(names) <= 20


def test_sweep_covers_the_planned_corners():
    corners = {label: (family, params) for label, family, params in sweep.CORNERS}
    fingers = {family: {params.get("fingers", library.MODULES[family].DEFAULTS["fingers"])
                        for label, (each, params) in corners.items() if each == family}
               for family in ("inv", "buf", "mux2ptl")}
    assert all({1, 4} <= counts for counts in fingers.values()), fingers
    assert corners["pass_least"][1]["pass_width"] == 0.82 and corners["pass_most"][1]["pass_width"] == 1.49
    drawn = sweep.variants()
    columns = [column for each in drawn.values() for pin, column in each.params.get("pin_column", {}).items()
               if column in (0, t.sites_of(each.drawing.width) - 1)]
    print(f"{len(columns)} pins on an end column")
    firsts = [each for each in drawn.values() if 0 in each.params.get("pin_column", {}).values()]
    lasts = [each for each in drawn.values()
             if t.sites_of(each.drawing.width) - 1 in each.params.get("pin_column", {}).values()]
    assert firsts and lasts


def test_sweep_bench_drives_its_cells_with_the_variant_drawn_as_urmux_inv_1():
    deck = (ROOT / "benches/sweep_swing.sp").read_text()
    drawn = sweep.variants()
    used = set(re.findall(r"^x\w+ .* (urmux_\w+)$", deck, re.M))
    assert used <= {each.name for each in drawn.values()}
    driver = drawn["inv_one_finger"]
    assert driver.name in used
    assert shapes_text(driver.drawing) == shapes_text(library.draw("urmux_inv_1")).replace("urmux_inv_1", driver.name)
    for label in ("pass_least", "pass_most", "restorer_weakest", "restorer_strongest"):
        assert drawn[label].name in used
        for figure in ("x_high_frac", "x_low_frac", "y_high_frac", "y_low_frac", "x_restore_ns"):
            assert f'echo "{figure}_{label} = ' in deck


def test_sweep_rows_hold_the_limits_of_the_library_swing_rows():
    library_rows = {row["figure"].split(".")[1].rsplit("_", 1)[0]: row
                    for row in tomllib.loads((ROOT / "signoff/urmux.toml").read_text())["spec"]
                    if row["figure"].startswith("ptl_swing.") and row.get("corners") == ["ss_cold"]}
    rows = configured()["spec"]
    assert len(rows) == 20
    for row in rows:
        figure = row["figure"].split(".")[1]
        kind = next(key for key in library_rows if figure.startswith(key))
        mine = library_rows[kind]
        assert (row.get("min"), row.get("max")) == (mine.get("min"), mine.get("max")), row["name"]
        assert row["corners"] == ["ss_cold"] and row["samples"] == mine["samples"] == 30
