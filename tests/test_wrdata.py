# Shared wrdata reader
import pytest

from benches import wrdata


class OwnError(Exception):
    pass


def write(path, text):
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    print("wrdata: read named columns")
    path = write(tmp_path / "a.txt", "frequency v(out) v(in)\n1e6 2.5 -1\n2e6 1.25 -2\n")
    columns = wrdata.read_columns(path)
    assert list(columns) == ["frequency", "v(out)", "v(in)"]
    assert columns["v(out)"].tolist() == [2.5, 1.25]
    assert columns["v(in)"].tolist() == [-1.0, -2.0]


def test_repeated_name_keeps_first(tmp_path):
    print("wrdata: a repeated name keeps its first column")
    path = write(tmp_path / "a.txt", "time x x\n0 1 2\n1 3 4\n")
    assert wrdata.read_columns(path)["x"].tolist() == [1.0, 3.0]


def test_table_skips_names_and_checks_width(tmp_path):
    print("wrdata: a table of three columns")
    path = write(tmp_path / "a.txt", "time a b\n0 1 2\n1e-9 3 4\n")
    assert wrdata.read_table(path, 3).tolist() == [[0, 1, 2], [1e-9, 3, 4]]
    with pytest.raises(OwnError, match="2 columns, expected 3"):
        wrdata.read_table(write(tmp_path / "b.txt", "0 1 2\n1 3\n"), 3, OwnError)


@pytest.mark.parametrize("text, message", [
    ("", "no vector names"),
    ("1 2\n3 4\n", "no vector names"),
    ("time a\n", "empty"),
    ("time a\n0 1\n1 x\n", "garbled"),
    ("time a\n0 1\n1 2 3\n", "garbled"),
    ("time a\n0 nan\n", "garbled"),
])
def test_garbled_named_file_fails(tmp_path, text, message):
    print(f"wrdata: garbled file, expect '{message}'")
    with pytest.raises(OwnError, match=message):
        wrdata.read_named(write(tmp_path / "a.txt", text), OwnError)


def test_missing_file_fails(tmp_path):
    print("wrdata: missing file")
    with pytest.raises(wrdata.WrdataError, match="no such file"):
        wrdata.read_columns(tmp_path / "none.txt")
    with pytest.raises(wrdata.WrdataError, match="no such file"):
        wrdata.read_table(tmp_path / "none.txt", 2)


def test_time_running_backwards_fails(tmp_path):
    print("wrdata: time runs backwards")
    with pytest.raises(wrdata.WrdataError, match="backwards"):
        wrdata.read_table(write(tmp_path / "a.txt", "0 1\n2 1\n1 1\n"), 2)
