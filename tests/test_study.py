"""Routability study: proof, slices, measures and the choice of points"""

import json
import os
import pathlib
import re
import subprocess

import pytest

from urmux import block, equivalence, study
from urmux.bdd import benchmark
from urmux.bdd import netlist as styles

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/study"
LIBERTY = ROOT / "lib/urmux_typ_1p20V_25C.lib"
PAIR = ROOT / "tests/cases/block/f_pair.toml"
ROUTED = ROOT / "tests/cases/block/f_pair_routed.v"


def pair():
    return block.load(PAIR)


# equivalence proof

def test_the_routed_pair_is_proven_equal(tmp_path):
    equal, output = equivalence.prove(pair(), ROUTED, LIBERTY, tmp_path, physical=["urmux_tap", "urmux_fill_1"])
    print(output)
    assert equal


def test_a_wrong_netlist_fails_the_proof(tmp_path):
    equal, output = equivalence.prove(pair(), CASES / "f_pair_wrong.v", LIBERTY, tmp_path)
    print(output)
    assert not equal
    assert "f_cmos_F" in output


def test_taps_and_fill_are_deleted_before_the_proof(tmp_path):
    text = ROUTED.read_text().replace("endmodule", " urmux_tap TAP_1 ();\n urmux_fill_4 FILLER_1 ();\nendmodule")
    netlist = tmp_path / "with_taps.v"
    netlist.write_text(text)
    equal, _ = equivalence.prove(pair(), netlist, LIBERTY, tmp_path / "proof",
                                 physical=["urmux_tap", "urmux_fill_4"])
    assert equal


def test_an_undriven_output_fails(tmp_path):
    text = ROUTED.read_text()
    cut = re.sub(r"\.Y\(f_ptl_F\)", ".Y()", text)
    assert cut != text
    netlist = tmp_path / "undriven.v"
    netlist.write_text(cut)
    with pytest.raises(equivalence.ProofError, match="has no driver"):
        equivalence.prove(pair(), netlist, LIBERTY, tmp_path / "proof")


def test_a_cell_without_a_model_fails(tmp_path):
    netlist = tmp_path / "unknown.v"
    netlist.write_text(ROUTED.read_text().replace(r"urmux_mux2_1 \f_cmos/u0_2 ", r"urmux_mux2_9 \f_cmos/u0_2 "))
    with pytest.raises(equivalence.ProofError, match="yosys failed"):
        equivalence.prove(pair(), netlist, LIBERTY, tmp_path / "proof")


def test_a_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(equivalence.ProofError, match="no such file"):
        equivalence.prove(pair(), tmp_path / "absent.v", LIBERTY, tmp_path / "proof")
    with pytest.raises(equivalence.ProofError, match="no such file"):
        equivalence.prove(pair(), ROUTED, tmp_path / "absent.lib", tmp_path / "proof")
    garbled = tmp_path / "garbled.v"
    garbled.write_text(ROUTED.read_text()[:1500])
    with pytest.raises(equivalence.ProofError, match="yosys failed"):
        equivalence.prove(pair(), garbled, LIBERTY, tmp_path / "proof2")


def test_only_a_stated_equivalence_passes():
    assert equivalence.verdict("Networks are equivalent.  Time =     0.02 sec\n") is True
    assert equivalence.verdict("Networks are NOT EQUIVALENT.  Time =     0.00 sec\n") is False
    for text in ("Networks are UNDECIDED.  Time = 10.00 sec\n", "Networks are undecided.\n", "",
                 "Networks have different number of primary outputs.\n"):
        with pytest.raises(equivalence.ProofError, match="no verdict"):
            equivalence.verdict(text)


# bit slices of the ripple adder

def test_the_slices_reach_every_local_input_of_every_bit():
    for bits in (4, 32):
        vectors = study.ripple_slices(bits)
        print(f"{bits} bits: {len(vectors)} vectors")
        for i in range(bits):
            seen = {(v[f"a{i}"], v[f"b{i}"], benchmark.adder_reference(f"c{i}", v)) for v in vectors}
            assert len(seen) == 8, i
        assert len({tuple(sorted(v.items())) for v in vectors}) == len(vectors)


