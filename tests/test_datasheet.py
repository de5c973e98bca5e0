import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "benches" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def test_source_names_the_extracted_leaves():
    row = {"figure": "step.settle_ns"}
    assert datasheet.source_of(row, [("tt", 4.4, "configured")]) == \
        "transistors (schematic parents with every leaf extracted)"
    assert datasheet.source_of({"figure": "model.sfdr_db"}, [("tt", 61.0, "configured")]) == \
        "model (block runs: schematic parents with every leaf extracted)"


def test_a_schematic_leaf_is_said():
    text = datasheet.source_of({"figure": "static.ifs_ma"}, [("tt", 4.0, "schematic")])
    assert "some leaves schematic" in text


def test_an_unknown_netlist_is_refused():
    with pytest.raises(SystemExit):
        datasheet.source_of({"figure": "static.ifs_ma"}, [("tt", 4.0, "rc")])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_both_orders(order):
    values = [("tt", 4.39, "configured"), ("ss_hot", 4.49, "configured")][::order]
    assert datasheet.worst_of({"max": 2.5}, values)[0] == "ss_hot"
    assert datasheet.worst_of({"min": 2.5}, values)[0] == "tt"


def test_a_worst_outside_its_limit_is_missed():
    assert datasheet.missed({"max": 2.5}, ("ss_hot", 4.49, "configured"))
    assert not datasheet.missed({"max": 2.5}, ("ss_hot", 2.23, "configured"))
    assert datasheet.missed({"min": 55}, ("tt", 54.9, "configured"))
    assert not datasheet.missed({"min": 3.88, "max": 4.12}, ("tt", 4.0, "configured"))
    assert not datasheet.missed({}, None)
