# ------------------------------------------------------------------
# tau_trim.py  peaking-time trim search over the tau codes
# ------------------------------------------------------------------
"""The tau_trim bench's command: the peak at every tau code, the code nearest 3 us, and the channel at that code.

The eight codes share one ngspice run of the peaking deck's circuit,
changed by alterparam and reset. The whole channel can't restart its
co-simulated sequencer, so the tracked run and the pulse pair at the
chosen code are runs of their own.
"""

import concurrent.futures
import re
import sys

from . import inl, measure

PEAKING_DECK = inl.ROOT / "benches" / "peaking.sp"
TRACK_DECK = inl.ROOT / "benches" / "inl_charge.sp"
PAIR_DECK = inl.ROOT / "benches" / "pair.sp"

CODES = range(8)
TARGET_US = 3.0

# charge and windows of the peaking deck
CHARGE_MIDPOINT_S = 2.0055e-6
BASELINE_S = (1.5e-6, 2e-6)
PEAK_WINDOW_S = (2e-6, 12e-6)
STOP_S = 12e-6
# a peak this close to the end of its window is still rising
EDGE_S = 100e-9
LEAST_AMPLITUDE_V = 10e-3

# tracked run of the whole channel, as inl_charge.sp measures it
TRACK_END_S = 9e-6

# nodes that the channel decks measure, so that nothing else is stored
TRACK_NODES = ("v(xch.xhold.ch)", "v(hold)", "v(out)")
PAIR_NODES = (*TRACK_NODES, "v(vdd)")

FAILED = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)")
TROUBLE = re.compile(r"(?im)^\s*(?:Too (?:few|many) parameters for subcircuit|Undefined parameter|Unable to open input file)"
                     r"|is not a valid .* line, ignored|interrupted due to error|no such command")


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def without_control(text):
    """The deck with its .control block taken out."""
    kept, inside = [], False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            if inside:
                raise measure.MeasureError("a .control block opens inside another")
            inside = True
        elif word.startswith(".endc"):
            if not inside:
                raise measure.MeasureError("an .endc closes no .control block")
            inside = False
        elif not inside:
            kept.append(line)
    if inside:
        raise measure.MeasureError("a .control block is never closed")
    return "\n".join(kept)


def code_loop(codes=CODES):
    """Control lines that measure the shaper's pulse at each code, each measure under a name of its own."""
    start, stop = (f"{value * 1e6:g}u" for value in BASELINE_S)
    window = " ".join(f"{name}={value * 1e6:g}u" for name, value in zip(("from", "to"), PEAK_WINDOW_S))
    return "\n".join([
        ".control",
        "set num_threads=1",
        f"foreach code {' '.join(str(code) for code in codes)}",
        "  alterparam tau_code = $code",
        "  reset",
        "  save v(shaper_out)",
        f"  tran 5n {STOP_S * 1e6:g}u",
        f"  meas tran baseline_$code avg v(shaper_out) from={start} to={stop}",
        f"  meas tran tmax_$code max_at v(shaper_out) {window}",
        f"  meas tran vmax_$code max v(shaper_out) {window}",
        "end",
        ".endc",
    ])


def saving(text, nodes):
    """The deck storing only the nodes given, from the line that sets its thread count."""
    found = re.search(r"(?im)^[ \t]*set num_threads\s*=\s*1[ \t]*$", text)
    if not found:
        raise measure.MeasureError("the deck sets no thread count, so its save line has no place")
    return f"{text[:found.end()]}\nsave {' '.join(nodes)}{text[found.end():]}"


def peaking_deck(header, netlist):
    return inl.deck(without_control(inl.flatten(PEAKING_DECK)) + "\n" + code_loop(), header, netlist, {})


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def check_log(log, name, may_fail=()):
    """Fail on a measure that found nothing or a netlist line that ngspice set aside."""
    failed = [found[1] or found[2] for found in FAILED.finditer(log)]
    failed = [one for one in failed if one.lower() not in may_fail]
    if failed:
        raise measure.MeasureError(f"run {name}: the measure {failed[0]} found nothing")
    if trouble := TROUBLE.search(log):
        raise measure.MeasureError(f"run {name}: {trouble[0].strip()}")


