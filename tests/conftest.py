"""Shared fixtures of the KIRPA tests."""

import os

import pytest


@pytest.fixture
def stand_in_program(tmp_path, monkeypatch):
    """Put a shell script first on PATH; call it with the program's name and the script's body."""

    def install(name, body):
        program = tmp_path / "bin" / name
        program.parent.mkdir(exist_ok=True)
        program.write_text(f"#!/bin/sh\n{body}\n")
        program.chmod(0o755)
        monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")
        return program

    return install


@pytest.fixture
def stand_in_ngspice(stand_in_program):
    """Put a shell script named ngspice first on PATH; call it with the script's body."""
    return lambda body: stand_in_program("ngspice", body)
