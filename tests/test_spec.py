"""Tests of the KIRPA specification reader."""

import subprocess
import sys
from pathlib import Path

import pytest

from kirpa import spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "kirpa.toml"
CASES = ROOT / "tests" / "cases" / "spec"

# Broken copies: case file, key the message must name, words it must hold
BROKEN = [
    ("missing_key", "slice.met1_pitch", "missing key"),
    ("unknown_key", "devices.width_typ", "unknown key"),
    ("wrong_unit", "slice.pitch", "wrong unit 'V'"),
    ("garbled_value", "slice.pitch", "garbled value '7.8.2 um'"),
    ("empty_value", "devices.length", "garbled value ''"),
    ("word_value", "bench.load", "garbled value 'abc'"),
    ("no_unit", "bench.cycle", "has no unit"),
    ("float_count", "slice.met2_pitches", "expected an integer"),
    ("ratio_unit", "targets.output_cap_ratio_max", "expected a plain number"),
    ("pitch_met2_short", "slice.met2_pitches x slice.met2_pitch", "slice.pitch"),
    ("pitch_met1_long", "slice.met1_pitches x slice.met1_pitch", "slice.pitch"),
    ("width_min_past_max", "devices.width_min", "devices.width_max"),
    ("nfet_width_past_max", "slice.nfet_width_max", "lies outside devices.width_min to devices.width_max"),
    ("pfet_width_below_min", "slice.pfet_width_max", "lies outside devices.width_min to devices.width_max"),
    ("negative_cycle", "bench.cycle", "greater than 0 ns"),
    ("mismatch_cycle_zero", "bench.mismatch_cycle", "greater than 0 ns"),
    ("mismatch_ripple_zero", "bench.mismatch_ripple", "at least 1"),
    ("ratio_below_one", "targets.input_cap_ratio_max", "at least 1"),
    ("offsets_missing", "bench.offsets.ff.rise", "missing key"),
    ("offsets_unknown_corner", "bench.offsets.sf.rise", "unknown key"),
    ("ci_point_past_grid", "characterise.ci_points", "point [7, 0] lies outside the 7 x 7 grid"),
    ("garbled_point", "characterise.ci_points", "garbled point [0]"),
    ("slews_not_rising", "characterise.slews", "must rise"),
    ("slew_thresholds_swapped", "characterise.slew_lower", "must rise"),
    ("load_without_unit", "characterise.loads", "value '2' has no unit"),
    ("falls_not_rising", "bench.offsets.tt.falls", "must rise"),
    ("fall_past_sweep", "bench.offsets.tt.falls", "does not reach the measured fall offset"),
    ("falls_past_half_cycle", "bench.offsets.ss.falls", "reaches into the next evaluation"),
    ("energy_wrong_unit", "targets.energy_max_two_pairs", "wrong unit 'fW'"),
    ("cross_coupling_zero", "targets.cross_coupling_max", "greater than 0"),
    ("cross_coupling_wrong_unit", "targets.cross_coupling_max", "wrong unit 'fJ'"),
    ("output_thresholds_swapped", "bench.output_low", "must rise"),
    ("handoff_off_grid", "slice.handoff.CI", "off the met1 grid"),
    ("handoff_on_rail", "slice.handoff.A", "lies on a supply rail"),
    ("handoff_twice", "slice.handoff.B_N", "the row of slice.handoff.B"),
    ("ripple_on_clock", "slice.ripple_true_track", "CLK spine's track"),
    ("ripple_same_track", "slice.ripple_false_track", "true rail's track as well"),
]


def test_real_spec_loads():
    values = spec.load(SPEC)
    print(f"read {len(values.values)} values, corners {', '.join(values.corners)}")

    # Check the groups and their types
    assert set(values.corners) == set(values.bench.offsets)
    for name, corner in values.corners.items():
        assert corner.name == name
        assert isinstance(corner.ci, bool)
        assert corner.vdd > 0
    assert isinstance(values.slice.met2_pitches, int)
    assert values.devices.width_min <= values.devices.width_max
    assert values.slice.pitch == pytest.approx(values.slice.met2_pitches * values.slice.met2_pitch, abs=1e-9)
    assert values.slice.pitch == pytest.approx(values.slice.met1_pitches * values.slice.met1_pitch, abs=1e-9)
    assert values.unit("slice.pitch") == "um"
    assert values.unit("bench.offsets.tt.rise") == "ns"
    assert values.unit("targets.input_cap_ratio_max") == ""


