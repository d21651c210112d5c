import pytest

from arquet import ROOT
from arquet.pending import PendingError, listed, rows


def test_committed_list_reads():
    found = rows()
    assert found and all(reason for reason in found.values())
    assert listed("study:critical_charge")
    assert not listed("miss:nokit")


@pytest.mark.parametrize("text, message", [
    ("miss:alone\n", "needs a key and a reason"),
    ("miss:one  first\nmiss:one  second\n", "listed twice"),
])
def test_garbled_list_fails(tmp_path, text, message):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(PendingError, match=message):
        rows(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="cannot read the pending list"):
        rows(tmp_path / "pending")


def test_blank_lines_are_no_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("\nmiss:one  a reason\n\n")
    assert rows(path) == {"miss:one": "a reason"}


@pytest.mark.parametrize("passed, text, code", [
    (True, "", 0),
    (False, "miss:cla8_path_ratio  the ratio misses\n", 0),
    (False, "miss:cla8_kit_path_ratio  another block\n", 1),
    (False, "", 1),
])
def test_block_timing_exit(tmp_path, passed, text, code):
    from arquet.cli import ratio_verdict

    path = tmp_path / "pending"
    path.write_text(text)
    assert ratio_verdict("cla8", passed, path) == code
