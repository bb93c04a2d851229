"""Discovery from the netlist alone (architecture part 2): each output's function as a minimal sum of products in
Liberty syntax, and the conditional arcs (related_pin, when, sdf_cond, timing_sense) with each pin's overall
timing_sense per output.

For input p and output o, every side vector s of the other inputs with o(p=0,s) != o(p=1,s) is a sensitising state and
one conditional arc; its timing_sense is negative_unate when o falls as p rises at s, else positive_unate; a pin's
overall timing_sense per output is the union of its arcs' senses (non_unate when both occur). Functions are compared
only by truth table (`truth_table`), never as text.
"""

import json
import os
import re
import tempfile
from itertools import combinations
from pathlib import Path

from .errors import WardError
from .netlist import Subckt, read_subckt
from .switch import build, truth_tables


# ---- minimal sum of products (Quine-McCluskey prime implicants, exact minimum cover) ----

def _primes(ones, n):
    """Prime implicants of the on-set `ones` over n inputs, as (value, mask) with mask bits the free inputs."""
    current = {(m, 0) for m in ones}
    primes = set()
    while current:
        merged, used = set(), set()
        items = sorted(current)
        for i, (v1, m1) in enumerate(items):
            for v2, m2 in items[i + 1:]:
                diff = v1 ^ v2
                if m1 == m2 and diff and diff & (diff - 1) == 0:
                    merged.add((v1 & ~diff, m1 | diff))
                    used.update({(v1, m1), (v2, m2)})
        primes |= current - used
        current = merged
    return primes


def _covers(prime, m):
    value, mask = prime
    return (m & ~mask) == value


def minimal_cover(ones, n):
    """A minimum set of prime implicants covering `ones`: fewest products, then fewest literals."""
    primes = sorted(_primes(ones, n))
    chosen = set()
    for m in ones:   # essential primes
        holding = [p for p in primes if _covers(p, m)]
        if len(holding) == 1:
            chosen.add(holding[0])
    left = [m for m in ones if not any(_covers(p, m) for p in chosen)]
    rest = [p for p in primes if p not in chosen and any(_covers(p, m) for m in left)]
    literals = lambda group: sum(n - bin(mask).count("1") for _, mask in group)
    for size in range(len(rest) + 1):
        fits = [c for c in combinations(rest, size) if all(any(_covers(p, m) for p in c) for m in left)]
        if fits:
            return sorted(chosen | set(min(fits, key=literals)))
    raise AssertionError("the primes always cover the on-set")


def _product(prime, inputs):
    value, mask = prime
    n = len(inputs)
    return "&".join(("" if value >> (n - 1 - k) & 1 else "!") + p
                    for k, p in enumerate(inputs) if not mask >> (n - 1 - k) & 1)


def sum_of_products(bits, inputs) -> str:
    """A minimal sum of products in Liberty syntax for a truth table (list of 0/1, first input the most significant
    bit): products joined with ' | ', each in parentheses when there is more than one; '0'/'1' when constant."""
    ones = [i for i, b in enumerate(bits) if b]
    if not ones:
        return "0"
    if len(ones) == len(bits):
        return "1"
    n = len(inputs)
    cover = minimal_cover(ones, n)
    key = lambda p: ([p[1] >> (n - 1 - k) & 1 for k in range(n)], p[0])   # literals present in input order first
    products = [_product(p, inputs) for p in sorted(cover, key=key)]
    return products[0] if len(products) == 1 else " | ".join(f"({p})" for p in products)


