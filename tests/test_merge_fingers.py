# Known-answer tests of the finger merge

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(merge_fingers.__file__)


def merged_case():
    return merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines(True))


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def run_script(source, target):
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    print(f"  exit {result.returncode}: {(result.stdout + result.stderr).strip()}")
    return result


# Merging

def test_swapped_fingers_merge_into_copies():
    print("two inner fingers, one turned round, become X0 with m=2 in X0's orientation")
    rows = devices(merged_case())
    assert rows[0] == "X0 d g s b sg13_lv_nmos ad=0.323p pd=2.08u as=0.5p ps=3u w=1.7u l=0.18u pre_layout=0 m=2".split()
    assert not any(row[0] == "X1" for row in rows)


def test_other_junctions_and_widths_stay_apart():
    print("the end finger, whose drain is larger, and the wider device stay single devices")
    rows = {row[0]: row for row in devices(merged_case())}
    lines = (CASES / "fingers.spice").read_text().splitlines()
    for name in ("X2", "X3"):
        original = next(line for line in lines if line.startswith(name + " "))
        assert rows[name] == original.split()
    assert sorted(rows) == ["X0", "X2", "X3", "X4"]


def test_other_lines_kept_in_place():
    print("comments, the resistor, the capacitor and the subcircuit lines are copied unchanged, in order")
    merged = merged_case()
    kept = [line for line in merged if not line.startswith("X") or " rppd " in line]
    original = [line for line in (CASES / "fingers.spice").read_text().splitlines() if not line.startswith("X") or " rppd " in line]
    assert kept == original
    assert merged.index("X4 d s b rppd w=1u l=2u") > merged.index(next(line for line in merged if line.startswith("X3 ")))


def test_script_counts(tmp_path):
    print("the script merges the case's four MOS fingers into three devices")
    result = run_script(CASES / "fingers.spice", tmp_path / "merged.spice")
    assert result.returncode == 0
    assert "4 MOS fingers into 3 devices" in result.stdout
    text = (tmp_path / "merged.spice").read_text().splitlines()
    assert text[0].startswith("* Written by scripts/merge_fingers.py")
    assert text[1:] == merged_case()


# Broken input

@pytest.mark.parametrize("line, reason", [
    ("X0 d g s b sg13_lv_nmos w=1u l=0.18u junk", "without a value"),
    ("X0 d g s b sg13_lv_nmos ad=1q w=1u l=0.18u", "unknown scale suffix"),
    ("X0 d g s b sg13_lv_nmos ad=p1 w=1u l=0.18u", "not a number"),
    ("X0 d g s b sg13_lv_nmos l=0.18u", "has no w"),
    ("X0 d g s b sg13_lv_nmos w=1u l=0.18u ng=2", "already a multi-finger"),
    ("X0 d g s b sg13_lv_nmos w=1u l=0.18u m=2", "already a multi-finger"),
])
def test_garbled_finger_fails(line, reason):
    print(f"{line!r} must fail")
    with pytest.raises(merge_fingers.MergeError, match=reason):
        merge_fingers.merge([line + "\n"])


def test_missing_file_fails(tmp_path):
    print("a missing extraction must fail and write nothing")
    result = run_script(tmp_path / "none.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_file_without_subcircuit_fails(tmp_path):
    print("an extraction without a subcircuit must fail and write nothing")
    (tmp_path / "empty.spice").write_text("* nothing extracted\n")
    result = run_script(tmp_path / "empty.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_garbled_file_fails(tmp_path):
    print("an extraction with a garbled finger must fail and write nothing")
    text = (CASES / "fingers.spice").read_text().replace("w=3.4u", "w=3.4x")
    (tmp_path / "garbled.spice").write_text(text)
    result = run_script(tmp_path / "garbled.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "3.4x" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_mos_line_with_too_few_fields_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X0 d g s sg13_lv_nmos w=1.7u l=0.18u\n"])
