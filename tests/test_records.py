"""Tests of the KIRPA run records."""

import re

import pytest

from kirpa import records


def test_source_state_names_the_commit():
    state = records.source_state()
    print(state)
    assert re.fullmatch(r"commit [0-9a-f]{7,}( with uncommitted changes to its sources)?", state)


def test_source_state_outside_a_repository_fails(tmp_path, monkeypatch):
    # Point the records at a folder that git does not know
    monkeypatch.setattr(records, "ROOT", tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(records.RecordError, match="git rev-parse --short HEAD failed"):
        records.source_state()


def test_table_cells_strip_the_bars():
    assert records.table_cells("| w_a | XMA XMAN | 0.84 |") == ["w_a", "XMA XMAN", "0.84"]
