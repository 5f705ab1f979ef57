"""KIRPA ngspice runner."""

# Every bench runs ngspice in batch mode on one thread with the kit's
# combined models, and reads what it printed from a log beside the deck.

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
PLACEHOLDER = re.compile(r"@([A-Z_]+)@")

# ngspice messages that mean a model or include file is missing
MODEL_ERRORS = re.compile(
    r"could not find a valid modelname|unknown model|unknown subckt|unable to find definition of model"
    r"|could not find include file|can't find model|no such file",
    re.IGNORECASE,
)


class NgspiceError(Exception):
    """ngspice, the kit's model library or a deck template cannot be used."""


def program():
    """Return the ngspice executable, after checking the model library."""
    found = shutil.which("ngspice")
    if found is None:
        raise NgspiceError("ngspice is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set, so the device models cannot be found")
    if not (Path(root) / LIBRARY).is_file():
        raise NgspiceError(f"missing model library: PDK_ROOT has no {LIBRARY}")
    return found


def check_models(text):
    """Fail on the first ngspice message of a missing model or include file."""
    for line in text.splitlines():
        if MODEL_ERRORS.search(line):
            raise NgspiceError(f"missing model: ngspice says {line.strip()[:200]!r}")


def run(executable, deck):
    """Run a deck in its own folder and return (exit status, log path, log text)."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        completed = subprocess.run(
            [executable, "-b", deck.name], cwd=deck.parent, stdout=handle, stderr=subprocess.STDOUT,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
    return completed.returncode, log, log.read_text(errors="replace")


def fill(template, values):
    """Return a deck template with each @NAME@ replaced, failing on any name left over."""
    template = Path(template)
    try:
        text = template.read_text()
    except OSError as error:
        raise NgspiceError(f"{template}: cannot read: {error.strerror}") from None
    unknown = sorted(set(PLACEHOLDER.findall(text)) - set(values))
    if unknown:
        raise NgspiceError(f"{template}: unknown placeholders {', '.join(unknown)}")
    return PLACEHOLDER.sub(lambda match: values[match.group(1)], text)


def measures(text, names):
    """Return measure name -> value from ngspice output, failing on a measure that failed,
    is missing, is printed twice or has a garbled value."""
    wanted = set(names)
    found, failed = {}, set()
    for line in text.splitlines():
        # Read "name = value" lines of the measures asked for
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1).lower() in wanted:
            name = match.group(1).lower()
            if name in found:
                raise NgspiceError(f"measure {name} is printed twice")
            found[name] = match.group(2)
            continue

        # Read "meas tran name ... failed" lines
        match = re.match(r"\s*\.?meas\w*\s+\w+\s+(\w+)\b.*\bfailed", line, re.IGNORECASE)
        if match and match.group(1).lower() in wanted:
            failed.add(match.group(1).lower())

    values = {}
    for name in names:
        if name in failed or found.get(name, "").lower().startswith("failed"):
            raise NgspiceError(f"measure {name} failed")
        if name not in found:
            raise NgspiceError(f"measure {name} is missing")
        try:
            value = float(found[name])
        except ValueError:
            raise NgspiceError(f"measure {name} has a garbled value {found[name]!r}") from None
        if not math.isfinite(value):
            raise NgspiceError(f"measure {name} has a garbled value {found[name]!r}")
        values[name] = value
    return values
