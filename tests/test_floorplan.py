"""Known-answer tests of the floorplan's wire lengths and loads."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import floorplan  # noqa: E402

PLAN = {"block": [
    {"name": "a", "size": [10, 10], "x": 0, "y": 0, "pins": {"OUT": [10, 5]}},
    {"name": "b", "size": [10, 10], "x": 100, "y": 50, "pins": {"IN": [0, 5], "OUT": [10, 5]}},
    {"name": "c", "size": [10, 10], "x": 200, "y": 0, "pins": {"IN": [0, 5]}}]}


def blocks():
    return floorplan.blocks_of(PLAN, "/nonexistent")


def test_a_wire_runs_pin_to_pin_in_manhattan_segments():
    wire = floorplan.wire_of({"net": "n", "pins": ["a.OUT", "b.IN"]}, blocks())
    assert wire["length_um"] == pytest.approx(90 + 50)


def test_a_chain_adds_its_segments_in_the_order_listed():
    forward = floorplan.wire_of({"net": "n", "pins": ["a.OUT", "b.IN", "c.IN"]}, blocks())
    assert forward["length_um"] == pytest.approx(140 + (100 + 50))
    other = floorplan.wire_of({"net": "n", "pins": ["a.OUT", "c.IN", "b.IN"]}, blocks())
    assert other["length_um"] == pytest.approx(190 + (100 + 50))


def test_the_load_is_metal3_area_and_fringe_over_the_length():
    wire = floorplan.wire_of({"net": "n", "pins": ["a.OUT", "b.IN"], "width": 0.3}, blocks())
    assert wire["load_ff"] == pytest.approx(140 * (12.37 * 0.3 + 2 * 40.99) / 1000, abs=0.05)
    wider = floorplan.wire_of({"net": "n", "pins": ["a.OUT", "b.IN"], "width": 3.0}, blocks())
    assert wider["load_ff"] > wire["load_ff"]


def test_an_unknown_pin_block_or_layer_fails():
    with pytest.raises(floorplan.FloorplanError, match="no pin"):
        floorplan.wire_of({"net": "n", "pins": ["a.IN", "b.IN"]}, blocks())
    with pytest.raises(floorplan.FloorplanError, match="no block"):
        floorplan.wire_of({"net": "n", "pins": ["z.IN", "b.IN"]}, blocks())
    with pytest.raises(floorplan.FloorplanError, match="no capacitance"):
        floorplan.wire_of({"net": "n", "pins": ["a.OUT", "b.IN"], "layer": "poly"}, blocks())
    with pytest.raises(floorplan.FloorplanError, match="fewer than two"):
        floorplan.wire_of({"net": "n", "pins": ["a.OUT"]}, blocks())


def test_a_drawn_block_without_its_gds_fails():
    plan = {"block": [{"name": "a", "cell": "nocell", "x": 0, "y": 0}]}
    with pytest.raises(floorplan.FloorplanError, match="no such file"):
        floorplan.blocks_of(plan, "/nonexistent")


def test_a_flipped_block_mirrors_its_pins_top_to_bottom():
    plan = {"block": [
        {"name": "a", "size": [10, 20], "x": 0, "y": 0, "pins": {"OUT": [10, 2]}},
        {"name": "b", "size": [10, 20], "x": 50, "y": 0, "flip": True, "pins": {"IN": [0, 2]}}]}
    wire = floorplan.wire_of({"net": "n", "pins": ["a.OUT", "b.IN"]}, floorplan.blocks_of(plan, "/nonexistent"))
    assert wire["length_um"] == pytest.approx(40 + 16)
