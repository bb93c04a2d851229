"""Runs ngspice decks in a worker's own run folder, reads the `name = value` lines, and keeps a cache.

One thread per ngspice run (OMP_NUM_THREADS=1 and `set num_threads=1`), one run folder per worker
(build/runs/wK). The cache key is the SHA-256 of the fully expanded deck text (netlist, model path and corner
included) and the ngspice version line; an entry is written atomically and only after every expected measurement
parsed. A deck that fails writes no entry: its deck and log go to build/failed/ and the error names the deck and
the measurements that failed (architecture, part 4).
"""

import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from .decks import Deck
from .errors import WardError

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
FAILED = re.compile(r"^\s*meas\s+\S+\s+(\S+)\s.*failed!", re.I)


@functools.cache
def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise WardError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    lines = [line.strip("* ").strip() for line in done.stdout.splitlines() if "ngspice-" in line]
    if not lines:
        raise WardError(f"`ngspice -v` printed no version line:\n{done.stdout}{done.stderr}")
    return lines[0]


def deck_key(text: str) -> str:
    return hashlib.sha256((text + "\n" + ngspice_version()).encode()).hexdigest()


def parse(log: str) -> tuple[dict, list]:
    """({name: value} of every `name = value` line, [names of measurements that ngspice says failed])."""
    values, failed = {}, []
    for line in log.splitlines():
        if match := FAILED.match(line):
            failed.append(match.group(1).lower())
        elif match := VALUE.match(line):
            values[match.group(1).lower()] = float(match.group(2))
    return values, failed


def point_of(name: str) -> str:
    match = re.match(r"p(\d+)_", name)
    return f"point {match.group(1)}" if match else "the deck"


def read_cache(path: Path, key: str, deck: Deck) -> dict | None:
    if not path.exists():
        return None
    try:
        entry = json.loads(path.read_text())
        values = entry["values"]
        if entry["key"] != key or not isinstance(values, dict):
            raise ValueError("wrong key or values")
    except (ValueError, KeyError, TypeError):
        raise WardError(f"cache entry {path} for deck {deck.name} is garbled or truncated; remove it to simulate again") from None
    if missing := [name for name in deck.expected if name not in values]:
        raise WardError(f"cache entry {path} for deck {deck.name} lacks {', '.join(missing[:5])}; remove it to simulate again")
    return values


def run_deck(deck: Deck, folder: Path, build: Path, from_cache: list | None = None, cache: Path | None = None) -> dict:
    """{measurement: value} for every expected measurement, from the cache (default build/cache) or from one ngspice
    run. A deck answered from the cache has its name appended to `from_cache`, when given."""
    key = deck_key(deck.text)
    cached = (cache or build / "cache") / f"{key}.json"
    if (values := read_cache(cached, key, deck)) is not None:
        if from_cache is not None:
            from_cache.append(deck.name)
        return values
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    stem = re.sub(r"[^\w.-]+", "_", deck.name)
    (folder / f"{stem}.sp").write_text(deck.text)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True, env=env)
    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)
    values, failed = parse(done.stdout)
    missing = [name for name in deck.expected if name not in values]
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*(Error|Fatal)", line) and "measure" not in line]
    if done.returncode != 0 or missing or failed or errors:
        keep = build / "failed"
        keep.mkdir(parents=True, exist_ok=True)
        shutil.copy(folder / f"{stem}.sp", keep / f"{stem}.sp")
        (keep / f"{stem}.log").write_text(log)
        names = failed or missing
        where = sorted({point_of(name) for name in names})
        raise WardError(f"deck {deck.name} failed (ngspice exit {done.returncode}): "
                        + (f"measurements {', '.join(names[:6])}{' ...' if len(names) > 6 else ''} at {', '.join(where[:6])}" if names else "")
                        + (f"; {errors[0]}" if errors else "") + f"; deck and log kept in {keep}/{stem}.sp/.log")
    values = {name: values[name] for name in deck.expected}
    cached.parent.mkdir(parents=True, exist_ok=True)
    temporary = cached.with_suffix(f".tmp{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(json.dumps({"key": key, "deck": deck.name, "ngspice": ngspice_version(), "values": values}))
    os.replace(temporary, cached)
    return values
