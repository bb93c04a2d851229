"""`ward-stack netlists`: build/netlists/tt/CELL.spice, the only netlists the project reads.

A plain cell takes its .subckt from the kit's SPICE; a cell that the signoff configuration gives `parasitics` takes
the netlist that `signoff extract` writes from the kit layout, so that characterisation and sign-off simulate the very
same netlist (architecture, part 1). The file is copied, not linked, so that a fault can damage the project's copy
alone. Each copy is read back with the project's netlist reader before it is kept.
"""

import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

from .errors import WardError
from .kit import Kit
from .netlist import read_subckt


def configured_parasitics(config: Path, cell: str) -> str:
    """'plain', 'c' or 'rc', as the signoff configuration names it for the cell ([[cell]] before [library])."""
    if not config.is_file():
        raise WardError(f"signoff configuration {config} is missing")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise WardError(f"{config} is not TOML: {error}") from None
    value = data.get("library", {}).get("parasitics")
    for entry in data.get("cell", []):
        if entry.get("name") == cell and "parasitics" in entry:
            value = entry["parasitics"]
    if value is None:
        return "plain"
    if value not in ("c", "rc"):
        raise WardError(f"{config}: parasitics {value!r} for {cell} is none of c, rc")
    return value


def subckt_text(path: Path, cell: str) -> str:
    """The lines of one .subckt, .subckt to .ends, as written in the file."""
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(lines) + "\n"
    if inside:
        raise WardError(f"{path}: .subckt {cell} has no .ends")
    raise WardError(f"{path} has no .subckt {cell}")


def study_config(config: Path, parasitics: str, folder: Path) -> Path:
    """A copy of the signoff configuration in which every cell has the given parasitics (for the extraction study)."""
    text = config.read_text()
    lines = [line for line in text.splitlines() if not line.strip().startswith("parasitics")]
    out, placed = [], False
    for line in lines:
        out.append(line)
        if re.fullmatch(r"\[library\]\s*(#.*)?", line.strip()) and parasitics != "plain":
            out.append(f'parasitics = "{parasitics}"')
            placed = True
    if parasitics != "plain" and not placed:
        raise WardError(f"{config} has no [library] table to give parasitics = {parasitics!r}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"ward-stack-{parasitics}.toml"
    path.write_text("\n".join(out) + "\n")
    return path


def extract(config: Path, cell: str, folder: Path) -> Path:
    """Runs `signoff extract CONFIG CELL --to FOLDER` and returns the netlist it wrote."""
    if shutil.which("signoff") is None:
        raise WardError("signoff is not on PATH: the extracted netlists come from `signoff extract`")
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["signoff", "extract", str(config), cell, "--to", str(folder),
                           "--out", str(folder / "signoff")], capture_output=True, text=True)
    path = folder / f"{cell}.spice"
    if done.returncode != 0 or not path.is_file():
        raise WardError(f"signoff extract {config} {cell} failed:\n{done.stdout}{done.stderr}")
    return path


def write_netlist(cell: str, parasitics: str, *, kit: Kit, config: Path, build: Path) -> Path:
    target = build / "netlists" / "tt" / f"{cell}.spice"
    if parasitics == "plain":
        text = f"* {cell}: copied by ward-stack netlists from {kit.spice}\n" + subckt_text(kit.spice, cell)
    else:
        if not (kit.root / "libs.ref" / kit.library / "mag" / f"{cell}.mag").is_file():
            raise WardError(f"{cell} has no layout in the kit, so it has no {parasitics} extraction")
        use = config if configured_parasitics(config, cell) == parasitics else study_config(config, parasitics, build / "extract" / "config")
        with tempfile.TemporaryDirectory(dir=build) as scratch:
            text = extract(use, cell, Path(scratch)).read_text()
    target.parent.mkdir(parents=True, exist_ok=True)
    temporary = target.with_suffix(".tmp")
    temporary.write_text(text)
    try:
        read_subckt(temporary, cell)  # a garbled copy is an error here, before it replaces a good one
    except WardError:
        temporary.unlink()
        raise
    os.replace(temporary, target)
    return target


def cli_netlists(args):
    kit, build, config = Kit(args.kit), Path(args.build), Path(args.config)
    build.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        parasitics = configured_parasitics(config, cell) if args.parasitics == "config" else args.parasitics
        path = write_netlist(cell, parasitics, kit=kit, config=config, build=build)
        print(f"{path}  ({parasitics})")
