"""Deliberate test bug, planted by signoff's [[fault]] "pmos_length_doubled" in a copy of the project: it is never
part of the product. It damages the copy's built netlist build/netlists/tt/sky130_fd_sc_hd__nand2_8.spice by
doubling `l` of one pfet whose gate is A (one device line), then re-runs only nand2_8's A-arc SIS decks and `lib`
(architecture, Faults; design review O4 and B4). signoff `rebuilt` must then find the library unequal to the
committed sample in libs/samples.
"""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, "src")
from ward_stack.netlist import read_subckt  # noqa: E402
from ward_stack.switch import merge_nets  # noqa: E402

CELL = "sky130_fd_sc_hd__nand2_8"
path = Path("build/netlists/tt") / f"{CELL}.spice"
sub = read_subckt(path, CELL)
nets = merge_nets(sub)
pfets = [m for m in sub.mosfets if m.polarity == "pfet" and nets.get(m.gate, m.gate) == "A"]
if not pfets:
    sys.exit(f"{path}: no pfet with gate A to damage")
victim = min(pfets, key=lambda m: m.line)
lines = path.read_text().splitlines(keepends=True)
line = lines[victim.line - 1]
match = re.search(r"\bl=(\S+)", line)
if not match:
    sys.exit(f"{path}:{victim.line}: the pfet line has no l=")
length = match.group(1)
doubled = f"{2 * float(re.sub(r'u$', '', length)):g}" + ("u" if length.endswith("u") else "")
lines[victim.line - 1] = line[:match.start(1)] + doubled + line[match.end(1):]
path.write_text("".join(lines))
print(f"{path}:{victim.line}: {victim.name} l={length} -> l={doubled}")
for args in (["sweep", "--set", "hold-signoff", "--cells", CELL, "--arcs", "A"], ["lib", "--set", "hold-signoff", "--cells", CELL]):
    subprocess.run([sys.executable, "-m", "ward_stack", *args], check=True, env={**__import__("os").environ, "PYTHONPATH": "src"})
