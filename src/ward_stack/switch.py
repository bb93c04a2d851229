"""Switch graph of a cell."""

from dataclasses import dataclass

from .errors import WardError
from .netlist import Subckt


@dataclass(frozen=True)
class Switch:
    name: str
    polarity: str      # "nfet" or "pfet"
    gate: str
    a: str             # channel terminals, source and drain not told apart
    b: str
    bulk: str


@dataclass
class Stage:
    nodes: list        # nets of the stage, neither supply nor ground
    switches: list
    driven: list       # output ports and nets that drive a gate
    feedback: list     # driven nodes that gate switches of this same stage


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
    stages: list       # in evaluation order


def _joined(pairs, singles=()):
    """Groups that the pairs join, as {representative: [members]}; a single stands alone unless a pair joins it."""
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


def merge_nets(subckt: Subckt) -> dict:
    """Net piece -> merged net name over resistors. A merged net takes the name of the port it holds, else its
    shortest piece name (ties alphabetical). Two ports joined by resistors are an error."""
    groups = _joined([(resistor.a, resistor.b) for resistor in subckt.resistors])
    names = {}
    ports = set(subckt.ports)
    for pieces in groups.values():
        held = sorted(piece for piece in pieces if piece in ports)
        if len(held) > 1:
            raise WardError(f"{subckt.path}: cell {subckt.name}: resistors join ports {' and '.join(held)} "
                            f"into one net")
        name = held[0] if held else min(pieces, key=lambda piece: (len(piece), piece))
        for piece in pieces:
            names[piece] = name
    return names


def build(subckt: Subckt) -> SwitchGraph:
    """Switch graph of a parsed .subckt with its port classes and its stages in evaluation order.

    Ports are classed by what they reach, never by name: an input reaches only gates, an output reaches channels of
    both polarities, the supply only pfet channels, the ground only nfet channels and a body port only bulks."""
    where = f"{subckt.path}: cell {subckt.name}"
    if not subckt.mosfets:
        raise WardError(f"{where}: no MOSFETs")
    net = merge_nets(subckt)
    name = lambda piece: net.get(piece, piece)
    switches = [Switch(mosfet.name, mosfet.polarity, name(mosfet.gate), name(mosfet.source), name(mosfet.drain),
                       name(mosfet.bulk))
                for mosfet in subckt.mosfets]

    # class the ports
    roles = {}
    for switch in switches:
        roles.setdefault(switch.gate, set()).add("gate")
        roles.setdefault(switch.a, set()).add(switch.polarity)
        roles.setdefault(switch.b, set()).add(switch.polarity)
        roles.setdefault(switch.bulk, set()).add("bulk_" + switch.polarity)
    inputs, outputs, supplies, grounds, bodies = [], [], [], [], {}
    for port in subckt.ports:
        reached = roles.get(port, set())
        if not reached:
            raise WardError(f"{where}: port {port} reaches no MOSFET terminal")
        if reached == {"gate"}:
            inputs.append(port)
        elif {"nfet", "pfet"} <= reached and not reached & {"bulk_nfet", "bulk_pfet"}:
            outputs.append(port)
        elif "pfet" in reached and "nfet" not in reached:
            supplies.append(port)
        elif "nfet" in reached and "pfet" not in reached:
            grounds.append(port)
        elif reached == {"bulk_pfet"}:
            bodies[port] = "nwell"
        elif reached == {"bulk_nfet"}:
            bodies[port] = "pwell"
        else:
            raise WardError(f"{where}: port {port} fits no port class (it reaches {', '.join(sorted(reached))})")
    for kind, found in (("supply (pfet channel net, no nfet channel)", supplies),
                        ("ground (nfet channel net, no pfet channel)", grounds)):
        if len(found) != 1:
            raise WardError(f"{where}: expected one {kind} port, found {len(found)}: {' '.join(found) or 'none'}")
    if not outputs:
        raise WardError(f"{where}: no output port (a port on channels of both polarities)")
    supply, ground = supplies[0], grounds[0]

    # split into stages and order them
    stages = _stages(switches, supply, ground, set(outputs))
    node_stage = {node: i for i, stage in enumerate(stages) for node in stage.nodes}
    for switch in switches:
        if switch.gate not in node_stage and switch.gate not in inputs and switch.gate not in (supply, ground):
            raise WardError(f"{where}: net {switch.gate} drives the gate of {switch.name} but no channel or input "
                            f"drives it")
    order = _order(stages, node_stage, where)
    return SwitchGraph(subckt.name, subckt.path, inputs, outputs, supply, ground, bodies, switches,
                       [stages[i] for i in order])


