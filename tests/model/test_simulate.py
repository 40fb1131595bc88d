# Case reader and simulation runner

from pathlib import Path

import pytest

import cases
import simulate

CASES = Path(__file__).resolve().parents[1] / "cases" / "model"
TWO = ("named_cases", "da_exhaustive")


def test_named_cases_read():
    named = cases.read_named()
    assert len(named) == 30
    assert named[0][0] == "da_high_over_nine_after_low"
    assert named[0][1] == (cases.model.DA, 0x9A, 0x00, 0x00, 0, 0, 0)
    assert named[0][2] == (0x00, 1, None, None)


@pytest.mark.parametrize("name, says", [
    ("short_line.txt", "11 fields where a case has 12"),
    ("bad_byte.txt", "AG is not a byte in hex"),
    ("bad_flag.txt", "flag x is neither 0, 1 nor -"),
    ("bad_bit.txt", "input bit 2 is neither 0 nor 1"),
    ("unknown_op.txt", "unknown operation SUBB"),
    ("twice.txt", "case add_case is named twice"),
    ("empty.txt", "no case"),
    ("no_such_file.txt", "no such case file"),
])
def test_case_reader_refuses(name, says):
    with pytest.raises(cases.CaseError, match=says):
        cases.read_named(CASES / name)


@pytest.mark.parametrize("name", ["wrong_bus.txt", "wrong_flag.txt"])
def test_model_misses_a_wrong_expectation(name):
    (_, inputs, expected), = cases.read_named(CASES / name)
    assert not cases.matches(expected, cases.model.alu_out(*inputs))


def test_matches_skips_only_dashes():
    assert cases.matches((0x10, None, None, None), (0x10, 1, 0, 1))
    assert not cases.matches((0x10, 0, None, None), (0x10, 1, 0, 1))
    assert not cases.matches((0x10, None, None, None), ("xxxxxxxx", 0, 0, 0))


def test_add16_cases_hold_every_boundary():
    adds = cases.add16_seeded()
    assert len(adds) == cases.ADD16_CASES
    assert adds == cases.add16_seeded()
    carries = {(h, a + b > 0xFF) for a, b, h, _, _ in adds if a + b in (0xFF, 0x100)}
    assert carries == {(h, carry) for h in range(256) for carry in (False, True)}
    with pytest.raises(cases.CaseError):
        cases.add16_seeded(count=100)


def test_exhaustive_counts():
    assert sum(1 for _ in cases.addc_exhaustive()) == 131072
    assert sum(1 for _ in cases.da_exhaustive()) == 1024


def test_results_pass():
    assert simulate.read_results(CASES / "results_pass.xml", TWO) == {}


@pytest.mark.parametrize("name, failed", [
    ("results_fail.xml", {"da_exhaustive": "DA A exhaustive: 3 of 1024 cases wrong"}),
    ("results_fail_first.xml", {"named_cases": "named cases: 1 of 30 cases wrong"}),
    ("results_missing.xml", {"da_exhaustive": "not run"}),
    ("results_skipped.xml", {"da_exhaustive": "skipped"}),
])
def test_results_failed(name, failed):
    assert simulate.read_results(CASES / name, TWO) == failed


@pytest.mark.parametrize("name, says", [
    ("results_twice.xml", "named_cases reported twice"),
    ("results_cut.xml", "unreadable results"),
    ("no_such_results.xml", "no results"),
])
def test_results_refused(name, says):
    with pytest.raises(simulate.RunError, match=says):
        simulate.read_results(CASES / name, TWO)


def test_runner_refuses_unknown_netlist_and_missing_source(tmp_path):
    with pytest.raises(simulate.RunError, match="unknown netlist"):
        simulate.simulate("gates", folder=tmp_path)
    with pytest.raises(simulate.RunError, match="no such file"):
        simulate.simulate("test", folder=tmp_path, sources=[tmp_path / "missing.v"])


def test_main_refuses_unknown_test(capsys):
    with pytest.raises(SystemExit) as stop:
        simulate.main(["rtl", "--tests", "subb_exhaustive"])
    assert stop.value.code == 2


def test_unknown_bus_fails_every_case(tmp_path):
    failed = simulate.simulate("bus_x", tests=["named_cases"], folder=tmp_path,
                               sources=[CASES / "bus_x.v"])
    assert list(failed) == ["named_cases"]
    assert "30 of 30 cases wrong" in failed["named_cases"]
