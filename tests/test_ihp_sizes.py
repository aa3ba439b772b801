"""IHP sizes held whole against the sizer."""

import difflib
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "design" / "ihp" / "ctle.sizes.toml"
BUILT = ROOT / "build" / "sizer_ihp" / "ctle.sizes.toml"


def difference(committed: Path, built: Path) -> str:
    """Unified diff of two files, empty only when they are equal byte for byte."""
    old, new = committed.read_bytes(), built.read_bytes()
    if old == new:
        return ""
    lines = difflib.unified_diff(old.decode(errors="replace").splitlines(keepends=True),
                                 new.decode(errors="replace").splitlines(keepends=True),
                                 fromfile=str(committed), tofile=str(built))
    return "".join(lines) or f"{committed} and {built} differ in bytes that no line of a diff shows\n"


def with_width(text: str, device: str, width: str) -> str:
    section = re.compile(rf"(\[device\.{device}\]\n(?:[^\[\n][^\n]*\n)*?w = )[^\n]+")
    changed, count = section.subn(lambda match: match[1] + width, text)
    assert count == 1, f"no single width of {device} in the sizes file"
    return changed


def test_the_committed_ihp_sizes_are_the_sizers():
    # Remove the last run's file first, so that a sizer that writes nothing can't pass on it.
    BUILT.unlink(missing_ok=True)
    command = [sys.executable, "-m", "tayfin", "size", "--kit", "ihp", "--out", str(BUILT.relative_to(ROOT))]
    print("running", " ".join(command[1:]))
    run = subprocess.run(command, cwd=ROOT)
    assert run.returncode == 0, f"the sizer exited {run.returncode}"
    assert BUILT.is_file(), f"the sizer wrote no {BUILT}"

    # compare the whole file
    found = difference(COMMITTED, BUILT)
    if found:
        print(found)
    assert not found, f"{COMMITTED.relative_to(ROOT)} is not the sizer's; renew it from {BUILT.relative_to(ROOT)}"


def test_a_wider_m1_is_told_apart(tmp_path):
    text = COMMITTED.read_text()
    assert re.search(r"\[device\.M1\]\n[^\[]*?\nw = 4\.5\n", text), "the committed M1 is not 4.5 um wide"
    copy = tmp_path / "ctle.sizes.toml"
    copy.write_text(with_width(text, "M1", "9.0"))
    found = difference(COMMITTED, copy)
    print(found)
    assert "-w = 4.5\n" in found and "+w = 9.0\n" in found
    assert found.count("\n-w = ") == 1


def test_an_equal_copy_is_no_miss(tmp_path):
    copy = tmp_path / "ctle.sizes.toml"
    copy.write_bytes(COMMITTED.read_bytes())
    assert difference(COMMITTED, copy) == ""


@pytest.mark.parametrize("tail", [b"", b"\n", b" "])
def test_a_change_past_the_last_line_is_a_miss(tmp_path, tail):
    # a dropped last newline, an added blank line or a trailing space
    copy = tmp_path / "ctle.sizes.toml"
    data = COMMITTED.read_bytes()
    copy.write_bytes(data[:-1] if not tail else data + tail)
    assert difference(COMMITTED, copy) != ""


def test_a_missing_built_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        difference(COMMITTED, tmp_path / "ctle.sizes.toml")
