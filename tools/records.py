# ------------------------------------------------------------------
# records.py  runs the recorded benches, writes doc/records.rst
# ------------------------------------------------------------------
"""make records: the runs of records/umbcsa_records.toml, then doc/records.rst.

The figures are copied from the line that signoff prints for each run, and
nothing here judges them. Named records run alone, and the others keep what
their last run left in build/records.
"""

import concurrent.futures
import dataclasses
import datetime
import json
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "records/umbcsa_records.toml"
OUTPUT = ROOT / "doc" / "records.rst"
RUNS = ROOT / "build" / "records"
AT_ONCE = 2

CORNERS = ["tt", "ss_cold", "ff_hot"]
TEMPERATURES = {"tt_minus40": -40, "tt_0": 0, "tt": 27, "tt_55": 55, "tt_85": 85}
LEAKAGES_NA = [0, 1, 2, 3, 4, 5]
DELAYS_US = [20, 40, 80]
PHASES_NS = [0, 25, 50, 75]
SCAN_OFFSETS = range(-4, 5)
TRIG_DELAYS_US = [0, 0.1, 0.2, 0.3, 0.4, 0.5]
CLOCK_US = 0.1
SWEEP_START_HZ = 10
FREQUENCIES = [("100hz", "100 Hz"), ("1khz", "1 kHz"), ("10khz", "10 kHz"), ("100khz", "100 kHz"), ("1mhz", "1 MHz")]

CORNER_TEXT = {
    "tt": "tt, 1.80 V, 27 C, typical passives",
    "ss_cold": "ss, 1.71 V, -40 C, high passives",
    "ff_hot": "ff, 1.89 V, 85 C, low passives",
    "tt_minus40": "tt, 1.80 V, -40 C, typical passives",
    "tt_0": "tt, 1.80 V, 0 C, typical passives",
    "tt_55": "tt, 1.80 V, 55 C, typical passives",
    "tt_85": "tt, 1.80 V, 85 C, typical passives",
}


class RecordsError(RuntimeError):
    """A run or a file that leaves a record incomplete."""


@dataclasses.dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    parameter: str = ""
    value: float = 0

    @property
    def name(self):
        if self.parameter:
            return f"{self.bench}-{self.corner}-{self.parameter}-{self.value:g}"
        return f"{self.bench}-{self.corner}"


# ------------------------------------------------------------------
# Records and their runs
# ------------------------------------------------------------------

RECORDS = {
    "supply": [Run("supply_sweep", corner) for corner in CORNERS],
    "leakage": [Run("leakage", corner, "leak_na", leakage) for corner in CORNERS for leakage in LEAKAGES_NA],
    "overload": [Run("overload", corner) for corner in CORNERS]
    + [Run("channel", corner) for corner in CORNERS]
    + [Run("overload_held", corner, "delay_us", delay) for corner in CORNERS for delay in DELAYS_US],
    "phases": [Run("phases", "ff_hot", "phase_ns", phase) for phase in PHASES_NS],
    "temperature": [Run(bench, corner) for corner in TEMPERATURES for bench in ("peaking", "channel", "enc")],
    "powerup": [Run("powerup", corner) for corner in CORNERS],
    "hold_scan": [Run("channel", corner) for corner in CORNERS],
    "trig_delay": [Run("trig_delay", "tt", "delay_us", delay) for delay in TRIG_DELAYS_US],
    "trim_change": [Run("trim_change", corner) for corner in CORNERS],
}


def scan_runs(results):
    """Test-mode runs about the hold count that each corner's channel run found."""
    runs = []
    for corner in CORNERS:
        found = [result for result in results if (result["bench"], result["corner"]) == ("channel", corner)]
        if len(found) != 1 or found[0]["failure"]:
            continue
        try:
            count = int(found[0]["figures"]["hold_count"])
        except (KeyError, ValueError):
            continue
        runs += [Run("hold_scan", corner, "count", count + offset) for offset in SCAN_OFFSETS
                 if 0 <= count + offset <= 63]
    return runs


