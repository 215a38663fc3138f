"""Sizing runs of the pass-transistor MUX4 tree on its schematic"""

import argparse
import concurrent.futures
import itertools
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/mux4_sizing.sp"
LIMIT_MV = 50.0
RESTORE_LIMIT_NS = 3.0
# process section and VDD of each corner; sf is slow NMOS with fast PMOS
CORNERS = {"tt": ("mos_tt", 1.20), "ss": ("mos_ss", 1.08), "sf": ("mos_sf", 1.08)}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# the sizes of urmux_mux2ptl_1, then wider pass devices and stronger restorers
SIZINGS = {
    "ptl1": {"wp": 1.45, "wn1": 1.45, "wp1": 0.15, "lp1": 0.26, "wk": 0.30, "lk": 0.25},
    "pass2.0": {"wp": 2.0, "wn1": 1.45, "wp1": 0.15, "lp1": 0.26, "wk": 0.30, "lk": 0.25},
    "pass2.9": {"wp": 2.9, "wn1": 1.45, "wp1": 0.15, "lp1": 0.26, "wk": 0.30, "lk": 0.25},
    "pass2.0_i1": {"wp": 2.0, "wn1": 2.2, "wp1": 0.15, "lp1": 0.26, "wk": 0.30, "lk": 0.25},
    "pass2.9_i1": {"wp": 2.9, "wn1": 2.2, "wp1": 0.15, "lp1": 0.26, "wk": 0.30, "lk": 0.25},
    "pass2.0_i1b": {"wp": 2.0, "wn1": 2.9, "wp1": 0.15, "lp1": 0.26, "wk": 0.30, "lk": 0.25},
    "pass2.9_i1b": {"wp": 2.9, "wn1": 2.9, "wp1": 0.15, "lp1": 0.26, "wk": 0.30, "lk": 0.25},
}


class SizingError(RuntimeError):
    """A run that failed or printed no figures."""


def run(sizing, corner, temp, seed, folder):
    section, vdd = CORNERS[corner]
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    if seed:
        section += "_mismatch"
    values = dict(SIZINGS[sizing], models=models, section=section, temp=temp, seed=seed or 1, vdd=vdd)
    text = DECK.read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", str(value))
    text = re.sub(r"\{vdd/2\}", f"{vdd / 2:g}", text)
    text = re.sub(r"\{0\.95\*vdd\}", f"{0.95 * vdd:g}", text)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    pdk = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    shutil.copy(pdk / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=600)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    op = re.search(rf"^op ({NUMBER}) ({NUMBER})\s*$", result.stdout, re.M)
    tran = re.search(rf"^tran ({NUMBER}) ({NUMBER})\s*$", result.stdout, re.M)
    if result.returncode or not op or not tran:
        raise SizingError(f"{folder}: no figures, see ngspice.out")
    vm, fight = (float(v) for v in op.groups())
    level, restore = (float(v) for v in tran.groups())
    return {"vm": vm, "fight": fight, "level": level, "restore_ns": restore * 1e9,
            "restore_margin_mv": 1000 * (level - vm), "fight_margin_mv": 1000 * (vm - fight)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the MUX4 pass tree on its schematic.")
    parser.add_argument("--sizings", default=",".join(SIZINGS))
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples at ss and -40 C")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/mux4_sizing")
    args = parser.parse_args(argv)
    sizings = args.sizings.split(",")
    jobs = [(s, c, t, 0) for s in sizings for c in CORNERS for t in (-40, 25, 125)]
    jobs += [(s, "ss", -40, seed) for s in sizings for seed in range(1, args.samples + 1)]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        futures = {pool.submit(run, *job, args.out / "_".join(str(v) for v in job)): job for job in jobs}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            results[futures[future]] = future.result()
            if done % 20 == 0:
                print(f"  {done}/{len(jobs)} runs", flush=True)
    print("| Sizing | wp | wn1 | wk/lk | least restore margin (mV) | least fight margin (mV) | longest restore, no mismatch (ns) | longest restore of the samples at ss, -40 C (ns) | holds |")
    print("|---|---|---|---|---|---|---|---|---|")
    verdict = 1
    for s in sizings:
        nominal = [results[(s, c, t, 0)] for c in CORNERS for t in (-40, 25, 125)]
        samples = [results[(s, "ss", -40, seed)] for seed in range(1, args.samples + 1)]
        restore_margin = min(r["restore_margin_mv"] for r in nominal)
        fight_margin = min(r["fight_margin_mv"] for r in nominal)
        nominal_restore = max(r["restore_ns"] for r in nominal)
        sample_restore = max(r["restore_ns"] for r in samples) if samples else float("nan")
        holds = (restore_margin >= LIMIT_MV and fight_margin >= LIMIT_MV and nominal_restore <= RESTORE_LIMIT_NS
                 and (not samples or sample_restore <= RESTORE_LIMIT_NS))
        verdict = 0 if holds else verdict
        size = SIZINGS[s]
        print(f"| {s} | {size['wp']} | {size['wn1']} | {size['wk']}/{size['lk']} | {restore_margin:.0f} | "
              f"{fight_margin:.0f} | {nominal_restore:.3f} | {sample_restore:.3f} | {'yes' if holds else 'no'} |")
    return verdict


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SizingError, KeyError, OSError) as error:
        print(f"mux4 sizing: {error}", file=sys.stderr)
        sys.exit(2)
