"""Interrupted sweeps."""

import contextlib
import json
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from ward_stack.cli import main

from test_inputs import wait_for

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__nand2_8"
GUARD = 300          # s, against a hung sweep only
SUMMARY = re.compile(r"(\d+) decks? run in ngspice with \d+ time steps simulated, (\d+) decks? with \d+ time steps "
                     r"answered from the cache")
ENVIRONMENT = dict(os.environ, PYTHONPATH=str(ROOT / "src"))


def ward_stack(build, *args):
    return [sys.executable, "-m", "ward_stack", "--build", str(build), *map(str, args)]


def sweep_command(build):
    return ward_stack(build, "sweep", "--set", "smoke", "--cells", CELL, "--jobs", "1")


def last_line(err):
    """The last line on stderr. The progress bar is drawn and erased before it with carriage returns and no line
    feed, which a terminal shows as nothing."""
    return err.rstrip("\n").split("\n")[-1].split("\r")[-1]


def stop_line(err):
    """The one line of a stopped sweep."""
    assert "Traceback" not in err, err
    assert err.count("\n") == 1 and err.endswith("\n"), err
    line = last_line(err)
    assert line.startswith("ward-stack sweep: interrupted: "), err
    return line


def names(folder, pattern):
    return sorted(path.stem for path in Path(folder).glob(pattern))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A build folder with the netlist and the discovery of nand2_8, made once in this process. Only the sweeps run
    in processes of their own, because only they are interrupted."""
    build = tmp_path_factory.mktemp("interrupt") / "build"
    for args in (("netlists", "--cells", CELL), ("discover", CELL, "--json")):
        with contextlib.chdir(ROOT):
            assert main(["--build", str(build), *args]) == 0, f"ward-stack {' '.join(args)} failed"
    print(f"netlist and discovery of {CELL} in {build}")
    return build


@pytest.fixture
def build(built, tmp_path):
    return Path(shutil.copytree(built, tmp_path / "build"))


@pytest.fixture
def sweeps():
    """Sweeps started in other processes, ended by SIGKILL after the test where still running."""
    started = []
    yield started
    for process, *_ in started:
        if process.poll() is None:
            process.kill()
        process.wait()


def start_sweep(build, sweeps, session=False):
    """The sweep's process, once the worker has written its first deck, and the decks written by then."""
    out, err = build.parent / "sweep.out", build.parent / "sweep.err"
    with out.open("w") as stdout, err.open("w") as stderr:
        process = subprocess.Popen(sweep_command(build), cwd=ROOT, env=ENVIRONMENT, stdout=stdout, stderr=stderr,
                                   start_new_session=session)
    sweeps.append((process, out, err))
    runs = build / "runs" / "w0"
    wait_for(lambda: names(runs, "*.sp"), 60, "the sweep wrote no deck")
    started = names(runs, "*.sp")
    assert not names(runs, "*.log"), f"the first deck {started} ended before the interrupt could be sent"
    print(f"sweep pid {process.pid} is running {', '.join(started)}")
    return process, out, err, started


def finish(process, out, err):
    """(exit status, stdout, stderr) of the sweep, read as bytes to keep the progress bar's carriage returns."""
    code = process.wait(timeout=GUARD)
    return code, out.read_bytes().decode(), err.read_bytes().decode()


def check_stopped(build, started, code, out, err):
    """The sweep ran none of its queued decks, cached the started ones, and left no result and no temporary file."""
    runs = build / "runs" / "w0"
    cached = sorted((build / "cache").glob("*.json"))
    print(f"exit status {code}: {last_line(err)}")
    print(f"decks started before the interrupt: {len(started)}; written after it: "
          f"{len(names(runs, '*.sp')) - len(started)}; logs {len(names(runs, '*.log'))}, cache entries {len(cached)}")

    line = stop_line(err)
    assert code == 130 and out == ""
    assert names(runs, "*.sp") == started and names(runs, "*.log") == started
    assert len(cached) == len(started)
    stems = sorted(re.sub(r"[^\w.-]+", "_", json.loads(path.read_text())["deck"]) for path in cached)
    print(f"cache entries of decks {', '.join(stems)}")
    assert stems == started

    # the first pool call holds the max-load deck and the leakage deck
    assert line.startswith("ward-stack sweep: interrupted: 1 queued deck cancelled, the 1 running deck finished into "
                           "the cache; "), line

    assert not list((build / "sweep").glob("*/*.json")), "the interrupted sweep wrote a result"
    leftovers = [path for path in build.rglob("*") if path.name.endswith(".tmp") or path.suffix in (".out", ".err")]
    assert not leftovers, leftovers


# ---------------------------------------------------------------- SIGINT to the sweep

def test_an_interrupt_cancels_the_queued_decks_and_a_rerun_resumes(build, sweeps, smoke_cache):
    process, out, err, started = start_sweep(build, sweeps)
    os.kill(process.pid, signal.SIGINT)
    check_stopped(build, started, *finish(process, out, err))

    # rerun to the end on two workers
    done = subprocess.run(sweep_command(build)[:-1] + ["2"], cwd=ROOT, env=ENVIRONMENT, capture_output=True, text=True,
                          timeout=GUARD)
    assert done.returncode == 0, done.stderr
    summary = SUMMARY.search(done.stdout)
    assert summary, done.stdout
    run, cached = int(summary.group(1)), int(summary.group(2))
    print(f"rerun: {run} decks run in ngspice, {cached} answered from the cache")
    assert cached == len(started) and run > 0
    assert (build / "sweep" / "smoke" / f"{CELL}.json").is_file()

    # leave the whole sweep's cache entries to the smoke pipeline
    entries = sorted((build / "cache").glob("*.json"))
    for entry in entries:
        shutil.copy(entry, smoke_cache)
    print(f"{len(entries)} cache entries left in {smoke_cache} for the smoke pipeline")


# ---------------------------------------------------------------- SIGINT to the process group, as from a terminal

def test_a_terminal_interrupt_twice_leaves_the_running_ngspice_to_finish(build, sweeps):
    process, out, err, started = start_sweep(build, sweeps, session=True)
    os.killpg(process.pid, signal.SIGINT)
    print(f"SIGINT sent to process group {process.pid}")
    wait_for(lambda: "interrupted" in err.read_text() or process.poll() is not None, 30,
             "the sweep did not show the interrupt")
    assert process.poll() is None and not names(build / "runs" / "w0", "*.log"), \
        "the running deck ended before the second interrupt could be sent"
    os.killpg(process.pid, signal.SIGINT)
    print("second SIGINT sent to the group while the running deck was still in ngspice")
    check_stopped(build, started, *finish(process, out, err))
