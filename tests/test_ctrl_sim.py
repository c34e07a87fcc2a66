import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ctrl_sim  # noqa: E402

LOCK = ("LOCK tt | power-up, range 0 | code 33 | f0 1.2771 MHz | expected 1.2668 MHz (carrier +1.35 %) "
        "| error +0.81 % | step 1.84 %")


def log(summary, *lines):
    return "\n".join([*lines, summary, "ocobpf_tune_tb.sv:40: $finish called at 1643700300 (1ps)"]) + "\n"


def test_known_answer():
    text = log("ctrl_sim summary: corner=tt checks=102 failures=0 unknown_outputs=0", LOCK)
    assert ctrl_sim.parse_log(text, "tt") == {"checks": 102, "failures": 0, "unknown_outputs": 0}


def test_failures_and_unknowns_are_counted():
    text = log("ctrl_sim summary: corner=ss_hot checks=102 failures=2 unknown_outputs=7",
               "FAIL ss_hot 88.1 us: locked f0 is more than a code step away",
               "FAIL ss_hot 90.0 us: result not held",
               *[f"UNKNOWN ss_hot {n}.0 us: unknown output" for n in range(5)])
    assert ctrl_sim.parse_log(text, "ss_hot") == {"checks": 102, "failures": 2, "unknown_outputs": 7}


def test_corners_add_up_in_either_order():
    first = {"checks": 100, "failures": 0, "unknown_outputs": 3}
    second = {"checks": 102, "failures": 2, "unknown_outputs": 0}
    expected = {"checks": 202, "failures": 2, "unknown_outputs": 3}
    assert ctrl_sim.combine([first, second]) == expected
    assert ctrl_sim.combine([second, first]) == expected


def test_missing_summary_fails():
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(LOCK + "\n", "tt")


def test_empty_log_fails():
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log("", "tt")


def test_garbled_summary_fails():
    text = log("ctrl_sim summary: corner=tt checks=102 failures=x unknown_outputs=0")
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(text, "tt")


def test_cut_summary_fails():
    text = log("ctrl_sim summary: corner=tt checks=102 failures=0")
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(text, "tt")


def test_two_summaries_fail():
    summary = "ctrl_sim summary: corner=tt checks=102 failures=0 unknown_outputs=0"
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(log(summary, summary), "tt")


def test_timeout_fails_even_with_a_clean_summary():
    text = log("ctrl_sim summary: corner=tt checks=40 failures=0 unknown_outputs=0",
               "ctrl_sim timeout at 2500 us")
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(text, "tt")


def test_summary_of_another_corner_fails():
    text = log("ctrl_sim summary: corner=ff_cold checks=102 failures=0 unknown_outputs=0")
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(text, "tt")


def test_no_checks_fails():
    text = log("ctrl_sim summary: corner=tt checks=0 failures=0 unknown_outputs=0")
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(text, "tt")


def test_failure_lines_must_match_the_count():
    text = log("ctrl_sim summary: corner=tt checks=102 failures=0 unknown_outputs=0",
               "FAIL tt 88.1 us: expected done, got fail at code 63")
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(text, "tt")


def test_unknown_lines_must_match_the_count():
    text = log("ctrl_sim summary: corner=tt checks=102 failures=0 unknown_outputs=0",
               "UNKNOWN tt 0.125 us: unknown output")
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(text, "tt")


def test_missing_model_fails(tmp_path):
    assert ctrl_sim.main(["--out", str(tmp_path), "--model", str(tmp_path / "none.sv")]) == 1


def test_missing_parameter_file_fails(tmp_path):
    (tmp_path / "params").mkdir()
    for corner in ("tt", "ss_hot", "ss_cold"):
        (tmp_path / "params" / f"{corner}.txt").write_text("")
    model = tmp_path / "model.sv"
    model.write_text("module ocobpf_biquad; endmodule\n")
    assert ctrl_sim.main(["--out", str(tmp_path / "run"), "--model", str(model),
                          "--params", str(tmp_path / "params")]) == 1


def test_model_that_does_not_compile_fails(tmp_path):
    (tmp_path / "params").mkdir()
    for corner in ctrl_sim.CORNERS:
        (tmp_path / "params" / f"{corner}.txt").write_text("")
    model = tmp_path / "model.sv"
    model.write_text("module ocobpf_biquad (\n")
    assert ctrl_sim.main(["--out", str(tmp_path / "run"), "--model", str(model),
                          "--params", str(tmp_path / "params")]) == 1
