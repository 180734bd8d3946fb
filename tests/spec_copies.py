"""Edited copies of the specification"""
from pathlib import Path

SPEC = Path(__file__).resolve().parents[1] / "spec" / "ota.toml"


def edited(tmp_path, old, new, name="spec.toml"):
    """A copy of the project's specification with one line changed."""
    text = SPEC.read_text()
    assert text.count(old) == 1, old
    target = tmp_path / name
    target.write_text(text.replace(old, new))
    return target