def adder_netlist(tmp_path):
    adder = block.Block("study_adder4", [block.Part("adder", ROOT / "tests/cases/bdd/adder4.eqn", "cmos")])
    files = block.write_netlists(adder, tmp_path / "netlist")
    flat = tmp_path / "flat.v"
    flat.write_text("".join(path.read_text() for path in files))
    return adder, flat


def test_slices_and_proof_catch_a_wrong_mux_in_the_adder(tmp_path):
    adder, flat = adder_netlist(tmp_path)
    vectors = study.ripple_slices(4)
    assert block.simulate_parts(adder, flat, tmp_path / "good", {"adder": vectors}) == [("adder", len(vectors), 0)]
    assert equivalence.prove(adder, flat, LIBERTY, tmp_path / "good_proof")[0]

    # exchange A and B of one MUX2 of bit 2
    text = flat.read_text()
    found = re.search(r"(urmux_mux2_1 u2_3 \(\.A\()([^)]*)(\), \.B\()([^)]*)(\))", text)
    wrong = tmp_path / "wrong.v"
    wrong.write_text(text.replace(found.group(0), found.expand(r"\1\4\3\2\5")))
    (_, checked, mismatches), = block.simulate_parts(adder, wrong, tmp_path / "bad", {"adder": vectors})
    print(f"{mismatches} of {checked} slice vectors wrong")
    assert checked == len(vectors) and mismatches > 0
    assert not equivalence.prove(adder, wrong, LIBERTY, tmp_path / "bad_proof")[0]


def test_a_relative_simulation_folder_works(tmp_path, monkeypatch):
    adder, flat = adder_netlist(tmp_path)
    monkeypatch.chdir(tmp_path)
    vectors = study.ripple_slices(4)
    assert block.simulate_parts(adder, flat, "relative", {"adder": vectors}) == [("adder", len(vectors), 0)]
    assert block.simulate_parts(adder, flat, "relative_all") == [("adder", 512, 0)]


def test_a_vector_list_must_set_every_input(tmp_path):
    adder, flat = adder_netlist(tmp_path)
    partial = [{"c0": 1, "a0": 0}]
    with pytest.raises(block.BlockError, match="every input"):
        block.simulate_parts(adder, flat, tmp_path / "partial", {"adder": partial})
    with pytest.raises(block.BlockError, match="empty"):
        block.simulate_parts(adder, flat, tmp_path / "empty", {"adder": []})


# measures of a flow

def test_the_measure_excludes_fill_and_counts_taps_and_ties():
    measured = study.parse_measure((CASES / "measure_small.txt").read_text())
    print(measured)
    assert measured["rows"] == 2
    assert measured["core_area_um2"] == pytest.approx(9.6 * 9.24)
    # two taps, a tie and a MUX2; the two fill cells are left out
    assert measured["cell_area_um2"] == pytest.approx((2 * 0.96 + 1.44 + 3.84) * 4.62)
    assert measured["masters"] == {"urmux_tap": 2, "urmux_tiehi": 1, "urmux_mux2_1": 1}


@pytest.mark.parametrize("damage", ["garbled", "no core", "truncated", "no rows", "empty"])
def test_a_garbled_or_missing_measure_fails(damage):
    text = (CASES / "measure_small.txt").read_text()
    text = {"garbled": text.replace("inst u1 urmux_mux2_1 CORE 3840 4620", "inst u1 urmux_mux2_1 CORE 3840"),
            "no core": re.sub(r"^core .*\n", "", text, flags=re.M),
            "truncated": text[:text.index("end")],
            "no rows": re.sub(r"^row .*\n", "", text, flags=re.M),
            "empty": ""}[damage]
    with pytest.raises(study.StudyError):
        study.parse_measure(text)


