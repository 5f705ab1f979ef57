"""KIRPA run records"""

# A generated report names the commit of the sources that made it, and says
# when the tree held uncommitted changes to them.

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Sources of every generated report
SOURCES = ("kirpa", "cells", "sizes", "spec", "benches", "signoff/kirpa.toml")


class RecordError(Exception):
    """A commit that git cannot name."""


def git(*arguments):
    """Return the output of one git command in the project."""
    try:
        completed = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"git cannot run: {error.strerror}") from None
    if completed.returncode != 0:
        raise RecordError(f"git {' '.join(arguments)} failed: {completed.stderr.strip()}")
    return completed.stdout.strip()


def source_state(extra=()):
    """Return "commit ABC", with a note when the sources or the extra paths held uncommitted changes."""
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", *SOURCES, *extra)
    return f"commit {commit}" + (" with uncommitted changes to its sources" if changed else "")


def table_cells(line):
    """Return the stripped cells of a Markdown table line."""
    return [cell.strip() for cell in line.strip().strip("|").split("|")]
