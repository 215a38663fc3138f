"""Reduced ordered BDDs without complement edges"""

from urmux.bdd.eqn import EqnError, variables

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

    def build(self, expression):
        kind = expression[0]
        if kind == "var":
            return self.var(expression[1])
        if kind == "const":
            return ONE if expression[1] else ZERO
        if kind == "not":
            return self.negate(self.build(expression[1]))
        a, b = self.build(expression[1]), self.build(expression[2])
        if kind == "and":
            return self.ite(a, b, ZERO)
        if kind == "or":
            return self.ite(a, ONE, b)
        return self.ite(a, self.negate(b), b)

    def reachable(self, roots):
        """Return the inner nodes under the roots, each once, children before parents."""
        seen, order = set(), []

        def visit(u):
            if u <= 1 or u in seen:
                return
            seen.add(u)
            _, low, high = self.nodes[u]
            visit(low)
            visit(high)
            order.append(u)

        for root in roots:
            visit(root)
        return order

    def evaluate(self, u, values):
        while u > 1:
            level, low, high = self.nodes[u]
            u = high if values[self.order[level]] else low
        return u


def group_order(support, order, internal):
    """Restrict the order to a support: read signals first, in definition order, then the rest.

    internal maps each signal that other equations read to its place in the file."""
    given = [name for name in order if name in support]
    front = sorted((name for name in support if name in internal and name not in given), key=internal.get)
    return front + given


def build_groups(eq, order, budget=None):
    """Build one shared ROBDD per group of equations that read the same signals.

    With a budget, building stops with NodeLimit once the managers have made more nodes than it
    allows."""
    internal = {name: i for i, name in enumerate(eq.internal())}
    groups = {}
    for name, expression in eq.definitions.items():
        support = frozenset(variables(expression))
        groups.setdefault(support, []).append(name)
    built = []
    for support, names in groups.items():
        manager = Manager(group_order(support, order, internal), budget)
        roots = {}
        for name in names:
            if budget is not None:
                budget.building = name
            roots[name] = manager.build(eq.definitions[name])
        # free the computed results of a finished group
        manager.cache.clear()
        built.append((manager, roots))
    return built


def check_order(eq, order):
    """Refuse an order that omits or repeats an input, or names an unknown signal."""
    seen = set()
    for name in order:
        if name in seen:
            raise EqnError(f"the order names {name} twice")
        seen.add(name)
        if name not in eq.inputs and name not in eq.definitions:
            raise EqnError(f"the order names {name}, which is neither an input nor a signal")
    missing = [name for name in eq.inputs if name not in seen]
    if missing:
        raise EqnError(f"the order omits the input{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