def test_the_route_figures_come_from_the_last_iteration():
    route = json.loads((CASES / "route_metrics.json").read_text())
    assert study.route_figures(route) == (4, 0)
    skipped = {k: v for k, v in route.items() if not k.endswith("iter:2")}
    with pytest.raises(study.StudyError, match="skip"):
        study.route_figures(skipped)
    route["detailedroute__route__drc_errors"] = 1
    with pytest.raises(study.StudyError, match="last iteration"):
        study.route_figures(route)
    with pytest.raises(study.StudyError, match="no detailed-route"):
        study.route_figures({})


# choice of points

def record(name, percent, clean=True, sites=80):
    return {"point": name, "netlist": "small", "style": "cmos", "sites": sites, "utilisation_pct": percent,
            "clean": clean, "violations": 0 if clean else 3, "legalised": "yes", "iterations": 2,
            "function": "pass", "error": "", "wall_s": 60, "core_width_um": 38.4, "density": "0.8"}


def test_the_highest_clean_point_in_either_order():
    low, high = record("low", 71.2), record("high", 71.3)
    assert study.highest_clean([low, high])["point"] == "high"
    assert study.highest_clean([high, low])["point"] == "high"
    dirty = record("dirty", 90.0, clean=False)
    assert study.highest_clean([dirty, low])["point"] == "low"
    assert study.highest_clean([low, dirty])["point"] == "low"
    assert study.highest_clean([dirty]) is None


def test_the_nearest_point_in_either_order():
    under, over = record("under", 69.9), record("over", 70.2)
    assert study.nearest([under, over], 70)["point"] == "under"
    assert study.nearest([over, under], 70)["point"] == "under"
    near_over = record("near_over", 70.05)
    assert study.nearest([under, near_over], 70)["point"] == "near_over"
    assert study.nearest([near_over, under], 70)["point"] == "near_over"
    # an exact tie goes to the higher utilisation
    a, b = record("a", 69.5), record("b", 70.5)
    assert study.nearest([a, b], 70)["point"] == "b"
    assert study.nearest([b, a], 70)["point"] == "b"
    with pytest.raises(study.StudyError):
        study.nearest([record("none", "")], 70)


def test_the_refinement_fills_the_sites_below_the_limit_in_either_order():
    def point(sites, percent, clean):
        return dict(record(f"w{sites}", percent, clean, sites), style="ptl")
    records = [point(90, 70.0, True), point(84, 75.0, True), point(78, 80.5, False), point(72, 87.0, False)]
    for ordered in (records, records[::-1]):
        assert [p.sites for p in study.refinement(ordered)] == [79, 80, 81, 82, 83]
        assert {p.style for p in study.refinement(ordered)} == {"ptl"}
    # nothing to refine when every point is clean, none is, or the step was one site
    assert study.refinement([point(90, 70.0, True), point(84, 75.0, True)]) == []
    assert study.refinement([point(90, 70.0, False), point(84, 75.0, False)]) == []
    assert study.refinement([point(84, 75.0, True), point(83, 76.0, False)]) == []
    # a failing point below the highest clean one is not a limit
    assert [p.sites for p in study.refinement([point(90, 70.0, False), point(84, 75.0, True),
                                              point(81, 77.5, False)])] == [82, 83]


def test_the_results_read_back_and_refuse_damage(tmp_path):
    records = [record("study_small_cmos_w085", 69.8), record("study_small_cmos_w083", 71.5, clean=False, sites=83)]
    path = tmp_path / "results.csv"
    study.write_results(records, path, "make study-routability", "abc1234")
    assert path.read_text().startswith("# Generated by make study-routability at commit abc1234")
    back = study.read_results(path)
    assert [(r["point"], r["sites"], r["clean"], float(r["utilisation_pct"])) for r in back] == \
        [("study_small_cmos_w085", 80, True, 69.8), ("study_small_cmos_w083", 83, False, 71.5)]
    lines = path.read_text().splitlines()
    damaged = {"short line": "\n".join(lines[:-1] + [lines[-1].rsplit(",", 2)[0]]),
               "bad style": path.read_text().replace(",cmos,", ",nand,"),
               "bad number": path.read_text().replace("69.8", "sixty"),
               "other columns": path.read_text().replace("utilisation_pct", "utilization"),
               "no record": "\n".join(lines[:2])}
    for name, text in damaged.items():
        bad = tmp_path / f"{name.replace(' ', '_')}.csv"
        bad.write_text(text)
        with pytest.raises(study.StudyError):
            study.read_results(bad)
        print(f"{name}: refused")
    with pytest.raises(study.StudyError):
        study.read_results(tmp_path / "absent.csv")


