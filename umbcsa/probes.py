# ------------------------------------------------------------------
# probes.py  device probes of a bench, named from the netlist
# ------------------------------------------------------------------
"""Run a bench deck whose device lists are read from the cells it simulates.

An extracted leaf numbers its devices afresh (x0, x1, ...) and splits a
multiplied device into one device a unit, so a deck that probes devices
by their schematic names can't run on it. Such a deck names each list
in one control line,

    set otan_devices = ( xm1.msky130_fd_pr__nfet_01v8 ... )

which holds the schematic's names, so that the deck also runs alone.
Under signoff each listed line is written afresh from $SIGNOFF_NETLIST
by the rule given for it below, and the deck runs with the corner's
header and cells. The figures it prints are passed on.

    python3 -m umbcsa.probes ota_margin
"""

import re
import sys

from . import inl, measure
from .extraction import logical_lines

# ------------------------------------------------------------------
# Device lists
# ------------------------------------------------------------------
# name: (subcircuit, nets, kind). kind "all" takes every MOS of the
# subcircuit but shorted dummies; "on" takes those with a source or
# drain on one of the nets and the other terminal elsewhere; "pair"
# takes those joining the two nets, source or drain either way round.

RULES = {
    "ota_margin": {
        "otan_devices": ("ota_n", (), "all"),
        "otap_devices": ("ota_p", (), "all"),
        "otan_tail": ("ota_n", ("tail", "vdd"), "pair"),
        "otap_tail": ("ota_p", ("tail", "vdd"), "pair"),
    },
    "bias_op": {
        "ibn_csa_devices": ("bias", ("ibn_csa",), "on"),
        "ibp_csa_devices": ("bias", ("ibp_csa",), "on"),
        "ibn_otan_devices": ("bias", ("ibn_otan",), "on"),
        "ibp_otap_devices": ("bias", ("ibp_otap",), "on"),
        "iped_devices": ("bias", ("iped",), "on"),
    },
}
BENCHES = {"ota_margin": "benches/ota_margin.sp", "bias_op": "benches/bias_op.sp"}
LIST = re.compile(r"(?im)^(set\s+(\w+)\s*=\s*)\(([^)]*)\)\s*$")
ECHO = re.compile(r"(?im)^\s*echo\s+(\w+)\s*=")


def transistors(text, cell):
    """(probe name, drain, gate, source) of every MOS in the subcircuit."""
    found, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][:1].lower() == "x":
            model = next((word for word in words[1:] if re.fullmatch(r"sky130_fd_pr__[np]fet\w*", word)), None)
            if model:
                drain, gate, source = words[1:4]
                found.append((f"{words[0].lower()}.m{model.lower()}", drain, gate, source))
    if not found:
        raise measure.MeasureError(f"the netlist has no transistor in a subcircuit {cell}")
    return found


def chosen(devices, nets, kind):
    if kind == "all":
        return [name for name, drain, _, source in devices if drain != source]
    if kind == "on":
        return [name for name, drain, _, source in devices
                if drain != source and (drain in nets or source in nets)]
    return [name for name, drain, _, source in devices if {drain, source} == set(nets)]


def with_lists(text, netlist, rules):
    """The deck with each ruled list written from the netlist; a rule that finds nothing fails."""
    written = set()

    def replace(match):
        name = match[2].lower()
        if name not in rules:
            return match[0]
        cell, nets, kind = rules[name]
        names = chosen(transistors(netlist, cell), nets, kind)
        if not names:
            raise measure.MeasureError(f"no transistor of {cell} fits the list {name}")
        written.add(name)
        return f"{match[1]}( {' '.join(names)} )"

    text = LIST.sub(replace, text)
    missing = set(rules) - written
    if missing:
        raise measure.MeasureError(f"the deck has no line for {', '.join(sorted(missing))}")
    return text


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m umbcsa.probes {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        folder, header, netlist = inl.signoff_paths()
        if not netlist.is_file():
            raise measure.MeasureError(f"there is no netlist {netlist}")
        template = with_lists(inl.flatten(inl.ROOT / BENCHES[bench]), netlist.read_text(), RULES[bench])
        log = inl.simulate(folder, bench, inl.deck(template, header, netlist, {}))
    except measure.MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    try:
        values = measure.read_values(log, [name.lower() for name in ECHO.findall(template)])
    except measure.MeasureError as error:
        print(f"Error: run {bench}: {error}; see {folder / bench}.log", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