# records whose later runs depend on the figures of their first ones
FOLLOWING = {"hold_scan": scan_runs}


# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------

def figures_of(line):
    """{name: text} from the part of signoff's line after the colon, or None if it is not a list of figures."""
    figures = {}
    for item in line.split(", "):
        match = re.fullmatch(r"([A-Za-z_]\w*)=(\S+)", item)
        if not match:
            return None
        figures[match[1]] = match[2]
    return figures


def simulate(record, run):
    folder = RUNS / record / run.name
    command = ["signoff", "sim", CONFIG, run.bench, "--corner", run.corner, "--out", str(folder), "-j", "1"]
    if run.parameter:
        command += ["--at", f"{run.parameter}={run.value:g}"]
    print(" ".join(command), flush=True)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (RUNS / record / f"{run.name}.log").write_text(done.stdout + done.stderr)

    result = {"bench": run.bench, "corner": run.corner, "parameter": run.parameter, "value": run.value,
              "seconds": round(seconds), "folder": str(folder.relative_to(ROOT)), "figures": {}, "failure": ""}
    pattern = re.compile(rf"{re.escape(run.bench)} {re.escape(run.corner)}(?: \S+=\S+)?: (.*)")
    lines = [match[1] for match in map(pattern.fullmatch, done.stdout.splitlines()) if match]
    if len(lines) != 1:
        result["failure"] = f"signoff printed {len(lines)} lines of figures (exit {done.returncode})"
        return result
    figures = figures_of(lines[0])
    if figures is None:
        result["failure"] = lines[0].split("; see ")[0]
        return result

    # signoff sim exits 1 when a row of the channel's configuration misses,
    # which is not a failed run here, so only a line of another kind is.
    other = [line for line in (done.stdout + done.stderr).splitlines()
             if line.strip() and not pattern.fullmatch(line) and not line.startswith(("row ", "Not a sign-off."))]
    if done.returncode != 0 and other:
        result["failure"] = f"signoff exited {done.returncode} after printing figures: {other[0]}"
    else:
        result["figures"] = figures
    return result


def run_records(names, command, stamp):
    for name in names:
        (RUNS / name).mkdir(parents=True, exist_ok=True)
    runs = {name: [] for name in names}
    jobs = [(name, run) for name in names for run in RECORDS[name]]
    with concurrent.futures.ThreadPoolExecutor(AT_ONCE) as pool:
        for (name, _), result in zip(jobs, pool.map(lambda job: simulate(*job), jobs)):
            runs[name].append(result)
        jobs = [(name, run) for name in names if name in FOLLOWING for run in FOLLOWING[name](runs[name])]
        for (name, _), result in zip(jobs, pool.map(lambda job: simulate(*job), jobs)):
            runs[name].append(result)
    for name in names:
        (RUNS / name / "record.json").write_text(json.dumps({"command": command, "stamp": stamp, "runs": runs[name]}, indent=1) + "\n")


# ------------------------------------------------------------------
# Reading a record
# ------------------------------------------------------------------

