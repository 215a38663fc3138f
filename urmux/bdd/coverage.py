"""Stuck-at coverage of plain and testable netlists"""

import argparse
import contextlib
import io
import pathlib
import subprocess
import sys
import tempfile
import time

from urmux import cli
from urmux.bdd import eqn, faults

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/bdd"
STYLES = ("generic", "cmos", "ptl", "tg", "kit")
# the mapping of the blocks' drives, beside the plain mapping of every style
DRIVEN = ("cmos driven", "cmos", ["--simplify", "--strong-roots", "--buffer-selects", "1"])
# the dual-rail style
DUAL = "cpl"
COLUMNS = STYLES + (DRIVEN[0], DUAL)
KINDS = ("plain", "testable")


def quiet(arguments):
    """Run the urmux command with its printing held back; return its status and what it said."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = cli.main(arguments)
    return status, err.getvalue().strip()


def read_case(case):
    """The equations of a case, read with the recursion limit of the urmux command, or None where
    the reader refuses them."""
    limit = sys.getrecursionlimit()
    sys.setrecursionlimit(max(limit, cli.RECURSION_LIMIT))
    try:
        return eqn.read(eqn.decode(case.read_bytes(), case), str(case))
    except (OSError, eqn.EqnError, RecursionError):
        return None
    finally:
        sys.setrecursionlimit(limit)


def entries(cases):
    """(label, file, options) of every case, and again with --collapse where its equations read a
    defined signal, so that each output is one diagram over the inputs."""
    found = []
    for case in cases:
        found.append((case.name, case, []))
        equations = read_case(case)
        if equations is not None and equations.internal():
            found.append((f"{case.name} --collapse", case, ["--collapse"]))
    return found


def netlists(case, options, folder):
    """Write the plain and the testable netlist of a case in every style; return {(kind, style): path},
    or the message of urmux bdd where it refuses the case."""
    found = {}
    stem = case.stem + "".join(option.replace("-", "_") for option in options)
    for kind in KINDS:
        generic = folder / f"{stem}_{kind}.v"
        testable = ["--testable"] if kind == "testable" else []
        status, error = quiet(["bdd", str(case), "-o", str(generic), *options, *testable])
        if status:
            return error.replace(str(ROOT) + "/", "")
        found[kind, "generic"] = generic
        for column, style, flags in [(style, style, []) for style in STYLES[1:]] + [DRIVEN, (DUAL, DUAL, [])]:
            mapped = folder / f"{stem}_{kind}_{column.replace(' ', '_')}.v"
            status, error = quiet(["map", "--style", style, *flags, str(generic), "-o", str(mapped)])
            if status:
                raise RuntimeError(f"urmux map --style {style} {' '.join(flags)} failed on {generic}: {error}")
            found[kind, column] = mapped
    return found


def study(cases, folder, progress=print):
    """Simulate the faults of every netlist of every case; return (results, refused), where results
    maps each entry's label to {(kind, style): faults.Result} and refused each refused case to its message."""
    results, refused = {}, {}
    for label, case, options in entries(cases):
        began = time.monotonic()
        written = netlists(case, options, folder)
        if isinstance(written, str):
            refused[label] = written
            progress(f"{label}: refused by urmux bdd")
            continue
        results[label] = {}
        for key, path in written.items():
            circuit = faults.read(path.read_text(), path.name)
            results[label][key] = faults.simulate(circuit)
        plain, testable = results[label]["plain", "generic"], results[label]["testable", "generic"]
        progress(f"{label}: plain {plain.share():.1f}%, testable {testable.share():.1f}% "
                 f"({time.monotonic() - began:.1f} s)")
    return results, refused


def cell(result):
    return f"{result.detected}/{len(result.faults)} ({result.share():.1f}%)"


def vector_note(result):
    return f"all {result.vector_set.count}" if result.vector_set.exhaustive else f"random {result.vector_set.count}"


def listing(result):
    """The undetected faults by name, or on a random set where fewer are detected than not, the
    detected ones, so that the shorter list is written."""
    if result.vector_set.exhaustive or len(result.undetected) <= result.detected:
        return ", ".join(fault.name for fault in result.undetected)
    found = {fault.name for fault in result.undetected}
    detected = ", ".join(fault.name for fault in result.faults if fault.name not in found)
    return (f"every fault of the {len(result.faults)} but the {result.detected} detected ones, which are "
            f"{detected}")


def table(results, refused):
    """The study as Markdown: coverage per case and style, then every undetected fault of a testable netlist."""
    lines = ["| Case | Inputs | Vectors, plain / testable | generic plain | generic testable | "
             + " | ".join(f"{column} plain, testable" for column in COLUMNS[1:]) + " |",
             "|---|---|---|---|---|" + "---|" * (len(COLUMNS) - 1)]
    for label, by_key in results.items():
        plain, testable = by_key["plain", "generic"], by_key["testable", "generic"]
        row = [f"`{label}`", str(len(plain.circuit.inputs)), f"{vector_note(plain)} / {vector_note(testable)}",
               cell(plain), cell(testable)]
        row += [f"{by_key['plain', style].detected}/{len(by_key['plain', style].faults)}, "
                f"{by_key['testable', style].detected}/{len(by_key['testable', style].faults)}"
                for style in COLUMNS[1:]]
        lines.append("| " + " | ".join(row) + " |")
    lines += ["", "Undetected faults of the testable netlists:", ""]
    missed = False
    for label, by_key in results.items():
        # list the faults once for every group of columns that miss the same sites
        groups = {}
        for column in COLUMNS:
            sites = tuple((fault.site, fault.value) for fault in by_key["testable", column].undetected)
            groups.setdefault(sites, []).append(column)
        for columns in groups.values():
            result = by_key["testable", columns[0]]
            if not result.undetected:
                continue
            missed = True
            where = "every column" if len(columns) == len(COLUMNS) else ", ".join(columns)
            lines.append(f"- `{label}`, {where}, {vector_note(result)} vectors, {len(result.undetected)} "
                         f"undetected: {listing(result)}")
    if not missed:
        lines.append("- none")
    if refused:
        lines += ["", "Cases that urmux bdd refuses:", ""]
        lines += [f"- `{label}`: {message}" for label, message in refused.items()]
    return "\n".join(lines) + "\n"


def commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown"
    return found.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urmux.bdd.coverage", description=__doc__)
    parser.add_argument("cases", nargs="*", help="eqn files (default: every tests/cases/bdd/*.eqn)")
    parser.add_argument("--out", help="write the tables to this file as well")
    args = parser.parse_args(argv)
    cases = [pathlib.Path(case) for case in args.cases] or sorted(CASES.glob("*.eqn"))
    began = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="urmux-coverage-") as folder:
        results, refused = study(cases, pathlib.Path(folder), lambda line: print(line, file=sys.stderr))
    text = (f"Written by python -m urmux.bdd.coverage at commit {commit()} in {time.monotonic() - began:.0f} s\n\n"
            + table(results, refused))
    if args.out:
        pathlib.Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