# ---- Liberty expressions, evaluated to truth tables ----

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|([!'^&*|+()]))")


def truth_table(expr: str, inputs) -> str:
    """The truth table of a Liberty Boolean expression as a string of '0'/'1' indexed by the input vector as a
    binary number, the first of `inputs` the most significant bit. Operators as in the Liberty Reference Manual's
    function attribute: ! and ' (postfix) invert, then ^, then & (also * and a space), then | (also +)."""
    inputs = list(inputs)
    n, size = len(inputs), 2 ** len(inputs)
    full = (1 << size) - 1
    masks = {p: sum(1 << i for i in range(size) if i >> (n - 1 - k) & 1) for k, p in enumerate(inputs)}
    tokens, pos, text = [], 0, expr.rstrip()
    while pos < len(text):
        match = _TOKEN.match(text, pos)
        if not match:
            raise WardError(f"Liberty expression {expr!r}: cannot read it at {text[pos:].strip()!r}")
        tokens.append(match.group(1) or match.group(2) or match.group(3))
        pos = match.end()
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

    value = parse_or()
    if peek() is not None:
        raise WardError(f"Liberty expression {expr!r}: unexpected {peek()!r}")
    return "".join(str(value >> i & 1) for i in range(size))


# ---- arcs ----

def _literals(side: dict) -> str:
    return "&".join(("" if v else "!") + p for p, v in side.items())


def arcs_of(inputs, outputs, tables):
    """Conditional arcs and per-pin senses from truth tables {output: [0/1, ...]}."""
    n = len(inputs)
    arcs, senses = [], {}
    for o in outputs:
        senses[o] = {}
        for k, p in enumerate(inputs):
            others = [q for q in inputs if q != p]
            for s in range(2 ** (n - 1)):
                side = {q: s >> (n - 2 - j) & 1 for j, q in enumerate(others)}
                index = lambda v: sum((v if q == p else side[q]) << (n - 1 - j) for j, q in enumerate(inputs))
                low, high = tables[o][index(0)], tables[o][index(1)]
                if low == high:
                    continue
                sense = "negative_unate" if low == 1 else "positive_unate"
                when = _literals(side)
                arcs.append({"pin": o, "related_pin": p, "when": when, "sdf_cond": when, "side": side,
                             "timing_sense": sense})
                old = senses[o].get(p)
                senses[o][p] = sense if old in (None, sense) else "non_unate"
    return arcs, senses


def discover(sub: Subckt) -> dict:
    """The discovery of a parsed .subckt as a JSON-able dict (layout in the module's cli_discover and the report)."""
    graph = build(sub)
    tables = truth_tables(graph)
    arcs, senses = arcs_of(graph.inputs, graph.outputs, tables)
    return {
        "cell": sub.name,
        "netlist": str(sub.path),
        "inputs": list(graph.inputs),
        "outputs": list(graph.outputs),
        "supply": graph.supply,
        "ground": graph.ground,
        "bodies": dict(graph.bodies),
        "functions": {o: sum_of_products(tables[o], graph.inputs) for o in graph.outputs},
        "truth": {o: "".join(map(str, tables[o])) for o in graph.outputs},
        "arcs": arcs,
        "senses": senses,
        "groups": [],
    }


def cli_discover(args):
    """`ward-stack discover CELL [--netlist PATH] [--json]`: prints function, arcs and senses; --json also writes
    {build}/discover/CELL.json."""
    cell = args.cell
    if args.netlist:
        path = Path(args.netlist)
        if not path.is_file():
            raise WardError(f"netlist {path} is missing")
    else:
        path = Path(args.build) / "netlists" / "tt" / f"{cell}.spice"
        if not path.is_file():
            raise WardError(f"netlist {path} is missing: run `ward-stack netlists --cells {cell}` first")
    result = discover(read_subckt(path, cell))
    print(f"cell {cell}  netlist {path}")
    print(f"inputs {' '.join(result['inputs']) or '-'}  outputs {' '.join(result['outputs'])}  "
          f"supply {result['supply']}  ground {result['ground']}  "
          + "  ".join(f"{kind} {port}" for port, kind in result["bodies"].items()))
    for o in result["outputs"]:
        print(f"function {o} = {result['functions'][o]}")
    for o in result["outputs"]:
        print(f"arcs of {o}:")
        for arc in (a for a in result["arcs"] if a["pin"] == o):
            when = f"  when {arc['when']}" if arc["when"] else ""
            print(f"  related_pin {arc['related_pin']:<6} timing_sense {arc['timing_sense']:<15}{when}".rstrip())
        print(f"timing_sense of {o}:")
        for p, sense in result["senses"][o].items():
            print(f"  {p:<6} {sense}")
    if args.json:
        out = Path(args.build) / "discover"
        out.mkdir(parents=True, exist_ok=True)
        fd, tmp = tempfile.mkstemp(dir=out, prefix=f".{cell}.", suffix=".json")
        try:
            with os.fdopen(fd, "w") as f:
                json.dump(result, f, indent=1)
                f.write("\n")
            os.replace(tmp, out / f"{cell}.json")
        except BaseException:
            if os.path.exists(tmp):
                os.unlink(tmp)
            raise
        print(f"wrote {out / f'{cell}.json'}")
    return 0