def test_units_convert_to_canonical():
    values = spec.load(CASES / "other_units.toml")
    print(f"length {values.devices.length} um, cycle {values.bench.cycle} ns, load {values.bench.load} fF")
    assert values.devices.length == 0.15
    assert values.bench.cycle == 4.0
    assert values.bench.mismatch_cycle == 8.0
    assert values.bench.load == 5.0
    assert values.bench.max_step == 0.005
    assert values.bench.offsets["tt"].rise == 0.15
    assert values.corners["ss"].vdd == 1.6
    assert values.corners["ff"].temp == -40.0
    assert values.targets.energy_spread_max == 2.0
    assert values.targets.output_cap_ratio_max == 1.05


@pytest.mark.parametrize("case, key, words", BROKEN, ids=[case for case, _, _ in BROKEN])
def test_broken_copy_fails_naming_key(case, key, words):
    with pytest.raises(spec.SpecError) as error:
        spec.load(CASES / f"{case}.toml")
    message = str(error.value)
    print(f"{case}: {message}")
    assert key in message
    assert words in message


def test_characterisation_grid():
    values = spec.load(SPEC)
    settings = values.characterise
    print(f"{len(settings.slews)} slews, {len(settings.loads)} loads, CI points {settings.ci_points}")

    # Check that the last index of each axis is a legal point, just inside the grid
    assert (len(settings.slews) - 1, len(settings.loads) - 1) in settings.ci_points
    assert all(isinstance(slew, float) for slew in settings.slews)
    assert settings.slews[0] == 0.01 and settings.loads[-1] == 40.0
    assert settings.leakage_time == 20000.0


def test_fall_offset_on_sweep_end_passes():
    values = spec.load(CASES / "fall_at_sweep_end.toml")
    offsets = values.bench.offsets["tt"]
    print(f"tt fall offset {offsets.fall} ns, sweep {offsets.falls} ns")
    assert offsets.fall == offsets.falls[-1] == 0.9


def test_energy_sweep_and_budgets():
    values = spec.load(SPEC)
    print(f"tt sweep {values.bench.offsets['tt'].falls} ns, budgets {values.targets.energy_max_two_pairs} "
          f"and {values.targets.energy_max_three_pairs} fJ")
    assert values.bench.offsets["tt"].falls == (0.0, 0.45, 0.9)
    assert values.targets.energy_max_two_pairs == 150.0
    assert values.targets.absolute_spread_max_three_pairs == 5.0
    assert values.targets.cross_coupling_max == 0.1
    assert values.unit("targets.cross_coupling_max") == "fF"
    assert values.unit("targets.energy_max_two_pairs") == "fJ"
    assert values.bench.warmup_cycles == 2


def test_handoff_row_beside_rail_passes():
    values = spec.load(CASES / "handoff_below_rail.toml")
    print(f"A hands off on {values.slice.handoff['A']} um, below the VDD rail")
    assert values.slice.handoff["A"] == pytest.approx(3.57)
    assert values.slice.ripple_true_track == 6 and values.slice.ripple_false_track == 5


def test_width_min_equal_to_max_passes():
    values = spec.load(CASES / "width_min_at_max.toml")
    print(f"width range {values.devices.width_min} to {values.devices.width_max} um")
    assert values.devices.width_min == values.devices.width_max == 3.0


def test_missing_file_fails():
    with pytest.raises(spec.SpecError, match="cannot read"):
        spec.load(CASES / "no_such_spec.toml")


def test_command_line():
    print("running python -m kirpa.spec on the real spec and on a broken copy")
    good = subprocess.run([sys.executable, "-m", "kirpa.spec", str(SPEC)], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "slice.pitch = 7.82 um" in good.stdout

    bad = subprocess.run(
        [sys.executable, "-m", "kirpa.spec", str(CASES / "garbled_value.toml")], cwd=ROOT, capture_output=True, text=True
    )
    assert bad.returncode != 0
    assert "slice.pitch" in bad.stderr