class Record:
    """The runs of one record as build/records/NAME/record.json holds them."""

    def __init__(self, name):
        path = RUNS / name / "record.json"
        self.name = name
        self.present = path.is_file()
        data = json.loads(path.read_text()) if self.present else {"command": "", "stamp": "", "runs": []}
        self.command = data["command"]
        self.stamp = data["stamp"]
        self.runs = data["runs"]
        self.missing = []

    def find(self, bench, corner, parameter="", value=0):
        for run in self.runs:
            if (run["bench"], run["corner"], run["parameter"]) == (bench, corner, parameter) and run["value"] == value:
                return run
        raise RecordsError(f"build/records/{self.name}/record.json holds no run of {bench} at {corner}")

    def get(self, bench, corner, parameter="", value=0):
        """The run, or None when the record holds none (a follow-up that was never made)."""
        try:
            return self.find(bench, corner, parameter, value)
        except RecordsError:
            return None

    def number(self, run, figure):
        """The figure as a float, or None after noting why it is not there."""
        if run["failure"]:
            return None
        text = run["figures"].get(figure)
        where = f"{run['bench']} at {run['corner']}" + (f", {run['parameter']} = {run['value']:g}" if run["parameter"] else "")
        try:
            return float(text)
        except (TypeError, ValueError):
            said = "was not printed" if text is None else f"was printed as {text}"
            self.missing.append(f"{figure} of {where} {said}")
            return None

    def cell(self, run, figure, digits=4, scale=1):
        value = self.number(run, figure)
        if value is not None:
            return significant(value * scale, digits)
        return "failed" if run["failure"] else "missing"

    def failures(self):
        lines = [f"{run['bench']} at {run['corner']}"
                 + (f", {run['parameter']} = {run['value']:g}" if run["parameter"] else "")
                 + f": {run['failure']} (see {run['folder']})"
                 for run in self.runs if run["failure"]]
        return list(dict.fromkeys(lines + self.missing))


# ------------------------------------------------------------------
# Document
# ------------------------------------------------------------------

def significant(value, digits):
    text = f"{value:#.{digits}g}"
    return text if "e" in text else text.rstrip(".")


def table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {entry}" for entry in line[1:]]
    return out + [""]


def corner_table(record, bench, columns, corner_width):
    """A table of one run of the bench at each of CORNERS; columns are (header, figure, digits, width)."""
    lines = [[corner, *[record.cell(record.find(bench, corner), figure, digits) for _, figure, digits, _ in columns]]
             for corner in CORNERS]
    return table(["Corner", *[header for header, *_ in columns]], lines,
                 [corner_width, *[width for *_, width in columns]])


def heading(number, title):
    text = f"{number} {title}"
    return [text, "=" * len(text), ""]


def stamp_text(record):
    seconds = sum(run["seconds"] for run in record.runs)
    failed = sum(1 for run in record.runs if run["failure"])
    return [f"The tables of this section come from `{record.command}` of {record.stamp},",
            f"{len(record.runs)} runs ({failed} failed) that took {seconds / 60:.1f} minutes of simulation in all.", ""]


def failure_list(record):
    found = record.failures()
    if not found:
        return ["Every run of this section ended normally and printed every figure.", ""]
    out = ["These runs failed or left a figure out, as signoff printed them.", ""]
    return out + [f"* {line}" for line in found] + [""]


def not_run(record):
    return [f"This record has not been run. build/records/{record.name}/record.json, which",
            f"`make records-{record.name}` writes, is not present, so no figure is given.", ""]


SUPPLIES = [("vdd", "vdd"), ("vdd_in", "vdd_in, detector on vdd_in"), ("vss", "vdd_in, detector on vss")]


