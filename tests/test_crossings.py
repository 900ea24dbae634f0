import importlib.util
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "crossings"
spec = importlib.util.spec_from_file_location("crossings", Path(__file__).parents[1] / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def record(tmp_path, logs):
    for name, source in logs.items():
        shutil.copy(CASES / source, tmp_path / f"{name}.log")
    output = tmp_path / "crossings.rst"
    crossings.main([str(tmp_path), str(output), "--config", str(CASES / "crossings.toml")])
    return output.read_text()


def entries(text, row):
    """The entries of one row of the generated list-table."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"   * - {row}:"))
    found = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        found.append(line[len("     - "):])
    return found


def test_marks_pass_miss_and_failed_to_run(tmp_path):
    text = record(tmp_path, {"cold": "cold.log", "hot": "hot.log"})
    assert entries(text, "pm_core") == ["at least 45 deg", "72.4 pass", "88.7 pass"]
    assert entries(text, "refp_settle") == ["at most 500 ns", "999.02 (rng=1) miss", "failed to run [1]_, rng=0 gave 180.5"]
    assert "In this run 2 entries pass, 1 miss and 1 failed to run." in text
    assert ".. [1] 1 of 2 runs gave no value: at hot rng=1, ngspice had not finished after 30 minutes" in text


def test_the_columns_follow_the_corners_not_the_logs(tmp_path):
    # the same figures on swapped logs land under the other crossing
    text = record(tmp_path, {"cold": "hot.log", "hot": "cold.log"})
    assert entries(text, "pm_core") == ["at least 45 deg", "88.7 pass", "72.4 pass"]


def test_a_crossing_without_a_log_is_listed_as_not_run(tmp_path):
    text = record(tmp_path, {"cold": "cold.log"})
    assert entries(text, "pm_core")[2] == "not run"
    assert "No run was recorded at hot." in text


def test_no_logs_or_a_garbled_log_fail(tmp_path):
    with pytest.raises(SystemExit):
        record(tmp_path, {})
    with pytest.raises(SystemExit):
        record(tmp_path, {"cold": "garbled.log", "hot": "hot.log"})
