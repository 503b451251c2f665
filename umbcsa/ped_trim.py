# ------------------------------------------------------------------
# ped_trim.py  pedestal trim of one mismatch sample
# ------------------------------------------------------------------
"""The ped_trim bench's command: the code search of benches/ped_trim.sp, checked, and its residual."""

import sys

from . import inl, measure

TEMPLATE = inl.ROOT / "benches" / "ped_trim.sp"
NAMES = ["untrimmed_mv", "lowest_mv", "target_mv", "repeat_mv", "first_code", "first_mv", "code", "trimmed_mv"]

# one LSB at out is near 0.8 mV, so a die that moves less than this
# between codes 32 and 0 has no working DAC
LEAST_RANGE_MV = 10.0
SAME_DIE_MV = 1e-3


def residual(values):
    """Figures of one die: its code, the residual after trim and the DAC's step, all in mV."""
    if abs(values["repeat_mv"] - values["untrimmed_mv"]) > SAME_DIE_MV:
        raise measure.MeasureError(f"the die moved from {values['untrimmed_mv']:.4f} to {values['repeat_mv']:.4f} mV "
                                   "across the typical run, so the mismatch was not kept")
    span = values["untrimmed_mv"] - values["lowest_mv"]
    if abs(span) < LEAST_RANGE_MV:
        raise measure.MeasureError(f"codes 32 and 0 differ by {span:.3f} mV at out, below {LEAST_RANGE_MV} mV")
    code = values["code"]
    if code != round(code) or not 0 <= code <= 63:
        raise measure.MeasureError(f"the search ended on code {code}")
    return {
        "code": int(code),
        "offset_mv": values["untrimmed_mv"] - values["target_mv"],
        "residual_mv": values["trimmed_mv"] - values["target_mv"],
        "lsb_mv": abs(span) / 32,
    }


def main():
    try:
        folder, header, netlist = inl.signoff_paths()
        log = inl.simulate(folder, "search", inl.deck(inl.flatten(TEMPLATE), header, netlist, {}))
        figures = residual(measure.read_values(log, NAMES))
    except measure.MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
