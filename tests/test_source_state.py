"""The recorded source state, from any folder."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from ward_stack import provenance

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = Path(provenance.__file__).resolve().parent


def git(*args, cwd=ROOT):
    return subprocess.run(["git", *args], cwd=cwd, capture_output=True, text=True, check=True).stdout.strip()


def this_tree():
    """The state of the tree holding the imported package, as git gives it there."""
    dirty = git("status", "--porcelain", "--untracked-files=no", cwd=PACKAGE)
    return git("rev-parse", "--short", "HEAD", cwd=PACKAGE) + (" with uncommitted changes" if dirty else "")


def test_the_package_is_imported_from_this_tree():
    assert PACKAGE == ROOT / "src" / "ward_stack"


def test_from_a_folder_outside_any_git_tree(tmp_path, monkeypatch):
    assert subprocess.run(["git", "rev-parse"], cwd=tmp_path, capture_output=True).returncode != 0
    monkeypatch.chdir(tmp_path)
    found = provenance.source_state()
    print(f"\nfrom {tmp_path}: {found!r}, this tree {this_tree()!r}")
    assert found == this_tree()


def test_from_inside_another_dirty_clone(tmp_path, monkeypatch):
    other = tmp_path / "other"
    other.mkdir()
    for args in (["init", "-q"], ["config", "user.email", "nokit@example.invalid"], ["config", "user.name", "nokit"]):
        git(*args, cwd=other)
    (other / "notes.txt").write_text("first\n")
    git("add", "notes.txt", cwd=other)
    git("commit", "-q", "-m", "first", cwd=other)
    (other / "notes.txt").write_text("changed\n")
    theirs = git("rev-parse", "--short", "HEAD", cwd=other) + " with uncommitted changes"
    monkeypatch.chdir(other / ".")
    found = provenance.source_state()
    print(f"\nfrom the dirty repository {other} (its state {theirs!r}): {found!r}, this tree {this_tree()!r}")
    assert found == this_tree() and found != theirs


def test_a_copy_of_the_package_outside_any_git_tree_is_unknown(tmp_path):
    copy = tmp_path / "src"
    shutil.copytree(PACKAGE, copy / "ward_stack", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run([sys.executable, "-c", "from ward_stack.provenance import source_state; print(source_state())"],
                          cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    print(f"\na copy in {copy}, run from {ROOT}: {done.stdout.strip()!r} {done.stderr.strip()}")
    assert (done.returncode, done.stdout) == (0, "unknown\n")
