# =============================================================================
# test_logic_bench.py    parser of the edern_ctrl testbench logs
# =============================================================================
import pytest

from edern.logic_bench import BENCHES, RTL, BenchError, parse_log, summarize
from edern.spice import ROOT

CASES = ("search_t16_2p00", "code0_kept", "run_levels")

LOG = """\
case search_t16_2p00 PASS runs=1000 cal_fail=0 outside=0 timeouts=0 residual_min=0.0000 residual_max=0.0250 residual_mean=0.0029
case code0_kept FAIL runs=40 wrong=2 cal_fail=0 ended_at_0=38 ended_at_1=2
case run_levels PASS runs=8 bits=96 level_errors=0 first_valid_us=33.29
end of bench
edern_ctrl_tb.sv:451: $finish called at 91197765625 (1ps)
"""

HEALTH_CASES = ("rct_39", "silent_loop", "jitter_40ns")

HEALTH_LOG = """\
case rct_39 PASS run_first=1124 run_length=39 fail_bit=1162 test=rct ready_bit=1024 ready_fall_bit=1162 valids=1161
case silent_loop FAIL fail_bit=none test=none first_block_hits=0 ready_bit=none valids=80
case jitter_40ns PASS blocks=3124 hits_min=13 hits_median=28 fail_bit=none
end of bench
"""

RESET_LOG = """\
case reset_en_low PASS unknowns=0
case reset_release FAIL unknowns=3
end of bench
"""


def test_known_log_gives_known_results():
    results = parse_log(LOG, CASES)
    assert results["search_t16_2p00"] == (True, {
        "runs": "1000", "cal_fail": "0", "outside": "0", "timeouts": "0",
        "residual_min": "0.0000", "residual_max": "0.0250", "residual_mean": "0.0029"})
    assert results["code0_kept"][0] is False
    assert results["code0_kept"][1]["ended_at_1"] == "2"


def test_failed_case_and_unknowns_are_counted():
    results = parse_log(LOG, CASES)
    results.update(parse_log(RESET_LOG, ("reset_en_low", "reset_release")))
    assert summarize(results) == (2, 3)


def test_all_passing_gives_zero():
    log = LOG.replace("code0_kept FAIL", "code0_kept PASS")
    results = parse_log(log, CASES)
    results.update(parse_log(RESET_LOG.replace("FAIL unknowns=3", "PASS unknowns=0"),
                             ("reset_en_low", "reset_release")))
    assert summarize(results) == (0, 0)


def test_missing_case_fails():
    log = "\n".join(line for line in LOG.splitlines() if "run_levels" not in line)
    with pytest.raises(BenchError, match="run_levels"):
        parse_log(log, CASES)


def test_garbled_case_line_fails():
    log = LOG.replace("case code0_kept FAIL runs=40", "case code0_kept FAILED runs = 40")
    with pytest.raises(BenchError, match="unparsed"):
        parse_log(log, CASES)


def test_repeated_case_fails():
    log = LOG.replace("end of bench", "case run_levels PASS runs=8\nend of bench")
    with pytest.raises(BenchError, match="twice"):
        parse_log(log, CASES)


def test_log_cut_short_fails():
    with pytest.raises(BenchError, match="end line"):
        parse_log(LOG.replace("end of bench", ""), CASES)


def test_empty_log_fails():
    with pytest.raises(BenchError):
        parse_log("", CASES)


def test_reset_case_without_count_fails():
    results = parse_log(RESET_LOG.replace("unknowns=3", "bits=3"), ("reset_en_low", "reset_release"))
    with pytest.raises(BenchError, match="unknowns"):
        summarize(results)


def test_every_case_has_a_unique_name():
    names = [name for _, expected in BENCHES.values() for name in expected]
    assert len(names) == len(set(names))


def test_health_log_gives_known_results():
    results = parse_log(HEALTH_LOG, HEALTH_CASES)
    assert results["rct_39"][1]["fail_bit"] == "1162"
    assert results["silent_loop"] == (False, {
        "fail_bit": "none", "test": "none", "first_block_hits": "0", "ready_bit": "none", "valids": "80"})
    assert results["jitter_40ns"][0] is True


def test_health_case_missing_fails():
    log = HEALTH_LOG.replace("case jitter_40ns PASS", "case jitter_40ns_extra PASS")
    with pytest.raises(BenchError, match="no result for jitter_40ns"):
        parse_log(log, HEALTH_CASES)


def test_every_source_exists():
    for path in RTL + tuple(source for sources, _ in BENCHES.values() for source in sources):
        assert (ROOT / path).is_file(), path