def peaks(log, codes=CODES):
    """{code: peaking time in us} from the measures of code_loop."""
    names = [f"{kind}_{code}" for code in codes for kind in ("baseline", "tmax", "vmax")]
    values = measure.read_values(log, names)
    found = {}
    for code in codes:
        peak_s = values[f"tmax_{code}"]
        amplitude = values[f"vmax_{code}"] - values[f"baseline_{code}"]
        if amplitude < LEAST_AMPLITUDE_V:
            raise measure.MeasureError(f"code {code}: the pulse is {amplitude * 1e3:.3g} mV high, so it has no peak to time")
        if not CHARGE_MIDPOINT_S < peak_s < PEAK_WINDOW_S[1] - EDGE_S:
            raise measure.MeasureError(f"code {code}: the peak at {peak_s * 1e6:.4g} us lies at the edge of its window")
        found[code] = (peak_s - CHARGE_MIDPOINT_S) * 1e6
    return found


def choose(found, target_us=TARGET_US):
    """The code whose peaking time lies nearest the target; of two equally near, the lower code."""
    if not found:
        raise measure.MeasureError("there is no peaking time to choose from")
    return min(sorted(found), key=lambda code: abs(found[code] - target_us))


def tracked_peak(log):
    """The tracked peak on the hold capacitor, which must lie well inside the run."""
    peak_s = measure.read_values(log, ["tpeak"])["tpeak"]
    if not inl.START_S + inl.PERIOD_S <= peak_s <= TRACK_END_S - inl.PERIOD_S:
        raise measure.MeasureError(f"the tracked peak at {peak_s * 1e6:.4g} us lies at the edge of its window")
    return peak_s


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def run(folder, name, text, may_fail=()):
    log = inl.simulate(folder, name, text, may_fail)
    check_log(log, name, may_fail)
    return log


def search(folder, header, netlist):
    found = peaks(run(folder, "codes", peaking_deck(header, netlist)))
    code = choose(found)
    settings = {"tau_code": code}

    # both runs read the sequencer through one link, so it is made once, before either starts
    track_text = inl.deck(saving(inl.linked_sequencer(folder, inl.flatten(TRACK_DECK)), TRACK_NODES), header, netlist,
                          {"q0": inl.TRACK_FC, "trig1": 0, **settings})
    pair_text = inl.deck(saving(inl.linked_sequencer(folder, inl.flatten(PAIR_DECK)), PAIR_NODES), header, netlist, settings)

    # hold never rises in track mode, so its measure finds nothing there
    def track():
        return measure.nearest_count(tracked_peak(run(folder, "track", track_text, may_fail=("thold",))), inl.START_S, inl.PERIOD_S)

    def pair():
        return measure.read_values(run(folder, "pair", pair_text), ["hold_count", "error_pct"])

    with concurrent.futures.ThreadPoolExecutor(inl.WORKERS) as pool:
        counting, pairing = pool.submit(track), pool.submit(pair)
        count, paired = counting.result(), pairing.result()
    if paired["hold_count"] != count:
        raise measure.MeasureError(f"the pair deck holds at count {paired['hold_count']:g}, the tracked run at {count}")
    return found, code, count, abs(paired["error_pct"])


def main():
    try:
        found, code, count, error = search(*inl.signoff_paths())
    except measure.MeasureError as failure:
        print(f"Error: {failure}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"tpeak_us = {found[code]:.6g}")
    for each, value in found.items():
        print(f"tpeak_us_{each} = {value:.6g}")
    print(f"hold_count = {count}")
    print(f"pair_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
