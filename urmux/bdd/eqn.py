"""Reader for equations in ABC's eqn form"""

import re
from dataclasses import dataclass, field


class EqnError(ValueError):
    """Input that can't be read or is inconsistent, with the file and line where known."""


def decode(data, path):
    """Return the text of a file, refusing bytes that are not UTF-8 with the line they are on."""
    try:
        return data.decode("utf-8-sig")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise EqnError(f"{path}:{line}: not UTF-8 text (byte 0x{data[error.start]:02x})") from None


@dataclass
class Equations:
    """Inputs, outputs and definitions; ranges maps a bus to its declared (left, right) where a
    source declared it."""
    inputs: list
    outputs: list
    definitions: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)

    def references(self, name):
        return variables(self.definitions[name])

    def internal(self):
        """Defined signals that other equations read, in definition order."""
        read = set()
        for expression in self.definitions.values():
            read |= variables(expression)
        return [name for name in self.definitions if name in read]


# expression trees: ("var", name), ("const", 0 or 1), ("not", e), ("and" | "or" | "xor", a, b)
NAME = r"[A-Za-z_][\w\[\].]*"
TOKEN = re.compile(rf"\s*(?:(?P<name>{NAME})|(?P<const>[01])\b|(?P<op>[*+!^()=;]))", re.ASCII)
# Each level of parentheses costs the reader four stack frames, so nesting is bounded well
# inside the recursion limit that the command sets.
MAX_NESTING = 500


def tokenize(text, path, line):
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise EqnError(f"{path}:{line}: cannot read {text[position:].strip()[:20]!r}")
        position = match.end()
        kind = match.lastgroup
        tokens.append((kind, match.group(kind)))
    return tokens


class Parser:
    """Precedence from loose to tight: + (or), ^ (exclusive or), * (and), ! (not)."""

    def __init__(self, tokens, path, line):
        self.tokens, self.position, self.path, self.line = tokens, 0, path, line
        self.depth = 0

    def fail(self, message):
        raise EqnError(f"{self.path}:{self.line}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self, value=None):
        token = self.peek()
        if token == (None, None) or (value is not None and token[1] != value):
            self.fail(f"expected {value or 'more'}, found {token[1] or 'the end of the equation'}")
        self.position += 1
        return token

    def chain(self, operator, kind, operand):
        operands = [operand()]
        while self.peek()[1] == operator:
            self.take()
            operands.append(operand())
        return balanced(kind, operands)

    def expression(self):
        return self.chain("+", "or", self.exclusive)

    def exclusive(self):
        return self.chain("^", "xor", self.product)

    def product(self):
        return self.chain("*", "and", self.unary)

    def unary(self):
        # fold a run of ! by its parity, so that no run deepens the tree
        inverted = 0
        while self.peek()[1] == "!":
            self.take()
            inverted ^= 1
        kind, value = self.peek()
        if value == "(":
            self.take()
            self.depth += 1
            if self.depth > MAX_NESTING:
                self.fail(f"parentheses nested deeper than {MAX_NESTING} levels")
            node = self.expression()
            self.take(")")
            self.depth -= 1
        elif kind == "name":
            self.take()
            node = ("var", value)
        elif kind == "const":
            self.take()
            node = ("const", int(value))
        else:
            self.fail(f"expected a signal, found {value or 'the end of the equation'}")
        return ("not", node) if inverted else node


def balanced(kind, operands):
    """Join operands of one associative operator into a tree of logarithmic depth."""
    if len(operands) == 1:
        return operands[0]
    middle = len(operands) // 2
    return (kind, balanced(kind, operands[:middle]), balanced(kind, operands[middle:]))


def variables(expression):
    kind = expression[0]
    if kind == "var":
        return {expression[1]}
    if kind == "const":
        return set()
    found = set()
    for part in expression[1:]:
        found |= variables(part)
    return found


def statements(text, path):
    """Split the file into (line, statement) pairs at semicolons, dropping comments."""
    buffer, start = "", None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0]
        while line:
            head, sep, line = line.partition(";")
            if head.strip() and start is None:
                start = number
            buffer += " " + head
            if sep:
                if buffer.strip():
                    yield start, buffer.strip()
                buffer, start = "", None
    if buffer.strip():
        raise EqnError(f"{path}:{start}: statement without a closing ';'")


