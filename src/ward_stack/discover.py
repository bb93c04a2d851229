"""Function and arcs of a cell from its netlist."""

import itertools
import json
from itertools import combinations
from pathlib import Path

from .errors import WardError
from .files import write_whole
from .logic import TAGS, USES
from .netlist import Subckt, read_subckt
from .provenance import file_digest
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


# MIS groups

def minimal_subsets(toggling) -> list:
    """The sets among `toggling` (sets of pins) that hold no other one."""
    sets = [frozenset(pins) for pins in toggling]
    return [pins for pins in sets if not any(other < pins for other in sets)]


def group_order(inputs):
    """The key that orders sets of pins: size, then the pins' places in the port order."""
    return lambda pins: (len(pins), sorted(inputs.index(pin) for pin in pins))


def groups_of(inputs, outputs, tables, senses, arcs) -> list[dict]:
    """MIS groups per output edge from truth tables.

    For each start vector v0 and set S of two or more unate pins, each moving toward the final output value, the
    minimal toggling subsets of S decide the tag: all singletons are parallel devices (speedup), S alone is a series
    stack (slowdown), anything else is mixed. A set with a pin in no minimal toggling subset is redundant and
    dropped. Each victim's reference arc is the first minimal toggling subset holding it, its partners at their
    final values and every other input at v0."""
    inputs = list(inputs)
    count = len(inputs)
    key = group_order(inputs)
    index = lambda vector: sum(vector[pin] << (count - 1 - k) for k, pin in enumerate(inputs))
    found = []
    for output in outputs:
        table = tables[output]
        unate = [pin for pin in inputs if senses[output].get(pin) in ("positive_unate", "negative_unate")]
        for final, edge in ((1, "rise"), (0, "fall")):
            # each pin moves toward the final value by its own sense
            start_level = {pin: int((senses[output][pin] == "negative_unate") == bool(final)) for pin in unate}
            for bits in itertools.product((0, 1), repeat=count):
                start = dict(zip(inputs, bits))
                if table[index(start)] == final:
                    continue
                movers = [pin for pin in unate if start[pin] == start_level[pin]]
                for size in range(2, len(movers) + 1):
                    for pins in itertools.combinations(movers, size):
                        # find the toggling subsets
                        reached = {}
                        for taken in range(size + 1):
                            for subset in itertools.combinations(pins, taken):
                                vector = start | {pin: 1 - start[pin] for pin in subset}
                                reached[frozenset(subset)] = table[index(vector)] == final
                        toggling = [subset for subset, done in reached.items() if done]
                        if not reached[frozenset(pins)]:
                            continue
                        minimal = sorted(minimal_subsets(toggling), key=key)
                        if set().union(*minimal) != set(pins):
                            continue

                        # tag and N_MIS
                        if all(len(subset) == 1 for subset in minimal):
                            devices = "parallel"
                        elif minimal == [frozenset(pins)]:
                            devices = "series"
                        else:
                            devices = "mixed"
                        n_mis = len(pins) if devices == "series" else last_arrivals(pins, reached)
                        victims = [reference_arc(pin, minimal, start, output, arcs) for pin in pins]
                        found.append({"pin": output, "edge": edge, "start": start, "pins": list(pins),
                                      "minimal": [sorted(subset, key=inputs.index) for subset in minimal],
                                      "devices": devices, "tag": TAGS[devices], "n_mis": n_mis, "victims": victims})
    return found


def last_arrivals(pins, reached) -> int:
    """N_MIS of a parallel or mixed group: the most pins of S that each complete the output alone from one state of
    the others, so that their aligned arrival is the worst speedup (a22oi_2 Y-fall: A1 and B1 with A2 and B2
    already high, 2)."""
    return max(sum(reached[subset | {pin}] for pin in pins if pin not in subset)
               for subset, done in reached.items() if not done)


def reference_arc(victim, minimal, start, output, arcs) -> dict:
    """The victim's SIS arc: the first minimal toggling subset that holds it, its partners at their final values,
    every other input at its start value."""
    first = next(subset for subset in minimal if victim in subset)
    side = {pin: (1 - level if pin in first else level) for pin, level in start.items() if pin != victim}
    when = _literals(side)
    matches = [arc for arc in arcs if arc["pin"] == output and arc["related_pin"] == victim and arc["when"] == when]
    if len(matches) != 1:
        raise AssertionError(f"victim {victim} completes a toggling subset, so the arc when {when} exists")
    return {"pin": victim, "when": when, "side": side, "moves": "rise" if start[victim] == 0 else "fall"}