def supply_section(record):
    text = heading(2, "Supply rejection")
    text += ["A sine of 1 mV was put on vdd, and then on vdd_in, at 10 Hz to 10 MHz, and out was",
             "read by ac analysis with the sample-and-hold in track mode. The output is referred to",
             "the input as the charge whose pulse peaks at the same amplitude at out. The ac magnitude",
             "in mV for 1 mV of supply is divided by the peak of out per fC, which the same run takes",
             "from a 100 fC pulse in a transient. The detector returns to vdd_in as the datasheet",
             "requires. A return to vss is modelled by an opposite ripple on the bench's zero-volt",
             "source in series with the detector, which holds its far plate still while vdd_in moves.", ""]
    if not record.present:
        return text + not_run(record)
    text += stamp_text(record)
    runs = {corner: record.find("supply_sweep", corner) for corner in CORNERS}

    text += ["The peak of out per fC and the shift of the output per mV of vdd_in are given below.",
             "The sample-and-hold tracks, so the shift at DC is also that of the held output.", ""]
    lines = [[corner, record.cell(run, "gain_mv_fc"), record.cell(run, "held_shift_dc_mv_mv", 3),
              record.cell(run, "held_shift_100khz_mv_mv", 3)] for corner, run in runs.items()]
    text += table(["Corner", "Peak of out (mV/fC)", "Shift at DC (mV/mV)", "Shift at 100 kHz (mV/mV)"], lines,
                  [14, 20, 20, 22])

    text += ["The equivalent input charge per mV of supply is given below in fC/mV, with the",
             "largest value of the sweep and its frequency.", ""]
    lines = []
    for corner, run in runs.items():
        for key, label in SUPPLIES:
            lines.append([corner, label, *[record.cell(run, f"{key}_{point}_fc_mv", 3) for point, _ in FREQUENCIES],
                          record.cell(run, f"{key}_worst_fc_mv", 3), record.cell(run, f"{key}_worst_hz", 3, 1e-3)])
    text += table(["Corner", "Supply and return", *[label for _, label in FREQUENCIES], "Largest", "At (kHz)"], lines,
                  [10, 18, 9, 9, 9, 9, 9, 9, 9])
    edge = {key: [corner for corner, run in runs.items() if record.number(run, f"{key}_worst_hz") == SWEEP_START_HZ]
            for key, _ in SUPPLIES}
    if edge["vdd_in"]:
        text += [f"With the detector on vdd_in the largest value of {', '.join(edge['vdd_in'])} lies at 10 Hz, the start",
                 "of the sweep, where the output follows vref, which is drawn from vdd_in. Its limit is",
                 "the shift at DC over the peak of out per fC.", ""]
    others = [f"{corner} ({key})" for key in ("vdd", "vss") for corner in edge[key]]
    if others:
        text += [f"The largest value of {', '.join(others)} lies at 10 Hz, the start of the sweep, so the",
                 "response may still rise below it.", ""]

    text += ["With the detector on vss, about 101 fC per mV is expected by hand from the detector",
             "and the input's other capacitance. A last sweep of the same run drives a current into",
             "the input, and the charge that flows into the input per mV of vdd_in is the output's",
             "supply response over the output per fC of a sine of charge at the same frequency.",
             "The figures at the frequency of the largest vss-return value are given below.", ""]
    lines = [[corner, record.cell(run, "vss_worst_hz", 3, 1e-3), record.cell(run, "vss_input_follow", 4),
              record.cell(run, "flow_vss_fc_mv", 4), record.cell(run, "flow_vdd_in_fc_mv", 3),
              record.cell(run, "ratio_at_worst", 4), record.cell(run, "vss_worst_fc_mv", 4)]
             for corner, run in runs.items()]
    text += table(["Corner", "At (kHz)", "Input ripple (mV/mV)", "Flow, vss return (fC/mV)",
                   "Flow, vdd_in return (fC/mV)", "Sine gain over pulse gain", "Referred, vss return (fC/mV)"],
                  lines, [10, 10, 14, 14, 14, 14, 14])
    values = [record.number(runs["tt"], figure) for figure in
              ("vss_worst_fc_mv", "flow_vss_fc_mv", "flow_vdd_in_fc_mv", "ratio_at_worst", "vss_worst_hz")]
    if None not in values:
        referred, flow, flow_vdd_in, ratio, frequency = values
        text += [f"At tt the charge that flows into the input is {significant(flow, 4)} fC per mV. It differs from the",
                 f"{significant(flow_vdd_in, 2)} fC per mV that flows with the detector on vdd_in by the charge of the 100 pF",
                 "detector on 1 mV, which is the hand figure, and the input's other capacitance and the",
                 f"CSA's loop gain leave only {significant(flow - 100, 2)} fC per mV beyond 100. The referred figure of",
                 f"{significant(referred, 4)} fC per mV is {significant(ratio, 3)} times the flow because the referral compares",
                 f"a sine with a pulse. Near {significant(frequency * 1e-3, 3)} kHz the CR-RC2 chain passes a sine with",
                 f"{significant(ratio, 3)} times the gain that it gives the peak of a pulse of the same charge (0.385",
                 "against 2/e^2 = 0.271, a ratio of 1.42, for three equal poles). The rest of the vss-return",
                 "figure therefore comes from the referral, and no charge beyond the hand figure flows.", ""]
    return text + failure_list(record)


