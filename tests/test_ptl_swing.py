"""ptl_swing restore time read a second way"""

import os
import pathlib
import re
import shutil
import subprocess

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
VDD = 1.08


def crossing(time, values, level, after):
    """Return the first time after 'after' at which values rise through level, interpolated."""
    for i in range(1, len(time)):
        if time[i] <= after:
            continue
        if values[i - 1] < level <= values[i]:
            return time[i - 1] + (level - values[i - 1]) * (time[i] - time[i - 1]) / (values[i] - values[i - 1])
    raise AssertionError(f"no rising crossing of {level} V after {after} s")


def test_crossing_reads_a_ramp():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    values = numpy.array([0.0, 0.0, 1.0, 1.0])
    assert crossing(time, values, 0.5, 0.0) == pytest.approx(1.5)
    with pytest.raises(AssertionError):
        crossing(time, values, 0.5, 2.5)


def test_restore_time_by_a_second_reading(tmp_path):
    for tool in ("ngspice", "signoff"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    print("extracting urmux_mux2ptl_1, urmux_mux2ptl_2 and urmux_inv_1")
    subprocess.run(["signoff", "extract", "signoff/urmux.toml", "urmux_mux2ptl_1", "urmux_mux2ptl_2", "urmux_inv_1"],
                   cwd=ROOT, check=True, capture_output=True)

    # run the bench at ss, 1.08 V and -40 C and keep its waveforms
    pdk = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    bench = (ROOT / "benches/ptl_swing.sp").read_text().splitlines()
    body, found = re.subn(r"^tran .*$", lambda m: m.group(0) + "\nwrdata wave.txt v(a) v(b) v(xdut.x) v(a2) v(b2) v(xdut2.x)",
                          "\n".join(bench[1:]), count=1, flags=re.M)
    assert found == 1, "the bench has no tran line"
    header = "\n".join([
        bench[0],
        f".lib {pdk / 'libs.tech/ngspice/models/cornerMOSlv.lib'} mos_ss",
        ".temp -40",
        f".param vdd={VDD}",
        f".include {ROOT / 'build/extracted/urmux_inv_1.spice'}",
        f".include {ROOT / 'build/extracted/urmux_mux2ptl_1.spice'}",
        f".include {ROOT / 'build/extracted/urmux_mux2ptl_2.spice'}",
    ])
    (tmp_path / "bench.sp").write_text(header + "\n" + body + "\n")
    shutil.copy(pdk / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print("running the bench at ss, 1.08 V, -40 C")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert (tmp_path / "wave.txt").exists(), result.stdout[-2000:] + result.stderr[-2000:]
    data = numpy.loadtxt(tmp_path / "wave.txt")
    half, restored = VDD / 2, 0.95 * VDD
    for n, first in ((1, 1), (2, 7)):
        match = re.search(rf"^x_restore_ns_{n} = (\S+)", result.stdout, re.M)
        assert match, result.stdout[-2000:] + result.stderr[-2000:]
        measured = float(match.group(1))

        # read the same waveforms: every vector is written as a time and a value column
        time, a, b, x = data[:, 0], data[:, first], data[:, first + 2], data[:, first + 4]
        after_a = crossing(time, x, restored, 12e-9) - crossing(time, a, half, 12e-9)
        after_b = crossing(time, x, restored, 72e-9) - crossing(time, b, half, 72e-9)
        second = max(after_a, after_b) * 1e9
        print(f"X{n}: bench {measured:.4f} ns, second reading {second:.4f} ns "
              f"(A {after_a * 1e9:.4f}, B {after_b * 1e9:.4f})")
        assert measured == pytest.approx(second, rel=0.01, abs=0.005)
