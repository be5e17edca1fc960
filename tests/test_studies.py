"""Idle-lock and constant-gm studies"""
import importlib.util
import math
import os
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
STUDIES = ROOT / "benches" / "studies"


def load(name):
    spec = importlib.util.spec_from_file_location(name, STUDIES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


idle_lock = load("idle_lock")
run_deck = load("run_deck")


def sine(level, tone_bin, phase=0.0, length=2048):
    n = np.arange(length)
    return level * np.sin(2 * np.pi * tone_bin * n / length + phase)


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5])
def test_tone_level_reads_a_known_sine(phase):
    level = 10 ** (-26 / 20)
    print(f"sine of {level:.4f} at phase {phase}")
    assert math.isclose(idle_lock.tone_level(sine(level, 513, phase), 513), level, rel_tol=1e-3)


def test_tone_level_ignores_a_tone_four_bins_away():
    record = sine(0.05, 513) + sine(0.5, 517)
    assert math.isclose(idle_lock.tone_level(record, 513), 0.05, rel_tol=1e-3)


def test_tone_level_of_a_neighbour_bin_is_half():
    # the Hann window spreads a tone by half into each neighbour
    assert math.isclose(idle_lock.tone_level(sine(0.1, 513), 514), 0.05, rel_tol=2e-3)


def test_tone_level_under_a_full_scale_square():
    # a +/-1 output that toggles every clock carries its energy at fs/2 only
    record = np.where(np.arange(2048) % 2, 1.0, -1.0) + sine(0.01, 513)
    assert math.isclose(idle_lock.tone_level(record, 513), 0.01, rel_tol=1e-3)


@pytest.mark.parametrize("record, tone_bin", [
    (np.zeros(2048), 1024),
    (np.zeros(2048), 0),
    (np.zeros((2, 1024)), 257),
    (np.array([]), 1),
    (np.full(2048, np.nan), 513),
])
def test_tone_level_rejects_bad_records(record, tone_bin):
    with pytest.raises(ValueError):
        idle_lock.tone_level(record, tone_bin)


def test_idle_lock_figures_of_the_review():
    print("Q = 100 at -40 dBFS and Q = 15 at -40 dBFS")
    tone, toggles = idle_lock.run(100, -40)
    assert round(tone / 10 ** (-40 / 20), 2) == 0.39
    assert toggles == 1021
    tone, toggles = idle_lock.run(15, -40)
    assert tone < 1e-6 and toggles == 0


def test_constant_gm_reference_over_temperature(tmp_path, monkeypatch):
    # the study must run whatever kit the shell names
    monkeypatch.setenv("PDK", "sky130A")
    print("running constant_gm_tempco.sp")
    figures = run_deck.run(STUDIES / "constant_gm_tempco.sp", tmp_path)
    for name, value in (("iref_cold_ua", 6.35), ("iref_room_ua", 8.18), ("iref_hot_ua", 11.18)):
        assert math.isclose(figures[name], value, abs_tol=0.006)
    assert os.environ["PDK"] == "sky130A"


def test_study_files_name_their_command():
    assert STUDIES.joinpath("constant_gm_tempco.sp").read_text().splitlines()[1] == \
        "* run: python3 -m benches.studies.run_deck benches/studies/constant_gm_tempco.sp"
    assert "Run: python3 benches/studies/idle_lock.py" in STUDIES.joinpath("idle_lock.py").read_text().splitlines()[:4]
