"""The switch graph of a cell (architecture part 2, "Discovery (netlist only)"): MOSFETs only, source and drain
unordered, net pieces joined by resistors merged into one net, capacitors ignored.

Ports are classified from the graph, never from their names: inputs reach only gates; outputs join channel terminals
of both polarities; the supply is the port that is a pfet channel net and reaches no nfet channel, the ground the
port that is an nfet channel net and reaches no pfet channel; body ports reach only bulks. Stages are the
channel-connected components between supply and ground; a stage node is 1 when a conducting pfet path reaches the
supply and no conducting nfet path reaches ground, 0 in the opposite case, and an error otherwise (no X is guessed).
"""

from dataclasses import dataclass

from .errors import WardError
from .netlist import Subckt


@dataclass(frozen=True)
class Switch:
    name: str
    polarity: str      # "nfet" or "pfet"
    gate: str
    a: str             # one channel terminal (source and drain are not told apart)
    b: str
    bulk: str


@dataclass
class Stage:
    nodes: list        # the stage's nets, neither supply nor ground
    switches: list
    driven: list       # nodes read outside the stage: output ports and nets that are gates


@dataclass
class SwitchGraph:
    cell: str
    path: str
    inputs: list       # in .subckt port order
    outputs: list
    supply: str
    ground: str
    bodies: dict       # port -> "nwell" (bulk of pfets) or "pwell" (bulk of nfets)
    switches: list
    stages: list       # in evaluation (topological) order


def _joined(pairs, singles=()):
    """{representative: [members]}: the groups that the pairs join (union-find); each single stands alone unless a
    pair joins it to others."""
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    for x in singles:
        find(x)
    for a, b in pairs:
        parent[find(a)] = find(b)
    groups = {}
    for x in list(parent):
        groups.setdefault(find(x), []).append(x)
    return groups


def merge_nets(sub: Subckt) -> dict:
    """Net piece -> merged net name, over resistors (union-find). A merged net that holds a port takes the port's
    name; otherwise it takes the shortest piece name (ties: alphabetical). Two ports joined by resistors are an error."""
    groups = _joined([(r.a, r.b) for r in sub.resistors])
    names = {}
    ports = set(sub.ports)
    for pieces in groups.values():
        held = sorted(p for p in pieces if p in ports)
        if len(held) > 1:
            raise WardError(f"{sub.path}: cell {sub.name}: resistors join ports {' and '.join(held)} into one net")
        name = held[0] if held else min(pieces, key=lambda p: (len(p), p))
        for piece in pieces:
            names[piece] = name
    return names


def build(sub: Subckt) -> SwitchGraph:
    """The switch graph of a parsed .subckt, its port classes and its stages in evaluation order."""
    where = f"{sub.path}: cell {sub.name}"
    if not sub.mosfets:
        raise WardError(f"{where}: no MOSFETs")
    net = merge_nets(sub)
    name = lambda piece: net.get(piece, piece)
    switches = [Switch(m.name, m.polarity, name(m.gate), name(m.source), name(m.drain), name(m.bulk))
                for m in sub.mosfets]

    roles = {}
    for s in switches:
        roles.setdefault(s.gate, set()).add("gate")
        roles.setdefault(s.a, set()).add(s.polarity)
        roles.setdefault(s.b, set()).add(s.polarity)
        roles.setdefault(s.bulk, set()).add("bulk_" + s.polarity)
    inputs, outputs, supplies, grounds, bodies = [], [], [], [], {}
    for port in sub.ports:
        r = roles.get(port, set())
        if not r:
            raise WardError(f"{where}: port {port} reaches no MOSFET terminal")
        if r == {"gate"}:
            inputs.append(port)
        elif {"nfet", "pfet"} <= r and not r & {"bulk_nfet", "bulk_pfet"}:
            outputs.append(port)
        elif "pfet" in r and "nfet" not in r:
            supplies.append(port)
        elif "nfet" in r and "pfet" not in r:
            grounds.append(port)
        elif r == {"bulk_pfet"}:
            bodies[port] = "nwell"
        elif r == {"bulk_nfet"}:
            bodies[port] = "pwell"
        else:
            raise WardError(f"{where}: port {port} fits no port class (it reaches {', '.join(sorted(r))})")
    for kind, found in (("supply (pfet channel net, no nfet channel)", supplies),
                        ("ground (nfet channel net, no pfet channel)", grounds)):
        if len(found) != 1:
            raise WardError(f"{where}: expected one {kind} port, found {len(found)}: {' '.join(found) or 'none'}")
    if not outputs:
        raise WardError(f"{where}: no output port (a port on channels of both polarities)")
    supply, ground = supplies[0], grounds[0]

    stages = _stages(switches, supply, ground, set(outputs))
    node_stage = {n: i for i, st in enumerate(stages) for n in st.nodes}
    for s in switches:
        if s.gate not in node_stage and s.gate not in inputs and s.gate not in (supply, ground):
            raise WardError(f"{where}: net {s.gate} drives the gate of {s.name} but no channel or input drives it")
    order = _order(stages, node_stage, where)
    return SwitchGraph(sub.name, sub.path, inputs, outputs, supply, ground, bodies, switches,
                       [stages[i] for i in order])


