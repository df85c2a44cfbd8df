# Known-answer tests of the finger merge

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def params(fields):
    return dict(item.split("=", 1) for item in fields[6:])


def test_swapped_fingers_merge_with_areas_per_net():
    merged = merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines(True))
    rows = devices(merged)
    assert len(rows) == 3
    first = params(rows[0])
    assert rows[0][1:5] == ["d", "g", "s", "b"]
    assert first["ng"] == "2"
    assert float(first["w"]) == pytest.approx(3.4e-6)
    # drain net d holds X0's ad and X1's as, source net s the rest
    assert float(first["ad"]) == pytest.approx(8e-12)
    assert float(first["as"]) == pytest.approx(8e-12)
    assert float(first["pd"]) == pytest.approx(10e-6)
    assert float(first["ps"]) == pytest.approx(10e-6)


def test_other_width_and_other_lines_are_kept():
    merged = merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines(True))
    rows = devices(merged)
    assert "ng" not in params(rows[1])
    assert float(params(rows[1])["w"]) == pytest.approx(3.4e-6)
    assert rows[2][4] == "rppd"
    assert "C0 d s 1f" in merged


def test_value_without_equals_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X0 d g s b sg13_lv_nmos w=1u l=0.18u junk\n"])


def test_bad_number_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X0 d g s b sg13_lv_nmos ad=1q w=1u l=0.18u\n"])


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(Path(merge_fingers.__file__)),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
