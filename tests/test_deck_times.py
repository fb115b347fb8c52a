"""Bench run times from deck and log modification times."""

import importlib.util
import os
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("deck_times", Path(__file__).parents[1] / "tools" / "deck_times.py")
deck_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(deck_times)


def deck(spec, bench, corner, name, written, seconds, log=True):
    folder = spec / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text("* deck\n")
    os.utime(path, (written, written))
    if log:
        path.with_suffix(".log").write_text("done\n")
        os.utime(path.with_suffix(".log"), (written + seconds, written + seconds))


def touch(path, when):
    path.write_text("")
    os.utime(path, (when, when))


def test_minutes_add_up_over_corners_and_samples(tmp_path):
    deck(tmp_path, "wake", "typ", "wake_steady", 1000, 600)
    deck(tmp_path, "wake", "slow", "wake_steady", 1000, 1200)
    deck(tmp_path, "model", "typ_sample_3", "model_dc", 1000, 90)
    times = deck_times.deck_minutes(tmp_path)
    assert times["wake"] == (2, pytest.approx(30.0), pytest.approx(30.0))
    assert times["model"] == (1, pytest.approx(1.5), pytest.approx(1.5))


def test_the_folder_counts_a_first_run_that_its_rerun_overwrote(tmp_path):
    # the bench starts at 700 s, its deck runs from 1000 to 1300 s and again, overwritten, from 1300 to 1600 s
    deck(tmp_path, "crossover", "fast", "crossover_0", 1300, 300)
    touch(tmp_path / "crossover" / "fast" / "header.spice", 700)
    touch(tmp_path / "crossover" / "fast" / "command.log", 1660)
    times = deck_times.deck_minutes(tmp_path)
    assert times["crossover"] == (1, pytest.approx(5.0), pytest.approx(16.0))


def test_the_table_puts_the_longest_bench_first_in_either_order(tmp_path):
    for order in (1, -1):
        times = dict([("short", (1, 2.0, 3.0)), ("long", (3, 20.0, 25.0))][::order])
        lines = deck_times.table(times).splitlines()
        assert lines[2].startswith("| long | 3 | 20.0 | 25.0 |")
        assert lines[-1] == "| all | 4 | 22.0 | 28.0 |"


def test_a_deck_without_its_log_fails(tmp_path):
    deck(tmp_path, "sfdr", "typ", "sfdr", 1000, 0, log=False)
    with pytest.raises(SystemExit, match="no log"):
        deck_times.deck_minutes(tmp_path)


def test_a_log_older_than_its_deck_fails(tmp_path):
    deck(tmp_path, "sfdr", "typ", "sfdr", 1000, -5)
    with pytest.raises(SystemExit, match="older"):
        deck_times.deck_minutes(tmp_path)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no decks"):
        deck_times.deck_minutes(tmp_path)
