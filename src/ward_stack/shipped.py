"""Discovery against the shipped Liberty."""

from pathlib import Path

from .errors import WardError
from .kit import Kit
from .logic import truth_table
from .reference import read_cell


def _vectors(inputs, netlist: str, shipped: str) -> str:
    """The input vectors at which two truth tables differ, as 'A B = 10, 11'."""
    width = len(inputs)
    differ = [format(index, f"0{width}b") for index, (ours, theirs) in enumerate(zip(netlist, shipped)) if ours != theirs]
    return f"{' '.join(inputs)} = {', '.join(differ)}"


def findings(result: dict, path=None) -> list[str]:
    """Every mismatch of a discovery result with its cell in a Liberty file (the kit's tt Liberty by default), one
    line each. Functions are compared by truth table over the netlist's inputs, related_pins as sets per output,
    and timing_sense only for pins that both sides relate to the output."""
    path = Path(path) if path is not None else Kit().liberty("tt")
    cell, inputs = result["cell"], result["inputs"]
    shipped = read_cell(cell, path)
    found = []

    # match outputs
    for output in [name for name in shipped if name not in result["outputs"]]:
        found.append(f"{output}: output in the shipped Liberty only")
    for output in result["outputs"]:
        if output not in shipped:
            found.append(f"{output}: output in the netlist only")
            continue
        reference = shipped[output]

        # compare functions by truth table
        if reference["function"] is None:
            found.append(f"{output}: the shipped Liberty gives no function")
        else:
            try:
                theirs = truth_table(reference["function"], inputs)
            except WardError as error:
                raise WardError(f"{path}: cell {cell} pin {output}: {error}") from None
            ours = result["truth"][output]
            if theirs != ours:
                found.append(f"{output}: function is {result['functions'][output]} in the netlist, "
                             f"{reference['function']} in the shipped Liberty (they differ at {_vectors(inputs, ours, theirs)})")

        # compare related pins
        related = {arc["related_pin"] for arc in result["arcs"] if arc["pin"] == output}
        for pin in sorted(related - set(reference["related_pins"])):
            found.append(f"{output}: related_pin {pin} in the netlist only")
        for pin in sorted(set(reference["related_pins"]) - related):
            found.append(f"{output}: related_pin {pin} in the shipped Liberty only")

        # compare senses of shared pins
        for pin in sorted(related & set(reference["related_pins"])):
            ours = result["senses"][output].get(pin, "not given")
            theirs = reference["senses"].get(pin, "not given")
            if ours != theirs:
                found.append(f"{output}: timing_sense of {pin} is {ours} in the netlist, {theirs} in the shipped Liberty")
    return found
