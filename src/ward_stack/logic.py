"""Truth tables of Liberty expressions and MIS group tags."""

import re

from .errors import WardError

# MIS group tags
# The devices that a group's minimal toggling subsets reveal give its tag, and the tag its use.
TAGS = {"parallel": "speedup", "series": "slowdown", "mixed": "mixed"}
USES = {"speedup": "hold", "slowdown": "setup", "mixed": "hold where confirmed"}


# Liberty expressions

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|([!'^&*|+()]))")


def truth_table(expr: str, inputs) -> str:
    """The truth table of a Liberty Boolean expression as a string of '0'/'1' indexed by the input vector as a
    binary number, the first of `inputs` the most significant bit. Operators as in the Liberty Reference Manual's
    function attribute: ! and ' (postfix) invert, then ^, then & (also * and a space), then | (also +)."""
    inputs = list(inputs)
    count, size = len(inputs), 2 ** len(inputs)
    full = (1 << size) - 1
    masks = {pin: sum(1 << i for i in range(size) if i >> (count - 1 - k) & 1) for k, pin in enumerate(inputs)}

    # split into tokens
    tokens, position, text = [], 0, expr.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise WardError(f"Liberty expression {expr!r}: cannot read it at {text[position:].strip()!r}")
        tokens.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    if not tokens:
        raise WardError(f"Liberty expression {expr!r} is empty")
    at = [0]

    def peek():
        return tokens[at[0]] if at[0] < len(tokens) else None

    def take():
        at[0] += 1
        return tokens[at[0] - 1]

    def parse_or():
        value = parse_and()
        while peek() in ("|", "+"):
            take()
            value |= parse_and()
        return value

    def parse_and():
        value = parse_xor()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")", "'", "&", "*")):
            if peek() in ("&", "*"):
                take()
            value &= parse_xor()
        return value

    def parse_xor():
        value = parse_unary()
        while peek() == "^":
            take()
            value ^= parse_unary()
        return value

    def parse_unary():
        if peek() == "!":
            take()
            return full ^ parse_unary()
        value = parse_primary()
        while peek() == "'":
            take()
            value ^= full
        return value

    def parse_primary():
        token = peek()
        if token is None:
            raise WardError(f"Liberty expression {expr!r} ends early")
        take()
        if token == "(":
            value = parse_or()
            if peek() != ")":
                raise WardError(f"Liberty expression {expr!r}: missing ')'")
            take()
            return value
        if token in ("0", "1"):
            return full if token == "1" else 0
        if token in masks:
            return masks[token]
        if re.match(r"[A-Za-z_]", token):
            raise WardError(f"Liberty expression {expr!r} names {token!r}, which is not an input ({' '.join(inputs)})")
        raise WardError(f"Liberty expression {expr!r}: unexpected {token!r}")

    # parse by precedence
    value = parse_or()
    if peek() is not None:
        raise WardError(f"Liberty expression {expr!r}: unexpected {peek()!r}")
    return "".join(str(value >> i & 1) for i in range(size))
