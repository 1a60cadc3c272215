from pathlib import Path

import pytest

FAULTS = Path(__file__).parent / "faults"
CASES = Path(__file__).parent / "cases" / "faults"
HEADER_LINES = 5


def says_deliberate(path):
    """True if the patch's opening lines, before its first ---/diff line, call it a deliberate test bug."""
    opening = []
    for line in path.read_text().splitlines()[:HEADER_LINES]:
        if line.startswith(("---", "diff ")):
            break
        opening.append(line)
    return "deliberate test bug" in " ".join(opening).lower()


def test_the_fault_folder_holds_patches():
    assert sorted(FAULTS.glob("*.patch"))


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.name)
def test_every_fault_patch_says_it_is_a_deliberate_test_bug(patch):
    assert says_deliberate(patch), f"{patch}: the first lines do not say it is a deliberate test bug"


def test_a_patch_without_its_header_fails():
    assert not says_deliberate(CASES / "strike_wrong_sign_no_header.patch")


def test_an_empty_patch_fails(tmp_path):
    empty = tmp_path / "empty.patch"
    empty.write_text("")
    assert not says_deliberate(empty)


def test_a_header_after_the_diff_starts_fails(tmp_path):
    late = tmp_path / "late.patch"
    late.write_text("--- a/x.py\n+++ b/x.py\nDeliberate test bug: too late\n")
    assert not says_deliberate(late)
