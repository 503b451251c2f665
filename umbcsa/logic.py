# ------------------------------------------------------------------
# logic.py  sequencer testbench and reset test under Icarus
# ------------------------------------------------------------------
"""The logic bench's command: both testbenches of the sequencer are compiled and run, and their summaries printed as figures."""

import contextlib
import os
import pathlib
import re
import subprocess
import sys
import tempfile

from .measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "sequencer.sv"
BENCHES = {
    "sequencer_tb":       ROOT / "rtl" / "tb" / "sequencer_tb.sv",
    "sequencer_reset_tb": ROOT / "rtl" / "tb" / "sequencer_reset_tb.sv",
}
TIMEOUT_S = 1800
SHOWN = 20

BENCH_SUMMARY = re.compile(r"sequencer_tb done: (\d+) compares, (\d+) checks, (\d+) failures")
RESET_SUMMARY = re.compile(r"sequencer_reset_tb done: (\d+) checks, (\d+) inj pulses, (\d+) hold pulses, (\d+) unknown outputs")


# ------------------------------------------------------------------
# Summaries
# ------------------------------------------------------------------

def _summary(text, top, pattern):
    """The numbers of the one summary line of a testbench; a missing, repeated or garbled one fails."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(f"{top} done:")]
    if not lines:
        raise MeasureError(f"{top} printed no summary line")
    if len(lines) > 1:
        raise MeasureError(f"{top} printed {len(lines)} summary lines")
    match = pattern.fullmatch(lines[0])
    if not match:
        raise MeasureError(f"the summary line of {top} can't be read: {lines[0]!r}")
    return [int(number) for number in match.groups()]


def bench_figures(text):
    """compares, checks and failures of sequencer_tb, whose count must equal its FAIL lines."""
    compares, checks, failures = _summary(text, "sequencer_tb", BENCH_SUMMARY)
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if listed != failures:
        raise MeasureError(f"sequencer_tb counts {failures} failures but lists {listed}")
    if compares == 0 or checks == 0:
        raise MeasureError(f"sequencer_tb made {compares} compares and {checks} checks, so it tested nothing")
    return {"compares": compares, "checks": checks, "failures": failures}


def reset_figures(text):
    """checks, pulses and unknown outputs of sequencer_reset_tb, whose count must equal its UNKNOWN lines."""
    checks, inj_pulses, hold_pulses, unknowns = _summary(text, "sequencer_reset_tb", RESET_SUMMARY)
    listed = sum(1 for line in text.splitlines() if line.startswith("UNKNOWN "))
    if listed != unknowns:
        raise MeasureError(f"sequencer_reset_tb counts {unknowns} unknown outputs but lists {listed}")
    if checks == 0:
        raise MeasureError("sequencer_reset_tb made no check")
    # without a sequence in each mode the test has not driven the outputs
    if inj_pulses == 0 or hold_pulses == 0:
        raise MeasureError(f"sequencer_reset_tb saw {inj_pulses} inj and {hold_pulses} hold pulses, so it ran no sequence in one of the modes")
    return {"checks": checks, "inj_pulses": inj_pulses, "hold_pulses": hold_pulses, "unknown_outputs": unknowns}


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def _call(command, folder, what):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{what} did not finish in {TIMEOUT_S} s") from None


def run(folder, top, source):
    """Compile one testbench with the design and run it; returns its output, and fails on any error."""
    folder = pathlib.Path(folder)
    for path in (source, DESIGN):
        if not pathlib.Path(path).is_file():
            raise MeasureError(f"there is no file {path}")
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"

    built = _call(["iverilog", "-g2012", "-s", top, "-o", str(image), str(source), str(DESIGN)], folder, f"the compile of {top}")
    (folder / f"{top}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not image.is_file():
        raise MeasureError(f"the compile of {top} failed (exit code {built.returncode}); see {folder / top}.compile.log")

    done = _call(["vvp", "-n", str(image)], folder, f"the run of {top}")
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise MeasureError(f"the run of {top} failed (exit code {done.returncode}); see {log}")
    error = re.search(r"(?m)^(ERROR|FATAL|Error|Fatal)\b.*$", text)
    if error:
        raise MeasureError(f"the run of {top} reports {error[0]!r}; see {log}")
    return text


def main():
    try:
        with contextlib.ExitStack() as stack:
            if os.environ.get("SIGNOFF_DIR"):
                folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            else:
                folder = pathlib.Path(stack.enter_context(tempfile.TemporaryDirectory(prefix="logic_")))
            bench_text = run(folder, "sequencer_tb", BENCHES["sequencer_tb"])
            reset_text = run(folder, "sequencer_reset_tb", BENCHES["sequencer_reset_tb"])
            bench = bench_figures(bench_text)
            reset = reset_figures(reset_text)
            listed = [line for line in (bench_text + reset_text).splitlines() if line.startswith(("FAIL ", "UNKNOWN "))]
            for line in listed[:SHOWN]:
                print(line, file=sys.stderr)
            if len(listed) > SHOWN:
                print(f"... {len(listed) - SHOWN} more in the logs", file=sys.stderr)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"compares = {bench['compares']}")
    print(f"checks = {bench['checks']}")
    print(f"failures = {bench['failures']}")
    print(f"reset_checks = {reset['checks']}")
    print(f"reset_inj_pulses = {reset['inj_pulses']}")
    print(f"reset_hold_pulses = {reset['hold_pulses']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
