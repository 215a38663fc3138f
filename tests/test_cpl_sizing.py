"""Sizing bench of the dual-rail MUX2"""

import shutil

import pytest

from urmux import cpl_sizing
from urmux.cells import mux2cpl

GOOD = """
switching_v = 5.419e-01
fight_x_v = 1.08e-01
restore_ns_xpair = 0.2460
restore_ns_xskew = 0.2910
select_restore_ns_xpair = 0.2680
select_restore_ns_xskew = 0.2550
x_high_frac = 1.0000
x_low_frac = 1.2e-06
y_high_frac = 0.99999
y_low_frac = 3.4e-06
"""


def figures(**changes):
    values = cpl_sizing.parse(GOOD)
    values.update(changes)
    return cpl_sizing.summary(values)


def test_parse_reads_every_figure():
    values = cpl_sizing.parse(GOOD)
    print(values)
    assert values["switching_v"] == pytest.approx(0.5419)
    assert values["restore_ns_xskew"] == pytest.approx(0.291)


def test_missing_and_garbled_output_fail():
    with pytest.raises(cpl_sizing.BenchError, match="no restore_ns_xskew"):
        cpl_sizing.parse(GOOD.replace("restore_ns_xskew", "restore_ns_skew"))
    with pytest.raises(cpl_sizing.BenchError, match="garbled"):
        cpl_sizing.parse(GOOD.replace("0.2460", "nan"))
    with pytest.raises(cpl_sizing.BenchError, match="no"):
        cpl_sizing.parse("")


def test_fight_margin_is_switching_point_less_fought_level():
    values = figures()
    print(f"fight margin {values['fight_mv']} mV")
    assert values["fight_mv"] == pytest.approx(433.9)
    assert values["select_restore_ns"] == pytest.approx(0.268)


@pytest.mark.parametrize("key, inside, outside", [
    ("x_high_frac", 0.95, 0.9499), ("y_high_frac", 0.95, 0.9499),
    ("x_low_frac", 0.05, 0.0501), ("y_low_frac", 0.05, 0.0501),
    ("restore_ns_xpair", 3.0, 3.001), ("restore_ns_xskew", 3.0, 3.001),
    ("select_restore_ns_xskew", 3.0, 3.001),
])
def test_figure_just_past_its_limit_is_a_miss(key, inside, outside):
    print(f"{key}: {inside} holds, {outside} misses")
    assert cpl_sizing.misses({("ss_cold", 0): figures(**{key: inside})}) == []
    found = cpl_sizing.misses({("ss_cold", 0): figures(**{key: outside})})
    assert len(found) == 1 and found[0][:2] == ("ss_cold", 0)


def test_fight_margin_just_under_the_limit_is_a_miss():
    assert cpl_sizing.misses({("sf_cold", 0): figures(fight_x_v=0.5419 - 0.050)}) == []
    found = cpl_sizing.misses({("sf_cold", 0): figures(fight_x_v=0.5419 - 0.0499)})
    assert [(corner, key) for corner, _, key, _ in found] == [("sf_cold", "fight_mv")]


def test_worst_sample_found_in_either_order():
    rows = {("ss_cold", 1): figures(restore_ns_xpair=0.30), ("ss_cold", 2): figures(restore_ns_xpair=0.31),
            ("tt", 0): figures(restore_ns_xpair=0.20)}
    assert cpl_sizing.worst(rows, "restore_pair_ns") == ("ss_cold", 2, 0.31)
    reordered = dict(reversed(list(rows.items())))
    assert cpl_sizing.worst(reordered, "restore_pair_ns") == ("ss_cold", 2, 0.31)


def test_schematic_sizes_are_the_family_defaults():
    _, devices = cpl_sizing.read_subckt(cpl_sizing.ROOT / "cells" / f"{cpl_sizing.CELL}.cdl", cpl_sizing.CELL)
    kinds = cpl_sizing.roles(devices)

    def size(words, key):
        return next(float(word[2:-1]) for word in words if word.lower().startswith(key + "="))

    expected = {"pass": ("pass_width", None), "keeper": ("keeper_width", "keeper_length"),
                "n_out": ("wn_out", None), "p_out": ("wp_out", None)}
    for kind, (width, length) in expected.items():
        for words in kinds[kind]:
            print(f"{words[0]}: w = {size(words, 'w')} um against {width} = {mux2cpl.DEFAULTS[width]} um")
            assert size(words, "w") == mux2cpl.DEFAULTS[width]
            if length:
                assert size(words, "l") == mux2cpl.DEFAULTS[length]


def test_resize_changes_only_the_named_devices():
    _, devices = cpl_sizing.read_subckt(cpl_sizing.ROOT / "cells" / f"{cpl_sizing.CELL}.cdl", cpl_sizing.CELL)
    resized = cpl_sizing.resize(devices, {"keeper_width": 0.45, "keeper_length": 0.26})
    changed = [new for old, new in zip(devices, resized) if old != new]
    print("\n".join(" ".join(words) for words in changed))
    assert sorted(words[0] for words in changed) == ["MPX", "MPXN"]
    assert all("w=0.45u" in words and "l=0.26u" in words for words in changed)
    with pytest.raises(cpl_sizing.BenchError, match="unknown size keeper"):
        cpl_sizing.resize(devices, {"keeper": 0.3})


def test_schematic_without_a_keeper_fails(tmp_path):
    source = (cpl_sizing.ROOT / "cells" / f"{cpl_sizing.CELL}.cdl").read_text()
    cut = "\n".join(line for line in source.splitlines() if not line.startswith("MPXN "))
    (tmp_path / f"{cpl_sizing.CELL}.cdl").write_text(cut + "\n")
    with pytest.raises(cpl_sizing.BenchError, match="two keepers"):
        cpl_sizing.dut_include(tmp_path)


def test_missing_and_garbled_schematic_fail(tmp_path):
    with pytest.raises(cpl_sizing.BenchError, match="no such schematic"):
        cpl_sizing.dut_include(tmp_path)
    (tmp_path / f"{cpl_sizing.CELL}.cdl").write_text(f".SUBCKT {cpl_sizing.CELL} A Y VDD VSS\nR1 A Y 1k\n.ENDS\n")
    with pytest.raises(cpl_sizing.BenchError, match="cannot read"):
        cpl_sizing.dut_include(tmp_path)


@pytest.mark.parametrize("items, message", [(["pass_width"], "KEY=LENGTH"), (["wn_out=-0.5"], "positive")])
def test_garbled_size_is_refused(items, message):
    with pytest.raises(cpl_sizing.BenchError, match=message):
        cpl_sizing.parse_sizes(items)


def test_typical_corner_restores_both_rails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    values = cpl_sizing.run_one("tt", 0, tmp_path, cpl_sizing.dut_include())
    print(values)
    assert values["x_high"] > 0.99 and values["x_low"] < 0.01
    assert values["y_high"] > 0.99 and values["y_low"] < 0.01
    assert 0.05 < values["restore_pair_ns"] < 1.0
    assert values["restore_skew_ns"] > values["restore_pair_ns"]