def read(text, path="<input>"):
    inputs = outputs = None
    eq = Equations([], [])
    for line, statement in statements(text, path):
        name, sep, rest = statement.partition("=")
        name = name.strip()
        if not sep or not name:
            raise EqnError(f"{path}:{line}: expected NAME = EXPRESSION")
        if name in ("INORDER", "OUTORDER"):
            names = rest.split()
            if not names:
                raise EqnError(f"{path}:{line}: {name} names no signal")
            bad = [n for n in names if not re.fullmatch(NAME, n, re.ASCII)]
            if bad:
                raise EqnError(f"{path}:{line}: {name} holds {bad[0]!r}, which is no signal name")
            if len(set(names)) != len(names):
                raise EqnError(f"{path}:{line}: {name} names a signal twice")
            if name == "INORDER":
                if inputs is not None:
                    raise EqnError(f"{path}:{line}: INORDER given twice")
                inputs = names
            else:
                if outputs is not None:
                    raise EqnError(f"{path}:{line}: OUTORDER given twice")
                outputs = names
            continue
        if not re.fullmatch(NAME, name, re.ASCII):
            raise EqnError(f"{path}:{line}: {name!r} is no signal name")
        parser = Parser(tokenize(rest, path, line), path, line)
        expression = parser.expression()
        if parser.position != len(parser.tokens):
            parser.fail(f"unexpected {parser.peek()[1]!r}")
        if name in eq.definitions:
            raise EqnError(f"{path}:{line}: {name} is defined twice, first on line {eq.lines[name]}")
        eq.definitions[name] = expression
        eq.lines[name] = line
    if inputs is None or outputs is None:
        raise EqnError(f"{path}: INORDER and OUTORDER are both needed")
    eq.inputs, eq.outputs = inputs, outputs
    check(eq, path)
    return eq


def check(eq, path):
    for name in eq.definitions:
        if name in eq.inputs:
            raise EqnError(f"{path}:{eq.lines[name]}: {name} is an input and may not be defined")
    for name in eq.outputs:
        if name not in eq.definitions:
            raise EqnError(f"{path}: output {name} has no equation")
    known = set(eq.inputs) | set(eq.definitions)
    for name, expression in eq.definitions.items():
        for used in sorted(variables(expression)):
            if used not in known:
                raise EqnError(f"{path}:{eq.lines[name]}: {used} is not an input and has no equation")

    # refuse a cycle among the defined signals
    state = {}

    trail = []

    def visit(name):
        if state.get(name) == "done":
            return
        if state.get(name) == "open":
            cycle = trail[trail.index(name):] + [name]
            raise EqnError(f"{path}:{eq.lines[name]}: the signals {' -> '.join(cycle)} form a cycle")
        state[name] = "open"
        trail.append(name)
        for used in sorted(variables(eq.definitions[name])):
            if used in eq.definitions:
                visit(used)
        trail.pop()
        state[name] = "done"

    for name in eq.definitions:
        visit(name)


def evaluate(expression, values):
    kind = expression[0]
    if kind == "var":
        return values[expression[1]]
    if kind == "const":
        return expression[1]
    if kind == "not":
        return 1 - evaluate(expression[1], values)
    a, b = evaluate(expression[1], values), evaluate(expression[2], values)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


def verilog_expression(expression, name=str):
    """The expression in Verilog, each signal written as name gives it."""
    kind = expression[0]
    if kind == "var":
        return name(expression[1])
    if kind == "const":
        return f"1'b{expression[1]}"
    if kind == "not":
        return f"~{verilog_expression(expression[1], name)}"
    op = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({verilog_expression(expression[1], name)} {op} {verilog_expression(expression[2], name)})"
