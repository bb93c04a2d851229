"""Netlists of the build."""

import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

from .errors import WardError
from .files import write_whole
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
    lines, start = [], None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if start is None and keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            start = number
        elif start is not None and keyword == ".subckt":
            raise WardError(f"{path}:{number}: .subckt inside .subckt {cell} (opened at line {start}) before its .ends")
        if start is not None:
            lines.append(line)
            if keyword == ".ends":
                return "\n".join(lines) + "\n"
    if start is not None:
        raise WardError(f"{path}:{start}: .subckt {cell} has no .ends")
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
    write_whole(path, "\n".join(out) + "\n")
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
    """Copies the cell's .subckt into the build, after reading it where it was written, so that an error names
    that file and its own line."""
    target = build / "netlists" / "tt" / f"{cell}.spice"
    if parasitics == "plain":
        text = f"* {cell}: copied by ward-stack netlists from {kit.spice}\n" + subckt_text(kit.spice, cell)
        read_subckt(kit.spice, cell)
    else:
        if not (kit.root / "libs.ref" / kit.library / "mag" / f"{cell}.mag").is_file():
            raise WardError(f"{cell} has no layout in the kit, so it has no {parasitics} extraction")
        use = config if configured_parasitics(config, cell) == parasitics else study_config(config, parasitics, build / "extract" / "config")
        scratch = Path(tempfile.mkdtemp(dir=build, prefix=f"extract-{cell}-"))
        try:
            extracted = extract(use, cell, scratch)
        except BaseException:
            shutil.rmtree(scratch, ignore_errors=True)
            raise
        # A garbled extraction keeps its folder, since the error names the file in it.
        read_subckt(extracted, cell)
        text = extracted.read_text()
        shutil.rmtree(scratch)
    target.parent.mkdir(parents=True, exist_ok=True)
    write_whole(target, text)
    return target


def cli_netlists(args):
    kit, build, config = Kit(args.kit), Path(args.build), Path(args.config)
    build.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        parasitics = configured_parasitics(config, cell) if args.parasitics == "config" else args.parasitics
        path = write_netlist(cell, parasitics, kit=kit, config=config, build=build)
        print(f"{path}  ({parasitics})")