def leakage_section(record):
    text = heading(3, "Detector leakage")
    text += ["The whole channel ran the events of the channel bench with the detector leakage",
             "set to each value in turn, one run each. The conversion gain is the held signal of",
             "100 fC over 100 fC, and the baseline is the held output with no charge. Each run",
             "sets its own hold delay from its tracked pulse, so a peak that moves across the middle",
             "of a clock period moves the hold by one period.", ""]
    if not record.present:
        return text + not_run(record)
    text += stamp_text(record)
    for figure, words in (("gain_mv_fc", "The conversion gain in mV/fC is given below."),
                          ("held_baseline_mv", "The held baseline in mV is given below."),
                          ("hold_count", "The hold delay that the tracked pulse gave, in clock periods, is given below.")):
        text += [words, ""]
        lines = [[f"{leakage} nA", *[record.cell(record.find("leakage", corner, "leak_na", leakage), figure, 5)
                                     for corner in CORNERS]] for leakage in LEAKAGES_NA]
        text += table(["Leakage", *CORNERS], lines, [16, 16, 16, 16])
    return text + failure_list(record)


def overload_section(record):
    text = heading(4, "Overload")
    text += ["A 100 fC pulse sets a band of 1 % of its shaper peak, and 1 pC follows 28 us later.",
             "The return time runs from the 1 pC pulse to the last instant at which the shaper",
             "output lies outside that band about its baseline before the pulse. The undershoot",
             "is the deepest point below the baseline after the 1 pC peak, in % of the 100 fC peak.", ""]
    if not record.present:
        return text + not_run(record)
    text += stamp_text(record)
    text += ["The return after 1 pC is given below.", ""]
    lines = []
    for corner in CORNERS:
        run = record.find("overload", corner)
        lines.append([corner, record.cell(run, "peak_100fc_mv"), record.cell(run, "peak_1pc_mv"),
                      record.cell(run, "return_us", 3), record.cell(run, "undershoot_pct", 3)])
    text += table(["Corner", "100 fC peak (mV)", "1 pC peak (mV)", "Return (us)", "Undershoot (%)"], lines,
                  [14, 16, 16, 14, 16])
    text += ["In the whole channel a 100 fC pulse was held at each delay after 1 pC, one run each,",
             "at the hold count that a tracked 100 fC pulse of the same run gave. The undisturbed",
             "signal is the channel bench's held 100 fC at the same corner. The difference is the",
             "held signal after 1 pC less the undisturbed one, in % of the latter.", ""]
    lines = []
    for corner in CORNERS:
        reference = record.number(record.find("channel", corner), "held_signal_mv")
        for delay in DELAYS_US:
            run = record.find("overload_held", corner, "delay_us", delay)
            late = record.number(run, "late_signal_mv")
            difference = significant((late - reference) / reference * 100, 3) if None not in (late, reference) else "none"
            lines.append([corner, f"{delay}", record.cell(run, "late_signal_mv"),
                          significant(reference, 4) if reference is not None else "none", difference])
    text += table(["Corner", "Delay (us)", "Held (mV)", "Undisturbed (mV)", "Difference (%)"], lines,
                  [14, 12, 14, 18, 16])
    return text + failure_list(record)


