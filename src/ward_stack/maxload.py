"""Maximum load of a cell."""

from .cells import Cell, input_sources, out_edges, saved
from .decks import Deck, number, render
from .errors import WardError
from .pool import Pool
from .sis import arc_vectors, check_rail, edge_values, point_label


def maxload_deck(cell: Cell, label="maxload") -> Deck:
    """One session per cell: every arc at each probe load, then the search rounds of search_lines."""
    values = cell.common() | {"OUTPUT": cell.arcs[0]["pin"], "INPUTS": input_sources(cell), "SAVE": saved(cell, False)}
    search = cell.setting["max_load"]
    blocks, expected, labels = [], [], []
    for index, (k, j, load) in enumerate(probe_points(cell)):
        arc = cell.arcs[k]
        times = cell.times(search["slew"], load, search["probe_settle"] / cell.setting["deck"]["settle_transitions"])
        keep = {f"KEEP{e}": f"set l{k}e{e}n{j} = {times['CL']}\nset s{k}e{e}n{j} = \"$&p{index}_s{e}\"" for e in (1, 2)}
        blocks.append({"P": index, "ALTER1": arc_vectors(cell, arc, times, True),
                       "ALTER2": arc_vectors(cell, arc, times, False)} | keep | edge_values(cell, arc)
                      | {key: value for key, value in times.items() if not key.startswith("_")})
        expected += [f"p{index}_{name}" for name in ("s1", "v1", "s2", "v2")]
        labels.append(point_label(arc, search["slew"], load))
    values["SEARCH"] = search_lines(cell)
    text = render("maxload.sp", values, blocks)
    steps = 2 * len(cell.arcs) * (len(search["probe_loads"]) + search["rounds"]) * cell.setting["deck"]["steps"]
    return Deck(f"{label}/{cell.name}", text, expected + ["max_load_rounds", "max_load_found"], steps, "max_load",
                labels, r"r\d+_")


def probe_points(cell: Cell) -> list[tuple]:
    """(arc index, probe index, load) of each probe point, arc by arc."""
    return [(k, j, load) for k in range(len(cell.arcs)) for j, load in enumerate(cell.setting["max_load"]["probe_loads"])]


def search_lines(cell: Cell) -> str:
    """The search rounds in ngspice's control language. Each round runs every arc at the guessed load and keeps each
    arc edge's last two (load, transition) points; it ends the search where the weakest edge's transition lies
    within the tolerance of the target, and otherwise guesses the least load at which the line through an edge's
    last two points meets the target. An edge whose transition does not grow with load stops the search (done 2),
    so that the sweep names it."""
    search = cell.setting["max_load"]
    target = number(cell.max_transition * float(cell.header["slew_derate_from_library"]))
    edges = [(k, e) for k in range(len(cell.arcs)) for e in (1, 2)]
    times = cell.times(search["slew"], 1e-15, cell.max_transition)

    def guess():
        lines = ["let least = 1", "set guess = 1"]
        for k, e in edges:
            older, newer = f"{k}e{e}n0", f"{k}e{e}n1"
            lines += [f"let slope = ($s{newer} - $s{older}) * ($l{newer} - $l{older})",
                      "if slope le 0", "set done = 2", "else",
                      f"let pred = $l{newer} + ({target} - $s{newer}) * ($l{newer} - $l{older}) / ($s{newer} - $s{older})",
                      "if pred lt least", "let least = pred", 'set guess = "$&pred"', "end", "end"]
        return lines + ["if least le 0", "set done = 2", "end"]

    # keep an edge's new point, in the plot of the transient that measured it
    def shift(k, e, name):
        return [f"set l{k}e{e}n0 = $l{k}e{e}n1", f"set s{k}e{e}n0 = $s{k}e{e}n1", f"set l{k}e{e}n1 = $guess",
                f'set s{k}e{e}n1 = "$&{name}_s{e}"']

    lines = ["set done = 0", "set found = 0", "set rounds = 0"] + guess()
    for round_ in range(1, search["rounds"] + 1):
        lines += ["if $done eq 0", f"set rounds = {round_}", f"echo r{round_}_load = $guess"]
        for k, arc in enumerate(cell.arcs):
            values = edge_values(cell, arc)
            name = f"r{round_}_a{k}"
            tran = f"tran {times['TSTEP']} {times['TEND']} 0 {times['TSTEP']}"
            lines += [arc_vectors(cell, arc, times, True), "alter @cload[capacitance] = $guess", tran,
                      f"meas tran {name}_s1 trig v({arc['pin']}) val={values['VSA1']} td={times['T1']} {values['EDGE1']}=1 "
                      f"targ v({arc['pin']}) val={values['VSB1']} td={times['T1']} {values['EDGE1']}=1",
                      f"meas tran {name}_v1 find v({arc['pin']}) at={times['TENDM']}"] + shift(k, 1, name) + [
                      arc_vectors(cell, arc, times, False), tran,
                      f"meas tran {name}_s2 trig v({arc['pin']}) val={values['VSA2']} td={times['T1']} {values['EDGE2']}=1 "
                      f"targ v({arc['pin']}) val={values['VSB2']} td={times['T1']} {values['EDGE2']}=1",
                      f"meas tran {name}_v2 find v({arc['pin']}) at={times['TENDM']}"] + shift(k, 2, name)
        lines.append("let worst = 0")
        for k, e in edges:
            lines += [f"let value = $s{k}e{e}n1", "if value gt worst", "let worst = value", "end"]
        lines += [f"let miss = abs(worst / {target} - 1)", f"if miss le {search['tolerance']}", "set done = 1",
                  "set found = $guess", "else"] + guess() + ["end", "end"]
    return "\n".join(lines)


