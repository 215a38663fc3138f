"""Rows of the pending list for every part of the plan not built"""

import contextlib
import io
import pathlib
import re
import tomllib

import pytest

from urmux import cli, library

ROOT = pathlib.Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff/pending"
SWEEP = ROOT / "signoff/sweep.toml"
LIBERTY = ROOT / "lib/urmux_typ_1p20V_25C.lib"
# the cells of the plan's Cells table
PLAN_CELLS = ("urmux_mux2_1", "urmux_mux2ptl_1", "urmux_inv_1", "urmux_tiehi", "urmux_tielo", "urmux_tap",
              "urmux_mux2_2", "urmux_mux2tg_1", "urmux_mux2ptl_2", "urmux_ebufn_2", "urmux_buf_2", "urmux_inv_4",
              "urmux_fill_1", "urmux_fill_2", "urmux_fill_4", "urmux_mux2cpl_1", "urmux_mux4ptl_1")
# options of the urmux command that the plan names, with the pending row that stands for each
PLAN_OPTIONS = (("bdd", "--collapse", "plan:bdd:collapse"), ("bdd", "--testable", "plan:bdd:testable"),
                ("bdd", "sift", "plan:bdd:order_sift"), ("bdd", "--top", "plan:bdd:verilog_input"),
                ("map", "--mux4", "plan:bdd:mux4"), ("map", "cpl", "plan:bdd:style_cpl"),
                ("cell", "--set", "plan:generator:variants"))


def rows(text=None):
    text = PENDING.read_text() if text is None else text
    found = {}
    for line in text.splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            found[key] = reason.strip()
    return found


def help_text(command):
    """What urmux COMMAND --help prints, or nothing for a command that does not exist."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            cli.main([command, "--help"])
        except SystemExit:
            pass
    return out.getvalue()


def characterised():
    """The cells of the committed typical Liberty file."""
    return set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", LIBERTY.read_text(), re.MULTILINE))


def missing_rows(listed):
    """The rows that the list lacks, and the rows it holds for parts that are built."""
    wrong = []
    # a drawn cell keeps its row until it is characterised
    built = set(library.CELLS) & characterised()
    for cell in PLAN_CELLS:
        if (cell not in built) != (f"plan:cell:{cell}" in listed):
            wrong.append(f"plan:cell:{cell}")
    limits = tomllib.loads((ROOT / "signoff/urmux.limits.toml").read_text())
    for goal in limits["goal"]:
        if goal["figure"].split(".")[0] not in library.CELLS and f"urmux:goals:{goal['figure']}" not in listed:
            wrong.append(f"urmux:goals:{goal['figure']}")
    for command, option, row in PLAN_OPTIONS:
        built = bool(re.search(rf"(?<![\w-]){re.escape(option)}(?![\w-])", help_text(command)))
        if built == (row in listed):
            wrong.append(row)
    if SWEEP.exists() == ("plan:sweep" in listed):
        wrong.append("plan:sweep")
    return wrong


def stray_sweep_rows(listed, config=None):
    """The rows under sweep: that name no check item of signoff/sweep.toml."""
    config = tomllib.loads(SWEEP.read_text()) if config is None else config
    cells = set(config["library"]["cells"]) | {cell["name"] for cell in config.get("cell", [])}
    items = {f"sweep:spec:{row['name']}" for row in config.get("spec", [])}
    items |= {f"sweep:{check}:{cell}" for check in ("drc", "lvs", "pex", "lef") for cell in cells}
    return [key for key in listed if key.startswith("sweep:") and key not in items]


def test_every_row_has_a_key_and_a_reason():
    for key, reason in rows().items():
        assert re.fullmatch(r"[\w.*-]+(:[\w.*-]+)+", key), key
        assert reason, key


def test_liberty_cells_are_read():
    cells = characterised()
    print(f"{len(cells)} cells in {LIBERTY.name}")
    assert {"urmux_inv_1", "urmux_mux2ptl_1", "urmux_ebufn_2"} <= cells
    assert "cell" not in cells


def test_every_part_of_the_plan_not_built_has_a_row():
    wrong = missing_rows(rows())
    print(wrong)
    assert wrong == []


def test_a_list_without_a_row_or_with_a_row_too_many_fails():
    text = PENDING.read_text()
    for row in ("plan:cell:urmux_mux4ptl_1", "urmux:goals:urmux_mux4ptl_1.area_um2"):
        cut = "\n".join(line for line in text.splitlines() if not line.startswith(row + " "))
        assert missing_rows(rows(cut)) == [row], row
    for row in ("plan:cell:urmux_mux2_1", "plan:bdd:collapse", "plan:bdd:order_sift", "plan:bdd:verilog_input",
                "plan:bdd:testable", "plan:bdd:mux4", "plan:cell:urmux_mux2cpl_1", "plan:bdd:style_cpl"):
        added = text + f"{row} built\n"
        assert missing_rows(rows(added)) == [row], row
    added = text + "plan:sweep built\n"
    assert missing_rows(rows(added)) == ["plan:sweep"]


def test_every_sweep_row_names_an_item_of_the_sweep():
    listed = rows()
    print([key for key in listed if key.startswith("sweep:")])
    assert stray_sweep_rows(listed) == []
    for row in ("sweep:spec:pass_least_x_swing", "sweep:lvs:urmux_inv_1", "sweep:routed:urmux_tap"):
        assert stray_sweep_rows(dict(listed, **{row: "garbled"})) == [row], row
    with pytest.raises(KeyError):
        stray_sweep_rows(listed, {"kind": "analog"})
