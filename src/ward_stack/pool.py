"""Worker pool, packing and the build folder's lock."""

import contextlib
import fcntl
import math
import os
import queue
import signal
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tqdm import tqdm

from .decks import Deck
from .errors import WardError
from .spice import deck_key, run_deck


def pack(work, per_deck: int, jobs: int, each: int = 1) -> list[tuple]:
    """[(cell, entries)] of each deck: every cell's entries of `each` transients in order, cut into decks of at most
    per_deck transients and of nearly equal size. Where the cells need fewer decks than there are workers, the
    largest decks are split further, until each worker has a deck or each deck holds one entry."""
    if per_deck < each:
        raise WardError(f"a deck of at most {per_deck} transients cannot hold an entry of {each}")
    capacity = per_deck // each
    counts = [math.ceil(len(entries) / capacity) for _, entries in work]
    total = sum(len(entries) for _, entries in work)
    while sum(counts) < min(jobs, total):
        largest = max((k for k in range(len(work)) if len(work[k][1]) > counts[k]),
                      key=lambda k: len(work[k][1]) / counts[k])
        counts[largest] += 1
    decks = []
    for (cell, entries), count in zip(work, counts):
        size, extra = divmod(len(entries), count)
        start = 0
        for k in range(count):
            end = start + size + (1 if k < extra else 0)
            decks.append((cell, entries[start:end]))
            start = end
    return decks



def deck_count(count, kind="deck"):
    return f"{count} {kind}" if count == 1 else f"{count} {kind}s"


class Interrupted(KeyboardInterrupt):
    """SIGINT during a pool run, after the running decks have ended. The command line prints its text."""


def stop_message(cancelled: int, running: int, finished: int) -> str:
    text = f"interrupted: {deck_count(cancelled, 'queued deck')} cancelled"
    if running:
        share = "the" if finished == running else f"{finished} of the"
        text += f", {share} {deck_count(running, 'running deck')} finished into the cache"
    return text + "; run the command again to resume"


# Route SIGINT to the queue as None while the pool runs. The handler raises nothing, so that a second SIGINT
# during the wait for the running decks is absorbed as well.
@contextlib.contextmanager
def interrupts_to(events: queue.SimpleQueue):
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    previous = signal.signal(signal.SIGINT, lambda number, frame: events.put(None))
    try:
        yield
    finally:
        signal.signal(signal.SIGINT, previous)


def usable_cores() -> int:
    """How many cores this process may run on, from its affinity mask, which taskset or a batch system narrows. The
    machine's count would start more ngspice runs than there are cores to run them."""
    return len(os.sched_getaffinity(0))


