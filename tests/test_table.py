import pytest

from conftest import CASES
from measure.table import read_columns


def test_garbled_row_fails():
    with pytest.raises(ValueError):
        read_columns(CASES / "reads_garbled.txt", 3)


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        read_columns(CASES / "no_such_file.txt", 2)


def test_too_few_columns_fail():
    with pytest.raises(ValueError):
        read_columns(CASES / "cells_checker.txt", 4)
