"""ngspice runner and deck cache."""

import functools
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from .decks import Deck
from .errors import WardError
from .files import write_whole

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
FAILED = re.compile(r"^\s*meas\s+\S+\s+(\S+)\s.*failed!", re.I)


# Start ngspice under setpriv, which asks the kernel to SIGKILL it when its parent dies, so that no ngspice outlives
# a killed sweep. The signal follows the thread that started the child: that thread waits for ngspice in
# subprocess.run, and the pool's worker threads live until the pool ends. A preexec_fn would do the same without
# setpriv, but Python code between fork and exec can deadlock in a process with threads.
def under_watch(command: list[str]) -> list[str]:
    if shutil.which("setpriv") is None:
        raise WardError("setpriv (util-linux) is not on PATH: it ends ngspice when the sweep that started it dies")
    return ["setpriv", "--pdeathsig", "KILL", *command]


@functools.cache
def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise WardError("ngspice is not on PATH")
    done = subprocess.run(under_watch(["ngspice", "-v"]), capture_output=True, text=True)
    lines = [line.strip("* ").strip() for line in done.stdout.splitlines() if "ngspice-" in line]
    if not lines:
        raise WardError(f"`ngspice -v` printed no version line:\n{done.stdout}{done.stderr}")
    return lines[0]


# .include and .inc name a file; .lib names a file only with a section after it, and alone opens a section
INCLUDE = re.compile(r"""^\s*\.(?:include|inc\b|lib(?=\s+(?:"[^"]+"|'[^']+'|\S+)\s+\S))\s+(?:"([^"]+)"|'([^']+)'|(\S+))""",
                     re.I)


def deck_key(text: str) -> str:
    """The cache key of a deck: its text, the ngspice version, and the path and digest of every file it includes.
    A deck names its model files only by path, so a model file edited in place must change the key."""
    included = [f"{path} {value}" for path, value in included_digests(text).items()]
    return hashlib.sha256("\n".join([text, ngspice_version()] + included).encode(errors="surrogateescape")).hexdigest()


def content_key(text: str) -> str:
    """The bench cache's key: the deck text with each included path replaced by the content digest of the file it
    names, and the ngspice version. Equal decks whose included files have equal contents at other paths share it."""
    lines = text.splitlines(keepends=True)
    for number, name in include_lines(text):
        lines[number - 1] = without_path(lines[number - 1], content_digest(named_file(name, None, number)))
    return hashlib.sha256("".join(lines + ["\n", ngspice_version()]).encode(errors="surrogateescape")).hexdigest()


def content_digest(path: Path, above: tuple = ()) -> str:
    """SHA-256 of a file's bytes with each included path taken out, and of the line number and content digest of
    every file that it includes, recursively. An include of a file above it in the chain (a .lib section of its
    own file) counts by that file's level, so that the walk ends."""
    _, names, bare = _read(path, _stamp(path))
    parts = [bare]
    chain = above + (path,)
    for number, name in names:
        inside = named_file(name, path, number)
        parts.append(f"{number} level {chain.index(inside)}" if inside in chain else
                     f"{number} {content_digest(inside, chain)}")
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def without_path(line: str, replacement: str = "") -> str:
    """An include line with its named path, quotes and all, replaced."""
    match = INCLUDE.match(line)
    group = next(k for k in range(1, 4) if match.group(k) is not None)
    start, end = match.span(group)
    if group < 3:
        start, end = start - 1, end + 1
    return line[:start] + replacement + line[end:]


def included_files(text: str) -> list[Path]:
    return list(included_digests(text))


def included_digests(text: str) -> dict[Path, str]:
    """{path: SHA-256} of every file that a deck includes with .include, .inc or .lib, and of every file that those
    include in turn, once each in the order ngspice meets them. A path inside an included file is taken from that file's folder, as
    ngspice takes it; a deck's own includes must be absolute, because it runs in a worker's run folder."""
    found = {}

    def visit(names, source):
        for number, name in names:
            path = named_file(name, source, number)
            if path in found:
                continue
            found[path], names_inside, _ = _read(path, _stamp(path))
            visit(names_inside, path)

    visit(include_lines(text), None)
    return found


