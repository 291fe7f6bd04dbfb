import copy
import json
from pathlib import Path

import pytest

from aubsize.layout import record
from aubsize.layout.record import RecordError

COMMITTED = Path(__file__).resolve().parent / "cases" / "comparator_layout.json"


@pytest.fixture(scope="module")
def drawn():
    return record.record()


def _write(folder, text):
    path = folder / "comparator_layout.json"
    path.write_text(text)
    return path


# THE DRAWING AGAINST ITS RECORD
def test_drawing_equals_its_record(drawn):
    changes = record.differences(record.read(COMMITTED), drawn)
    assert not changes, "the comparator drawing changed:\n" + "\n".join(changes)


def test_record_names_its_generator_and_pair(drawn):
    committed = record.read(COMMITTED)
    assert committed["generated_by"].startswith("python -m aubsize.layout.record")
    assert committed["pair"] == drawn["pair"]


def test_every_port_is_labelled(drawn):
    texts = {label["text"] for label in drawn["labels"]}
    assert texts == {"INP", "INN", "CLK", "OUTP", "OUTN", "VALID", "VDD", "VSS"}


# CHANGES THAT MUST SHOW
def test_label_moved_by_one_nanometre_shows(drawn):
    moved = copy.deepcopy(drawn)
    moved["labels"][0]["x_um"] = round(moved["labels"][0]["x_um"] + 0.001, 3)
    changes = record.differences(drawn, moved)
    assert len(changes) == 2
    assert "is gone" in changes[0] and "is new" in changes[1]


def test_box_grown_by_one_nanometre_shows(drawn):
    grown = copy.deepcopy(drawn)
    grown["bbox_um"][3] = round(grown["bbox_um"][3] + 0.001, 3)
    assert record.differences(drawn, grown) == [f"bounding box {drawn['bbox_um']} um is now {grown['bbox_um']} um"]


def test_label_drawn_twice_shows(drawn):
    doubled = copy.deepcopy(drawn)
    doubled["labels"].append(dict(doubled["labels"][0]))
    assert len(record.differences(drawn, doubled)) == 1
    assert len(record.differences(doubled, drawn)) == 1


# MISSING OR GARBLED RECORDS
def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no layout record"):
        record.read(tmp_path / "comparator_layout.json")


def test_record_that_is_not_json_fails(tmp_path):
    with pytest.raises(RecordError, match="is not JSON"):
        record.read(_write(tmp_path, '{"bbox_um": [0, 0, 1'))


@pytest.mark.parametrize("key", ["generated_by", "pair", "cell", "bbox_um", "labels"])
def test_record_without_a_field_fails(drawn, tmp_path, key):
    text = {k: v for k, v in drawn.items() if k != key}
    with pytest.raises(RecordError, match=f"has no {key}"):
        record.read(_write(tmp_path, json.dumps(text)))


def test_box_of_three_numbers_fails(drawn, tmp_path):
    with pytest.raises(RecordError, match="not four numbers"):
        record.read(_write(tmp_path, json.dumps(dict(drawn, bbox_um=drawn["bbox_um"][:3]))))


def test_label_without_a_position_fails(drawn, tmp_path):
    labels = copy.deepcopy(drawn["labels"])
    labels[-1]["y_um"] = "high"
    with pytest.raises(RecordError, match="garbled label"):
        record.read(_write(tmp_path, json.dumps(dict(drawn, labels=labels))))


def test_record_without_labels_fails(drawn, tmp_path):
    with pytest.raises(RecordError, match="lists no labels"):
        record.read(_write(tmp_path, json.dumps(dict(drawn, labels=[]))))