def edge_summaries(groups, inputs) -> list[dict]:
    """Per output edge: the union of the group pins and the largest N_MIS."""
    summaries = {}
    for group in groups:
        entry = summaries.setdefault((group["pin"], group["edge"]), {"pin": group["pin"], "edge": group["edge"],
                                                                      "pins": set(), "n_mis": 0, "groups": 0})
        entry["pins"] |= set(group["pins"])
        entry["n_mis"] = max(entry["n_mis"], group["n_mis"])
        entry["groups"] += 1
    return [entry | {"pins": sorted(entry["pins"], key=list(inputs).index)} for entry in summaries.values()]


def ungrouped(inputs, outputs, senses) -> dict:
    """Per output, the non_unate pins: their edge turns one path on and another off, so they are not grouped."""
    return {output: [pin for pin in inputs if senses[output].get(pin) == "non_unate"] for output in outputs}


def discover(subckt: Subckt) -> dict:
    """Discovery of a parsed .subckt as a JSON-able dict, the layout that cli_discover writes."""
    graph = build(subckt)
    tables = truth_tables(graph)
    arcs, senses = arcs_of(graph.inputs, graph.outputs, tables)
    groups = groups_of(graph.inputs, graph.outputs, tables, senses, arcs)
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
        "groups": groups,
        "edges": edge_summaries(groups, graph.inputs),
        "ungrouped": ungrouped(graph.inputs, graph.outputs, senses),
        "made_from": {"netlist": file_digest(subckt.path, "netlist")},
    }


def cli_discover(args):
    """`ward-stack discover CELL | --cells LIST [--netlist PATH] [--json]` prints function, arcs, senses, MIS groups
    and the findings against the shipped tt Liberty; --json writes {build}/discover/CELL.json."""
    discover_cells(args)
    return 0


def discover_cells(args) -> list[dict]:
    """The discovery of every cell that the arguments name, printed and, with --json, written."""
    from .reference import MissingCell
    from .shipped import findings

    if (args.cell is None) == (args.cells is None):
        raise WardError("name one cell, or a list with --cells, not both and not neither")
    cells = [args.cell] if args.cell is not None else args.cells
    if args.netlist and len(cells) != 1:
        raise WardError("--netlist serves one cell")
    results = []
    for cell in cells:
        if args.netlist:
            path = Path(args.netlist)
            if not path.is_file():
                raise WardError(f"netlist {path} is missing")
        else:
            path = Path(args.build) / "netlists" / "tt" / f"{cell}.spice"
            if not path.is_file():
                raise WardError(f"netlist {path} is missing: run `ward-stack netlists --cells {cell}` first")
        results.append(discover(read_subckt(path, cell)))

    # print and write each cell
    for result in results:
        print_result(result)
        try:
            found = findings(result)
        except MissingCell as error:
            print(f"findings against the shipped tt Liberty: not compared ({error})")
        else:
            print(f"findings against the shipped tt Liberty: {len(found) or 'none'}")
            for finding in found:
                print(f"  finding: {finding}")
        if args.json:
            folder = Path(args.build) / "discover"
            folder.mkdir(parents=True, exist_ok=True)
            write_whole(folder / f"{result['cell']}.json", record_text(result))
            print(f"wrote {folder / (result['cell'] + '.json')}")
    return results


def record_text(result: dict) -> str:
    """The text of build/discover/CELL.json, whose digest later stages record."""
    return json.dumps(result, indent=1) + "\n"


def print_result(result):
    print(f"cell {result['cell']}  netlist {result['netlist']}")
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

    # print the MIS groups per output edge
    for summary in result["edges"]:
        output, edge = summary["pin"], summary["edge"]
        print(f"MIS groups of {output} {edge}:")
        for group in (group for group in result["groups"] if (group["pin"], group["edge"]) == (output, edge)):
            start = " ".join(f"{pin}={level}" for pin, level in group["start"].items())
            minimal = " ".join("{" + ",".join(subset) + "}" for subset in group["minimal"])
            print(f"  pins {' '.join(group['pins']):<12} start {start}  N_MIS {group['n_mis']}  "
                  f"{group['tag']}/{USES[group['tag']]}  minimal toggling subsets {minimal}")
        count = summary["groups"]
        print(f"  summary: pins {' '.join(summary['pins'])}, N_MIS {summary['n_mis']}, {count} group{'s' * (count != 1)}")
    for output, pins in result["ungrouped"].items():
        if pins:
            print(f"not grouped on {output}: {' '.join(pins)} (non_unate, so an edge of it turns one path on and "
                  "another off; sets with pins moving in opposite directions are not built)")
