import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ctrl_sim  # noqa: E402

CASES_DIR = Path(__file__).resolve().parent / "cases"

LOCK = ("LOCK tt | power-up, range 0 | code 38 | f0 1.2875 MHz | expected 1.2625 MHz (carrier +1.00 %) "
        "| error +1.99 % | step 2.19 %")


def log(summary, *lines):
    return "\n".join([*lines, summary, "rtl/ocobpf_tune_tb.sv:36: $finish called at 1054625300 (1ps)"]) + "\n"


def summary(corner="tt", cases="restarts", checks=66, failures=0, unknowns=0):
    return (f"ctrl_sim summary: corner={corner} cases={cases} checks={checks} failures={failures} "
            f"unknown_outputs={unknowns}")


# known answers

def test_clean_log():
    text = log(summary(), LOCK)
    assert ctrl_sim.parse_log(text, "tt", "restarts") == {"checks": 66, "failures": 0,
                                                          "unknown_outputs": 0}


def test_clean_log_of_a_run():
    text = (CASES_DIR / "ctrl_sim_ff_cold_strobe.log").read_text()
    assert ctrl_sim.parse_log(text, "ff_cold", "strobe") == {"checks": 45, "failures": 0,
                                                             "unknown_outputs": 0}


def test_log_of_the_mid_code_fault():
    text = (CASES_DIR / "ctrl_sim_ff_cold_strobe_mid_code_start.log").read_text()
    assert ctrl_sim.parse_log(text, "ff_cold", "strobe") == {"checks": 35, "failures": 23,
                                                             "unknown_outputs": 0}


def test_failures_and_unknowns_are_counted():
    text = log(summary("ss_hot", "strobe", 45, 2, 7),
               "FAIL ss_hot 88.1 us: locked f0 is more than a code step away",
               "FAIL ss_hot 90.0 us: result not held",
               *[f"UNKNOWN ss_hot {n}.0 us: unknown output" for n in range(5)])
    assert ctrl_sim.parse_log(text, "ss_hot", "strobe") == {"checks": 45, "failures": 2,
                                                            "unknown_outputs": 7}


def test_runs_add_up_in_either_order():
    first = {"checks": 66, "failures": 0, "unknown_outputs": 3}
    second = {"checks": 45, "failures": 2, "unknown_outputs": 0}
    expected = {"checks": 111, "failures": 2, "unknown_outputs": 3}
    assert ctrl_sim.combine([first, second]) == expected
    assert ctrl_sim.combine([second, first]) == expected


# a summary that disagrees with its own lines

def test_failure_count_twice_the_lines_fails():
    text = log(summary(failures=4), "FAIL tt 1.0 us: a", "FAIL tt 2.0 us: b")
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(text, "tt", "restarts")


def test_failure_count_half_the_lines_fails():
    text = log(summary(failures=1), "FAIL tt 1.0 us: a", "FAIL tt 2.0 us: b")
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(text, "tt", "restarts")


def test_failure_line_under_a_clean_summary_fails():
    text = log(summary(), "FAIL tt 88.1 us: expected done, got fail at code 63")
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(text, "tt", "restarts")


def test_unknown_line_under_a_clean_summary_fails():
    text = log(summary(), "UNKNOWN tt 0.125 us: unknown output")
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(text, "tt", "restarts")


def test_unknown_count_without_its_lines_fails():
    text = log(summary(unknowns=2), "UNKNOWN tt 0.125 us: unknown output")
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(text, "tt", "restarts")


# time-out

def test_timeout_fails_even_with_a_clean_summary():
    text = log(summary(checks=40), "ctrl_sim timeout at 1500 us")
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(text, "tt", "restarts")


# missing or garbled input

def test_missing_summary_fails():
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(LOCK + "\n", "tt", "restarts")


def test_empty_log_fails():
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log("", "tt", "restarts")


def test_garbled_summary_fails():
    text = log(summary().replace("failures=0", "failures=x"))
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(text, "tt", "restarts")


def test_cut_summary_fails():
    text = log(summary().rsplit(" ", 1)[0])
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(text, "tt", "restarts")


def test_cut_log_of_a_run_fails():
    lines = (CASES_DIR / "ctrl_sim_ff_cold_strobe.log").read_text().splitlines()
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log("\n".join(lines[:-2]), "ff_cold", "strobe")


def test_two_summaries_fail():
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(log(summary(), summary()), "tt", "restarts")


def test_summary_of_another_corner_fails():
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(log(summary(corner="ff_cold")), "tt", "restarts")


def test_summary_of_other_cases_fails():
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(log(summary(cases="strobe")), "tt", "restarts")


def test_no_checks_fails():
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.parse_log(log(summary(checks=0)), "tt", "restarts")


# missing files and tools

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


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert ctrl_sim.main(["--out", str(tmp_path / "run")]) == 1