def phases_section(record):
    text = heading(5, "Clock phase of the charge")
    text += ["At ff_hot, where the pulse is shortest, the whole channel held 100 fC arriving at",
             "four phases after a rising clock edge, one run each. The start input moved with the",
             "charge and was still taken on the same clock edge, so the hold instant stayed where",
             "the tracked pulse put it and the pulse moved under it. The spread is the largest held",
             "signal less the smallest, also in % of the signal at phase 0.", ""]
    if not record.present:
        return text + not_run(record)
    text += stamp_text(record)
    text += ["The held signal and baseline at each phase are given below.", ""]
    runs = [record.find("phases", "ff_hot", "phase_ns", phase) for phase in PHASES_NS]
    lines = [["ff_hot", f"{phase}", record.cell(run, "held_signal_mv", 5), record.cell(run, "held_baseline_mv", 5),
              record.cell(run, "hold_after_charge_us", 4)] for phase, run in zip(PHASES_NS, runs)]
    text += table(["Corner", "Phase (ns)", "Held signal (mV)", "Held baseline (mV)", "Hold after charge (us)"],
                  lines, [12, 12, 18, 18, 20])
    signals = [record.number(run, "held_signal_mv") for run in runs]
    text += ["The spread over the four phases is given below.", ""]
    if None in signals:
        spread = ["ff_hot", "none", "none"]
    else:
        spread = ["ff_hot", significant(max(signals) - min(signals), 3),
                  significant((max(signals) - min(signals)) / signals[0] * 100, 3)]
    text += table(["Corner", "Spread (mV)", "Spread (%)"], [spread], [12, 16, 16])
    return text + failure_list(record)


def temperature_section(record):
    text = heading(6, "Temperature")
    text += ["The peaking, channel and ENC benches ran at five temperatures with tt transistors,",
             "1.80 V and typical passives. The peaking time is that of 100 fC at the shaper output,",
             "the conversion gain is the channel bench's held 100 fC, and the ENC is at 100 pF and 2 nA.", ""]
    if not record.present:
        return text + not_run(record)
    text += stamp_text(record)
    text += ["The figures at each temperature are given below.", ""]
    lines = [[f"{temperature}", corner, record.cell(record.find("peaking", corner), "tpeak_us"),
              record.cell(record.find("channel", corner), "gain_mv_fc"), record.cell(record.find("enc", corner), "enc_e")]
             for corner, temperature in TEMPERATURES.items()]
    text += table(["Temperature (C)", "Corner", "Peaking time (us)", "Conversion gain (mV/fC)", "ENC (e-)"], lines,
                  [16, 14, 18, 22, 14])
    return text + failure_list(record)


def corner_section(record, number, title, words, caption, bench, columns, corner_width):
    """A section of words and one table of the bench's run at each of CORNERS."""
    text = heading(number, title) + words + [""]
    if not record.present:
        return text + not_run(record)
    text += stamp_text(record) + [caption, ""]
    return text + corner_table(record, bench, columns, corner_width) + failure_list(record)


def powerup_section(record):
    return corner_section(
        record, 7, "Power-up",
        ["Both supplies ramp from 0 V over 100 us in the powerup bench. The input has settled",
         "when it stays within 1 % of its final level, and the shaper output when it stays",
         "within 1 mV of its own. Both times count from the end of the ramp."],
        "The settling times are given below.", "powerup",
        [("Input settled (ms)", "settle_ms", 3, 20), ("Shaper settled (ms)", "shaper_settle_ms", 3, 20),
         ("Input level (V)", "input_final_v", 4, 18)], 14)