def read_max_load(cell: Cell, deck: Deck, values) -> float:
    """The cell's maximum load from its max-load deck. The search is followed again from the printed values: each
    round's load must be the sweep's own prediction (next_max_load) within 0.1%, every output must reach its rail,
    and the search must have ended within the tolerance."""
    search = cell.setting["max_load"]
    derate, target = float(cell.header["slew_derate_from_library"]), cell.max_transition
    series = {(k, e): [] for k in range(len(cell.arcs)) for e in (1, 2)}

    def take(prefix, k, load, index):
        arc = cell.arcs[k]
        for e, edge in zip((1, 2), out_edges(arc)):
            check_rail(cell, arc, edge, values[f"{prefix}_v{e}"], deck, index, search["slew"], load)
            series[k, e].append((load, values[f"{prefix}_s{e}"] / derate))

    for index, (k, _, load) in enumerate(probe_points(cell)):
        take(f"p{index}", k, float(number(load)), index)
    rounds = values["max_load_rounds"]
    if rounds != int(rounds) or not 0 <= rounds <= search["rounds"]:
        raise WardError(f"deck {deck.name} printed max_load_rounds = {rounds:g}, not a round of the search")
    for round_ in range(1, int(rounds) + 1):
        predicted = next_max_load(series.values(), target, cell.name)
        name = f"r{round_}_load"
        if name not in values:
            raise WardError(f"deck {deck.name} printed no {name}, though it ran {int(rounds)} rounds")
        load = values[name]
        if abs(load / predicted - 1) > 1e-3:
            raise WardError(f"deck {deck.name} round {round_} simulated {load:g} F where the sweep predicts "
                            f"{predicted:g} F from the same points")
        for k in range(len(cell.arcs)):
            take(f"r{round_}_a{k}", k, load, f"{round_} arc {k}")
        worst = max(pairs[-1][1] for pairs in series.values())
        if abs(worst / target - 1) <= search["tolerance"]:
            if round_ != rounds or values["max_load_found"] != load:
                raise WardError(f"deck {deck.name} reached the target in round {round_} but printed "
                                f"max_load_rounds = {rounds:g}, max_load_found = {values['max_load_found']:g}")
            return load

    # An early end means an edge whose transition does not grow with load; next_max_load names it.
    if rounds < search["rounds"]:
        next_max_load(series.values(), target, cell.name)
        raise WardError(f"deck {deck.name} ended its search after {int(rounds)} rounds for no reason the sweep finds")
    raise WardError(f"the max-load search did not reach default_max_transition within {search['tolerance']:.0%} in "
                    f"{search['rounds']} rounds for {cell.name}")


def next_max_load(series, target, name="the cell"):
    """The least load, over the arc edges, at which the line through each edge's last two (load, transition) points
    reaches the target transition: the weakest edge sets the cell's maximum load."""
    predictions = []
    for pairs in series:
        if len(pairs) < 2:
            raise WardError(f"{name}: the max-load search needs two loads per arc edge, and has {len(pairs)}")
        (l0, t0), (l1, t1) = sorted(pairs[-2:])
        if not t1 > t0:
            raise WardError(f"{name}: the output transition does not grow with load between {l0:g} F and {l1:g} F")
        predictions.append(l1 + (target - t1) * (l1 - l0) / (t1 - t0))
    least = min(predictions)
    if not least > 0:
        raise WardError(f"{name}: the max-load search predicts {least:g} F")
    return least



def search_max_load(cells, setting, pool: Pool, beside=()) -> tuple[dict, list]:
    """({cell: max load}, [values of the `beside` decks]): the load where the weakest arc edge's output transition
    reaches default_max_transition, one deck per cell. The `beside` decks (the leakage decks) run in the same pool
    call."""
    decks = [maxload_deck(cell) for cell in cells]
    results = pool.run(decks + list(beside), "max load")
    found = {cell.name: read_max_load(cell, deck, values) for cell, deck, values in zip(cells, decks, results)}
    return found, results[len(decks):]


def max_load_plan(cells, setting) -> tuple[int, int]:
    """The max-load search: one deck per cell, whose time steps are bounded by the probe loads and `rounds` search
    rounds of one load per arc."""
    search = setting["max_load"]
    return (len(cells), 2 * sum(len(cell.arcs) for cell in cells) * (len(search["probe_loads"]) + search["rounds"])
            * setting["deck"]["steps"])