def named_file(name: str, source: Path | None, number: int) -> Path:
    """The file that line NUMBER of an included file (or of the deck, where `source` is None) names."""
    if source is None and not os.path.isabs(name):
        raise WardError(f"a deck includes {name!r} by a relative path, which its run folder does not hold; "
                        "a deck's includes must be absolute")
    path = Path(os.path.normpath(Path(source.parent if source else "/") / name))
    if not path.is_file():
        raise WardError(f"{source or 'a deck'} line {number} includes {path}, which is missing")
    return path


def include_lines(text: str) -> tuple:
    """(line number, named path) of each .include, .inc and .lib line."""
    return tuple((number, next(group for group in match.groups() if group is not None))
                 for number, line in enumerate(text.splitlines(), 1) if (match := INCLUDE.match(line)))


# Read each included file once per process for as long as its stamp holds.
@functools.lru_cache(maxsize=None)
def _read(path: Path, stamp: tuple) -> tuple[str, tuple, str]:
    """(SHA-256 of the file, its include lines, SHA-256 of the file with every included path taken out)."""
    data = path.read_bytes()
    text = data.decode(errors="surrogateescape")
    names = include_lines(text)
    lines = text.splitlines(keepends=True)
    for number, _ in names:
        lines[number - 1] = without_path(lines[number - 1])
    bare = hashlib.sha256("".join(lines).encode(errors="surrogateescape")).hexdigest()
    return hashlib.sha256(data).hexdigest(), names, bare


def _stamp(path: Path) -> tuple:
    """What changes whenever a file's contents do: inode, size and modification time in nanoseconds."""
    status = path.stat()
    return status.st_ino, status.st_size, status.st_mtime_ns


def parse(log: str) -> tuple[dict, list]:
    """({name: value} of every `name = value` line, [names of measurements that ngspice says failed])."""
    values, failed = {}, []
    for line in log.splitlines():
        if match := FAILED.match(line):
            failed.append(match.group(1).lower())
        elif match := VALUE.match(line):
            values[match.group(1).lower()] = float(match.group(2))
    return values, failed


def point_of(name: str, deck: Deck | None = None) -> str:
    match = re.match(r"p(\d+)_", name)
    if not match:
        return "the deck"
    return deck.point(int(match.group(1))) if deck else f"point {match.group(1)}"


def simulate(stem: str, folder: Path) -> tuple[int, str, str, float]:
    """(exit code, stdout and stderr, CPU seconds of the ngspice process) of `ngspice -b STEM.sp` in the folder.
    The child is reaped with wait4, so that its own CPU time is known even while other workers run theirs."""
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    out_path, err_path = folder / f"{stem}.out", folder / f"{stem}.err"

    # Start ngspice in a session of its own, so that a Ctrl-C at the terminal reaches only the sweep, which lets
    # the running decks finish into the cache. setpriv still kills ngspice when the sweep dies.
    with out_path.open("w") as out, err_path.open("w") as err:
        child = subprocess.Popen(under_watch(["ngspice", "-b", f"{stem}.sp"]), cwd=folder, stdout=out, stderr=err,
                                 stdin=subprocess.DEVNULL, env=env, start_new_session=True)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    stdout, stderr = out_path.read_text(errors="replace"), err_path.read_text(errors="replace")
    out_path.unlink()
    err_path.unlink()
    return child.returncode, stdout, stderr, usage.ru_utime + usage.ru_stime


TRANSIENT_TIME = re.compile(r"^\s*Transient analysis time\s*=\s*([0-9.eE+-]+)", re.M)


def transient_time(log: str) -> float:
    """ngspice's own transient-analysis time of the session: its last `rusage trantime` line, which sums every
    transient run so far."""
    found = TRANSIENT_TIME.findall(log)
    return float(found[-1]) if found else 0.0


