"""Tests of the model bench's reading of the model's output and its error exit."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
import paisa_model as model  # noqa: E402


def test_printed_values():
    text = "cal_cycles = 117\ncode = 9\n"
    assert model.printed(text, "code") == 9
    with pytest.raises(model.ModelError):
        model.printed(text, "tone_hz")
    with pytest.raises(ValueError):
        model.printed("code = nine\n", "code")


def test_bench_exits_1_on_a_missing_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.bench(model.main, "paisa_model") == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