def _stages(switches, supply, ground, outputs):
    """Channel-connected components, not joined through supply or ground."""
    rails = {supply, ground}
    ends = [[node for node in (switch.a, switch.b) if node not in rails] for switch in switches]
    groups = _joined([tuple(pair) for pair in ends if len(pair) == 2], [node for pair in ends for node in pair])
    gates = {switch.gate for switch in switches}
    stages = []
    for nodes in sorted(groups.values(), key=sorted):
        members = set(nodes)
        inside = [switch for switch in switches if switch.a in members or switch.b in members]
        driven = sorted(node for node in nodes if node in outputs or node in gates)
        own_gates = {switch.gate for switch in inside}
        stages.append(Stage(sorted(nodes), inside, driven, [node for node in driven if node in own_gates]))
    return stages


def _order(stages, node_stage, where):
    """Stage indices in topological order of gate dependence. A stage that gates its own switches does not depend on
    itself here, because evaluate relaxes it; a loop between stages is an error."""
    needs = [{node_stage[switch.gate] for switch in stage.switches if switch.gate in node_stage} - {i}
             for i, stage in enumerate(stages)]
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


def _reached(start, switches, values, rails, surely):
    """Nets that start joins through conducting switches of either polarity, not passing through a rail. With
    surely set a switch conducts only when its gate is known to turn it on; otherwise a gate at X (absent from
    values) may turn it on too."""
    on = {"nfet": 1, "pfet": 0}
    seen, todo = {start}, [start]
    while todo:
        node = todo.pop()
        if node in rails:
            continue
        for switch in switches:
            if node not in (switch.a, switch.b):
                continue
            gate = values.get(switch.gate)
            if gate != on[switch.polarity] and (surely or gate is not None):
                continue
            other = switch.b if node == switch.a else switch.a
            if other not in seen:
                seen.add(other)
                todo.append(other)
    return seen


def _drive(node, stage, values, rails):
    """Rails joined to node by a surely conducting path, and by a possibly conducting one."""
    sure = _reached(node, stage.switches, values, rails, surely=True) & rails
    may = _reached(node, stage.switches, values, rails, surely=False) & rails if stage.feedback else sure
    return sure, may


def evaluate(graph: SwitchGraph, vector: dict) -> dict:
    """Net values (0/1) of supply, ground, inputs and every driven stage node for one input vector {pin: 0/1}.

    A node is 1 when a surely conducting path reaches the supply and no possibly conducting path reaches ground, 0
    in the mirror case. Paths of either polarity count, as a pass gate passes both levels. A stage whose own nodes
    gate its switches starts those nodes at X and is relaxed until nothing changes; a node left at X is an error."""
    values = {graph.supply: 1, graph.ground: 0}
    values.update({pin: vector[pin] for pin in graph.inputs})
    rails = {graph.supply, graph.ground}
    where = f"{graph.path}: cell {graph.cell}"
    text = " ".join(f"{pin}={vector[pin]}" for pin in graph.inputs) or "no inputs"
    for stage in graph.stages:
        # relax the stage
        rounds = len(stage.nodes) + 1 if stage.feedback else 1
        for _ in range(rounds):
            changed = False
            for node in stage.driven:
                sure, may = _drive(node, stage, values, rails)
                if sure == rails:
                    raise WardError(f"{where}: node {node} is not 0 or 1 at {text}: both pull-up and pull-down "
                                    f"conduct")
                if sure and sure == may and values.get(node) is None:
                    values[node] = 1 if graph.supply in sure else 0
                    changed = True
            if not changed:
                break

        # name the first node left at X
        for node in stage.driven:
            if node in values:
                continue
            _, may = _drive(node, stage, values, rails)
            if may:
                raise WardError(f"{where}: node {node} does not settle at {text}: it holds state or oscillates "
                                f"within its own stage (discovery covers combinational cells only)")
            if node in graph.outputs:
                raise WardError(f"{where}: output {node} floats at {text} (neither pull-up nor pull-down "
                                f"conducts): three-state outputs are not built yet")
            raise WardError(f"{where}: node {node} is not 0 or 1 at {text}: neither pull-up nor pull-down conducts")
    return values


def truth_tables(graph: SwitchGraph) -> dict:
    """Output -> list of 0/1 indexed by the input vector as a binary number, the first input the most significant
    bit."""
    count = len(graph.inputs)
    table = {output: [] for output in graph.outputs}
    for index in range(2 ** count):
        vector = {pin: (index >> (count - 1 - k)) & 1 for k, pin in enumerate(graph.inputs)}
        values = evaluate(graph, vector)
        for output in graph.outputs:
            table[output].append(values[output])
    return table
