# ---------------------------------------------------------------------------
# test_records.py  Gathering of the model records
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("collect", ROOT / "records" / "collect.py")
collect = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(collect)

HEADING = "rate,power_dbm,packets,misses,missed_ratio"


def write_record(folder, corner, rows, heading=HEADING):
    record = folder / "spec" / "sensitivity_curve" / corner / "model" / "record.csv"
    record.parent.mkdir(parents=True)
    record.write_text("\n".join([heading] + rows) + "\n")


def test_every_corner_in_order(tmp_path):
    write_record(tmp_path, "ff", ["0,-50,1000,3,0.003"])
    write_record(tmp_path, "tt", ["0,-50,1000,0,0", "0,-51,1000,2,0.002"])
    write_record(tmp_path, "ss", ["1,-48,1000,9,0.009"])
    target = tmp_path / "out.csv"
    collect.collect(tmp_path, "sensitivity_curve", target, "make sensitivity")
    lines = target.read_text().splitlines()
    assert lines[0].startswith("# Written by records/collect.py from `make sensitivity`")
    assert lines[3] == "corner," + HEADING
    assert lines[4:] == ["tt,0,-50,1000,0,0", "tt,0,-51,1000,2,0.002",
                         "ss,1,-48,1000,9,0.009", "ff,0,-50,1000,3,0.003"]


def test_missing_corner_fails(tmp_path):
    write_record(tmp_path, "tt", ["0,-50,1000,0,0"])
    write_record(tmp_path, "ss", ["0,-50,1000,0,0"])
    with pytest.raises(SystemExit):
        collect.collect(tmp_path, "sensitivity_curve", tmp_path / "out.csv", "make sensitivity")


def test_empty_or_mixed_records_fail(tmp_path):
    write_record(tmp_path, "tt", [])
    write_record(tmp_path, "ss", ["0,-50,1000,0,0"])
    write_record(tmp_path, "ff", ["0,-50,1000,0,0"])
    with pytest.raises(SystemExit):
        collect.collect(tmp_path, "sensitivity_curve", tmp_path / "out.csv", "make sensitivity")
    other = tmp_path / "other"
    write_record(other, "tt", ["0,-50,1000,0,0"])
    write_record(other, "ss", ["0,-50,1000,0,0"], heading="rate,packets")
    write_record(other, "ff", ["0,-50,1000,0,0"])
    with pytest.raises(SystemExit):
        collect.collect(other, "sensitivity_curve", other / "out.csv", "make sensitivity")
