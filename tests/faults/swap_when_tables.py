"""Deliberate test bug, planted by signoff's [[fault]] "when_tables_swapped" in a copy of the project: it is never
part of the product. It damages the copy's built library build/lib/tt/sky130_fd_sc_hd__a22oi_2.lib by swapping the
cell_rise tables of A1's fastest and slowest `when` states (the second review of the plan, case 2: a fast `when`
table filed under another state). signoff `arcs` simulates every timing group at its own side state, so it must
fail on the swapped tables.
"""

import re
import sys
from pathlib import Path

path = Path("build/lib/tt/sky130_fd_sc_hd__a22oi_2.lib")
text = path.read_text()
groups = list(re.finditer(r"\n            timing \(\) \{.*?\n            \}\n", text, re.S))
a1 = [g for g in groups if 'related_pin : "A1";' in g.group(0)]
if len(a1) < 2:
    sys.exit(f"{path}: fewer than two timing groups of A1")


def cell_rise(group):
    return re.search(r"cell_rise \(.*?\n                \}\n", group.group(0), re.S)


def first_value(group):
    return float(re.search(r'values\("([^,"]+)', cell_rise(group).group(0)).group(1))


fast, slow = min(a1, key=first_value), max(a1, key=first_value)
tables = {fast: cell_rise(slow).group(0), slow: cell_rise(fast).group(0)}
pieces, end = [], 0
for group in sorted((fast, slow), key=lambda g: g.start()):
    found = cell_rise(group)
    pieces += [text[end:group.start() + found.start()], tables[group]]
    end = group.start() + found.end()
path.write_text("".join(pieces) + text[end:])


def when(group):
    return re.search(r'when : "([^"]+)', group.group(0)).group(1)


print(f"{path}: swapped the cell_rise tables of A1 when {when(fast)} and when {when(slow)}")
