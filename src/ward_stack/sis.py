"""SIS decks and their grids."""

import hashlib
import itertools
import math

from .cells import Cell, arc_name, arc_tag, input_sources, out_edges, saved
from .decks import Deck, render
from .errors import WardError
from .grid import TABLES, geometric, middles, miss_size, misses, refinement_axes
from .pool import Pool, pack
from .table import check_measured, delay_floor


def arc_vectors(cell: Cell, arc, times, rising: bool) -> str:
    """alter lines that move the related pin at t1 (up where `rising`, else down), and hold every side input at its
    level with the same corner times, so that a side input adds no breakpoint of its own."""
    t1, ramp = (float(times[key]) for key in ("T1", "RAMP"))
    corners = [0.0, t1, t1 + ramp]
    lines = []
    for pin in cell.discovery["inputs"]:
        if pin == arc["related_pin"]:
            levels = (0.0, 0.0, cell.vdd) if rising else (cell.vdd, cell.vdd, 0.0)
        elif pin in arc["side"]:
            levels = (cell.vdd * arc["side"][pin],) * 3
        else:
            raise WardError(f"{cell.name}: arc {arc_name(arc)} gives input {pin} no level")
        lines.append(f"alter @vin_{pin}[pwl] = [ " + " ".join(f"{at:.9e} {level:g}" for at, level in zip(corners, levels)) + " ]")
    return "\n".join(lines)


def edge_values(cell: Cell, arc) -> dict:
    edge1, edge2 = out_edges(arc)
    values = {"RELATED": arc["related_pin"], "VIN1": cell.pct("input", "rise") * cell.vdd,
              "VIN2": cell.pct("input", "fall") * cell.vdd, "VOUT1": cell.pct("output", edge1) * cell.vdd,
              "VOUT2": cell.pct("output", edge2) * cell.vdd, "EDGE1": edge1, "EDGE2": edge2}
    (values["VSA1"], values["VSB1"]), (values["VSA2"], values["VSB2"]) = cell.edge_levels(edge1), cell.edge_levels(edge2)
    return values


def point_label(arc, slew, load) -> str:
    return f"arc {arc_name(arc)} at slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF"


def sis_deck(cell: Cell, entries, max_load, label, part="sis") -> Deck:
    """One session for (arc, slew, load) entries of one cell, each point a rising and a falling transient."""
    values = cell.common() | {"OUTPUT": cell.arcs[0]["pin"], "INPUTS": input_sources(cell), "SAVE": saved(cell)}
    blocks, expected, labels = [], [], []
    for index, (arc, slew, load) in enumerate(entries):
        times = cell.times(slew, load, cell.max_transition * load / max_load)
        levels = {run: "\n".join(f"meas tran p{index}_level{run}_{pin.lower()} find v({pin}) at={times['T1']}"
                                 for pin in cell.discovery["inputs"]) for run in (1, 2)}
        blocks.append({"P": index, "ALTER1": arc_vectors(cell, arc, times, True), "LEVELS1": levels[1],
                       "ALTER2": arc_vectors(cell, arc, times, False), "LEVELS2": levels[2]}
                      | edge_values(cell, arc) | {key: value for key, value in times.items() if not key.startswith("_")})
        expected += [f"p{index}_{name}" for name in SIS_MEASURES]
        expected += [f"p{index}_level{run}_{pin.lower()}" for run in (1, 2) for pin in cell.discovery["inputs"]]
        labels.append(point_label(arc, slew, load))
    text = render("sis.sp", values, blocks)
    # Name the deck by its arc, or its count of arcs, and its text, because one arc's points can fill two decks.
    arcs = {arc_tag(arc) for arc, _, _ in entries}
    name = f"{label}/{cell.name}/{arc_tag(entries[0][0]) if len(arcs) == 1 else f'{len(arcs)}arcs'}-{deck_digest(text)}"
    return Deck(name, text, expected, 2 * len(entries) * cell.setting["deck"]["steps"], part, labels)


