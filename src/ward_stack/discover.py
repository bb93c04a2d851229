"""Function and arcs of a cell from its netlist."""

import json
import re
from itertools import combinations
from pathlib import Path

from .errors import WardError
from .files import write_whole
from .netlist import Subckt, read_subckt
from .switch import build, truth_tables


# minimal sum of products

def _primes(ones, count):
    """Prime implicants of the on-set over count inputs (Quine-McCluskey), as (value, mask) with mask bits the free
    inputs."""
    current = {(minterm, 0) for minterm in ones}
    primes = set()
    while current:
        merged, used = set(), set()
        items = sorted(current)
        for i, (value1, mask1) in enumerate(items):
            for value2, mask2 in items[i + 1:]:
                diff = value1 ^ value2
                if mask1 == mask2 and diff and diff & (diff - 1) == 0:
                    merged.add((value1 & ~diff, mask1 | diff))
                    used.update({(value1, mask1), (value2, mask2)})
        primes |= current - used
        current = merged
    return primes


def _covers(prime, minterm):
    value, mask = prime
    return (minterm & ~mask) == value


def minimal_cover(ones, count):
    """A minimum set of prime implicants covering the on-set: fewest products, then fewest literals."""
    primes = sorted(_primes(ones, count))

    # take the essential primes
    chosen = set()
    for minterm in ones:
        holding = [prime for prime in primes if _covers(prime, minterm)]
        if len(holding) == 1:
            chosen.add(holding[0])

    # cover the rest exactly
    left = [minterm for minterm in ones if not any(_covers(prime, minterm) for prime in chosen)]
    rest = [prime for prime in primes if prime not in chosen and any(_covers(prime, minterm) for minterm in left)]
    literals = lambda group: sum(count - bin(mask).count("1") for _, mask in group)
    for size in range(len(rest) + 1):
        fits = [group for group in combinations(rest, size)
                if all(any(_covers(prime, minterm) for prime in group) for minterm in left)]
        if fits:
            return sorted(chosen | set(min(fits, key=literals)))
    raise AssertionError("the primes always cover the on-set")


def _product(prime, inputs):
    value, mask = prime
    count = len(inputs)
    return "&".join(("" if value >> (count - 1 - k) & 1 else "!") + pin
                    for k, pin in enumerate(inputs) if not mask >> (count - 1 - k) & 1)


def sum_of_products(bits, inputs) -> str:
    """A minimal sum of products in Liberty syntax for a truth table (list of 0/1, first input the most significant
    bit). Products are joined with ' | ', each in parentheses when there is more than one; '0' or '1' when
    constant."""
    ones = [i for i, bit in enumerate(bits) if bit]
    if not ones:
        return "0"
    if len(ones) == len(bits):
        return "1"
    count = len(inputs)
    cover = minimal_cover(ones, count)

    # list products with literals in input order first
    key = lambda prime: ([prime[1] >> (count - 1 - k) & 1 for k in range(count)], prime[0])
    products = [_product(prime, inputs) for prime in sorted(cover, key=key)]
    return products[0] if len(products) == 1 else " | ".join(f"({product})" for product in products)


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


# arcs

def _literals(side: dict) -> str:
    return "&".join(("" if level else "!") + pin for pin, level in side.items())


def arcs_of(inputs, outputs, tables):
    """Conditional arcs and per-pin senses from truth tables {output: [0/1, ...]}.

    Every side vector of the other inputs at which the output differs between pin=0 and pin=1 is one arc, with
    negative_unate when the output falls as the pin rises. A pin's overall sense per output is the union of its arcs'
    senses, so non_unate when both occur."""
    count = len(inputs)
    arcs, senses = [], {}
    for output in outputs:
        senses[output] = {}
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            for state in range(2 ** (count - 1)):
                side = {other: state >> (count - 2 - j) & 1 for j, other in enumerate(others)}
                index = lambda level: sum((level if name == pin else side[name]) << (count - 1 - j)
                                          for j, name in enumerate(inputs))
                low, high = tables[output][index(0)], tables[output][index(1)]
                if low == high:
                    continue
                sense = "negative_unate" if low == 1 else "positive_unate"
                when = _literals(side)
                arcs.append({"pin": output, "related_pin": pin, "when": when, "sdf_cond": when, "side": side,
                             "timing_sense": sense})
                old = senses[output].get(pin)
                senses[output][pin] = sense if old in (None, sense) else "non_unate"
    return arcs, senses


def discover(subckt: Subckt) -> dict:
    """Discovery of a parsed .subckt as a JSON-able dict, the layout that cli_discover writes."""
    graph = build(subckt)
    tables = truth_tables(graph)
    arcs, senses = arcs_of(graph.inputs, graph.outputs, tables)
    return {
        "cell": subckt.name,
        "netlist": str(subckt.path),
        "inputs": list(graph.inputs),
        "outputs": list(graph.outputs),
        "supply": graph.supply,
        "ground": graph.ground,
        "bodies": dict(graph.bodies),
        "functions": {output: sum_of_products(tables[output], graph.inputs) for output in graph.outputs},
        "truth": {output: "".join(map(str, tables[output])) for output in graph.outputs},
        "arcs": arcs,
        "senses": senses,
        "groups": [],
    }


def cli_discover(args):
    """`ward-stack discover CELL [--netlist PATH] [--json]` prints function, arcs and senses; --json also writes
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

    # print the result
    print(f"cell {cell}  netlist {path}")
    print(f"inputs {' '.join(result['inputs']) or '-'}  outputs {' '.join(result['outputs'])}  "
          f"supply {result['supply']}  ground {result['ground']}  "
          + "  ".join(f"{kind} {port}" for port, kind in result["bodies"].items()))
    for output in result["outputs"]:
        print(f"function {output} = {result['functions'][output]}")
    for output in result["outputs"]:
        print(f"arcs of {output}:")
        for arc in (arc for arc in result["arcs"] if arc["pin"] == output):
            when = f"  when {arc['when']}" if arc["when"] else ""
            print(f"  related_pin {arc['related_pin']:<6} timing_sense {arc['timing_sense']:<15}{when}".rstrip())
        print(f"timing_sense of {output}:")
        for pin, sense in result["senses"][output].items():
            print(f"  {pin:<6} {sense}")

    # write the JSON whole or not at all
    if args.json:
        folder = Path(args.build) / "discover"
        folder.mkdir(parents=True, exist_ok=True)
        write_whole(folder / f"{cell}.json", json.dumps(result, indent=1) + "\n")
        print(f"wrote {folder / f'{cell}.json'}")
    return 0
