import pytest

from conftest import CASES
from rivaq.waveform import MeasurementError, column, read_table


def test_reads_columns_by_name():
    table = read_table(CASES / "table_good.txt")
    assert list(column(table, "v(out_hi)")) == [0.25, 0.26, 0.27]
    assert column(table, "time")[1] == 1e-9


@pytest.mark.parametrize("name", ["table_short_row.txt", "table_garbled.txt", "table_time_backwards.txt", "absent.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasurementError):
        read_table(CASES / name)


def test_missing_column_fails():
    with pytest.raises(MeasurementError):
        column(read_table(CASES / "table_good.txt"), "v(trig)")
