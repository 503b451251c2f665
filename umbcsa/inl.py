# ------------------------------------------------------------------
# inl.py  INL of the held output, one ngspice run per charge
# ------------------------------------------------------------------
"""The inl bench's command: a tracked run finds the peak, then each charge is held in a run of its own.

The co-simulated sequencer can't restart within one ngspice run, so every
charge gets its own ngspice process from the operating point. signoff gives
the models and parameters of the corner in $SIGNOFF_HEADER and the cells in
$SIGNOFF_NETLIST; the runs are written into $SIGNOFF_DIR.
"""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

from . import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "inl_charge.sp"
KIT = re.compile(r"/libs\.tech/|/sky130_fd_pr/|/libs\.ref/")
ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector")
START_S = 2.351e-6
PERIOD_S = 100e-9
READ_S = 8.5e-6
TRACK_FC = 100
CHARGES_FC = (0, 50, 100, 150, 200, 250, 300)
WORKERS = 2


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def flatten(path, parents=()):
    """The deck with the project's .include files written in and $ROOT filled in; the kit's stay as they are."""
    path = pathlib.Path(path).resolve()
    if path in parents:
        raise measure.MeasureError(f"{path} includes itself")
    if not path.is_file():
        raise measure.MeasureError(f"there is no file {path}")
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not KIT.search(match[1]):
            lines += flatten(path.parent / match[1], (*parents, path)).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines)


def deck(text, header, netlist, settings):
    """A runnable deck: the template's title, the corner's header and cells, the template, and the run's parameters."""
    title, _, body = text.partition("\n")
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    values = " ".join(f"{name} = {value}" for name, value in settings.items())
    parameters = [f".param {values}"] if settings else []
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body, *parameters, ".end", ""])


def bits(count):
    return {f"hdb{bit}": (count >> bit) & 1 for bit in range(6)}


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def simulate(folder, name, text, may_fail=()):
    """Run one deck in the folder and return its log; an ngspice error fails, but for the measures named in may_fail."""
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise measure.MeasureError(f"run {name} did not finish in 600 s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    checked = "\n".join(line for line in log.splitlines()
                        if not any(re.match(rf"\s*Error: measure\s+{measure_name}\b", line) for measure_name in may_fail))
    if done.returncode != 0 or ERRORS.search(checked):
        found = ERRORS.search(checked)
        raise measure.MeasureError(f"run {name} failed: {found[0] if found else f'exit code {done.returncode}'}; see {folder / name}.log")
    return log


def linked_sequencer(folder, text):
    """The deck reading the sequencer through a link in the run's folder.

    ngspice lowers the case of a path in sim_args, so a project path with
    capitals would not be found.
    """
    link = folder / "cosim_sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "sequencer.vvp")
    return text.replace(f'"{ROOT}/build/sequencer.vvp"', '"./cosim_sequencer.vvp"')


def record(folder, header, netlist):
    template = linked_sequencer(folder, flatten(TEMPLATE))

    # hold never rises in track mode, so its measure finds nothing there
    track = simulate(folder, "track", deck(template, header, netlist, {"q0": TRACK_FC, "trig1": 0}), may_fail=("thold",))
    count = measure.nearest_count(measure.read_values(track, ["tpeak"])["tpeak"], START_S, PERIOD_S)

    def held(index):
        settings = {"q0": CHARGES_FC[index], "trig1": 1, **bits(count)}
        values = measure.read_values(simulate(folder, f"held{index}", deck(template, header, netlist, settings)), ["held", "thold"])
        if not START_S < values["thold"] < READ_S - 0.5e-6:
            raise measure.MeasureError(f"run held{index} holds at {values['thold']} s, outside its window")
        return values["held"]

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        outputs = list(pool.map(held, range(len(CHARGES_FC))))
    return count, outputs


def signoff_paths():
    """(run folder, corner header, cell netlist) that signoff gives a command bench."""
    try:
        return tuple(pathlib.Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        raise measure.MeasureError(f"{missing} is not set; the bench runs under signoff") from None


def main():
    try:
        count, outputs = record(*signoff_paths())
        inl = measure.inl_percent(CHARGES_FC, outputs)
    except measure.MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"hold_count = {count}")
    for index, value in enumerate(outputs):
        print(f"held{index} = {value:.6g}")
    print(f"inl_pct = {inl:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
