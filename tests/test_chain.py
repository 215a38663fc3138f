"""Chain bench and its OpenSTA comparison"""

import os
import pathlib
import re
import shutil
import subprocess

import numpy
import pytest

from urmux import chain

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/chain"
VDD = 1.2


def spice_case():
    return chain.read_spice((CASES / "run_tt.txt").read_text())


def sta_case():
    return chain.read_sta((CASES / "sta_tt.txt").read_text())


def test_reads_every_delay_of_the_deck():
    spice = spice_case()
    print(f"read {len(spice)} delays")
    assert len(spice) == 44
    assert spice[("ptl2", "fall", 1)] == pytest.approx(43.216)
    assert spice[("ptl4", "rise", "path")] == pytest.approx(804.182)
    # the dual-rail chain: each stage inverts, so its arcs alternate the edge
    assert spice[("cpl2", "fall", 3)] == pytest.approx(197.452)


def test_missing_and_failed_measures_fail():
    with pytest.raises(chain.ChainError, match="printed no ptl4_rise_arc3_ps"):
        chain.read_spice((CASES / "run_missing.txt").read_text())
    with pytest.raises(chain.ChainError, match="garbled measure ptl4_rise_arc3_ps"):
        chain.read_spice((CASES / "run_failed.txt").read_text())
    text = (CASES / "run_tt.txt").read_text()
    with pytest.raises(chain.ChainError, match="twice"):
        chain.read_spice(text + "ptl2_fall_arc1_ps = 43.1\n")
    with pytest.raises(chain.ChainError, match="not a delay"):
        chain.read_spice(text.replace("ptl2_fall_arc1_ps = 43.216", "ptl2_fall_arc1_ps = -43.216"))


def test_reads_the_sta_reports():
    sta = sta_case()
    # arc 2 of ptl2 falling is 0.51170 - 0.07722 ns in the report
    assert sta[("ptl2", "fall", 2)] == pytest.approx(434.5, abs=0.1)
    assert sta[("ptl4", "fall", "path")] == pytest.approx(sum(sta[("ptl4", "fall", k)] for k in range(1, 6)), abs=0.02)


def test_cut_or_unfinished_sta_report_fails():
    with pytest.raises(chain.ChainError, match="no pin ptl4_u3/Y"):
        chain.read_sta((CASES / "sta_cut.txt").read_text())
    text = (CASES / "sta_tt.txt").read_text()
    with pytest.raises(chain.ChainError, match="ended before"):
        chain.read_sta(text.replace("chain end", ""))
    with pytest.raises(chain.ChainError, match="no report for cmos2 rise"):
        chain.read_sta(text.replace("chain cmos2 rise", "chain cmos2 other"))
    # a report whose inverter output rises where the chain falls
    swapped = text.replace("v ptl2_u1/Y", "^ ptl2_u1/Y", 1)
    with pytest.raises(chain.ChainError, match="wrong way"):
        chain.read_sta(swapped)


def test_figures_just_past_each_limit():
    spice = spice_case()
    sta = dict(spice)
    sta[("ptl4", "rise", 3)] = spice[("ptl4", "rise", 3)] * 1.1501
    sta[("cmos2", "fall", "path")] = spice[("cmos2", "fall", "path")] * 0.9499
    rows, path_error, arc_error = chain.errors(spice, sta)
    print(f"path {path_error:.4f} %, arc {arc_error:.4f} %")
    assert path_error == pytest.approx(-5.01, abs=1e-9)
    assert arc_error == pytest.approx(15.01, abs=1e-9)
    assert len(rows) == 44
    assert chain.figure_lines(path_error, arc_error) == ["chain_path_error = -5.010", "chain_arc_error = 15.010"]