def hold_scan_section(record):
    text = heading(8, "Hold delay scan")
    text += ["A tester sets hold_dly on each die by running the test mode at each count near the",
             "peak and keeping the count of the largest held value. The record runs that procedure",
             "from rest, one run for each count from four below to four above the count that the",
             "channel bench finds from its tracked 100 fC pulse at the same corner. test_en starts",
             "the test on the counting edge, where the injection plate steps by 0.5 V (100 fC",
             "nominal). The held signal is the held output less the tracked output before the test,",
             "so the pedestal of the hold switch is in every count alike.", ""]
    if not record.present:
        return text + not_run(record)
    text += stamp_text(record)

    summary, details = [], []
    for corner in CORNERS:
        channel = record.find("channel", corner)
        bench_count = record.number(channel, "hold_count")
        scans = [run for run in record.runs if (run["bench"], run["corner"]) == ("hold_scan", corner)]
        scans.sort(key=lambda run: run["value"])
        signals = [(run["value"], record.number(run, "signal_mv")) for run in scans]
        complete = bool(signals) and None not in [signal for _, signal in signals]
        best = max(signals, key=lambda item: item[1]) if complete else None
        if best is None:
            found, same, vertex = "none", "none", "none"
        else:
            found = f"{best[0]:g}"
            same = "yes" if bench_count is not None and best[0] == bench_count else "no"
            vertex = parabola_vertex(signals, best[0])
        summary.append([corner, record.cell(channel, "hold_count", 2), record.cell(channel, "peak_after_us", 4),
                        found, vertex, same])
        for count, signal in signals:
            below = significant((best[1] - signal) / best[1] * 100, 3) if best and signal is not None else "none"
            details.append([corner, f"{count:g}", significant(signal, 5) if signal is not None else "failed", below])

    text += ["The count that the scan keeps is given below against the channel bench's count.", ""]
    text += ["The channel bench's charge arrives on the counting edge, so its tracked peak and the",
             "peak of the scan are both timed from that edge. The peak of the scan is the vertex of",
             "a parabola through the largest held signal and its two neighbours.", ""]
    text += table(["Corner", "Channel bench count", "Tracked peak (us)", "Scan count", "Scan peak (us)",
                   "Same count"], summary, [12, 16, 16, 12, 16, 12])
    same = [line[0] for line in summary if line[-1] == "yes"]
    other = [f"{line[0]} ({line[3]} against {line[1]})" for line in summary if line[-1] == "no"]
    if same:
        text += [f"The scan lands on the channel bench's count at {', '.join(same)}."]
    if other:
        text += [f"It keeps another count at {', '.join(other)}."]
    text += ["", "The held test signal at each count is given below, with its shortfall from the",
             "largest of its corner.", ""]
    text += table(["Corner", "hold_dly", "Held signal (mV)", "Below the largest (%)"], details, [12, 12, 18, 20])
    return text + failure_list(record)


def parabola_vertex(signals, count):
    """Vertex of the parabola through the signal at count and its neighbours, in us after the counting edge, or "none" at an end of the scan."""
    values = dict(signals)
    if count - 1 not in values or count + 1 not in values:
        return "none"
    low, middle, high = values[count - 1], values[count], values[count + 1]
    curvature = low - 2 * middle + high
    if curvature >= 0:
        return "none"
    return significant((count + (low - high) / (2 * curvature)) * CLOCK_US, 4)


def trig_delay_section(record):
    text = heading(9, "Trigger delay")
    text += ["In a self-triggered system trig follows the charge by the delay of the discriminator.",
             "At tt the whole channel held 100 fC with trig raised 0 to 0.5 us after the charge, one",
             "run each. The counting edge comes 0.291 us after trig, so each run sets hold_dly to the",
             "count whose hold meets the peak of its tracked 100 fC pulse for a trig at the charge.",
             "The held signal is then given in % of the held signal at zero delay.", ""]
    if not record.present:
        return text + not_run(record)
    text += stamp_text(record)
    runs = [record.find("trig_delay", "tt", "delay_us", delay) for delay in TRIG_DELAYS_US]
    reference = record.number(runs[0], "held_signal_mv")
    lines = []
    for delay, run in zip(TRIG_DELAYS_US, runs):
        signal = record.number(run, "held_signal_mv")
        share = significant(signal / reference * 100, 4) if None not in (signal, reference) else "none"
        lines.append([f"{delay:g}", record.cell(run, "self_count", 2), record.cell(run, "hold_after_charge_us", 4),
                      record.cell(run, "held_signal_mv", 5), share])
    text += ["The held signal at each delay is given below.", ""]
    text += table(["Delay (us)", "hold_dly", "Hold after charge (us)", "Held signal (mV)", "Of zero delay (%)"],
                  lines, [12, 10, 20, 18, 18])
    first = runs[0]
    counts = [record.number(first, name) for name in ("bench_count", "self_count", "peak_after_us")]
    if None not in counts:
        text += [f"The tracked peak comes {significant(counts[2], 4)} us after the charge. The channel bench's count is",
                 f"{counts[0]:g}, and the count for a trig at the charge is {counts[1]:g}.", ""]
    return text + failure_list(record)


