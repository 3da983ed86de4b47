import pytest

from conftest import assert_failure, parse_results, run_measure

FALLBACK = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"


def test_no_fallback(tmp_path):
    assert parse_results(run_measure(tmp_path, "fallback")) == {"fallback_ops": 0}


def test_two_fallbacks(tmp_path):
    log = "Note: No compatibility mode selected!\n" + FALLBACK + "vout_op_v = 1.2\n" + FALLBACK
    assert parse_results(run_measure(tmp_path, "fallback", log=log)) == {"fallback_ops": 2}


def test_fallback_that_failed(tmp_path):
    log = "Note: Transient op started\nError: Transient op failed, timestep too small\n"
    assert_failure(run_measure(tmp_path, "fallback", log=log), "1 transient operating points started, 0 finished")


@pytest.mark.parametrize("log, message", [(None, "no simulator log"), ("\n \n", "is empty")])
def test_missing_or_empty_log(tmp_path, log, message):
    assert_failure(run_measure(tmp_path, "fallback", log=log), message)

