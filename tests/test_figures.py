"""Smoke pipeline and second simulations on nand2_8."""

import contextlib
import io
import json
import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ward_stack import cells, cli, sets, sis, spice
from ward_stack.decks import Deck, fill, number
from ward_stack.kit import Kit
from ward_stack.spice import SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CELL = "sky130_fd_sc_hd__nand2_8"
SET = "smoke"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]   # the order in which figures_nand2_8.sp instantiates the cell
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")
CQ = 1e-14             # F, the charge collector's capacitor (cq in the deck)
CE = 1e-12             # F, the energy collector's capacitor (ce in the deck)
FREQUENCY = 1e8        # Hz, small signal, far below the extracted network's poles (time constants under 1 ps)
CAP_SETTLE = 1e-9      # s, each capacitance edge's window in the second simulation
SOURCES = {"isupply": "VPWR", "inwell": "VPB", "ia": "A", "ib": "B", "iground": "VGND", "ipwell": "VNB"}
PROMPT = re.compile(r"^(?:ngspice \d+ -> )+")
VALUE = re.compile(r"^\s*((?:cap|en|ac\d|lk\d)_\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
MEASURE = re.compile(r"^\s*((?:d|start|end)_(?:rise|fall)_(?:mis|a|b)|used_ramp_rise|used_ramp_fall|used_load)\s*=\s*"
                     r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
MIS_STEP = 20e-12      # s, the second MIS simulation's largest time step, half the confirmation's
# Settle the second MIS simulation for 3 max transitions after the input edge, not the set's 5, because it reads
# only 50% crossings and the output within 10% of its final rail.
MIS_TRANSITIONS = 3
SWEEP_STEP = 5e-12     # s, the largest time step of mis_sweep_nand2_8.sp
# Stop mis_sweep_nand2_8.sp 2 max transitions after the primary-region ramp and settle_fixed. The primary-region
# runs end within 1.2% of VDD there, and 3 transitions would lengthen a transient that runs after the sweep by a
# third.
SWEEP_TRANSITIONS = 2
SWEEP_MEASURE = re.compile(r"^\s*((?:d|tr|start|end)_(?:pr|sk|un|rf)_(?:mis|late|a|b)|used_cl_primary|used_cl_unseen|"
                           r"used_ramp_unseen|used_cl_refined|used_ramp_refined)\s*=\s*"
                           r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
RECORD = {"record": ("cell", "set", "points", "sign_floor", "netlist", "arcs", "groups", "ranges", "made_from"),
          "group": ("pin", "edge", "pins", "start", "tag", "n_mis", "point", "slew", "load", "d_MIS", "tr_MIS", "deck",
                    "victims"),
          "victim": ("pin", "when", "d_SIS", "tr_SIS", "d_MIS - d_SIS", "holds", "deck")}
# nand2_8's groups as mis_nand2_8.sp builds them (output, edge, pins, start, tag, [(victim, when)])
GROUPS = [("Y", "rise", ["A", "B"], {"A": 1, "B": 1}, "speedup", [("A", "B"), ("B", "A")]),
          ("Y", "fall", ["A", "B"], {"A": 0, "B": 0}, "slowdown", [("A", "B"), ("B", "A")])]


# Signoff re-simulates delays and transitions but compares pin capacitance, leakage and switching energy only
# within a factor of 1.35, so each of the three is simulated a second way here, by tests/cases/figures_nand2_8.sp
# and figures_nand2_8_energy.ctl in one ngspice session.

# pipeline run

@dataclass
class Stage:
    argv: list
    rc: int
    out: str
    err: str
    seconds: float

    def text(self):
        return f"ward-stack {' '.join(self.argv)} -> {self.rc} in {self.seconds:.0f} s\n{self.out}\n{self.err[-3000:]}"


def stage(*argv) -> Stage:
    """One ward-stack command, run in-process from the project root, which signoff/ward-stack.toml is relative to."""
    out, err = io.StringIO(), io.StringIO()
    start = time.monotonic()
    with contextlib.chdir(ROOT), contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        rc = cli.main([str(argument) for argument in argv])
    return Stage(list(map(str, argv)), rc, out.getvalue(), err.getvalue(), time.monotonic() - start)


class Session:
    """One ngspice session in pipe mode. The deck is loaded and its .control block, if any, runs at once. Later
    commands come on stdin."""

    def __init__(self, folder: Path, name: str, deck: str):
        self.folder, self.started = folder, time.monotonic()
        (folder / ".spiceinit").write_text(SPICEINIT)   # the kit model settings of the sweep's runs
        (folder / name).write_text(deck)
        self.log = (folder / name).with_suffix(".log")
        self.handle = self.log.open("w")
        env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
        self.process = subprocess.Popen(["ngspice", "-p", name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=self.handle, stderr=subprocess.STDOUT, text=True, env=env)

    def send(self, name: str, commands: str):
        (self.folder / name).write_text(commands)
        # A session that has already ended leaves a broken pipe, and its log and exit code tell why.
        with contextlib.suppress(BrokenPipeError):
            self.process.stdin.write(commands)
            self.process.stdin.close()

    def finish(self) -> tuple[int, str, float]:
        try:
            self.process.wait(timeout=600)
        finally:
            self.stop()
        return self.process.returncode, self.log.read_text(), time.monotonic() - self.started

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.handle.close()


@dataclass
class Run:
    build: Path
    setting: dict
    header: dict
    stages: dict = field(default_factory=dict)
    sweep: dict | None = None
    deck: dict = field(default_factory=dict)      # values filled into the deck and the command file
    spice_rc: int | None = None
    spice_log: str = ""
    spice_seconds: float = 0.0
    values: dict = field(default_factory=dict)
    confirm: dict | None = None
    confirm_problem: str = ""
    mis_deck: dict = field(default_factory=dict)
    mis_rc: int | None = None
    mis_log: str = ""
    mis_seconds: float = 0.0
    mis_sweep_deck: dict = field(default_factory=dict)
    mis_sweep_rc: int | None = None
    mis_sweep_log: str = ""
    mis_sweep_seconds: float = 0.0
    fit: dict | None = None
    seconds: float = 0.0

    @property
    def vdd(self):
        return self.header["voltage_map"]["VPWR"]

    def arc(self):
        assert self.stages["sweep"].rc == 0, self.stages["sweep"].text()
        return self.sweep["arcs"][0]

    def second(self, *names):
        """The second simulation's values of these names. A failed session or measurement fails here."""
        return session_values("figures_nand2_8.sp", self.spice_rc, self.spice_log, self.values, names)

    def record(self):
        assert self.confirm is not None, f"{self.confirm_problem}\n{self.stages['confirm'].text()}"
        return self.confirm

    def mis(self, *names):
        """The second MIS simulation's values of these names. A failed run or measurement fails here."""
        return session_values("mis_nand2_8.sp", self.mis_rc, self.mis_log, read_values(self.mis_log, MEASURE), names)

    def mis_sweep(self, *names):
        """The values of these names from the session of mis_sweep_nand2_8.sp. A failed run or measurement fails
        here."""
        values = read_values(self.mis_sweep_log, SWEEP_MEASURE)
        return session_values("mis_sweep_nand2_8.sp", self.mis_sweep_rc, self.mis_sweep_log, values, names)

    def mis_section(self):
        assert self.stages["sweep"].rc == 0 and self.sweep and "mis" in self.sweep, self.stages["sweep"].text()
        return self.sweep["mis"]


def session_values(deck, rc, log, values, names) -> list:
    problems = [line for line in log.splitlines()
                if re.search(r"\b(error|fatal)\b", line, re.I) or "failed" in line.lower()]
    missing = [name for name in names if name not in values]
    assert rc == 0 and not problems and not missing, (
        f"ngspice session of {deck}: exit {rc}, missing {missing}, problems {problems[:5]}\n" + log[-3000:])
    return [values[name] for name in names]


def ramp(header, slew):
    """The full-swing ramp of a Liberty slew, slew * slew_derate / ((upper - lower) / 100)."""
    span = (header["slew_upper_threshold_pct_rise"] - header["slew_lower_threshold_pct_rise"]) / 100
    return slew * header["slew_derate_from_library"] / span


def sweep_windows(run, slew, load, max_load):
    """(t1, t2, tend) of the sweep's deck at a grid point.

    Each window is the ramp, settle_fixed, and settle_transitions times the transition expected at that load
    (default_max_transition scaled by load / max load)."""
    deck = run.setting["deck"]
    max_transition = run.header["default_max_transition"] * run.header["si"]["time"]
    width = ramp(run.header, slew) + deck["settle_fixed"] + deck["settle_transitions"] * max_transition * load / max_load
    return deck["t1"], deck["t1"] + width, deck["t1"] + 2 * width


def read_values(log: str, pattern=VALUE) -> dict:
    values = {}
    for line in log.splitlines():
        if match := pattern.match(PROMPT.sub("", line)):
            name = match.group(1).lower()
            assert name not in values, f"the session printed {name} twice"
            values[name] = float(match.group(2))
    return values


def read_confirmation(path: Path) -> dict:
    """The confirmation record, with every key that the tests read. A missing or garbled record fails here."""
    assert path.is_file(), f"{path} is missing"
    try:
        record = json.loads(path.read_text())
    except ValueError as error:
        raise AssertionError(f"{path} is not JSON: {error}") from None

    def check(table, kind, where):
        assert isinstance(table, dict), f"{path}: {where} is not a table"
        missing = [key for key in RECORD[kind] if key not in table]
        assert not missing, f"{path}: {where} lacks {', '.join(missing)}"

    check(record, "record", "the record")
    assert isinstance(record["groups"], list), f"{path}: groups is not a list"
    for k, group in enumerate(record["groups"]):
        check(group, "group", f"group {k}")
        for j, victim in enumerate(group["victims"]):
            check(victim, "victim", f"group {k} victim {j}")
            numbers = (group["d_MIS"], victim["d_SIS"], victim["d_MIS - d_SIS"])
            assert all(isinstance(value, float) and math.isfinite(value) for value in numbers), (
                f"{path}: group {k} victim {j} has delays {numbers}")
    return record


def mis_stop(run, slow_slew) -> float:
    """The second MIS simulation's stop time: the slow ramp and its settling after t1."""
    deck, header = run.setting["deck"], run.header
    max_transition = header["default_max_transition"] * header["si"]["time"]
    return deck["t1"] + ramp(header, slow_slew) + deck["settle_fixed"] + MIS_TRANSITIONS * max_transition


def mis_values(run, models, slew, load) -> dict:
    """Values of mis_nand2_8.sp at this slew and load. The record's own points are set later by mis_commands."""
    header, deck = run.header, run.setting["deck"]
    pct = lambda name: header[name] / 100 * run.vdd
    return {"MODELS": models, "NETLIST": run.build / "netlists" / "tt" / f"{CELL}.spice", "VDD": run.vdd,
            "RAMP": number(ramp(header, slew)), "CL": number(load), "T1": number(deck["t1"]), "TSTEP": number(MIS_STEP),
            "TSTOP": number(mis_stop(run, slew)),
            "VIN_RISE": pct("input_threshold_pct_rise"), "VIN_FALL": pct("input_threshold_pct_fall"),
            "VOUT_RISE": pct("output_threshold_pct_rise"), "VOUT_FALL": pct("output_threshold_pct_fall")}


def mis_commands(run, record) -> str:
    """The Y-rise runs at the record's primary-region point, the Y-fall runs at its slow point."""
    primary, slow = record["points"]["primary"], record["points"]["slow"]
    assert primary["load"] == slow["load"], record["points"]
    return (f"alterparam ramp_rise={number(ramp(run.header, primary['slew']))}\n"
            f"alterparam ramp_fall={number(ramp(run.header, slow['slew']))}\n"
            f"alterparam cl={number(primary['load'])}\nalterparam tstop={number(mis_stop(run, slow['slew']))}\n"
            "reset\nrun\nquit\n")


def mis_sweep_values(run, models, netlist) -> dict:
    """Values of mis_sweep_nand2_8.sp from the set file. The set's least load stands in for the primary-region load,
    and the fastest slew and least load for the unseen and added points, until the sweep has found them."""
    header, deck, skew = run.header, run.setting["deck"], run.setting["skew"]
    pct = lambda name: header[name] / 100 * run.vdd
    slew = run.setting["mis"]["slew_min"]
    max_transition = header["default_max_transition"] * header["si"]["time"]
    stop = deck["t1"] + ramp(header, slew) + deck["settle_fixed"] + SWEEP_TRANSITIONS * max_transition
    return {"MODELS": models, "NETLIST": netlist, "VDD": run.vdd, "T1": number(deck["t1"]),
            "RAMP_PRIMARY": number(ramp(header, slew)), "CL_PRIMARY": number(run.setting["mis"]["load_min"]),
            "RAMP_SKEW": number(skew["ramp"]), "CL_SKEW": number(skew["loads"][0]), "SKEW": number(skew["step"]),
            "RAMP_UNSEEN": number(ramp(header, slew)), "CL_UNSEEN": number(run.setting["mis"]["load_min"]),
            "RAMP_REFINED": number(ramp(header, slew)), "CL_REFINED": number(run.setting["mis"]["load_min"]),
            "TSTOP": number(stop), "TSTEP": number(SWEEP_STEP),
            "VIN_FALL": pct("input_threshold_pct_fall"), "VOUT_RISE": pct("output_threshold_pct_rise"),
            "VSLEW_LOW": pct("slew_lower_threshold_pct_rise"), "VSLEW_HIGH": pct("slew_upper_threshold_pct_rise")}


def refined_point(section):
    """(slew, load) of the grid point that the first round of R's refinement added where its probe split the
    cell, or None."""
    rounds = section.get("refinement", {}).get("rounds", [])
    if not rounds or not rounds[0]["slews_added"] or not rounds[0]["loads_added"]:
        return None
    return rounds[0]["slews_added"][0], rounds[0]["loads_added"][0]


@pytest.fixture(scope="module")
def run(tmp_path_factory, smoke_cache):
    started = time.monotonic()
    kit = Kit()
    build = tmp_path_factory.mktemp("figures_build")
    setting = tomllib.loads((ROOT / "sets" / f"{SET}.toml").read_text())
    result = Run(build, setting, kit.header("tt"))

    # build the netlist and discover its arcs
    print(f"\nfigures: netlists and discovery of {CELL}")
    result.stages["netlists"] = stage("--build", build, "netlists", "--cells", CELL)
    assert result.stages["netlists"].rc == 0, result.stages["netlists"].text()
    result.stages["discover"] = stage("--build", build, "discover", CELL, "--json")
    assert result.stages["discover"].rc == 0, result.stages["discover"].text()
    netlist = build / "netlists" / "tt" / f"{CELL}.spice"
    subckt = next(line.split() for line in netlist.read_text().splitlines() if line.lower().startswith(".subckt"))
    assert subckt[1:] == [CELL] + PORTS, f"{netlist}: {' '.join(subckt)}; figures_nand2_8.sp instantiates {PORTS}"

    # Start the second simulations now, beside the sweep, because the kit models take about 9 s to load. Their
    # capacitance edges use the grid's first slew and first load, which the set file gives before the sweep runs.
    t1 = setting["deck"]["t1"]
    result.deck["cap"] = {"MODELS": kit.models, "NETLIST": netlist, "VDD": result.vdd, "CQ": CQ, "CE": CE,
                          "FAC": number(FREQUENCY), "RAMP": number(ramp(result.header, setting["sis"]["slew_min"])),
                          "CL": number(setting["sis"]["load_min"]), "T1": number(t1), "T2": number(t1 + CAP_SETTLE),
                          "TEND": number(t1 + 2 * CAP_SETTLE), "TSTEP": number(2e-12)}
    deck = fill((CASES / "figures_nand2_8.sp").read_text(), result.deck["cap"], "figures_nand2_8.sp")
    result.mis_sweep_deck = mis_sweep_values(result, kit.models, netlist)
    points = fill((CASES / "mis_sweep_nand2_8.sp").read_text(), result.mis_sweep_deck, "mis_sweep_nand2_8.sp")
    with contextlib.ExitStack() as sessions:
        print("figures: sessions of figures_nand2_8.sp and mis_sweep_nand2_8.sp started, sweeping the smoke set")
        session = Session(tmp_path_factory.mktemp("figures_spice"), "figures_nand2_8.sp", deck)
        sessions.callback(session.stop)
        # The MIS sweep's second session loads its deck beside the sweep and then waits for the primary-region
        # load, which the sweep finds. The other two sessions never overlap, so no more than two run at once.
        mis_sweep_session = Session(tmp_path_factory.mktemp("figures_mis_sweep"), "mis_sweep_nand2_8.sp", points)
        sessions.callback(mis_sweep_session.stop)

        # Seed the cache with the smoke decks that tests/test_interrupt.py simulated earlier in the session (its tests
        # run ahead of these). A deck's key is its text, so the sweep reads the values it would simulate. Run alone,
        # this file finds no entries and simulates every deck. The confirmation's own decks always run in ngspice.
        entries = sorted(smoke_cache.glob("*.json"))
        (build / "cache").mkdir(exist_ok=True)
        for entry in entries:
            shutil.copy(entry, build / "cache")
        print(f"figures: {len(entries)} cache entries of the interrupt test's smoke sweep taken into {build / 'cache'}")

        # sweep
        result.stages["sweep"] = stage("--build", build, "sweep", "--set", SET, "--cells", CELL, "--jobs", 2)
        path = build / "sweep" / SET / f"{CELL}.json"
        result.sweep = json.loads(path.read_text()) if result.stages["sweep"].rc == 0 and path.is_file() else None

        # run the MIS sweep's points a second way, beside the library and the confirmation
        commands = "quit\n"
        if result.sweep and "mis" in result.sweep:
            primary, skew = result.sweep["mis"]["primary"], setting["skew"]
            unseen = result.sweep["mis"]["unseen"][0]
            added = refined_point(result.sweep["mis"])
            commands = (f"alterparam cl_primary={number(primary['load'])}\n"
                        f"alterparam ramp_unseen={number(ramp(result.header, unseen['slew']))}\n"
                        f"alterparam cl_unseen={number(unseen['load'])}\n"
                        + (f"alterparam ramp_refined={number(ramp(result.header, added[0]))}\n"
                           f"alterparam cl_refined={number(added[1])}\n" if added else "")
                        + "reset\nrun\nquit\n")
            print(f"figures: second MIS sweep session, primary-region point at {primary['slew'] * 1e12:.4g} ps, "
                  f"{primary['load'] * 1e15:.4g} fF, skew point at {skew['ramp'] * 1e12:.4g} ps ramps, "
                  f"{skew['loads'][0] * 1e15:.4g} fF, skews 0 and {skew['step'] * 1e12:.4g} ps")
        mis_sweep_session.send("mis_sweep_nand2_8_run.ctl", commands)

        # write the library and fit R
        result.stages["lib"] = stage("--build", build, "lib", "--set", SET, "--cells", CELL)
        # Where the smoke grid misses the unseen-point gate, the fit writes its record and then exits 2.
        result.stages["fit"] = stage("--build", build, "fit", "--set", SET, "--cells", CELL)
        path = build / "fit" / SET / f"{CELL}.json"
        result.fit = json.loads(path.read_text()) if result.stages["fit"].rc in (0, 2) and path.is_file() else None

        # send the energy run, which needs the largest load that the max-load search found
        commands = "quit\n"
        if result.sweep:
            arc = result.sweep["arcs"][0]
            slew, load, max_load = arc["slews"][0], arc["loads"][-1], result.sweep["max_load"]["Y"]
            start, middle, end = sweep_windows(result, slew, load, max_load)
            result.deck["energy"] = {"CL": number(load), "RAMP": number(ramp(result.header, slew)),
                                     "T1": number(start), "T2": number(middle), "TEND": number(end),
                                     "TSTEP": number(end / 1000)}
            commands = fill((CASES / "figures_nand2_8_energy.ctl").read_text(), result.deck["energy"],
                            "figures_nand2_8_energy.ctl")
            print(f"figures: energy run at max load {max_load * 1e15:.4g} fF")
        session.send("figures_nand2_8_energy.ctl", commands)
        result.spice_rc, result.spice_log, result.spice_seconds = session.finish()

        # Start the second MIS simulation before the confirmation, so that it loads the kit models beside it, and
        # hold to two second sessions at once by starting it only once the energy run has ended.
        mis_session = None
        if result.sweep:
            result.mis_deck = mis_values(result, kit.models, setting["mis"]["slew_min"],
                                         result.sweep["max_load"]["Y"])
            deck = fill((CASES / "mis_nand2_8.sp").read_text(), result.mis_deck, "mis_nand2_8.sp")
            mis_session = Session(tmp_path_factory.mktemp("figures_mis"), "mis_nand2_8.sp", deck)
            sessions.callback(mis_session.stop)

        # confirm the groups
        print(f"figures: confirming the MIS groups of {CELL}")
        result.stages["confirm"] = stage("--build", build, "discover", CELL, "--confirm", "--set", SET, "--jobs", 2,
                                         "--pending", "signoff/pending")
        try:
            result.confirm = read_confirmation(build / "confirm" / SET / f"{CELL}.json")
        except AssertionError as error:
            result.confirm_problem = str(error)

        # simulate them a second way at the record's slew and load
        if mis_session:
            commands = mis_commands(result, result.confirm) if result.confirm else "quit\n"
            if result.confirm:
                points = result.confirm["points"]
                print(f"figures: second MIS simulation, Y rise at {points['primary']['slew'] * 1e12:.4g} ps, Y fall at "
                      f"{points['slow']['slew'] * 1e12:.4g} ps, both at {points['primary']['load'] * 1e15:.4g} fF")
            mis_session.send("mis_nand2_8_run.ctl", commands)
            result.mis_rc, result.mis_log, result.mis_seconds = mis_session.finish()
        result.mis_sweep_rc, result.mis_sweep_log, result.mis_sweep_seconds = mis_sweep_session.finish()

    result.values = read_values(result.spice_log)
    result.seconds = time.monotonic() - started
    print("figures: " + ", ".join(f"{name} {done.seconds:.0f} s" for name, done in result.stages.items())
          + f", ngspice session {result.spice_seconds:.0f} s (beside the sweep), second MIS session "
          f"{result.mis_seconds:.0f} s (beside the confirmation), MIS sweep session {result.mis_sweep_seconds:.0f} s "
          f"(from the sweep's start, its transient beside the library and the confirmation), "
          f"fixture {result.seconds:.0f} s")
    return result


# smoke pipeline

def test_smoke_sweep_is_nand2_8s_two_arcs_on_a_3x3_grid_with_finite_numbers(run):
    arc = run.arc()
    assert [(each["pin"], each["related_pin"], each["when"], each["timing_sense"]) for each in run.sweep["arcs"]] == [
        ("Y", "A", "B", "negative_unate"), ("Y", "B", "A", "negative_unate")]
    assert len(arc["slews"]) == 3 and len(arc["loads"]) == 3
    assert arc["slews"] == sorted(arc["slews"]) and arc["loads"] == sorted(arc["loads"])
    for name in TABLES:
        assert len(arc[name]) == 3 and all(len(row) == 3 for row in arc[name]), name
        assert all(math.isfinite(value) for row in arc[name] for value in row), name
    for name in ("rise_transition", "fall_transition"):
        assert all(value > 0 for row in arc[name] for value in row), name
    assert all(math.isfinite(arc[name]) and arc[name] > 0 for name in ("rise_capacitance", "fall_capacitance"))

    # check the max-load search and the leakage deck
    assert arc["loads"][-1] == run.sweep["max_load"]["Y"] and math.isfinite(arc["loads"][-1])
    assert sorted(state["when"] for state in run.sweep["leakage"]) == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert all(math.isfinite(state["power"]) and state["power"] > 0 for state in run.sweep["leakage"])
    out = run.stages["sweep"].out
    assert re.search(r"part leakage: 1 decks", out) and re.search(r"part max_load: [1-9]\d* decks", out), out


def test_smoke_lib_writes_the_library(run):
    assert run.stages["lib"].rc == 0, run.stages["lib"].text()
    assert (run.build / "lib" / "tt" / f"{CELL}.lib").is_file()


# pin capacitance

def charge_capacitances(run):
    """(rise, fall) capacitance of A, cq times the change of v(q) over each edge, over vdd.

    v(q) falls while va delivers charge (A rising) and rises while va takes it back (A falling)."""
    q0, q1, q2, y1, y2 = run.second("cap_q0", "cap_q1", "cap_q2", "cap_y1", "cap_y2")

    # check that both output edges completed
    assert abs(y1) < 0.01 * run.vdd and abs(y2 - run.vdd) < 0.01 * run.vdd, (y1, y2)
    return -CQ * (q1 - q0) / run.vdd, CQ * (q2 - q1) / run.vdd


def test_capacitance_by_a_charge_collecting_circuit_within_2_percent(run):
    arc = run.arc()
    # check that the deck was filled with the grid's first point
    assert arc["slews"][0] == pytest.approx(run.setting["sis"]["slew_min"], rel=1e-12, abs=0)
    assert arc["loads"][0] == pytest.approx(run.setting["sis"]["load_min"], rel=1e-12, abs=0)
    rise, fall = charge_capacitances(run)
    assert rise > 0 and fall > 0, (rise, fall)
    assert arc["rise_capacitance"] == pytest.approx(rise, rel=0.02, abs=0)
    assert arc["fall_capacitance"] == pytest.approx(fall, rel=0.02, abs=0)


def small_signal_capacitances(run):
    """(C at A=0, C at A=1), both with B=1, as -imag(i(va)) / (2 pi f) for a 1 V AC source at A."""
    im0, vy0, im1, vy1 = run.second("ac0_im", "ac0_vy", "ac1_im", "ac1_vy")

    # check the two static states (A=0 gives Y=1, A=1 gives Y=0)
    assert abs(vy0 - run.vdd) < 0.01 * run.vdd and abs(vy1) < 0.01 * run.vdd, (vy0, vy1)
    return -im0 / (2 * math.pi * FREQUENCY), -im1 / (2 * math.pi * FREQUENCY)


def test_capacitance_is_bracketed_by_the_small_signal_capacitance_of_both_states(run):
    # The charge over a full swing is the integral of the gate capacitance along the swing, plus the Miller charge
    # of the gate-to-output overlaps, which see the output swing the other way. The bracket is
    #   min(C(A=0), C(A=1))  <=  Q / vdd  <=  C(A=0) + C(A=1).
    # At each static end the channels of one polarity are formed under the gate, and the swing passes from one to
    # the other, which gives the low end. Along the swing the gate sees at most the channels of both polarities at
    # once. Each static value holds one polarity's channel and all overlaps, so the sum counts the overlaps twice,
    # which leaves room for their Miller charge and gives the high end. The bracket is loose, but it still excludes
    # a factor of 2 either way, which is asserted below on the charge collector's values.
    arc = run.arc()
    c0, c1 = small_signal_capacitances(run)
    low, high = min(c0, c1), c0 + c1
    for name in ("rise_capacitance", "fall_capacitance"):
        assert low <= arc[name] <= high, (name, arc[name], c0, c1)
    rise, fall = charge_capacitances(run)
    for value in (rise, fall):
        assert 2 * value > high and value / 2 < low, (value, c0, c1)


# leakage

def second_leakage(run) -> dict:
    """{when: power} from the nested dc sweep, minus the sum over every source of its volts times its current."""
    found = {}
    for k in range(4):
        a, b = run.second(f"lk{k}_a", f"lk{k}_b")
        levels = {"A": a, "B": b, "VPWR": run.vdd, "VPB": run.vdd, "VGND": 0.0, "VNB": 0.0}
        for pin, level in (("A", a), ("B", b)):
            assert min(abs(level), abs(level - run.vdd)) < 1e-9, (k, pin, level)
        when = "&".join(("" if level > run.vdd / 2 else "!") + pin for pin, level in (("A", a), ("B", b)))
        currents = dict(zip(SOURCES, run.second(*(f"lk{k}_{name}" for name in SOURCES))))
        found[when] = -sum(levels[node] * currents[name] for name, node in SOURCES.items())
    assert sorted(found) == ["!A&!B", "!A&B", "A&!B", "A&B"], found
    return found


def test_leakage_by_a_dc_sweep_within_5_percent_in_the_same_order(run):
    # Allow 5% because the least-leaking state, !A&!B (about 0.17 pW), is near ngspice's numerical floor on this RC
    # extraction. With the same netlist and options, its supply current moved between 9.05e-14 and 9.44e-14 A when
    # only the collectors of this deck were added to the matrix or left out. The two simulations differ there by
    # 3.8%, and on the other states by 0.3% or less.
    run.arc()
    mine = second_leakage(run)
    theirs = {state["when"]: state["power"] for state in run.sweep["leakage"]}
    print("\nleakage, sweep against dc sweep: " + ", ".join(
        f"{when} {theirs[when] * 1e12:.4g} pW {100 * (theirs[when] / power - 1):+.2f}%" for when, power in mine.items()))
    for when, power in mine.items():
        assert power > 0 and theirs[when] == pytest.approx(power, rel=0.05, abs=0), (when, theirs[when], power)
    assert sorted(theirs, key=theirs.get) == sorted(mine, key=mine.get)


# switching energy

def test_energy_at_the_largest_load_by_hand(run):
    # The sweep's energy is the supply energy over the edge's window, less leakage and 0.5*C*V^2. On the rise edge
    # the supply delivers C*V^2 plus the cell's internal part, so rise_energy is +0.5*C*V^2 plus internal. On the
    # fall edge it delivers only the internal part, so fall_energy is -0.5*C*V^2 plus internal. The internal part
    # (short-circuit current and the cell's own nodes) is held within 10% of 0.5*C*V^2 at the grid's largest load,
    # the max load of nearly 1 pF. A factor of 2 would move a figure by 100% of 0.5*C*V^2, and a swapped edge by 200%.
    arc = run.arc()
    half = 0.5 * arc["loads"][-1] * run.vdd ** 2
    for i, slew in enumerate(arc["slews"]):
        rise, fall = arc["rise_energy"][i][-1], arc["fall_energy"][i][-1]
        assert abs(rise - half) <= 0.1 * half, (slew, rise, half)
        assert abs(fall + half) <= 0.1 * half, (slew, fall, half)


def test_energy_by_a_power_integrating_circuit_within_2_percent(run):
    arc = run.arc()
    e0, e1, e2, is0, is1, is2, in0, in1, in2, y1, y2 = run.second(
        "en_e0", "en_e1", "en_e2", "en_is0", "en_is1", "en_is2", "en_in0", "en_in1", "en_in2", "en_y1", "en_y2")
    assert abs(y1) < 0.01 * run.vdd and abs(y2 - run.vdd) < 0.01 * run.vdd, (y1, y2)
    t1, t2, tend = (float(run.deck["energy"][name]) for name in ("T1", "T2", "TEND"))
    power = [-run.vdd * (supply + nwell) for supply, nwell in ((is0, in0), (is1, in1), (is2, in2))]
    half = 0.5 * arc["loads"][-1] * run.vdd ** 2

    # A rises and Y falls in the first window, and the reverse in the second (negative_unate)
    fall = CE * (e1 - e0) - 0.5 * (power[0] + power[1]) * (t2 - t1) - half
    rise = CE * (e2 - e1) - 0.5 * (power[1] + power[2]) * (tend - t2) - half
    assert arc["rise_energy"][0][-1] == pytest.approx(rise, rel=0.02, abs=0)
    assert arc["fall_energy"][0][-1] == pytest.approx(fall, rel=0.02, abs=0)


# written Liberty

def text(value):
    return getattr(value, "value", value)


def test_liberty_carries_the_sweep_figures_in_the_header_units(run):
    arc = run.arc()
    path = run.build / "lib" / "tt" / f"{CELL}.lib"
    assert run.stages["lib"].rc == 0 and path.is_file(), run.stages["lib"].text()
    library = parse_liberty(path.read_text())
    unit = library.get_attributes("capacitive_load_unit")[0]
    assert (float(unit[0]), text(unit[1]).lower()) == (1.0, "pf")
    assert text(library["leakage_power_unit"]) == "1nW" and text(library["voltage_unit"]) == "1V"
    pf, nw, pj = 1e-12, 1e-9, 1e-12      # internal_power tables are in the capacitive unit times volts squared (pJ)
    cell = library.get_groups("cell")[0]
    pin = cell.get_groups("pin", "A")[0]
    assert pin["rise_capacitance"] == pytest.approx(arc["rise_capacitance"] / pf, rel=1e-6, abs=0)
    assert pin["fall_capacitance"] == pytest.approx(arc["fall_capacitance"] / pf, rel=1e-6, abs=0)
    leakage = {text(group["when"]): group["value"] for group in cell.get_groups("leakage_power")}
    state = next(state for state in run.sweep["leakage"] if state["when"] == "A&B")
    assert leakage["A&B"] == pytest.approx(state["power"] / nw, rel=1e-6, abs=0)
    power = [group for group in cell.get_groups("pin", "Y")[0].get_groups("internal_power")
             if text(group["related_pin"]) == "A" and text(group["when"]) == "B"]
    assert len(power) == 1
    table = power[0].get_groups("rise_power")[0].get_array("values")
    assert table[0][2] == pytest.approx(arc["rise_energy"][0][2] / pj, rel=1e-6, abs=0)


# MIS confirmation

def victims(record):
    """(group, victim) of every group victim of the record, in its order."""
    return [(group, victim) for group in record["groups"] for victim in group["victims"]]


def test_confirm_finds_the_two_groups_of_nand2_8_each_at_the_point_of_its_tag(run):
    record = run.record()
    assert [(group["pin"], group["edge"], group["pins"], group["start"], group["tag"],
             [(victim["pin"], victim["when"]) for victim in group["victims"]]) for group in record["groups"]] == GROUPS
    slow = run.header["default_max_transition"] * run.header["si"]["time"]
    max_load = run.sweep["max_load"]["Y"]
    assert record["points"] == {"primary": {"slew": run.setting["mis"]["slew_min"], "load": max_load},
                                "slow": {"slew": slow, "load": max_load}}, record["points"]
    assert [(group["tag"], group["point"], group["slew"], group["load"]) for group in record["groups"]] == [
        ("speedup", "primary", run.setting["mis"]["slew_min"], max_load), ("slowdown", "slow", slow, max_load)]
    assert record["sign_floor"] == run.setting["mis"]["sign_floor"]
    assert run.build / record["netlist"] == run.mis_deck["NETLIST"], record["netlist"]
    for group, victim in victims(record):
        assert victim["d_MIS - d_SIS"] == pytest.approx(group["d_MIS"] - victim["d_SIS"], rel=1e-9, abs=1e-18)


def test_confirm_holds_every_tag_with_its_sign(run):
    record = run.record()
    for group, victim in victims(record):
        print(f"\nconfirm: Y {group['edge']} {group['tag']}, victim {victim['pin']}: "
              f"d_MIS {group['d_MIS'] * 1e12:.2f} ps, d_SIS {victim['d_SIS'] * 1e12:.2f} ps, "
              f"d_MIS - d_SIS {victim['d_MIS - d_SIS'] * 1e12:+.2f} ps", end="")
    print()
    done = run.stages["confirm"]
    assert done.rc == 0, done.text()

    # Both Y-fall victims show the series stack's slowdown at the slow point, where victim B alone was slower than
    # aligned at the primary-region point.
    missed = [(group["edge"], victim["pin"]) for group, victim in victims(record) if not victim["holds"]]
    assert missed == [], done.text()
    assert "listed miss (" not in done.out and "stale row" not in done.out
    for group, victim in victims(record):
        sign = -1 if group["tag"] == "speedup" else 1
        if victim["holds"]:
            assert sign * victim["d_MIS - d_SIS"] > record["sign_floor"], (group["edge"], victim["pin"])


def test_confirm_fails_on_a_listed_row_whose_tag_now_holds(run, tmp_path):
    # the row that victim B stood on while slowdowns were judged at the primary-region point
    pending = tmp_path / "pending"
    pending.write_text(f"plan:mis:tag:{CELL}:Y-fall:A+B:00:B   the slowdown tag was not shown at 10 ps\n")
    done = stage("--build", run.build, "discover", CELL, "--confirm", "--set", SET, "--jobs", 2, "--pending", pending)
    print(f"\nconfirm with the old row listed: exit {done.rc}, {done.err.strip()[:200]}")
    assert done.rc == 2 and "row(s) of" in done.err and f"plan:mis:tag:{CELL}:Y-fall:A+B:00:B" in done.err
    assert "stale row: " in done.out and "0 decks run in ngspice" in done.out


def test_confirm_takes_the_max_load_decks_from_the_sweeps_cache(run):
    # The confirmation repeats the sweep's max-load search on the same build, whose decks are cached by content. It
    # must run only its own two decks (eight runs split for two workers) in ngspice and answer every max-load deck that
    # the sweep ran from the cache.
    run.record()
    swept = re.search(r"part max_load: (\d+) decks, (\d+) time steps", run.stages["sweep"].out)
    confirmed = re.search(r"confirmation: (\d+) decks? run in ngspice with (\d+) time steps simulated, (\d+) decks? "
                          r"with (\d+) time steps answered from the cache", run.stages["confirm"].out)
    assert swept and confirmed, run.stages["sweep"].out + run.stages["confirm"].text()
    print(f"\nconfirm: {confirmed.group(0)}; the sweep ran {swept.group(0)[len('part '):]}")
    assert int(confirmed.group(1)) == 2, confirmed.group(0)
    assert (int(confirmed.group(3)), int(confirmed.group(4))) == (int(swept.group(1)), int(swept.group(2))), (
        confirmed.group(0), swept.group(0))


def test_confirm_delays_match_six_instances_in_one_transient(run):
    # Hold d_MIS and d_SIS to 1% or 1 ps, whichever is larger, and d_MIS - d_SIS to 1 ps. At the max load of about
    # 946 fF the Y-rise delays at 10 ps are 0.53 to 1.05 ns and the Y-fall delays at 1.5 ns are 1.31 to 1.55 ns, so
    # 1% is 5 to 15 ps. A swapped output edge moves a victim by 260 ps or more (B alone: 1047 ps with Y rising at
    # 10 ps, 1308 ps with Y falling at 1.5 ns), and the speedup's aligned run read as a victim moves by 500 ps. The
    # Y-fall victims lie 143 ps apart, so a swap among that group's runs moves d_MIS - d_SIS by far more than 1 ps.
    # The two simulations differed by 0.8 ps at most, on victim B at the slow point, whose confirmation transient
    # takes 55 ps steps against the second simulation's 20 ps.
    record = run.record()
    points = record["points"]
    used = dict(zip(("rise", "fall", "load"), run.mis("used_ramp_rise", "used_ramp_fall", "used_load")))
    assert used["rise"] == pytest.approx(ramp(run.header, points["primary"]["slew"]), rel=1e-5, abs=0), used
    assert used["fall"] == pytest.approx(ramp(run.header, points["slow"]["slew"]), rel=1e-5, abs=0), used
    assert used["load"] == pytest.approx(points["primary"]["load"], rel=1e-5, abs=0), used
    print()
    for group, victim in victims(record):
        edge = group["edge"]
        mis, alone = run.mis(f"d_{edge}_mis", f"d_{edge}_{victim['pin'].lower()}")
        print(f"Y {edge} victim {victim['pin']}: confirm d_MIS {group['d_MIS'] * 1e12:.3f} ps, d_SIS "
              f"{victim['d_SIS'] * 1e12:.3f} ps, difference {victim['d_MIS - d_SIS'] * 1e12:+.3f} ps; "
              f"second simulation {mis * 1e12:.3f} ps, {alone * 1e12:.3f} ps, {(mis - alone) * 1e12:+.3f} ps")
        assert group["d_MIS"] == pytest.approx(mis, rel=0.01, abs=1e-12), (edge, "d_MIS")
        assert victim["d_SIS"] == pytest.approx(alone, rel=0.01, abs=1e-12), (edge, victim["pin"], "d_SIS")
        assert victim["d_MIS - d_SIS"] == pytest.approx(mis - alone, rel=0, abs=1e-12), (edge, victim["pin"])

    # check that every output left one rail at t1 and came within 10% of the other
    for edge, final in (("rise", run.vdd), ("fall", 0.0)):
        for name in ("mis", "a", "b"):
            start, end = run.mis(f"start_{edge}_{name}", f"end_{edge}_{name}")
            assert abs(start - (run.vdd - final)) < 0.01 * run.vdd and abs(end - final) < 0.1 * run.vdd, (
                edge, name, start, end)


def test_a_confirmation_record_without_a_key_is_caught(run, tmp_path):
    record = run.record()
    garbled = json.loads(json.dumps(record))
    del garbled["groups"][1]["victims"][0]["d_SIS"]
    path = tmp_path / f"{CELL}.json"
    path.write_text(json.dumps(garbled))
    with pytest.raises(AssertionError, match="group 1 victim 0 lacks d_SIS"):
        read_confirmation(path)
    path.write_text(json.dumps(record)[:-40])
    with pytest.raises(AssertionError, match="is not JSON"):
        read_confirmation(path)


# MIS sweep against a second simulation

def close(value, reference) -> bool:
    """Within 1 ps or 1% of the reference, whichever is larger."""
    return abs(value - reference) <= max(1e-12, 0.01 * abs(reference))


def finite(table, rows, columns=None) -> bool:
    """A list of `rows` finite numbers, or `rows` lists of `columns` finite numbers."""
    if columns is not None:
        return isinstance(table, list) and len(table) == rows and all(finite(row, columns) for row in table)
    return (isinstance(table, list) and len(table) == rows
            and all(isinstance(value, float) and math.isfinite(value) for value in table))


def deck_names(table, rows, columns=None) -> bool:
    if columns is not None:
        return isinstance(table, list) and len(table) == rows and all(deck_names(row, columns) for row in table)
    return isinstance(table, list) and len(table) == rows and all(isinstance(name, str) and name for name in table)


def compare(label, pairs):
    """Print each (name, sweep value, second value) and return the names that are not close."""
    print(f"\n{label}:")
    for name, mine, second in pairs:
        print(f"  {name}: sweep {mine * 1e12:.3f} ps, second simulation {second * 1e12:.3f} ps, "
              f"difference {(mine - second) * 1e12:+.3f} ps")
    return [name for name, mine, second in pairs if not close(mine, second)]


def check_levels(run, *runs):
    """Every output of these runs is at 0 V at t1 and ends within 10% of VDD."""
    for name in runs:
        start, end = run.mis_sweep(f"start_{name}", f"end_{name}")
        assert abs(start) < 0.01 * run.vdd and abs(end - run.vdd) < 0.1 * run.vdd, (name, start, end)


def skew_index(run, section) -> int:
    skew = float(run.mis_sweep_deck["SKEW"])
    found = [k for k, value in enumerate(section["skews"]) if value == pytest.approx(skew, rel=1e-6, abs=0)]
    assert len(found) == 1, (section["skews"], skew)
    return found[0]


def test_tolerance_is_the_larger_of_1_ps_and_1_percent():
    # 1 ps rules below 100 ps, 1% above
    assert close(51.0e-12 - 0.99e-12, 51.0e-12) and close(51.0e-12 + 0.99e-12, 51.0e-12)
    assert not close(51.0e-12 - 1.01e-12, 51.0e-12) and not close(51.0e-12 + 1.01e-12, 51.0e-12)
    assert close(1.0e-9 * 1.0099, 1.0e-9) and close(1.0e-9 * 0.9901, 1.0e-9)
    assert not close(1.0e-9 * 1.0101, 1.0e-9) and not close(1.0e-9 * 0.9899, 1.0e-9)


def test_a_failed_or_incomplete_mis_sweep_session_is_caught(run):
    values = run.mis_sweep("d_pr_mis", "d_sk_b")
    lines = run.mis_sweep_log.splitlines(keepends=True)
    measured = [line for line in lines if SWEEP_MEASURE.match(PROMPT.sub("", line))]
    first = next(line for line in measured if PROMPT.sub("", line).split()[0] == "d_pr_mis")
    print(f"\nsecond MIS sweep session: d_pr_mis {values[0] * 1e12:.3f} ps, d_sk_b {values[1] * 1e12:.3f} ps")
    with pytest.raises(AssertionError, match=r"missing \['d_pr_mis'\]"):
        replace(run, mis_sweep_log="".join(line for line in lines if line is not first)).mis_sweep("d_pr_mis")
    with pytest.raises(AssertionError, match="exit 1"):
        replace(run, mis_sweep_rc=1).mis_sweep("d_pr_mis")
    with pytest.raises(AssertionError, match="printed d_pr_mis twice"):
        replace(run, mis_sweep_log=run.mis_sweep_log + first).mis_sweep("d_pr_mis")


def test_smoke_mis_section_has_the_shape_of_the_smoke_set(run):
    section = run.mis_section()
    mis, skew = run.setting["mis"], run.setting["skew"]
    max_transition = run.header["default_max_transition"] * run.header["si"]["time"]
    max_load = run.sweep["max_load"]["Y"]

    # the 2x2 grid, refined by one probe at its log middle into 3x3, the unseen point and the primary-region point
    slews, loads = section["slews"], section["loads"]
    middle = (math.sqrt(mis["slew_min"] * max_transition), math.sqrt(mis["load_min"] * max_load))
    assert slews == pytest.approx([mis["slew_min"], middle[0], max_transition], rel=1e-9, abs=0), slews
    assert loads == pytest.approx([mis["load_min"], middle[1], max_load], rel=1e-9, abs=0), loads
    refinement = section["refinement"]
    assert [(one["probes"], len(one["misses"]), one["grid_points_added"]) for one in refinement["rounds"]] == [(1, 1, 4)]
    assert section["primary"] == {"slew": slews[0], "load": loads[-1]}, section["primary"]
    assert len(section["unseen"]) == 1, section["unseen"]
    unseen = section["unseen"][0]
    # the one starting cell is the last interval of both axes, so the point lies in the upper sub-cell at a third
    assert unseen["slew"] == pytest.approx(slews[1] * (slews[2] / slews[1]) ** (1 / 3), rel=1e-9), unseen
    assert unseen["load"] == pytest.approx(loads[1] * (loads[2] / loads[1]) ** (1 / 3), rel=1e-9), unseen

    # the group and its victims
    assert len(section["groups"]) == 1, [group.get("pins") for group in section["groups"]]
    group = section["groups"][0]
    assert ((group["pin"], group["edge"], group["pins"], group["start"], group["tag"], group["n_mis"],
             [(victim["pin"], victim["when"]) for victim in group["victims"]])
            == (*GROUPS[0][:5], 2, GROUPS[0][5])), group
    for name in ("d_MIS", "tr_MIS"):
        assert finite(group["aligned"][name], 3, 3) and finite(group["unseen"][name], 1), (name, group)
    assert deck_names(group["aligned"]["decks"], 3, 3) and deck_names(group["unseen"]["decks"], 1), group
    for victim in group["victims"]:
        for name in ("d_SIS", "tr_SIS"):
            assert finite(victim["aligned"][name], 3, 3) and finite(victim["unseen"][name], 1), (name, victim)
        assert deck_names(victim["aligned"]["decks"], 3, 3) and deck_names(victim["unseen"]["decks"], 1), victim
    transitions = [value for row in group["aligned"]["tr_MIS"] for value in row] + group["unseen"]["tr_MIS"]
    transitions += [value for victim in group["victims"] for row in victim["aligned"]["tr_SIS"] for value in row]
    assert min(transitions) > 0, transitions

    # skew table of one load and two skews
    table = group["skew"]
    assert (table["victim"], table["axes"], table["loads"]) == ("A", [["B"]], skew["loads"]), table
    assert table["ramp"] == skew["ramp"] and ramp(run.header, table["slew"]) == pytest.approx(skew["ramp"], rel=1e-9)
    assert table["skews"] == pytest.approx([0.0, skew["step"]], rel=1e-9, abs=1e-18), table["skews"]
    assert finite(table["d_MIS"], 1, 2) and finite(table["tr_MIS"], 1, 2) and deck_names(table["decks"], 1, 2), table
    assert [(each["pin"], each["when"]) for each in table["inputs"]] == GROUPS[0][5], table["inputs"]
    for each in table["inputs"]:
        assert finite(each["d_SIS"], 1) and finite(each["tr_SIS"], 1) and deck_names(each["decks"], 1), each
    skews = " and ".join(f"{value * 1e12:.4g}" for value in table["skews"])
    print(f"\nmis: {len(slews)}x{len(loads)} grid, unseen point {unseen['slew'] * 1e12:.4g} ps "
          f"{unseen['load'] * 1e15:.4g} fF, skews {skews} ps at {table['loads'][0] * 1e15:.4g} fF")


def test_mis_primary_region_point_matches_a_second_simulation(run):
    # Hold every figure to 1 ps or 1%, whichever is larger. At the max load of about 946 fF, d_MIS is 526 ps and the
    # victims' d_SIS are 1029 ps (A) and 1047 ps (B), 18 ps apart against about 10 ps allowed, and their tr_SIS 1467
    # and 1500 ps, 33 ps apart against 15 ps. The smoke sweep's Y-fall delays at this point are 922 and 938 ps, so a
    # swapped output edge moves d_SIS by about 108 ps. The two simulations differed by 0.19 ps at most on delays and
    # 0.57 ps on transitions.
    section = run.mis_section()
    primary, group = section["primary"], section["groups"][0]
    i, j = section["slews"].index(primary["slew"]), section["loads"].index(primary["load"])
    assert ramp(run.header, primary["slew"]) == pytest.approx(float(run.mis_sweep_deck["RAMP_PRIMARY"]), rel=1e-6)
    assert run.mis_sweep("used_cl_primary")[0] == pytest.approx(primary["load"], rel=1e-5, abs=0)
    check_levels(run, "pr_mis", "pr_a", "pr_b")
    derate = run.header["slew_derate_from_library"]

    pairs = [("d_MIS", group["aligned"]["d_MIS"][i][j], *run.mis_sweep("d_pr_mis")),
             ("tr_MIS", group["aligned"]["tr_MIS"][i][j], run.mis_sweep("tr_pr_mis")[0] / derate)]
    for victim in group["victims"]:
        name = f"pr_{victim['pin'].lower()}"
        pairs += [(f"d_SIS {victim['pin']}", victim["aligned"]["d_SIS"][i][j], *run.mis_sweep(f"d_{name}")),
                  (f"tr_SIS {victim['pin']}", victim["aligned"]["tr_SIS"][i][j],
                   run.mis_sweep(f"tr_{name}")[0] / derate)]
    label = (f"mis primary-region point, {primary['slew'] * 1e12:.4g} ps and {primary['load'] * 1e15:.4g} fF, "
             "against mis_sweep_nand2_8.sp")
    assert compare(label, pairs) == [], pairs


def test_mis_skew_point_matches_a_second_simulation(run):
    # Hold every figure to 1 ps or 1%, whichever is larger, which is 1 ps here. At 10 fF with 20 ps ramps, d_MIS is
    # 25.0 ps aligned and 37.4 ps with B 25 ps late, and d_SIS is 37.2 ps for A and 46.7 ps for B. A delay taken
    # from B's crossing would be 25 ps short at +25 ps, and victims A and B lie 9.5 ps apart. The two simulations
    # differed by 0.04 ps at most.
    section = run.mis_section()
    group = section["groups"][0]
    table = group["skew"]
    k = skew_index(run, table)
    assert table["ramp"] == pytest.approx(float(run.mis_sweep_deck["RAMP_SKEW"]), rel=1e-6, abs=0)
    assert table["loads"][0] == pytest.approx(float(run.mis_sweep_deck["CL_SKEW"]), rel=1e-6, abs=0)
    assert table["skews"][0] == 0.0, table["skews"]
    check_levels(run, "sk_mis", "sk_late", "sk_a", "sk_b")
    derate = run.header["slew_derate_from_library"]

    pairs = [("d_MIS at skew 0", table["d_MIS"][0][0], *run.mis_sweep("d_sk_mis")),
             (f"d_MIS at skew {table['skews'][k] * 1e12:.4g} ps", table["d_MIS"][0][k], *run.mis_sweep("d_sk_late")),
             ("tr_MIS at skew 0", table["tr_MIS"][0][0], run.mis_sweep("tr_sk_mis")[0] / derate),
             (f"tr_MIS at skew {table['skews'][k] * 1e12:.4g} ps", table["tr_MIS"][0][k],
              run.mis_sweep("tr_sk_late")[0] / derate)]
    for each in table["inputs"]:
        name = f"sk_{each['pin'].lower()}"
        pairs += [(f"d_SIS {each['pin']}", each["d_SIS"][0], *run.mis_sweep(f"d_{name}")),
                  (f"tr_SIS {each['pin']}", each["tr_SIS"][0], run.mis_sweep(f"tr_{name}")[0] / derate)]
    label = (f"mis skew point, {table['ramp'] * 1e12:.4g} ps ramps and {table['loads'][0] * 1e15:.4g} fF, against "
             "mis_sweep_nand2_8.sp")
    assert compare(label, pairs) == [], pairs


def test_r_at_the_unseen_point_matches_a_second_simulation(run):
    # R of each victim at the smoke set's unseen point, from the fit's record of the sweep's unseen runs and from
    # three instances of mis_sweep_nand2_8.sp in one transient, is held to 0.2%. Victims A and B lie further apart
    # than twice that, so a swapped victim fails.
    assert run.fit is not None, run.stages["fit"].text()
    unseen = run.mis_section()["unseen"][0]
    assert run.mis_sweep("used_cl_unseen")[0] == pytest.approx(unseen["load"], rel=1e-5, abs=0)
    assert run.mis_sweep("used_ramp_unseen")[0] == pytest.approx(ramp(run.header, unseen["slew"]), rel=1e-5, abs=0)
    check_levels(run, "un_mis", "un_a", "un_b")
    d_mis, d_a, d_b = run.mis_sweep("d_un_mis", "d_un_a", "d_un_b")
    second = {"A": d_mis / d_a, "B": d_mis / d_b}
    fitted = {victim["pin"]: victim["unseen"][0] for victim in run.fit["groups"][0]["victims"]}
    print(f"\nR at the unseen point, {unseen['slew'] * 1e12:.4g} ps and {unseen['load'] * 1e15:.4g} fF:")
    for pin, value in second.items():
        print(f"  victim {pin}: fit record {fitted[pin].get('R_ngspice', float('nan')):.5f}, second simulation {value:.5f}")
    assert abs(second["A"] - second["B"]) > 2 * 0.002 * second["A"], second
    for pin, value in second.items():
        assert "R_ngspice" in fitted[pin], fitted[pin]
        assert fitted[pin]["R_ngspice"] == pytest.approx(value, rel=0.002, abs=0), (pin, fitted[pin], value)


def test_r_at_the_grid_point_that_refinement_added_matches_a_second_simulation(run):
    # R of each victim at the middle of the smoke grid, which the probe there added to the grid, from the sweep's
    # aligned tables and from three instances of mis_sweep_nand2_8.sp in one transient, is held to 0.2%. Victims A
    # and B lie further apart than twice that, so a swapped victim or a factor of 2 fails.
    section = run.mis_section()
    added = refined_point(section)
    assert added is not None, section.get("refinement")
    i, j = section["slews"].index(added[0]), section["loads"].index(added[1])
    assert (i, j) == (1, 1), (i, j)
    assert run.mis_sweep("used_cl_refined")[0] == pytest.approx(added[1], rel=1e-5, abs=0)
    assert run.mis_sweep("used_ramp_refined")[0] == pytest.approx(ramp(run.header, added[0]), rel=1e-5, abs=0)
    check_levels(run, "rf_mis", "rf_a", "rf_b")
    d_mis, d_a, d_b = run.mis_sweep("d_rf_mis", "d_rf_a", "d_rf_b")
    second = {"A": d_mis / d_a, "B": d_mis / d_b}
    group = section["groups"][0]
    swept = {victim["pin"]: group["aligned"]["d_MIS"][i][j] / victim["aligned"]["d_SIS"][i][j]
             for victim in group["victims"]}
    print(f"\nR at the added grid point, {added[0] * 1e12:.4g} ps and {added[1] * 1e15:.4g} fF:")
    for pin, value in second.items():
        print(f"  victim {pin}: sweep {swept[pin]:.5f}, second simulation {value:.5f}")
    assert abs(second["A"] - second["B"]) > 2 * 0.002 * second["A"], second
    for pin, value in second.items():
        assert swept[pin] == pytest.approx(value, rel=0.002, abs=0), (pin, swept[pin], value)


def test_a_late_aggressor_moves_d_mis_toward_the_victims_d_sis(run):
    # On nand2_8's Y rise the parallel pull-ups of an aligned pair speed the output up. Aggressor B 25 ps late
    # starts falling after victim A's 20 ps ramp has ended, so Y rises nearly as from A alone.
    section = run.mis_section()
    table = section["groups"][0]["skew"]
    k = skew_index(run, table)
    victim = next(each for each in table["inputs"] if each["pin"] == table["victim"])
    sources = {"sweep": (table["d_MIS"][0][0], table["d_MIS"][0][k], victim["d_SIS"][0]),
               "second simulation": tuple(run.mis_sweep("d_sk_mis", "d_sk_late", f"d_sk_{victim['pin'].lower()}"))}
    print()
    for source, (aligned, late, alone) in sources.items():
        print(f"{source}: d_MIS {aligned * 1e12:.3f} ps aligned, {late * 1e12:.3f} ps with {table['axes'][0][0]} "
              f"{table['skews'][k] * 1e12:.4g} ps late, d_SIS of {victim['pin']} {alone * 1e12:.3f} ps")
        assert aligned < alone, (source, aligned, alone)
        assert abs(late - alone) < abs(aligned - alone), (source, aligned, late, alone)


# packed decks against one deck per arc

def reference_deck(cell, arc, points, max_load, kit) -> Deck:
    """tests/cases/sis_one_arc.sp for one arc at the given (slew, load) points."""
    edge1, edge2 = ("fall", "rise") if arc["timing_sense"] == "negative_unate" else ("rise", "fall")
    values = cell.common() | {
        "MODELS": kit.models, "SECTION": "tt", "OUTPUT": arc["pin"], "RELATED": arc["related_pin"],
        "WHEN": arc["when"], "SENSE": arc["timing_sense"],
        "SIDES": "\n".join(f"vside_{pin} {pin} 0 {cell.vdd * level:g}" for pin, level in arc["side"].items()),
        "VIN1": cell.pct("input", "rise") * cell.vdd, "VIN2": cell.pct("input", "fall") * cell.vdd,
        "VOUT1": cell.pct("output", edge1) * cell.vdd, "VOUT2": cell.pct("output", edge2) * cell.vdd,
        "EDGE1": edge1, "EDGE2": edge2}
    (values["VSA1"], values["VSB1"]), (values["VSA2"], values["VSB2"]) = cell.edge_levels(edge1), cell.edge_levels(edge2)
    template = (CASES / "sis_one_arc.sp").read_text()
    head, rest = template.split("*@begin point\n")
    block, tail = rest.split("*@end point\n")
    blocks = []
    for index, (slew, load) in enumerate(points):
        times = cell.times(slew, load, cell.max_transition * load / max_load)
        blocks.append(fill(block, values | {"P": index} | {k: v for k, v in times.items() if not k.startswith("_")},
                           f"sis_one_arc.sp point {index}"))
    text = fill(head, values, "sis_one_arc.sp") + "".join(blocks) + fill(tail, values, "sis_one_arc.sp")
    expected = [f"p{index}_{name}" for index in range(len(points)) for name in sis.SIS_MEASURES]
    return Deck(f"reference/{cells.arc_tag(arc)}", text, expected, 0, "sis")


def test_packed_decks_match_one_deck_per_arc_within_a_thousandth(run, tmp_path):
    """Each arc of the smoke sweep again in a deck of its own that loads the models with .lib, holds the side input
    on a DC source and sets up every transient with alterparam and reset. Every table value and both capacitances
    must agree within 0.1%. The smoke set packs 20 transients (10 points) a deck, so one of its decks holds points
    of both arcs."""
    assert run.sweep, run.stages["sweep"].text()
    assert any(len(decks) > 1 for decks in [arc["decks"] for arc in run.sweep["arcs"]])
    shared = set(run.sweep["arcs"][0]["decks"]) & set(run.sweep["arcs"][1]["decks"])
    assert shared, "no smoke deck holds points of both arcs"
    kit = Kit()
    setting = sets.load_set(SET)
    cell = cells.load_cell(CELL, run.build, setting, kit, kit.header("tt"))
    max_load = run.sweep["max_load"]["Y"]
    jobs = []
    for k, (arc, found) in enumerate(zip(cell.arcs, run.sweep["arcs"])):
        points = [(slew, load) for slew in found["slews"] for load in found["loads"]]
        jobs.append((arc, found, points, reference_deck(cell, arc, points, max_load, kit), tmp_path / f"w{k}"))
    print(f"\nfigures: {len(jobs)} reference decks, {sum(len(job[2]) for job in jobs)} points of two transients, beside each other")
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: spice.run_deck(job[3], job[4], tmp_path / "build", cache=tmp_path / "cache"),
                                jobs))
    worst = {}
    for (arc, found, points, deck, _), values in zip(jobs, results):
        # The reference holds its side input on a DC source, so each point's input levels are the arc's own.
        levels = {f"p{index}_level{run}_{pin.lower()}": related if pin == arc["related_pin"] else cell.vdd * arc["side"][pin]
                  for index in range(len(points)) for run, related in ((1, 0.0), (2, cell.vdd))
                  for pin in cell.discovery["inputs"]}
        read = sis.read_sis(cell, [(arc, *point) for point in points], max_load, deck, values | levels)
        for (slew, load), one in zip(points, read):
            i, j = found["slews"].index(slew), found["loads"].index(load)
            for name in TABLES:
                gap = abs(found[name][i][j] / one[name] - 1)
                worst[name] = max(worst.get(name, 0.0), gap)
                assert gap <= 1e-3, (arc["related_pin"], name, slew, load, found[name][i][j], one[name])
        for name in ("rise_capacitance", "fall_capacitance"):
            gap = abs(found[name] / read[0][name] - 1)
            worst[name] = max(worst.get(name, 0.0), gap)
            assert gap <= 1e-3, (arc["related_pin"], name, found[name], read[0][name])
    print("figures: largest relative gap to one deck per arc: " + ", ".join(f"{name} {gap:.2e}" for name, gap in worst.items()))
