"""Provenance of results."""

import hashlib
import json
import subprocess
from pathlib import Path

from .errors import WardError

WHAT = {"netlist": "netlist", "set": "set file", "discovery": "discovery record", "sweep": "sweep result"}


def source_state() -> str:
    """The short commit of the work tree that holds this package, with a note when its tracked files differ from it
    ('unknown' where the package lies outside any git work tree)."""
    # Run git in the package's own folder, because the folder the command runs from may be another tree or none.
    here = Path(__file__).resolve().parent
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=here, capture_output=True, text=True)
    if commit.returncode != 0:
        return "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=here, capture_output=True,
                           text=True).stdout.strip()
    return commit.stdout.strip() + (" with uncommitted changes" if dirty else "")


def digest(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def file_digest(path: Path, what: str) -> str:
    """The SHA-256 of a file's bytes."""
    try:
        return digest(Path(path).read_bytes())
    except FileNotFoundError:
        raise WardError(f"{what} {path} is missing") from None
    except IsADirectoryError:
        raise WardError(f"{what} {path} is a folder, not a file") from None


def read_result(path: Path, rerun: str) -> tuple[dict, bytes]:
    """(the JSON object of a stage's result, its bytes), or an error naming the stage to rerun."""
    if not path.is_file():
        raise WardError(f"{path} is missing: run `{rerun}` first")
    data = path.read_bytes()
    try:
        result = json.loads(data.decode())
    except (UnicodeDecodeError, ValueError) as error:
        raise WardError(f"{path} is not a JSON result ({error}): run `{rerun}` again") from None
    if not isinstance(result, dict):
        raise WardError(f"{path} holds no JSON object: run `{rerun}` again")
    return result, data


def check_inputs(result: dict, shown, now: dict, rerun: str):
    """Refuses a result whose recorded inputs differ from `now` ({name: (digest, path)}), naming the stage to rerun."""
    recorded = result.get("made_from") if isinstance(result, dict) else None
    if not isinstance(recorded, dict):
        raise WardError(f"{shown} records no digests of its inputs, so it cannot be matched with them: rerun `{rerun}`")
    for name, (value, path) in now.items():
        if recorded.get(name) != value:
            raise WardError(f"{shown} was made from another {WHAT[name]} than {path} holds now: rerun `{rerun}`")
