import numpy as np
import pytest

from gertune.plot import read_table


def write(tmp_path, text):
    path = tmp_path / "record.csv"
    path.write_text(text)
    return path


def test_table_skips_comments_and_keeps_blanks(tmp_path):
    path = write(tmp_path, "# written by a make target\ncode,fc\n0,60.5\n1,\n")
    table = read_table(path, ("code", "fc"))
    assert table["code"].tolist() == [0, 1]
    assert table["fc"][0] == 60.5
    assert np.isnan(table["fc"][1])


def test_table_missing_column_fails(tmp_path):
    path = write(tmp_path, "code,fc\n0,60.5\n")
    with pytest.raises(ValueError, match="temp_c"):
        read_table(path, ("code", "temp_c"))


def test_table_garbled_value_fails(tmp_path):
    path = write(tmp_path, "code,fc\n0,sixty\n")
    with pytest.raises(ValueError):
        read_table(path, ("code", "fc"))


def test_table_without_rows_fails(tmp_path):
    with pytest.raises(ValueError, match="no rows"):
        read_table(write(tmp_path, "# nothing\n"), ("code",))


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_table(tmp_path / "absent.csv", ("code",))