def deck_digest(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()[:8]


def check_rail(cell: Cell, arc, edge, volts, deck: Deck, index, slew, load):
    """Confirms an arc's sense in ngspice: at the end of its window the output lies within 10% of the rail that the
    edge drives it to."""
    rail = cell.vdd if edge == "rise" else 0.0
    if abs(volts - rail) > 0.1 * cell.vdd:
        raise WardError(f"deck {deck.name} point {index} ({point_label(arc, slew, load)}): "
                        f"{arc['pin']} ended at {volts:.3f} V, not within 10% of the {rail:g} V rail that the "
                        f"{arc['timing_sense']} arc drives it to")


def check_levels(cell: Cell, arc, values, deck: Deck, index, slew, load):
    """Each input at t1 of both transients lies within 1% of the supply of the level its arc gives it: the related
    pin low before it rises and high before it falls, a side input at its side level."""
    for run, related in ((1, 0.0), (2, cell.vdd)):
        for pin in cell.discovery["inputs"]:
            want = related if pin == arc["related_pin"] else cell.vdd * arc["side"][pin]
            volts = values[f"p{index}_level{run}_{pin.lower()}"]
            if abs(volts - want) > 0.01 * cell.vdd:
                raise WardError(f"deck {deck.name} point {index} ({point_label(arc, slew, load)}): input {pin} is at "
                                f"{volts:.3f} V at t1 of the {('rising', 'falling')[run - 1]} transient, not at the "
                                f"{want:g} V that the arc gives it")


SIS_MEASURES = ("d1", "s1", "v1", "qin1", "qs1", "qn1", "is0", "is1", "d2", "s2", "v2", "qin2", "qs2", "qn2", "is2", "is3")


def read_sis(cell: Cell, entries, max_load, deck: Deck, values) -> list[dict]:
    """Per (arc, slew, load) entry: cell_rise, cell_fall, rise/fall_transition, rise/fall_energy, and the related
    pin's rise/fall capacitance. Each point's inputs must sit at their levels, and its output must end both windows
    within 10% of the rail it was driven to."""
    vdd, derate = cell.vdd, float(cell.header["slew_derate_from_library"])
    found = []
    for index, (arc, slew, load) in enumerate(entries):
        edge1, edge2 = out_edges(arc)
        measured = {name: values[f"p{index}_{name}"] for name in SIS_MEASURES}
        check_levels(cell, arc, values, deck, index, slew, load)
        times = cell.times(slew, load, cell.max_transition * load / max_load)
        for window, edge in (("v1", edge1), ("v2", edge2)):
            check_rail(cell, arc, edge, measured[window], deck, index, slew, load)

        # take leakage and the load's own charge out of each transient's energy
        half_cv2 = 0.5 * load * vdd ** 2
        leak1 = -0.5 * (measured["is0"] + measured["is1"]) * vdd * (times["_tend"] - times["_t1"])
        leak2 = -0.5 * (measured["is2"] + measured["is3"]) * vdd * (times["_tend"] - times["_t1"])
        energy1 = -vdd * (measured["qs1"] + measured["qn1"]) - leak1 - half_cv2
        energy2 = -vdd * (measured["qs2"] + measured["qn2"]) - leak2 - half_cv2

        one = {f"cell_{edge1}": measured["d1"], f"{edge1}_transition": measured["s1"] / derate,
               f"{edge1}_energy": energy1, f"cell_{edge2}": measured["d2"],
               f"{edge2}_transition": measured["s2"] / derate, f"{edge2}_energy": energy2,
               "rise_capacitance": abs(measured["qin1"]) / vdd, "fall_capacitance": abs(measured["qin2"]) / vdd}
        for name in TABLES:
            if not math.isfinite(one[name]) or (name.endswith("transition") and one[name] <= 0):
                raise WardError(f"deck {deck.name} point {index} ({point_label(arc, slew, load)}): {name} = "
                                f"{one[name]} is no delay")
        found.append(one)
    return found


def sweep_arcs(cells, setting, pool: Pool, max_load, previous, only_pins=None) -> tuple[list, dict]:
    """(work, misses left): every arc's grid and points, refined by the mid-points that miss bilinear
    interpolation. With only_pins, the listed pins' arcs run again on their previous grids without refinement."""
    # gather the arcs and their grids
    work = []
    for cell in cells:
        for arc in cell.arcs:
            if only_pins and arc["related_pin"] not in only_pins:
                continue
            if only_pins:
                old = [a for a in previous[cell.name]["arcs"] if (a["pin"], a["related_pin"], a["when"]) == (arc["pin"], arc["related_pin"], arc["when"])]
                if len(old) != 1:
                    raise WardError(f"{cell.name}: the existing sweep has no arc {arc_name(arc)}")
                slews, loads = old[0]["slews"], old[0]["loads"]
            else:
                slews = geometric(setting["sis"]["slew_min"], cell.max_transition, setting["sis"]["slew_points"])
                loads = geometric(setting["sis"]["load_min"], max_load[cell.name], setting["sis"]["load_points"])
            work.append({"cell": cell, "arc": arc, "slews": slews, "loads": loads, "points": {}, "decks": [], "checked": set(),
                         "measured_by": {}})
    if only_pins and not work:
        raise WardError(f"no arc has its related_pin in {sorted(only_pins)}")

    def simulate(items, label, part, wanted):
        asked = {id(item): wanted(item) for item in items}
        per_cell = []
        for cell in cells:
            entries = [(item, point) for item in items if item["cell"] is cell for point in asked[id(item)]]
            if entries:
                per_cell.append((cell, entries))
        chunks = [(cell, chunk, [(item["arc"], *point) for item, point in chunk])
                  for cell, chunk in pack(per_cell, setting["deck"]["per_deck"], pool.jobs, 2)]
        decks = [sis_deck(cell, entries, max_load[cell.name], label, part) for cell, _, entries in chunks]
        for (cell, chunk, entries), deck, values in zip(chunks, decks, pool.run(decks, label)):
            found = read_sis(cell, entries, max_load[cell.name], deck, values)
            for (item, point), one in zip(chunk, found):
                item["points"][point] = one
                item["measured_by"][point] = deck.name
                if deck.name not in item["decks"]:
                    item["decks"].append(deck.name)
        return asked

    def unsimulated(item):
        return [point for point in itertools.product(item["slews"], item["loads"]) if point not in item["points"]]

    def unchecked(item):
        return [point for point in middles(item["slews"], item["loads"]) if point not in item["checked"]]

    # Each round is one deck per arc: the grid points not simulated yet and the mid-points not checked yet. A
    # mid-point that misses bilinear interpolation adds its slew, its load or both to the grid.
    rounds = 0 if only_pins else setting["refine"]["rounds"]
    active, left = list(work), {}
    for round_ in range(rounds + 1):
        label, part = ("sis", "sis") if round_ == 0 else (f"refine-r{round_}", "refinement")
        asked = simulate(active, label, part, lambda item: unsimulated(item) + ([] if only_pins else unchecked(item)))
        grow = []
        for item in active:
            tables = {name: [[item["points"][s, l][name] for l in item["loads"]] for s in item["slews"]] for name in TABLES}
            check_grid(item, tables)
            mids = [point for point in asked[id(item)] if point in middles(item["slews"], item["loads"])]
            if not mids:
                continue
            found = misses(item["slews"], item["loads"], tables, {point: item["points"][point] for point in mids}, setting)
            item["checked"].update(mids)
            left[id(item)] = sorted(found, key=miss_size, reverse=True)
            if found and round_ < rounds:
                new_slews, new_loads = refinement_axes(item["slews"], item["loads"], tables, found, setting)
                item["slews"] = sorted(set(item["slews"]) | set(new_slews))
                item["loads"] = sorted(set(item["loads"]) | set(new_loads))
                grow.append(item)
        active = grow
        if not active:
            break
    return work, left


def check_grid(item, tables):
    """Refuses an arc's tables on its grid as it stands, fresh or cached, where no circuit gives them (see
    table.check_measured), naming the decks that measured the points."""
    cell, slews, loads = item["cell"], item["slews"], item["loads"]
    check_measured(slews, loads, tables, [delay_floor(cell.header, slew) for slew in slews],
                   f"{cell.name} arc {arc_name(item['arc'])}", lambda i, j: item["measured_by"][slews[i], loads[j]])


def arc_results(work, left, cell) -> list[dict]:
    """The sweep's entry of each arc of the cell: its grid, tables, capacitances and decks, and the mid-points of
    the final grid that were never checked or that still miss."""
    arcs_out = []
    for item in (item for item in work if item["cell"] is cell):
        arc, slews, loads = item["arc"], item["slews"], item["loads"]
        entry = {key: arc[key] for key in ("pin", "related_pin", "when", "timing_sense")} | {"slews": slews, "loads": loads}
        for name in TABLES + ("rise_energy", "fall_energy"):
            entry[name] = [[item["points"][a, b][name] for b in loads] for a in slews]
        first = item["points"][slews[0], loads[0]]
        entry["rise_capacitance"], entry["fall_capacitance"] = first["rise_capacitance"], first["fall_capacitance"]
        entry["decks"] = item["decks"]
        entry["refine_misses"] = [{"slew": miss[0], "load": miss[1], "table": miss[2], "ngspice": miss[3], "bilinear": miss[4]}
                                  for miss in left.get(id(item), []) if miss[0] not in slews or miss[1] not in loads]
        entry["refine_unchecked"] = [{"slew": a, "load": b} for a, b in middles(slews, loads) if (a, b) not in item["checked"]]
        arcs_out.append(entry)
    return arcs_out