def style_record(style, sites, percent, clean=True, netlist="small"):
    return dict(record(f"study_{netlist}_{style}_w{sites:03d}", percent, clean, sites), style=style,
                netlist=netlist)


def test_a_partial_sweep_keeps_the_other_rows_as_they_were(tmp_path):
    path = tmp_path / "results.csv"
    earlier = [style_record("cmos", 85, 69.8), style_record("ptl", 105, 69.84),
               style_record("ptl", 92, 78.26, netlist="large"), style_record("kit", 95, 69.47)]
    study.write_results(earlier, path, "make study-routability", "abc1234")
    before = path.read_text().splitlines()

    # add the tg rows of both netlists
    tg = [style_record("tg", 105, 69.9), style_record("tg", 214, 80.1, netlist="large")]
    rows, header = study.merge(study.read_results(path), study.results_header(path), tg,
                               "python -m urmux.study sweep --style tg", "def5678")
    study.write_results(rows, path, "", "", header)
    after = path.read_text().splitlines()
    print("\n".join(after))
    assert after[0] == before[0] and after[2:7] == before[1:6]
    assert after[1] == ("# The rows of the style tg on the netlists large, small were generated by python -m "
                        "urmux.study sweep --style tg at commit def5678; do not edit.")
    assert [r["point"] for r in study.read_results(path)][-2:] == ["study_small_tg_w105", "study_large_tg_w214"]

    # a second tg sweep replaces the tg rows and their header line, and nothing else
    again = [style_record("tg", 106, 69.2, clean=False), style_record("tg", 213, 80.4, netlist="large")]
    rows, header = study.merge(study.read_results(path), study.results_header(path), again,
                               "python -m urmux.study sweep --style tg", "0a1b2c3")
    study.write_results(rows, path, "", "", header)
    third = path.read_text().splitlines()
    assert third[0] == before[0] and third[2:7] == before[1:6] and "0a1b2c3" in third[1] and len(third) == 9
    back = study.read_results(path)
    assert [(r["point"], r["clean"]) for r in back if r["style"] == "tg"] == \
        [("study_small_tg_w106", False), ("study_large_tg_w213", True)]

    # a sweep of one netlist keeps the other netlist's rows of the same style
    small = [style_record("ptl", 104, 70.5)]
    rows, header = study.merge(back, study.results_header(path), small, "python -m urmux.study sweep "
                               "--style ptl --netlist small", "1234abc")
    assert [r["point"] for r in rows if r["style"] == "ptl"] == ["study_large_ptl_w092", "study_small_ptl_w104"]
    assert len(header) == 3 and header[2].startswith("The rows of the style ptl on the netlist small ")

    # a sweep of every style drops the line of an earlier sweep whose rows it replaced, and keeps one
    # whose rows stay in part
    every = [style_record(style, 100, 70.0, netlist=name) for style in ("tg", "ptl") for name in ("small", "large")]
    rows, header = study.merge(back, study.results_header(path), every, "python -m urmux.study sweep "
                               "--style tg --style ptl", "fedcba9")
    print("\n".join(header))
    assert len(header) == 2 and "0a1b2c3" not in "".join(header) and "fedcba9" in header[1]
    rows, header = study.merge(back, study.results_header(path), every[:1], "python -m urmux.study sweep "
                               "--style tg --netlist small", "fedcba9")
    assert len(header) == 3 and "0a1b2c3" in header[1]
    with pytest.raises(study.StudyError):
        study.merge(back, header, [], "python -m urmux.study sweep --style tg", "1234abc")