def test_worst_path_and_arc_in_either_order():
    spice = spice_case()
    for first, second in ((("ptl2", "rise", "path"), ("ptl4", "fall", "path")),
                          (("ptl4", "fall", "path"), ("ptl2", "rise", "path"))):
        sta = dict(spice)
        sta[first] = spice[first] * 0.97
        sta[second] = spice[second] * 0.93
        assert chain.errors(spice, sta)[1] == pytest.approx(-7.0)
    # the largest error by size wins over a larger signed one
    for low, high in ((("ptl2", "fall", 1), ("cmos2", "rise", 3)), (("cmos2", "rise", 3), ("ptl2", "fall", 1))):
        sta = dict(spice)
        sta[low] = spice[low] * 0.88
        sta[high] = spice[high] * 1.10
        assert chain.errors(spice, sta)[2] == pytest.approx(12.0)


def test_slower_file_arc_by_arc_in_either_order():
    hot = sta_case()
    cold = {key: value * (1.2 if key[1] == "rise" else 0.8) for key, value in hot.items()}
    for runs in ({"hot": hot, "cold": cold}, {"cold": cold, "hot": hot}):
        delays, picks = chain.slower(runs)
        assert picks[("ptl2", "rise", 2)] == "cold"
        assert picks[("ptl2", "fall", 2)] == "hot"
        assert delays[("ptl2", "rise", 2)] == pytest.approx(hot[("ptl2", "rise", 2)] * 1.2)
        assert delays[("ptl2", "fall", 2)] == pytest.approx(hot[("ptl2", "fall", 2)])
        assert delays[("ptl4", "fall", "path")] == pytest.approx(sum(hot[("ptl4", "fall", k)] for k in range(1, 6)))
    # a mix within one edge: each arc from its own slower file
    mixed = dict(hot)
    mixed[("cmos2", "fall", 2)] = hot[("cmos2", "fall", 2)] + 50
    for runs in ({"hot": hot, "mixed": mixed, "cold": cold}, {"cold": cold, "mixed": mixed, "hot": hot}):
        delays, picks = chain.slower(runs)
        assert picks[("cmos2", "fall", 2)] == "mixed"
        assert delays[("cmos2", "fall", "path")] == pytest.approx(hot[("cmos2", "fall", "path")] + 50, abs=0.05)


def test_liberty_of_each_corner():
    corners = chain.read_corners(ROOT / "signoff/urmux.toml")
    assert [p.name for p in chain.liberty_files("ss_cold", corners)] == ["urmux_slow_1p08V_m40C.lib"]
    slow = sorted(p.name for p in chain.liberty_files("sf_cold", corners))
    assert slow == ["urmux_slow_1p08V_125C.lib", "urmux_slow_1p08V_m40C.lib"]


def test_missing_liberty_fails(tmp_path, capsys):
    with pytest.raises(chain.ChainError, match="no Liberty file"):
        chain.liberty_files("tt", chain.read_corners(CASES / "missing_lib.toml"))
    with pytest.raises(chain.ChainError, match="no slow corner"):
        chain.liberty_files("sf_cold", chain.read_corners(CASES / "no_slow_lib.toml"))
    with pytest.raises(chain.ChainError, match="no Liberty file"):
        chain.main(["--config", str(CASES / "missing_lib.toml"), "--log", str(CASES / "run_tt.txt"),
                    "--corner", "tt", "--workdir", str(tmp_path)])


