"""Reduced ordered BDDs without complement edges"""

from dataclasses import dataclass

from urmux.bdd.eqn import EqnError

ZERO, ONE = 0, 1


class NodeLimit(EqnError):
    """Diagrams that grew past the bound on the nodes made."""


class Budget:
    """A bound on the nodes that every manager of one run makes together, reduced or not.

    The table of computed results is emptied whenever it holds as many entries as table (the
    bound unless given), so that it cannot outgrow the nodes. Emptying it costs time only, because
    a result that is computed again makes no new node."""

    def __init__(self, limit, table=None):
        self.limit = limit
        self.table = table or limit
        self.made = 0
        self.building = None

    def spend(self):
        self.made += 1
        if self.made > self.limit:
            raise NodeLimit(f"the diagrams reached {self.made} nodes while building {self.building}, "
                            f"past --max-nodes {self.limit}")


class Manager:
    """Nodes are integers: 0 and 1 are the terminals, every other one is (level, low, high)."""

    def __init__(self, order, budget=None):
        if len(set(order)) != len(order):
            raise EqnError("the variable order names a variable twice")
        self.order = list(order)
        self.level = {name: i for i, name in enumerate(order)}
        self.nodes = [None, None]
        self.unique = {}
        self.cache = {}
        self.budget = budget

    def node(self, level, low, high):
        if low == high:
            return low
        key = (level, low, high)
        found = self.unique.get(key)
        if found is None:
            if self.budget is not None:
                self.budget.spend()
            found = len(self.nodes)
            self.nodes.append(key)
            self.unique[key] = found
        return found

    def var(self, name):
        if name not in self.level:
            raise EqnError(f"{name} is not in the variable order")
        return self.node(self.level[name], ZERO, ONE)

    def top(self, u):
        return self.nodes[u][0] if u > 1 else len(self.order)

    def cofactors(self, u, level):
        if u > 1 and self.nodes[u][0] == level:
            return self.nodes[u][1], self.nodes[u][2]
        return u, u

    def ite(self, f, g, h):
        if f == ONE:
            return g
        if f == ZERO:
            return h
        if g == h:
            return g
        if g == ONE and h == ZERO:
            return f
        key = (f, g, h)
        if key in self.cache:
            return self.cache[key]
        level = min(self.top(f), self.top(g), self.top(h))
        f0, f1 = self.cofactors(f, level)
        g0, g1 = self.cofactors(g, level)
        h0, h1 = self.cofactors(h, level)
        result = self.node(level, self.ite(f0, g0, h0), self.ite(f1, g1, h1))
        if self.budget is not None and len(self.cache) >= self.budget.table:
            self.cache.clear()
        self.cache[key] = result
        return result

    def negate(self, f):
        return self.ite(f, ZERO, ONE)

    def build(self, expression, signals=None):
        """The node of an expression; a variable that signals maps stands for the node it maps to."""
        kind = expression[0]
        if kind == "var":
            if signals is not None and expression[1] in signals:
                return signals[expression[1]]
            return self.var(expression[1])
        if kind == "const":
            return ONE if expression[1] else ZERO
        if kind == "not":
            return self.negate(self.build(expression[1], signals))
        a, b = self.build(expression[1], signals), self.build(expression[2], signals)
        if kind == "and":
            return self.ite(a, b, ZERO)
        if kind == "or":
            return self.ite(a, ONE, b)
        return self.ite(a, self.negate(b), b)

    def reachable(self, roots, seen=None):
        """Return the inner nodes under the roots that seen lacks, each once, children before parents.

        seen, if given, is updated with the nodes returned."""
        seen = set() if seen is None else seen
        order = []
        for root in roots:
            stack = [(root, False)]
            while stack:
                u, expanded = stack.pop()
                if expanded:
                    order.append(u)
                    continue
                if u <= 1 or u in seen:
                    continue
                seen.add(u)
                _, low, high = self.nodes[u]
                stack += [(u, True), (high, False), (low, False)]
        return order

    def evaluate(self, u, values):
        while u > 1:
            level, low, high = self.nodes[u]
            u = high if values[self.order[level]] else low
        return u


@dataclass
class Diagram:
    """One shared ROBDD: a root per written signal, and the signals grouped by what they read.

    roots maps each signal that the netlist drives to its node, in definition order. groups holds
    (signals, support) pairs, in the order of each group's first signal, where a group's signals
    read exactly the same variables."""
    manager: Manager
    roots: dict
    groups: list
    collapse: bool = False

    def size(self, names=None):
        names = self.roots if names is None else names
        return len(self.manager.reachable(self.roots[name] for name in names))

    def group_order(self, support):
        return [name for name in self.manager.order if name in support]


def shared_order(eq, order):
    """The order with every read signal that it does not name placed first, in definition order."""
    named = set(order)
    return [name for name in eq.internal() if name not in named] + list(order)


def topological(eq, names):
    """The definitions that the signals need, each after every signal that it reads."""
    placed, result = set(), []
    for name in names:
        stack = [(name, False)]
        while stack:
            signal, ready = stack.pop()
            if ready:
                result.append(signal)
                continue
            if signal in placed or signal not in eq.definitions:
                continue
            placed.add(signal)
            stack.append((signal, True))
            stack += [(used, False) for used in sorted(eq.references(signal), reverse=True)]
    return result


def build(eq, order, budget=None, collapse=False):
    """Build one shared ROBDD of every equation in the order.

    A defined signal that other equations read is a variable of them, and the root of its own
    equation. With collapse, every defined signal is expanded into the inputs and only the outputs
    are roots. With a budget, building stops with NodeLimit once the manager has made more nodes
    than it allows."""
    if collapse:
        manager = Manager(order, budget)
        built = {}
        outputs = set(eq.outputs)
        for name in topological(eq, [name for name in eq.definitions if name in outputs]):
            if budget is not None:
                budget.building = name
            built[name] = manager.build(eq.definitions[name], built)
        roots = {name: built[name] for name in eq.definitions if name in outputs}
        supports = {}
        for name in built:
            supports[name] = set()
            for used in eq.references(name):
                supports[name] |= supports[used] if used in eq.definitions else {used}
    else:
        manager = Manager(shared_order(eq, order), budget)
        roots = {}
        for name, expression in eq.definitions.items():
            if budget is not None:
                budget.building = name
            roots[name] = manager.build(expression)
        supports = {name: eq.references(name) for name in roots}

    # free the computed results of the finished diagram
    manager.cache.clear()
    groups = {}
    for name in roots:
        groups.setdefault(frozenset(supports[name]), []).append(name)
    return Diagram(manager, roots, [(names, support) for support, names in groups.items()], collapse)


def check_order(eq, order, collapse=False):
    """Refuse an order that omits or repeats an input, or names an unknown signal.

    With collapse, the order may name inputs only."""
    seen = set()
    for name in order:
        if name in seen:
            raise EqnError(f"the order names {name} twice")
        seen.add(name)
        if name not in eq.inputs and name not in eq.definitions:
            raise EqnError(f"the order names {name}, which is neither an input nor a signal")
        if collapse and name not in eq.inputs:
            raise EqnError(f"the order names the signal {name}, which --collapse expands into the inputs")
    missing = [name for name in eq.inputs if name not in seen]
    if missing:
        raise EqnError(f"the order omits the input{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
