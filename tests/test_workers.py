"""Worker counts and the set's limits."""

import os
import re
from pathlib import Path

import pytest

from ward_stack import pool as pool_module
from ward_stack.cli import main

from test_inputs import cli, error_line

ROOT = Path(__file__).resolve().parents[1]
CI_SET = (ROOT / "sets" / "hold-signoff.toml").read_text()
O211 = "sky130_fd_sc_hd__o211ai_1"
FITS = re.compile(r"--jobs (\d+) is the most workers whose plan fits every limit")
NONE_FITS = "no --jobs fits: the plan of one worker is over the limits too"


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """A build folder with the kit netlist and the discovery of o211ai_1: all that a plan reads."""
    build = tmp_path_factory.mktemp("workers") / "build"
    assert main(["--build", str(build), "netlists", "--cells", O211, "--parasitics", "plain"]) == 0
    assert main(["--build", str(build), "discover", O211, "--json"]) == 0
    return build


def with_limit(tmp_path, part, key, value):
    """A copy of the CI set with one limit changed."""
    text = re.sub(rf"(\[limits\.{part}\]\ndecks = \d+\nsteps = \d+\n)",
                  lambda match: re.sub(rf"{key} = \d+", f"{key} = {value}", match.group(1)), CI_SET)
    assert text != CI_SET
    path = tmp_path / "nokit-set.toml"
    path.write_text(text)
    return path


# ---------------------------------------------------------------- the default count

@pytest.mark.parametrize("cores", [{0, 1, 2}, {5}])
def test_the_default_is_the_affinity_not_the_machine(tmp_path, monkeypatch, cores):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(cores))
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    assert pool_module.Pool(tmp_path / "build", 0).jobs == len(cores)
    assert pool_module.Pool(tmp_path / "build", 4).jobs == 4
    print(f"\n--jobs 0 with the affinity {sorted(cores)} of 8 cores: {len(cores)} workers")


def test_the_default_plans_for_the_affinity(build, capsys, monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1, 2})
    code, out, err = cli(capsys, build, "sweep", "--set", "hold-signoff", "--cells", O211, "--plan")
    assert code == 0 and out.startswith("plan of set hold-signoff for 3 workers:"), out + err
    code, out, err = cli(capsys, build, "discover", O211, "--confirm", "--plan")
    assert code == 0 and "plan of the confirmation, set hold-signoff, 3 workers:" in out, out + err
    print("\nsweep --plan and discover --confirm --plan under an affinity of 3 cores plan for 3 workers")


# ---------------------------------------------------------------- the count that fits

def plan_code(capsys, build, jobs, *command):
    code, out, err = cli(capsys, build, *command, "--plan", "--jobs", jobs)
    return code, (error_line(command[0], err) if code else "")


SWEEP = ("sweep", "--set", "hold-signoff", "--cells", O211)


def test_too_many_sweep_workers_name_the_most_that_fit(build, capsys):
    code, line = plan_code(capsys, build, 64, *SWEEP)
    assert code == 2 and "[limits.sis])" in line
    match = FITS.search(line)
    assert match, line
    most = int(match.group(1))
    assert 1 <= most < 64
    assert plan_code(capsys, build, most, *SWEEP) == (0, "")
    code_after, line_after = plan_code(capsys, build, most + 1, *SWEEP)
    print(f"\n--jobs 64: exit {code}: {line}\n--jobs {most}: exit 0\n--jobs {most + 1}: exit {code_after}: {line_after}")
    assert code_after == 2 and FITS.search(line_after).group(1) == str(most)


def test_the_most_workers_under_a_limit_of_14_sis_decks(build, capsys, tmp_path):
    # o211ai_1's SIS points fill 12 decks of 120 transients, and more workers split them one deck each
    path = with_limit(tmp_path, "sis", "decks", 14)
    code, line = plan_code(capsys, build, 20, "sweep", "--set", path, "--cells", O211)
    assert code == 2 and "--jobs 14 is the most workers" in line
    assert plan_code(capsys, build, 14, "sweep", "--set", path, "--cells", O211) == (0, "")
    assert plan_code(capsys, build, 1, "sweep", "--set", path, "--cells", O211) == (0, "")
    print(f"\nsis limited to 14 decks, --jobs 20: {line}\n--jobs 14 and --jobs 1: exit 0")


@pytest.mark.parametrize("part, key, value", [("sis", "steps", 1000), ("max_load", "decks", 0)])
def test_a_sweep_plan_that_no_count_fits_says_so(build, capsys, tmp_path, part, key, value):
    path = with_limit(tmp_path, part, key, value)
    code, line = plan_code(capsys, build, 4, "sweep", "--set", path, "--cells", O211)
    print(f"\n[limits.{part}] {key} = {value}, --jobs 4: {line}")
    assert code == 2 and f"[limits.{part}])" in line and line.endswith(NONE_FITS)


def test_too_many_confirmation_workers_name_the_most_that_fit(build, capsys, tmp_path):
    path = with_limit(tmp_path, "confirm", "decks", 7)
    command = ("discover", O211, "--confirm", "--set", path)
    code, line = plan_code(capsys, build, 64, *command)
    assert code == 2 and "[limits.confirm])" in line
    most = int(FITS.search(line).group(1))
    assert most == 7
    assert plan_code(capsys, build, most, *command) == (0, "")
    code_after, line_after = plan_code(capsys, build, most + 1, *command)
    print(f"\nconfirm limited to 7 decks, --jobs 64: {line}\n--jobs 7: exit 0\n--jobs 8: exit {code_after}: {line_after}")
    assert code_after == 2 and FITS.search(line_after).group(1) == str(most)


def test_a_confirmation_plan_that_no_count_fits_says_so(build, capsys, tmp_path):
    path = with_limit(tmp_path, "confirm", "steps", 1000)
    code, line = plan_code(capsys, build, 4, "discover", O211, "--confirm", "--set", path)
    print(f"\nconfirm limited to 1000 steps, --jobs 4: {line}")
    assert code == 2 and "[limits.confirm])" in line and line.endswith(NONE_FITS)
