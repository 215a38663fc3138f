"""ROBDD size, time and memory on two larger functions"""

import argparse
import random
import resource
import sys
import time
import tracemalloc

from urmux.bdd import eqn, robdd


def ripple_adder(bits):
    """Equations of a ripple-carry adder, each carry an internal signal."""
    inputs = ["c0"] + [f"{v}{i}" for i in range(bits) for v in ("a", "b")]
    outputs = [f"s{i}" for i in range(bits)] + [f"c{bits}"]
    lines = [f"INORDER = {' '.join(inputs)};", f"OUTORDER = {' '.join(outputs)};"]
    for i in range(bits):
        lines.append(f"s{i} = a{i} ^ b{i} ^ c{i};")
        lines.append(f"c{i + 1} = a{i} * b{i} + c{i} * (a{i} ^ b{i});")
    return "\n".join(lines) + "\n"


def symmetric(inputs, ones):
    """Equations of a function that is 1 when exactly 'ones' of the inputs are 1."""
    names = [f"x{i}" for i in range(inputs)]
    # count the ones with a chain of exactly-k signals, then read the wanted one
    lines = [f"INORDER = {' '.join(names)};", "OUTORDER = f;"]
    previous = {0: "!x0", 1: "x0"}
    for i in range(1, inputs):
        current = {}
        for k in range(min(i + 1, ones + 1) + 1):
            terms = []
            if k in previous:
                terms.append(f"({previous[k]}) * !x{i}")
            if k - 1 in previous:
                terms.append(f"({previous[k - 1]}) * x{i}")
            if terms:
                current[k] = " + ".join(terms)
        previous = current
    lines.append(f"f = {previous[ones]};")
    return "\n".join(lines) + "\n"


def measure(name, text, reference):
    tracemalloc.start()
    began = time.perf_counter()
    equations = eqn.read(text, name)
    diagram = robdd.build(equations, equations.inputs)
    nodes = diagram.size()
    seconds = time.perf_counter() - began
    _, peak = tracemalloc.get_traced_memory()
    tracemalloc.stop()

    # compare the diagram with the intended function on a fixed sample of vectors
    manager = diagram.manager
    draw = random.Random(1)
    for _ in range(200):
        values = {name: draw.randint(0, 1) for name in equations.inputs}
        known = {v: values[v] if v in values else reference(v, values) for v in manager.order}
        for output, root in diagram.roots.items():
            if manager.evaluate(root, known) != reference(output, values):
                raise SystemExit(f"{name}: {output} disagrees with the intended function")
    groups = len(diagram.groups)
    print(f"{name}: {len(equations.inputs)} inputs, {groups} group{'' if groups == 1 else 's'}, {nodes} nodes shared, "
          f"{seconds:.3f} s, peak {peak / 2 ** 20:.1f} MiB traced", flush=True)
    return nodes, seconds, peak


def adder_reference(signal, values):
    """Sum bits and carries of the adder, from the integer sum of its operands."""
    bits = sum(1 for name in values if name.startswith("a"))
    a = sum(values[f"a{i}"] << i for i in range(bits))
    b = sum(values[f"b{i}"] << i for i in range(bits))
    total = a + b + values["c0"]
    index = int(signal[1:])
    if signal.startswith("s"):
        return (total >> index) & 1
    low = (1 << index) - 1
    return int((a & low) + (b & low) + values["c0"] > low)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the ROBDDs of a 32-bit adder and a 16-input symmetric function.")
    parser.parse_args(argv)
    measure("ripple adder, 32 bits", ripple_adder(32), adder_reference)
    measure("symmetric, 16 inputs, exactly 8 ones", symmetric(16, 8),
            lambda output, values: int(sum(values.values()) == 8))
    rss = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    print(f"peak resident size of the process: {rss:.1f} MiB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
