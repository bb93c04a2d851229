"""Deliberate test bug that swaps two `when` tables of a22oi_2, never part of the product.

signoff's [[fault]] "when_tables_swapped" runs this in a copy of the project. It swaps the cell_rise tables of A1's
fastest and slowest `when` states in the built library, so that a fast table is filed under another state. signoff
`arcs` simulates every timing group at its own side state, so it must fail on the swapped tables.
"""

import re
import sys
from pathlib import Path

path = Path("build/lib/tt/sky130_fd_sc_hd__a22oi_2.lib")
text = path.read_text()

# find the timing groups of A1
# The closing newline is only looked at, not taken, because it is the opening newline of the next group.
groups = list(re.finditer(r"\n            timing \(\) \{.*?\n            \}(?=\n)", text, re.S))
a1 = [group for group in groups if 'related_pin : "A1";' in group.group(0)]
if len(a1) < 2:
    sys.exit(f"{path}: fewer than two timing groups of A1")


def cell_rise(group):
    return re.search(r"cell_rise \(.*?\n                \}\n", group.group(0), re.S)


def first_value(group):
    return float(re.search(r'values\("([^,"]+)', cell_rise(group).group(0)).group(1))


def when(group):
    return re.search(r'when : "([^"]+)', group.group(0)).group(1)


# swap the cell_rise tables of the fastest and slowest states
fast, slow = min(a1, key=first_value), max(a1, key=first_value)
if first_value(fast) == first_value(slow):
    sys.exit(f"{path}: the A1 states have equal cell_rise tables at their first point, so none is the fastest")
tables = {fast: cell_rise(slow).group(0), slow: cell_rise(fast).group(0)}
pieces, end = [], 0
for group in sorted((fast, slow), key=lambda group: group.start()):
    found = cell_rise(group)
    pieces += [text[end:group.start() + found.start()], tables[group]]
    end = group.start() + found.end()
path.write_text("".join(pieces) + text[end:])
print(f"{path}: swapped the cell_rise tables of A1 when {when(fast)} and when {when(slow)}")
