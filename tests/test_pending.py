import pytest

from poplin import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_project_rows_are_read(tmp_path):
    rows = pending.read_rows(write(tmp_path, "# open\nspec:cell:FAx1_ASAP7_75t_R  not characterised yet\n"))
    assert rows == [("spec:cell:FAx1_ASAP7_75t_R", "not characterised yet")]
    assert pending.accuracy_rows(rows) == []


@pytest.mark.parametrize("key", [
    "poplin:reference:tt/plain", "poplin:goals:kit_median_error_tt_plain_pct", "spec:kit_median:R/tt",
    "spec:unseen:NAND3xp33_ASAP7_75t_R", "spec:part:timed_path", "spec:scalar:x", "spec:series:x",
])
def test_accuracy_rows_are_found(tmp_path, key):
    rows = pending.read_rows(write(tmp_path, f"{key}  three word reason\n"))
    assert pending.accuracy_rows(rows) == rows


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.read_rows(write(tmp_path, "spec:cell:FAx1_ASAP7_75t_R  later\n"))


def test_garbled_key_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.read_rows(write(tmp_path, "FAx1 is not built yet\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.read_rows(tmp_path / "pending")


def test_project_list_holds_no_accuracy_row():
    assert pending.accuracy_rows(pending.read_rows("signoff/pending")) == []