def _stages(switches, supply, ground, outputs):
    """Channel-connected components, not joined through supply or ground."""
    rails = {supply, ground}
    ends = [[n for n in (s.a, s.b) if n not in rails] for s in switches]
    groups = _joined([tuple(pair) for pair in ends if len(pair) == 2], [n for pair in ends for n in pair])
    gates = {s.gate for s in switches}
    stages = []
    for nodes in sorted(groups.values(), key=lambda ns: sorted(ns)):
        members = set(nodes)
        stages.append(Stage(sorted(nodes), [s for s in switches if s.a in members or s.b in members],
                            sorted(n for n in nodes if n in outputs or n in gates)))
    return stages


def _order(stages, node_stage, where):
    """Stage indices in topological order of gate dependence; a loop is an error."""
    needs = [{node_stage[s.gate] for s in st.switches if s.gate in node_stage} for st in stages]
    order, state = [], [0] * len(stages)   # 0 new, 1 on the path, 2 done

    def visit(i, path):
        if state[i] == 2:
            return
        if state[i] == 1:
            loop = path[path.index(i):] + [i]
            raise WardError(f"{where}: a loop through stages "
                            + " -> ".join("{" + ",".join(stages[k].driven or stages[k].nodes) + "}" for k in loop)
                            + " (discovery covers combinational cells only)")
        state[i] = 1
        for j in sorted(needs[i]):
            visit(j, path + [i])
        state[i] = 2
        order.append(i)

    for i in range(len(stages)):
        visit(i, [])
    return order


def _reaches(start, target, switches, polarity, values):
    """Whether a path of conducting switches of one polarity joins start to target."""
    on = 1 if polarity == "nfet" else 0
    seen, todo = {start}, [start]
    while todo:
        n = todo.pop()
        if n == target:
            return True
        for s in switches:
            if s.polarity == polarity and values[s.gate] == on and n in (s.a, s.b):
                other = s.b if n == s.a else s.a
                if other not in seen:
                    seen.add(other)
                    todo.append(other)
    return False


def evaluate(graph: SwitchGraph, vector: dict) -> dict:
    """Net values (0/1) of supply, ground, inputs and every driven stage node for one input vector {pin: 0/1}."""
    values = {graph.supply: 1, graph.ground: 0}
    values.update({p: vector[p] for p in graph.inputs})
    for stage in graph.stages:
        for node in stage.driven:
            up = _reaches(node, graph.supply, stage.switches, "pfet", values)
            down = _reaches(node, graph.ground, stage.switches, "nfet", values)
            if up == down:
                state = "both pull-up and pull-down conduct" if up else "neither pull-up nor pull-down conducts"
                text = " ".join(f"{p}={vector[p]}" for p in graph.inputs)
                raise WardError(f"{graph.path}: cell {graph.cell}: node {node} is not 0 or 1 at {text or 'no inputs'}: "
                                f"{state}")
            values[node] = 1 if up else 0
    return values


def truth_tables(graph: SwitchGraph) -> dict:
    """Output -> list of 0/1 indexed by the input vector as a binary number, the first input the most significant bit."""
    n = len(graph.inputs)
    table = {o: [] for o in graph.outputs}
    for index in range(2 ** n):
        vector = {p: (index >> (n - 1 - k)) & 1 for k, p in enumerate(graph.inputs)}
        values = evaluate(graph, vector)
        for o in graph.outputs:
            table[o].append(values[o])
    return table
