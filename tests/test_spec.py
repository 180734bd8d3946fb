"""Specification reader: missing tables and the fixed section"""
import re
import tomllib
from pathlib import Path

import pytest

from reiterativesizer.spec import SpecError, load as load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "ota.toml"
TEXT = SPEC.read_text()


def written(tmp_path, text, name="spec.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def without_table(text, table):
    """The specification without one table; for fixed, without every [fixed.*] table, which come last."""
    if table == "fixed":
        return text[:text.index("[fixed.")]
    start = text.index(f"[{table}]\n")
    found = re.compile(r"^[\[#]", re.M).search(text, start + 1)
    return text[:start] + text[found.start() if found else len(text):]


def test_the_committed_specification_reads_as_a_copy(tmp_path):
    spec = load_spec(written(tmp_path, TEXT))
    print(f"{len(spec['fixed'])} fixed elements, tail units {spec['tail']['units']}")
    assert spec["input"] == {"gm_id": 16.0, "l": 1.0} and spec["fixed"]["start_load"]["kind"] == "device"


@pytest.mark.parametrize("table", ["input", "margin", "fixed"])
def test_a_missing_table_fails_naming_it(tmp_path, table):
    text = without_table(TEXT, table)
    assert set(tomllib.loads(text)) == set(tomllib.loads(TEXT)) - {table}
    assert load_spec(written(tmp_path, TEXT, "whole.toml"))[table]
    path = written(tmp_path, text)
    with pytest.raises(SpecError, match=rf"spec.toml: {table}: missing table") as err:
        load_spec(path)
    print(err.value)


ELEMENT = '\n[fixed.{kind}.extra]\nmodel = "nfet_01v8"\nw = 1.0\nl = 1.0\nnf = 1\n'


def test_a_fixed_section_of_an_unknown_kind_fails(tmp_path):
    spec = load_spec(written(tmp_path, TEXT + ELEMENT.format(kind="device")))
    assert spec["fixed"]["extra"] == {"model": "nfet_01v8", "w": 1.0, "l": 1.0, "nf": 1, "kind": "device"}
    path = written(tmp_path, TEXT + ELEMENT.format(kind="transistor"))
    message = r"^fixed\.transistor: unknown key, expected one of device, resistor, capacitor$"
    with pytest.raises(SpecError, match=message) as err:
        load_spec(path)
    print(err.value)


@pytest.mark.parametrize("header", ["[fixed.device.start_load]\n", "[fixed.capacitor.cc]\n"])
def test_units_on_a_fixed_element_other_than_a_resistor_fails(tmp_path, header):
    assert TEXT.count(header) == 1
    resistor = '\n[fixed.resistor.extra]\nmodel = "res_high_po_1p41"\nl = 10.0\nunits = 2\n'
    spec = load_spec(written(tmp_path, TEXT + resistor))
    assert spec["fixed"]["extra"]["units"] == 2
    name = header.strip("[]\n")
    path = written(tmp_path, TEXT.replace(header, header + "units = 2\n"))
    with pytest.raises(SpecError, match=rf"^{re.escape(name)}\.units: unknown key$") as err:
        load_spec(path)
    print(err.value)
