"""Shared fixtures of the KIRPA tests."""

import os

import pytest


@pytest.fixture
def stand_in_ngspice(tmp_path, monkeypatch):
    """Put a shell script named ngspice first on PATH; call it with the script's body."""

    def install(body):
        program = tmp_path / "bin" / "ngspice"
        program.parent.mkdir(exist_ok=True)
        program.write_text(f"#!/bin/sh\n{body}\n")
        program.chmod(0o755)
        monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")
        return program

    return install