def test_a_partial_sweep_without_a_record_fails_before_it_routes(tmp_path, monkeypatch):
    def no_route(*args):
        raise AssertionError("a point was routed")
    monkeypatch.setattr(study, "run_points", no_route)
    loaded = study.load()
    monkeypatch.setattr(study, "RESULTS", tmp_path / "absent.csv")
    with pytest.raises(study.StudyError, match="absent.csv"):
        study.sweep(loaded, 1, styles=["tg"])
    # a record whose first line names no run
    unnamed = tmp_path / "unnamed.csv"
    study.write_results([style_record("cmos", 85, 69.8)], unnamed, "make study-routability", "abc1234")
    unnamed.write_text("\n".join(unnamed.read_text().splitlines()[1:]) + "\n")
    monkeypatch.setattr(study, "RESULTS", unnamed)
    with pytest.raises(study.StudyError, match="does not name the run"):
        study.sweep(loaded, 1, styles=["tg"])


def test_the_plot_has_a_panel_per_style_and_names_every_run(tmp_path):
    records = [style_record(style, 100, 70.0) for style in study.STYLES]
    records += [dict(style_record("tg", 90, 80.0, clean=False), violations="", legalised="no")]
    header = [study.provenance("make study-routability", "abc1234"),
              study.provenance("python -m urmux.study sweep --style tg", "def5678", "the style tg on the netlist small")]
    png = tmp_path / "plot.png"
    study.plot(records, png, header)
    from matplotlib import image
    assert image.imread(png).shape[0] > 0
    text = png.read_bytes()
    assert b"abc1234" in text and b"def5678" in text


def test_the_ci_routes_one_point_of_every_style(tmp_path, monkeypatch, capsys):
    loaded = study.load()
    results, pending = tmp_path / "results.csv", tmp_path / "pending"
    pending.write_text("")
    recorded = [style_record(style, sites, percent) for style, sites, percent in
                (("cmos", 85, 69.8), ("cmos", 83, 71.49), ("ptl", 105, 69.84), ("tg", 103, 71.2),
                 ("tg", 105, 69.84), ("kit", 95, 69.47))]
    routed = []
    monkeypatch.setattr(study, "run_points", lambda s, chosen, jobs, judged: (judged or None) and
                        (routed.extend(chosen) or [dict(next(r for r in recorded if r["point"] == p.name),
                                                        signoff="routed passed") for p in chosen]))
    study.write_results(recorded, results, "make study-routability", "abc1234")
    assert study.ci(loaded, 2, results, pending) == 0
    print(capsys.readouterr().out)
    assert [p.name for p in routed] == ["study_small_cmos_w085", "study_small_ptl_w105", "study_small_tg_w105",
                                        "study_small_kit_w095"]
    # a record without the tg style can't choose its point
    study.write_results([r for r in recorded if r["style"] != "tg"], results, "make study-routability", "abc1234")
    with pytest.raises(study.StudyError, match="tg style"):
        study.ci(loaded, 2, results, pending)


def test_the_ci_points_are_judged_with_the_pending_list():
    recorded = {"p": record("p", 70.1)}
    assert study.judge([record("p", 70.1)], recorded, {}) == ([], [])
    # just inside and just past the allowed drift from the sweep's record
    assert study.judge([record("p", 70.11)], recorded, {}) == ([], [])
    faults, _ = study.judge([record("p", 70.12)], recorded, {})
    assert len(faults) == 1 and "run make study-routability" in faults[0]
    faults, misses = study.judge([record("p", 70.1, clean=False)], recorded, {})
    assert len(faults) == 1 and not misses
    faults, misses = study.judge([record("p", 70.1, clean=False)], recorded, {"p": "3 violations"})
    assert not faults and misses == ["p: listed miss (3 violations)"]
    faults, _ = study.judge([record("p", 70.1)], recorded, {"p": "3 violations"})
    assert len(faults) == 1 and "remove its row" in faults[0]


def test_the_pending_rows_of_the_study():
    text = ("plan:study:routability   not built\n"
            "plan:study:study_small_ptl_w093  2 violations at 71.0%\n"
            "urmux:spec:ptl2_*  not drawn\n")
    assert study.pending_points(text) == {"study_small_ptl_w093": "2 violations at 71.0%"}


# the routed check of one point

