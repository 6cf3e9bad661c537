import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))
import crossings  # noqa: E402

NAMES = [corner["name"] for corner in crossings.load_crossings()]


def run_folder(tmp_path, settle):
    """A make crossings folder where settle printed the given value at each crossing."""
    (tmp_path / "commit.txt").write_text("abc1234\n")
    (tmp_path / "time.txt").write_text("wall_s 600\ncpu_s 6000\n")
    for bench, _jobs, _extra in crossings.run.BENCHES:
        (tmp_path / f"{bench}.log").write_text("")
    lines, records = [], ["row,where,value,unit,netlist"]
    for name, value in zip(NAMES, settle):
        if value is None:
            lines.append(f"settle {name}: the command of bench settle exited with 1: see command.log")
            continue
        lines.append(f"settle {name}: p_compare=0.3, settle_lsb={value}")
        records.append(f"dac_settle,{name},{value},LSB,schematic")
    lines.append(f"comparator {NAMES[0]} dcm=0.0: offset_mv=-0.0244, decision_ns=21.5, handover_ns=18.25")
    (tmp_path / "settle.log").write_text("\n".join(lines) + "\nrow dac_settle, met: 0.05 LSB\n")
    (tmp_path / "comparator.log").write_text(lines[-1] + "\n")
    (tmp_path / "settle" / "spec").mkdir(parents=True)
    (tmp_path / "settle" / "spec" / "values.csv").write_text("\n".join(records) + "\n")
    return tmp_path


def settle_row(text):
    return next(line for line in text.splitlines() if line.startswith("| dac_settle |"))


def test_values_and_misses(tmp_path):
    settle = [0.05, 0.3] + [0.06] * (len(NAMES) - 2)
    folder = run_folder(tmp_path, settle)
    misses, failures = crossings.write(folder, tmp_path / "out.md")
    text = (tmp_path / "out.md").read_text()
    row = settle_row(text)
    assert "| 0.05 | 0.3 missed |" in row
    assert "at most 0.25 LSB" in row
    assert f"dac_settle at {NAMES[1]}: 0.3 against at most 0.25 LSB" in misses
    assert not any(NAMES[0] in miss and "dac_settle" in miss for miss in misses)
    assert "| -0.0244 |" in text
    assert "abc1234" in text
    assert not failures


def test_failed_run_is_shown(tmp_path):
    settle = [None] + [0.05] * (len(NAMES) - 1)
    folder = run_folder(tmp_path, settle)
    misses, failures = crossings.write(folder, tmp_path / "out.md")
    assert settle_row((tmp_path / "out.md").read_text()).split("|")[3].strip() == "failed"
    assert ("settle", NAMES[0]) in failures
    assert f"dac_settle at {NAMES[0]}: failed" in misses


def test_missing_log_fails(tmp_path):
    folder = run_folder(tmp_path, [0.05] * len(NAMES))
    (folder / "frames.log").unlink()
    with pytest.raises(crossings.CrossingsError):
        crossings.write(folder, tmp_path / "out.md")


def test_garbled_values_fail(tmp_path):
    folder = run_folder(tmp_path, [0.05] * len(NAMES))
    (folder / "settle" / "spec" / "values.csv").write_text("row,where,value\ndac_settle,sf,abc\n")
    with pytest.raises(crossings.CrossingsError):
        crossings.write(folder, tmp_path / "out.md")


def test_missing_commit_fails(tmp_path):
    folder = run_folder(tmp_path, [0.05] * len(NAMES))
    (folder / "commit.txt").unlink()
    with pytest.raises(OSError):
        crossings.write(folder, tmp_path / "out.md")


@pytest.mark.parametrize("row, value, verdict", [
    ({"max": 1.0}, 0.5, "met"), ({"max": 1.0}, 1.5, "missed"),
    ({"min": 57.0}, 59.0, "met"), ({"min": 57.0}, 56.0, "missed"),
    ({"max": 1.0}, float("nan"), "missed"),
])
def test_judge(row, value, verdict):
    assert crossings.judge(row, value) == verdict