def trim_change_section(record):
    return corner_section(
        record, 10, "Change of the peaking-time code",
        ["Both supplies ramp from 0 V over 100 us with tau_trim at 3'b000, the shortest peaking",
         "time, and the sample-and-hold tracks into 2 pF. At 6 ms every code bit rises to 1",
         "(3'b111, the longest). A second run powers up at 3'b111. The settling time counts from",
         "the code change to the last instant at which out lies more than 1 mV from the level",
         "that the run ends at, and the power-up times count from the end of the ramp to the",
         "same 1 mV. The step is capped at 0.2 us, which sets the resolution of each time."],
        "The level of out and the times are given below.", "trim_change",
        [("Power-up at 3'b000 (us)", "powerup_code0_us", 4, 16), ("Level change at the switch (mV)", "change_mv", 3, 18),
         ("Settled after the switch (us)", "settle_us", 3, 18), ("Power-up at 3'b111 (us)", "powerup_code7_us", 4, 16),
         ("Level at 3'b111 (V)", "powerup_code7_v", 4, 16)], 12)


SECTIONS = {"supply": supply_section, "leakage": leakage_section, "overload": overload_section,
            "phases": phases_section, "temperature": temperature_section, "powerup": powerup_section,
            "hold_scan": hold_scan_section, "trig_delay": trig_delay_section,
            "trim_change": trim_change_section}


def write():
    text = [
        ".. Generated by tools/records.py (make records) from the runs named in each section. Do not edit.",
        "",
        "=================================",
        "umbcsa channel, recorded runs",
        "=================================",
        "",
        *heading(1, "Conditions"),
        "These records describe the channel beyond the rows of the specification. Every",
        f"figure comes from one `signoff sim {CONFIG}` run of one bench at one corner,",
        "with mismatch off, on the netlists that signoff/umbcsa.toml lists (every leaf",
        "from the capacitance-only extraction of its layout). No figure is",
        "judged against a limit. A run that failed, or a figure that a run did not print,",
        "shows as failed or missing in its table and is listed after it.",
        "",
        "The corners used are given below.",
        "",
        *table(["Corner", "Conditions"], [[name, words] for name, words in CORNER_TEXT.items()], [16, 40]),
    ]
    failed = {}
    for name, section in SECTIONS.items():
        record = Record(name)
        text += section(record)
        failed[name] = len(record.failures())
    OUTPUT.write_text("\n".join(text).rstrip() + "\n")
    return failed


def main():
    names = sys.argv[1:] or list(RECORDS)
    unknown = [name for name in names if name not in RECORDS]
    if unknown:
        print(f"records: no record named {', '.join(unknown)}; the records are {', '.join(RECORDS)}", file=sys.stderr)
        return 2
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    version = subprocess.run(["signoff", "--version"], capture_output=True, text=True).stdout.strip()
    if not commit or not version:
        print("records: git or signoff gave no version", file=sys.stderr)
        return 1
    stamp = f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d} on commit {commit} ({version})"
    command = " ".join(["tools/records.py", *sys.argv[1:]])
    run_records(names, command, stamp)
    try:
        failed = write()
    except RecordsError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    failed = {name: count for name, count in failed.items() if name in names and count}
    for name, count in failed.items():
        print(f"records: {count} runs or figures of {name} failed; doc/records.rst lists them", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
