"""Variable order search by sifting"""

from dataclasses import dataclass

# A variable stops moving in one direction once the diagram has grown past this factor of its size
# before the variable moved, because the far positions of a bad direction cost the most time.
MAX_GROWTH = 2.0
PASSES = 4


@dataclass
class Result:
    order: list
    nodes: int
    start_order: list
    start_nodes: int
    passes: int
    gained: bool


class Table:
    """A shared ROBDD whose adjacent levels can be swapped in place.

    Nodes are integers, 0 and 1 the terminals. Every inner node holds its variable, its children
    and the count of references to it from parents and roots, and a node whose count falls to 0
    is freed at once, so the size is always that of the reduced diagram."""

    def __init__(self, manager, roots, budget=None):
        self.order = list(manager.order)
        self.level = {name: i for i, name in enumerate(self.order)}
        self.budget = budget
        self.variable, self.low, self.high, self.references = [None, None], [0, 0], [0, 0], [0, 0]
        self.unique = {name: {} for name in self.order}
        self.free = []
        self.size = 0

        # copy the diagram, children first
        copied = {0: 0, 1: 1}
        for u in manager.reachable(roots):
            level, low, high = manager.nodes[u]
            copied[u] = self.add(self.order[level], copied[low], copied[high], spend=False)
        for root in roots:
            self.references[copied[root]] += 1

    def add(self, name, low, high, spend=True):
        if spend and self.budget is not None:
            self.budget.spend()
        if self.free:
            u = self.free.pop()
            self.variable[u], self.low[u], self.high[u], self.references[u] = name, low, high, 0
        else:
            u = len(self.variable)
            self.variable.append(name)
            self.low.append(low)
            self.high.append(high)
            self.references.append(0)
        self.references[low] += 1
        self.references[high] += 1
        self.unique[name][(low, high)] = u
        self.size += 1
        return u

    def node(self, name, low, high):
        """The node (name, low, high), found or made, with one more reference."""
        if low == high:
            self.references[low] += 1
            return low
        u = self.unique[name].get((low, high))
        if u is None:
            u = self.add(name, low, high)
        self.references[u] += 1
        return u

    def release(self, u):
        stack = [u]
        while stack:
            u = stack.pop()
            if u <= 1:
                continue
            self.references[u] -= 1
            if self.references[u] == 0:
                del self.unique[self.variable[u]][(self.low[u], self.high[u])]
                stack += [self.low[u], self.high[u]]
                self.variable[u] = None
                self.free.append(u)
                self.size -= 1

    def swap(self, i):
        """Exchange the variables of levels i and i + 1."""
        x, y = self.order[i], self.order[i + 1]
        nodes = list(self.unique[x].items())
        self.unique[x] = {}

        # keep the x nodes that do not test y
        tested = []
        for (low, high), u in nodes:
            if self.variable[low] == y or self.variable[high] == y:
                tested.append(u)
            else:
                self.unique[x][(low, high)] = u

        # rebuild every other x node as a y node over two x nodes
        for u in tested:
            low, high = self.low[u], self.high[u]
            f00, f01 = (self.low[low], self.high[low]) if self.variable[low] == y else (low, low)
            f10, f11 = (self.low[high], self.high[high]) if self.variable[high] == y else (high, high)
            new_low, new_high = self.node(x, f00, f10), self.node(x, f01, f11)
            self.release(low)
            self.release(high)
            self.variable[u], self.low[u], self.high[u] = y, new_low, new_high
            self.unique[y][(new_low, new_high)] = u
        self.order[i], self.order[i + 1] = y, x
        self.level[x], self.level[y] = i + 1, i

    def move(self, name, target):
        while self.level[name] < target:
            self.swap(self.level[name])
        while self.level[name] > target:
            self.swap(self.level[name] - 1)

    def sift_variable(self, name):
        """Move one variable through every level and leave it where the diagram was smallest."""
        start = self.level[name]
        last = len(self.order) - 1
        best_size, best_level = self.size, start
        limit = self.size * MAX_GROWTH

        # try the nearer end first
        ends = (0, last) if start <= last - start else (last, 0)
        for end in ends:
            step = 1 if end > self.level[name] else -1
            while self.level[name] != end:
                self.swap(self.level[name] if step > 0 else self.level[name] - 1)
                if self.size < best_size:
                    best_size, best_level = self.size, self.level[name]
                if self.size > limit:
                    break
            if end == ends[0]:
                self.move(name, start)
        self.move(name, best_level)


def sift(manager, roots, passes=PASSES, budget=None):
    """Sift every variable, most nodes first, pass after pass until a pass gains nothing or the
    bound on passes is reached; return the order found and its size.

    The order is never worse than the one given, because each variable returns to the smallest
    size it passed, and the start is one of them."""
    table = Table(manager, list(roots), budget)
    start_order, start = list(table.order), table.size
    done, gained = 0, True
    while done < passes and gained:
        before = table.size
        counts = {name: len(nodes) for name, nodes in table.unique.items()}
        for name in sorted(table.order, key=lambda name: (-counts[name], table.level[name])):
            table.sift_variable(name)
        done += 1
        gained = table.size < before
    return Result(list(table.order), table.size, start_order, start, done, gained)
