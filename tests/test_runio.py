import pytest

from meas.runio import MeasurementError, emit, read_table


def test_reads_columns(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" 0 1.5 0 -2\n 1e-9 2.5 1e-9 -3\n")
    table = read_table(path, 4)
    assert table.shape == (2, 4)
    assert table[1, 3] == -3


@pytest.mark.parametrize("text", ["", "0 1 2\n", "0 x 1 2\n", "0 nan 1 2\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "t.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(path, 4)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "none.dat", 2)


def test_emit_rejects_nan(capsys):
    emit("a_ps", 12.5)
    assert capsys.readouterr().out == "a_ps = 12.5\n"
    with pytest.raises(MeasurementError):
        emit("b_ps", float("nan"))