def unconverged(stdout: str, deck: Deck) -> str:
    """The first operating point that did not converge, named by the point whose values ngspice prints after it.
    ngspice then falls back to a transient op, whose end state is no DC solution: an input source still carried
    about 10 nA in maj3_1's extracted leakage deck."""
    lines = stdout.splitlines()
    for number, line in enumerate(lines):
        if "Transient op started" in line:
            after = next((match.group(1) for later in lines[number + 1:] if (match := VALUE.match(later))), "")
            return (f"the operating point before {point_of(after.lower(), deck) if after else 'the end of the deck'} "
                    "did not converge (gmin and source stepping failed), and ngspice fell back to a transient op")
    return ""


def point_order(text: str):
    match = re.match(r"point (\d+)", text)
    return (int(match.group(1)), text) if match else (-1, text)


def finite(value) -> bool:
    """Whether a value read from the cache or a log is a finite number (bool is not a number)."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    try:
        return math.isfinite(value)
    except OverflowError:
        return False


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
    for name in deck.expected:
        if not finite(values[name]):
            raise WardError(f"cache entry {path} for deck {deck.name}: {name} is {json.dumps(values[name])}, "
                            "not a finite number; remove it to simulate again")
    return values


def run_deck(deck: Deck, folder: Path, build: Path, from_cache: list | None = None, cache: Path | None = None,
             usage: dict | None = None, key_of=deck_key) -> dict:
    """{measurement: value} of every expected measurement, from the cache (default BUILD/cache, keyed by `key_of`)
    or from one ngspice run in the folder. A deck answered from the cache has its name appended to `from_cache`,
    when given; a deck run in ngspice puts its CPU seconds, its transient-analysis seconds and its wall seconds into
    `usage`, when given."""
    key = key_of(deck.text)
    cached = (cache or build / "cache") / f"{key}.json"
    if (values := read_cache(cached, key, deck)) is not None:
        if from_cache is not None:
            from_cache.append(deck.name)
        return values

    # write the deck
    folder.mkdir(parents=True, exist_ok=True)
    write_whole(folder / ".spiceinit", SPICEINIT)
    stem = re.sub(r"[^\w.-]+", "_", deck.name)
    write_whole(folder / f"{stem}.sp", deck.text)

    # run ngspice on one thread
    started = time.monotonic()
    returncode, stdout, stderr, cpu = simulate(stem, folder)
    log = stdout + stderr
    write_whole(folder / f"{stem}.log", log)
    if usage is not None:
        usage.update(cpu=cpu, transient=transient_time(stdout), wall=time.monotonic() - started,
                     analyses=stdout.count("No. of Data Rows"))

    # check the measurements
    values, failed = parse(stdout)
    kept = [name for name in values if deck.optional and re.match(deck.optional, name) and name not in deck.expected]
    missing = [name for name in deck.expected if name not in values]
    infinite = [name for name in deck.expected + kept if name in values and not finite(values[name])]
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*(Error|Fatal)", line) and "measure" not in line]
    if fallback := unconverged(stdout, deck):
        errors.insert(0, fallback)
    if returncode != 0 or missing or failed or infinite or errors:
        keep = build / "failed"
        keep.mkdir(parents=True, exist_ok=True)
        write_whole(keep / f"{stem}.sp", deck.text)
        write_whole(keep / f"{stem}.log", log)
        names, reason = (failed or missing, "") if failed or missing else (infinite, " (not a finite number)")
        where = sorted({point_of(name, deck) for name in names}, key=point_order)
        raise WardError(f"deck {deck.name} failed (ngspice exit {returncode}): "
                        + (f"measurements {', '.join(names[:6])}{' ...' if len(names) > 6 else ''} at {', '.join(where[:6])}{reason}" if names else "")
                        + (f"; {errors[0]}" if errors else "") + f"; deck and log kept in {keep}/{stem}.sp/.log")

    # keep the entry
    values = {name: values[name] for name in deck.expected + kept}
    cached.parent.mkdir(parents=True, exist_ok=True)
    write_whole(cached, json.dumps({"key": key, "deck": deck.name, "ngspice": ngspice_version(), "values": values}))
    return values
