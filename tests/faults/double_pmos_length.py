"""Deliberate test bug that doubles one PMOS length in nand2_8, never part of the product.

signoff's [[fault]] "pmos_length_doubled" runs this in a copy of the project, and signoff `rebuilt` must then find
the library unequal to the committed sample in libs/samples.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, "src")
from ward_stack.netlist import read_subckt  # noqa: E402
from ward_stack.switch import merge_nets  # noqa: E402

CELL = "sky130_fd_sc_hd__nand2_8"
path = Path("build/netlists/tt") / f"{CELL}.spice"

# pick the first pfet whose gate is A
subckt = read_subckt(path, CELL)
nets = merge_nets(subckt)
pfets = [device for device in subckt.mosfets if device.polarity == "pfet" and nets.get(device.gate, device.gate) == "A"]
if not pfets:
    sys.exit(f"{path}: no pfet with gate A to damage")
victim = min(pfets, key=lambda device: device.line)

# double its l= in the built netlist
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

# rebuild the cell from its netlist on
# Every result made from the old netlist is refused once the netlist changes, so discovery, the cell's SIS sweep
# and its library are made again, as a user who edits a netlist must. The library reads no MIS run.
for args in (["discover", CELL, "--json"], ["sweep", "--set", "hold-signoff", "--cells", CELL, "--sis-only"],
             ["lib", "--set", "hold-signoff", "--cells", CELL]):
    print(f"ward-stack {' '.join(args)}", flush=True)
    subprocess.run([sys.executable, "-m", "ward_stack", *args], check=True, env={**os.environ, "PYTHONPATH": "src"})