def test_whole_script_with_opensta(tmp_path, capsys):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    print("running OpenSTA on the typical Liberty")
    assert chain.main(["--log", str(CASES / "run_tt.txt"), "--corner", "tt", "--workdir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figures = dict(re.findall(r"^(chain_\w+_error) = (\S+)$", out, re.M))
    sta = chain.read_sta((tmp_path / "urmux_typ_1p20V_25C/sta.out").read_text())
    assert all(value > 0 for value in sta.values())
    _, path_error, arc_error = chain.errors(spice_case(), sta)
    assert float(figures["chain_path_error"]) == pytest.approx(path_error, abs=0.001)
    assert float(figures["chain_arc_error"]) == pytest.approx(arc_error, abs=0.001)


def crossing(time, values, level, rising, after):
    """First time after 'after' that values cross level in the given direction, interpolated."""
    for i in range(1, len(time)):
        if time[i] <= after:
            continue
        a, b = values[i - 1], values[i]
        if (a < level <= b) if rising else (a > level >= b):
            return time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a)
    raise AssertionError(f"no crossing of {level} V after {after} s")


def test_ptl2_and_cpl2_delays_by_a_second_reading(tmp_path):
    for tool in ("ngspice", "signoff"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    cells = ("urmux_inv_1", "urmux_mux2ptl_1", "urmux_mux2_1", "urmux_mux2tg_1", "urmux_mux2cpl_1")
    print("extracting the chain cells")
    subprocess.run(["signoff", "extract", "signoff/urmux.toml", *cells], cwd=ROOT, check=True, capture_output=True)

    # run the deck at tt and keep the waveforms of ptl2 and cpl2
    pdk = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    bench = (ROOT / "benches/chain.sp").read_text().splitlines()
    body, found = re.subn(r"^tran .*$", lambda m: m.group(0) + "\nwrdata wave.txt " + " ".join(
                              f"v({chain}_{k})" for chain in ("ptl2", "cpl2") for k in range(4)),
                          "\n".join(bench[1:]), flags=re.M)
    assert found == 1, "the bench has no tran line"
    header = [bench[0], f".lib {pdk / 'libs.tech/ngspice/models/cornerMOSlv.lib'} mos_tt", ".temp 25",
              f".param vdd={VDD}"] + [f".include {ROOT / f'build/extracted/{c}.spice'}" for c in cells]
    (tmp_path / "bench.sp").write_text("\n".join(header) + "\n" + body + "\n")
    shutil.copy(pdk / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print("running the chain deck at tt")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, env=env, capture_output=True, text=True)
    printed = chain.read_spice(result.stdout)

    # read each arc again from the waveforms, both edges; every net of ptl2 after the inverter moves
    # the same way, and those of cpl2 alternate
    data = numpy.loadtxt(tmp_path / "wave.txt")
    time = data[:, 0]
    half = VDD / 2
    for number, chain_name in enumerate(("ptl2", "cpl2")):
        nets = [data[:, 2 * (4 * number + k) + 1] for k in range(4)]
        for edge, after in (("fall", 0.5e-9), ("rise", 20.5e-9)):
            rising = [net == "rise" for net in chain.net_edges(chain_name, edge)]
            times = [crossing(time, nets[k], half, rising[k], after) for k in range(4)]
            for stage in (1, 2, 3):
                second = (times[stage] - times[stage - 1]) * 1e12
                deck = printed[(chain_name, edge, stage)]
                print(f"{chain_name} {edge} arc {stage}: deck {deck:.3f} ps, waveform {second:.3f} ps")
                assert deck == pytest.approx(second, rel=0.01, abs=0.5)
            path = (times[3] - times[0]) * 1e12
            assert printed[(chain_name, edge, "path")] == pytest.approx(path, rel=0.01, abs=0.5)


def test_the_edges_of_each_net_in_both_kinds_of_chain():
    # a MUX2 passes its edge on; each dual-rail stage inverts it
    assert chain.net_edges("ptl2", "fall") == ["rise", "fall", "fall", "fall"]
    assert chain.net_edges("cpl2", "fall") == ["rise", "fall", "rise", "fall"]
    assert chain.net_edges("cpl2", "rise") == ["fall", "rise", "fall", "rise"]
    text = chain.verilog()
    # the complement rail has its own input, inverter and output, and the chain alternates the rails
    assert "urmux_inv_1 cpl2_u1n (.A(in_cpl2_n), .Y(cpl2_1n));" in text
    assert (".A(cpl2_1), .A_N(cpl2_1n), .B(1'b0), .B_N(1'b1), .S(1'b0), .S_N(1'b1), .Y(cpl2_2n), .Y_N(cpl2_2)"
            in text)
    assert ".A(cpl2_2n), .A_N(cpl2_2), .B(1'b0), .B_N(1'b1), .S(1'b0), .S_N(1'b1), .Y(out_cpl2), .Y_N(out_cpl2_n)" \
        in text