def test_each_urmux_style_has_a_configuration_that_lists_its_cells():
    for style in ("cmos", "ptl", "tg"):
        config = study.study_config(style)
        text = config.read_text()
        cell = styles.STYLES[style]["cell"]
        assert f'"{cell}"' in text and 'include = "signoff/urmux.limits.toml"' in text
        others = [info["cell"] for name, info in styles.STYLES.items() if name not in (style, "kit")]
        assert not any(f'"{other}"' in text for other in others), style
        result = subprocess.run(["signoff", "validate", str(config)], cwd=study.ROOT, capture_output=True, text=True)
        print(style, result.stdout.strip())
        assert result.returncode == 0


def test_a_study_point_is_routed_by_make_route(tmp_path, monkeypatch):
    loaded = study.load()
    monkeypatch.setattr(study, "netlist_folder", lambda netlist, style: tmp_path)
    (tmp_path / "a.v").write_text("module a; endmodule\n")
    command = study.route_command(loaded, study.Point("small", "kit", 93), judged=True)
    print(command)
    assert command[:3] == ["make", "--no-print-directory", "route"]
    assert "CORE=20.16 22.68 64.80 45.36" in command and "ROUTE_PLATFORM=kit" in command
    assert "CONFIG=none" in command and "NUM_CORES=1" in command and "DENSITY_ADDON=0.0" in command
    setting = next(c for c in command if c.startswith("ROUTE_SET="))
    for name, value, _ in loaded.platforms["kit"].overrides:
        assert f"{name}={value}" in setting
    urmux = study.route_command(loaded, study.Point("small", "cmos", 85), judged=True)
    assert "CORE=20.16 23.10 60.96 50.82" in urmux and "CONFIG=signoff/study_cmos.toml" in urmux
    assert "ROUTE_SET=DONT_BUFFER_PORTS=1 GPL_TIMING_DRIVEN=1" in urmux and "DESIGN=study_small_cmos" in urmux
    assert "CONFIG=none" in study.route_command(loaded, study.Point("small", "cmos", 85), judged=False)
    monkeypatch.setattr(study, "netlist_folder", lambda netlist, style: tmp_path / "empty")
    with pytest.raises(study.StudyError, match="no mapped netlist"):
        study.route_command(loaded, study.Point("small", "cmos", 85), judged=True)


def test_an_unknown_netlist_is_named(capsys):
    for command in ("sweep", "signoff"):
        assert study.main([command, "--netlist", "nosuch"]) == 1
        error = capsys.readouterr().err
        print(error)
        assert "no netlist 'nosuch'" in error and "small, large" in error


# the study file

def test_the_study_file_loads_and_fits_every_core_in_its_die():
    loaded = study.load()
    selected = study.points(loaded)
    print(f"{len(selected)} points")
    assert {p.style for p in selected} == set(study.STYLES)
    for point in selected:
        x0, y0, x1, y1 = study.core_area(loaded, point)
        assert round((x1 - x0) / study.SITE_UM, 6) == point.sites


def test_a_core_past_the_die_or_a_damaged_study_fails(tmp_path):
    text = study.STUDY.read_text()
    damaged = {"too wide": text.replace("cmos = [61, 93, 2]", "cmos = [61, 121, 60]"),
               "unknown key": text.replace("density_addon = 0.0", "density_addon = 0.0\nspeed = 1"),
               "bad step": text.replace("cmos = [61, 93, 2]", "cmos = [61, 93, 0]"),
               "bad check": text.replace('check = "proof"', 'check = "hope"'),
               "no tg widths": text.replace("tg = [75, 113, 2], ", ""),
               "garbled": text[:200]}
    for name, changed in damaged.items():
        assert changed != text, name
        path = tmp_path / "study.toml"
        path.write_text(changed)
        with pytest.raises(study.StudyError):
            study.load(path)
        print(f"{name}: refused")
    # 120 sites still fit the small die between its margins of 20.16 um, 121 do not
    path.write_text(text.replace("cmos = [61, 93, 2]", "cmos = [61, 120, 59]"))
    study.load(path)
    with pytest.raises(study.StudyError):
        study.load(tmp_path / "absent.toml")
