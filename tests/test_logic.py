# ------------------------------------------------------------------
# test_logic.py  summaries and runs of the logic command
# ------------------------------------------------------------------

import pathlib
import shutil

import pytest

from umbcsa import logic, measure

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "logic"


def _text(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------
# Testbench summary
# ------------------------------------------------------------------

def test_bench_figures_of_a_clean_run():
    assert logic.bench_figures(_text("bench_pass.log")) == {"compares": 2450170, "checks": 91, "failures": 0}


def test_bench_figures_of_a_run_with_failures():
    assert logic.bench_figures(_text("bench_fail.log"))["failures"] == 3


@pytest.mark.parametrize("count", [2, 4])
def test_bench_figures_fail_when_the_count_and_the_listed_lines_differ(count):
    text = _text("bench_fail.log").replace("91 checks, 3 failures", f"91 checks, {count} failures")
    with pytest.raises(measure.MeasureError):
        logic.bench_figures(text)


@pytest.mark.parametrize("summary", [
    "",
    "sequencer_tb done: 2450170 compares, 91 checks, no failures",
    "sequencer_tb done: 2450170 compares, 91 checks",
    "sequencer_tb done: -1 compares, 91 checks, 0 failures",
    "sequencer_tb done: 0 compares, 91 checks, 0 failures",
    "sequencer_tb done: 2450170 compares, 0 checks, 0 failures",
    "sequencer_tb done: 2450170 compares, 91 checks, 0 failures\nsequencer_tb done: 2450170 compares, 91 checks, 0 failures",
])
def test_bench_figures_fail_on_a_missing_garbled_repeated_or_empty_summary(summary):
    text = _text("bench_pass.log").replace("sequencer_tb done: 2450170 compares, 91 checks, 0 failures", summary)
    with pytest.raises(measure.MeasureError):
        logic.bench_figures(text)


# ------------------------------------------------------------------
# Reset test summary
# ------------------------------------------------------------------

def test_reset_figures_of_a_clean_run():
    assert logic.reset_figures(_text("reset_pass.log")) == {
        "checks": 37420, "inj_pulses": 9, "hold_pulses": 19, "unknown_outputs": 0}


def test_reset_figures_of_a_run_with_unknown_outputs():
    assert logic.reset_figures(_text("reset_fail.log"))["unknown_outputs"] == 2


@pytest.mark.parametrize("count", [1, 3])
def test_reset_figures_fail_when_the_count_and_the_listed_lines_differ(count):
    text = _text("reset_fail.log").replace("2 unknown outputs", f"{count} unknown outputs")
    with pytest.raises(measure.MeasureError):
        logic.reset_figures(text)


@pytest.mark.parametrize("summary", [
    "",
    "sequencer_reset_tb done: 37420 checks, 9 inj pulses, 19 hold pulses, x unknown outputs",
    "sequencer_reset_tb done: 37420 checks, 0 unknown outputs",
    "sequencer_reset_tb done: 0 checks, 9 inj pulses, 19 hold pulses, 0 unknown outputs",
    "sequencer_reset_tb done: 37420 checks, 0 inj pulses, 19 hold pulses, 0 unknown outputs",
    "sequencer_reset_tb done: 37420 checks, 9 inj pulses, 0 hold pulses, 0 unknown outputs",
])
def test_reset_figures_fail_on_a_missing_garbled_or_idle_summary(summary):
    text = _text("reset_pass.log").replace(
        "sequencer_reset_tb done: 37420 checks, 9 inj pulses, 19 hold pulses, 0 unknown outputs", summary)
    with pytest.raises(measure.MeasureError):
        logic.reset_figures(text)


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def _icarus():
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("Icarus Verilog is not installed")


@pytest.mark.parametrize("top", ["broken_tb", "fatal_tb"])
def test_run_fails_on_a_compile_error_or_a_fatal_stop(tmp_path, top):
    _icarus()
    with pytest.raises(measure.MeasureError):
        logic.run(tmp_path, top, CASES / f"{top}.sv")


def test_run_of_a_bench_without_a_summary_gives_no_figures(tmp_path):
    _icarus()
    text = logic.run(tmp_path, "silent_tb", CASES / "silent_tb.sv")
    with pytest.raises(measure.MeasureError):
        logic.bench_figures(text)


def test_run_fails_on_a_missing_source(tmp_path):
    with pytest.raises(measure.MeasureError):
        logic.run(tmp_path, "absent_tb", CASES / "absent_tb.sv")


def test_command_fails_without_icarus(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1