class Pool:
    """--jobs workers, each with its own run folder BUILD/runs/wK, and a progress bar over decks. The cache is looked
    up by `key_of(deck text)`."""

    def __init__(self, build: Path, jobs: int, limits=None, cache: Path | None = None, key_of=deck_key):
        if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 0:
            raise WardError(f"--jobs {jobs} is not a whole number of workers (0 or more; 0 takes every core this process may use)")
        self.build, self.jobs, self.limits, self.cache = build, jobs or usable_cores(), limits or {}, cache
        self.key_of = key_of
        self.parts = {}
        self.simulated, self.from_cache = {}, {}         # {part: (decks, steps)}
        self.usage = {}                                  # {part: {"transients", "cpu", "transient", "python", "wall"}}
        self.runs = [build / "runs" / f"w{k}" for k in range(self.jobs)]
        self.folders = queue.Queue()
        for folder in self.runs:
            self.folders.put(folder)
        self.started = time.time()

    @property
    def decks(self):
        return sum(count for count, _ in self.parts.values())

    @property
    def steps(self):
        return sum(steps for _, steps in self.parts.values())

    def run(self, decks: list[Deck], title: str) -> list[dict]:
        """Runs the decks, after holding every part's running totals to the set's limits (never trims)."""
        totals = {}
        for part in sorted({deck.part for deck in decks}):
            done = self.parts.get(part, (0, 0))
            count = done[0] + sum(1 for deck in decks if deck.part == part)
            steps = done[1] + sum(deck.steps for deck in decks if deck.part == part)
            if self.limits and part not in self.limits:
                raise WardError(f"part {part} has no count limits in the set")
            limit = self.limits.get(part)
            if limit is not None and (count > limit["decks"] or steps > limit["steps"]):
                raise WardError(f"part {part} would run {count} decks and {steps} time steps, over the set's limits of "
                                f"{limit['decks']} and {limit['steps']}")
            totals[part] = (count, steps)
        self.parts.update(totals)

        def one(deck):
            folder = self.folders.get()
            try:
                hits, usage = [], {}
                return run_deck(deck, folder, self.build, hits, self.cache, usage, self.key_of), bool(hits), usage
            finally:
                self.folders.put(folder)

        started, python_started = time.monotonic(), time.process_time()

        # The bar is erased when it closes, so that a stopped run leaves its one line alone on stderr. The first
        # failure or SIGINT cancels every deck that has not started, and the running decks end normally so that their
        # results still reach the cache. SIGINT only wakes this loop, because a KeyboardInterrupt raised while a
        # future's lock is held could hang the workers.
        events = queue.SimpleQueue()
        executor = ThreadPoolExecutor(self.jobs)
        futures, error, interrupted = [], None, False
        with interrupts_to(events), tqdm(total=len(decks), desc=title, unit="deck", mininterval=2, leave=False) as bar:
            try:
                futures = [executor.submit(one, deck) for deck in decks]
                for future in futures:
                    future.add_done_callback(events.put)
                left = len(futures)
                while left and error is None and not interrupted:
                    event = events.get()
                    if event is None:
                        interrupted, ended = True, [future.done() for future in futures]
                    else:
                        left -= 1
                        error = event.exception()
                        bar.update(1)
            finally:
                cancelled = sum(future.cancel() for future in futures)
                if interrupted:
                    bar.set_description(f"{title}, interrupted, finishing the running decks")
                executor.shutdown(cancel_futures=True)

        # report the interrupt or the failure
        if interrupted:
            running = [future for future, done in zip(futures, ended) if not done and not future.cancelled()]
            finished = sum(future.exception() is None for future in running)
            raise Interrupted(stop_message(cancelled, len(running), finished))
        if error is not None:
            raise error

        # count each deck where it was answered, and its cost where it ran
        results = []
        wall, python = time.monotonic() - started, time.process_time() - python_started
        for deck, future in zip(decks, futures):
            values, hit, usage = future.result()
            where = self.from_cache if hit else self.simulated
            count, steps = where.get(deck.part, (0, 0))
            where[deck.part] = (count + 1, steps + deck.steps)
            cost = self.usage.setdefault(deck.part, dict.fromkeys(("transients", "cpu", "transient", "python", "wall"), 0))
            cost["python"] += python / len(decks)
            cost["wall"] += wall / len(decks)
            if usage:
                cost["transients"] += usage["analyses"] if deck.steps else 0
                cost["cpu"] += usage["cpu"]
                cost["transient"] += usage["transient"]
            results.append(values)
        return results

    def cost_lines(self) -> list[str]:
        """Per part: decks run in ngspice (one model load each), transients, wall seconds, CPU seconds of ngspice and
        of this process, ngspice's own transient-analysis seconds, and the ratio of all CPU to the latter."""
        lines = [f"  {'part':12s} {'decks':>6s} {'loads':>6s} {'transients':>10s} {'wall s':>8s} {'ngspice CPU s':>13s} "
                 f"{'python CPU s':>12s} {'transient s':>11s} {'ratio':>6s}"]
        for part, cost in sorted(self.usage.items()):
            run = self.simulated.get(part, (0, 0))[0]
            ratio = f"{(cost['cpu'] + cost['python']) / cost['transient']:.3f}" if cost["transient"] else "-"
            lines.append(f"  {part:12s} {self.parts[part][0]:6d} {run:6d} {cost['transients']:10d} {cost['wall']:8.1f} "
                         f"{cost['cpu']:13.1f} {cost['python']:12.1f} {cost['transient']:11.1f} {ratio:>6s}")
        return lines

    def answered(self) -> tuple[int, int]:
        """(decks run in ngspice, decks answered from the cache) over every part."""
        return (sum(count for count, _ in self.simulated.values()),
                sum(count for count, _ in self.from_cache.values()))

    def summary(self) -> list[str]:
        lines = []
        for part, (decks, steps) in sorted(self.parts.items()):
            run, cached = self.simulated.get(part, (0, 0)), self.from_cache.get(part, (0, 0))
            lines.append(f"  part {part}: {decks} decks, {steps} time steps ({deck_count(run[0])} run, {run[1]} time "
                         f"steps simulated; {deck_count(cached[0])}, {cached[1]} time steps from the cache)")
        run = [sum(pair[k] for pair in self.simulated.values()) for k in (0, 1)]
        cached = [sum(pair[k] for pair in self.from_cache.values()) for k in (0, 1)]
        lines.append(f"{deck_count(run[0])} run in ngspice with {run[1]} time steps simulated, {deck_count(cached[0])} "
                     f"with {cached[1]} time steps answered from the cache")
        return lines


@contextlib.contextmanager
def claimed(build: Path, pool: Pool, out: Path, role: str):
    """Holds the build folder's lock, after checking every folder that the run writes, before the first ngspice
    run."""
    writable_folder(build, "build folder")
    with build_lock(build):
        for folder in pool.runs:
            writable_folder(folder, "run folder")
        writable_folder(pool.cache or build / "cache", "cache folder")
        writable_folder(out, role)
        yield


def writable_folder(path: Path, role: str):
    """Makes the folder where it is missing, and writes and removes a file in it."""
    try:
        path.mkdir(parents=True, exist_ok=True)
    except FileExistsError:
        raise WardError(f"{role} {path} is a file, not a folder") from None
    except OSError as error:
        raise WardError(f"{role} {path} cannot be made: {error.strerror}") from None
    try:
        handle, name = tempfile.mkstemp(dir=path, prefix=".ward-stack-check.")
        os.close(handle)
        os.unlink(name)
    except OSError as error:
        raise WardError(f"{role} {path} is not writable: {error.strerror}") from None


@contextlib.contextmanager
def build_lock(build: Path):
    """Holds an exclusive lock on BUILD/sweep.lock for the sweep. The kernel drops it when the process ends, even by
    SIGKILL, so that a killed sweep never blocks the next one."""
    path = build / "sweep.lock"
    handle = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
    try:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            holder = os.pread(handle, 32, 0).decode(errors="replace").strip()
            raise WardError(f"build folder {build} is in use by another sweep"
                            + (f" (pid {holder})" if holder.isdigit() else "")
                            + "; two sweeps on one build folder would share its run folders") from None
        os.ftruncate(handle, 0)
        os.pwrite(handle, f"{os.getpid()}\n".encode(), 0)
        yield
    finally:
        os.close(handle)
