# ------------------------------------------------------------------------------
# logic.py : Boolean functions of the cell table and Liberty
# ------------------------------------------------------------------------------

import re

# Liberty precedence, tightest first: ! then ^ then & then |
TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|([!^&|()]))")


class LogicError(Exception):
    pass


def tokens(text):
    found, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"'{text}': cannot read from '{text[position:].strip()}'")
        name, constant, operator = match.groups()
        found.append(("name", name) if name else ("constant", int(constant)) if constant
                     else ("operator", operator))
        position = match.end()
    return found


class Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, operator=None):
        token = self.peek()
        if token is None:
            raise LogicError(f"'{self.text}': ends too early")
        if operator is not None and token != ("operator", operator):
            raise LogicError(f"'{self.text}': expected '{operator}'")
        self.position += 1
        return token

    def binary(self, operator, lower):
        terms = [lower()]
        while self.peek() == ("operator", operator):
            self.take()
            terms.append(lower())
        return terms[0] if len(terms) == 1 else (operator, *terms)

    def either(self):
        return self.binary("|", self.both)

    def both(self):
        return self.binary("&", self.differ)

    def differ(self):
        return self.binary("^", self.unary)

    def unary(self):
        token = self.take()
        if token == ("operator", "!"):
            return ("!", self.unary())
        if token == ("operator", "("):
            inner = self.either()
            self.take(")")
            return inner
        if token[0] in ("name", "constant"):
            return token
        raise LogicError(f"'{self.text}': unexpected '{token[1]}'")


def parse(text):
    """Expression tree of a function such as 'A & !B' or '(A&!B) | (!A&B)'."""
    if not isinstance(text, str) or not text.strip():
        raise LogicError(f"'{text}' is not a function")
    parser = Parser(text)
    tree = parser.either()
    if parser.peek() is not None:
        raise LogicError(f"'{text}': unexpected '{parser.peek()[1]}'")
    return tree


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(names(term) for term in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in levels:
            raise LogicError(f"no level for {tree[1]}")
        return int(levels[tree[1]])
    if kind == "constant":
        return tree[1]
    values = [evaluate(term, levels) for term in tree[1:]]
    if kind == "!":
        return 1 - values[0]
    if kind == "&":
        return int(all(values))
    if kind == "|":
        return int(any(values))
    result = 0
    for value in values:
        result ^= value
    return result


def functions(lines):
    """{output: tree} of cell table lines such as 'Y = !A'."""
    found = {}
    for line in lines:
        output, equals, expression = line.partition("=")
        output = output.strip()
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", output):
            raise LogicError(f"'{line}' is not OUTPUT = FUNCTION")
        if output in found:
            raise LogicError(f"output {output} is given twice")
        found[output] = parse(expression)
    return found
