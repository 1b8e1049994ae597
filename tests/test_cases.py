import pytest

from dapcdc.cases import COLUMNS, judge, read_cases
from dapcdc.measure import MeasureError


def write(path, rows):
    path.write_text(",".join(COLUMNS) + "\n" + "".join(row + "\n" for row in rows))
    return path


def test_project_cases_read():
    cases = read_cases()
    assert {case["corner"] for case in cases} == {"tt", "slow", "fast"}
    assert any(case["expect"] == "err" for case in cases)


def test_garbled_row_fails(tmp_path):
    path = write(tmp_path / "cases.csv", ["a,tt,one,10,10,1,value"])
    with pytest.raises(MeasureError):
        read_cases(path)


def test_bad_expect_fails(tmp_path):
    path = write(tmp_path / "cases.csv", ["a,tt,1.0,10,10,1,maybe"])
    with pytest.raises(MeasureError):
        read_cases(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_cases(tmp_path / "none.csv")


def test_judge_value():
    case = {"expect": "value", "cx_pf": 1.0}
    # 2 pF x 311 / 622 = 1.000 pF
    assert judge(case, (1.0, 280, 902, 591, 0)) is None
    # 2 pF x 321 / 622 = 1.032 pF, 32 fF high
    assert judge(case, (1.0, 280, 902, 601, 0)) == "+32.2 fF"
    assert judge(case, (1.0, 280, 902, 581, 0)) == "-32.2 fF"
    assert judge(case, (1.0, 0, 0, 0, 1)) == "ERR"


def test_judge_error_expected():
    case = {"expect": "err", "cx_pf": 1e6}
    assert judge(case, (1e6, 0, 0, 0, 1)) is None
    assert judge(case, (1e6, 280, 902, 591, 0)) == "no ERR"
