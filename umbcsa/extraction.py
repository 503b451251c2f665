# ------------------------------------------------------------------
# extraction.py  mismatch multiplier of merged extracted devices
# ------------------------------------------------------------------
"""Give every merged device of an extracted netlist mult equal to its M, and drop floating metal.

Magic's merged extraction writes a group of parallel units as one device
with M and no mult. The kit divides its mismatch terms by sqrt(l w mult),
so such a device would draw one unit's sigma for the whole group.
"""

import argparse
import pathlib
import re
import sys

COUNT = re.compile(r"(?i)(?<=\s)m\s*=\s*(\S+)")
MULT = re.compile(r"(?i)(?<=\s)mult\s*=\s*(\S+)")


class ExtractionError(ValueError):
    """A netlist whose multipliers can't be read or don't agree."""


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _count(value, line):
    try:
        number = float(value)
    except ValueError:
        raise ExtractionError(f"multiplier {value!r} is not a number: {line}") from None
    if number < 1 or number != int(number):
        raise ExtractionError(f"multiplier {value!r} is not a whole count: {line}")
    return int(number)


def mismatched(text):
    """Device lines with an M whose mult is missing or differs from it."""
    found = []
    for line in logical_lines(text):
        if not line[:1].lower() == "x":
            continue
        counts = COUNT.findall(line)
        if not counts:
            continue
        mults = MULT.findall(line)
        if len(counts) > 1 or len(mults) > 1:
            raise ExtractionError(f"more than one M or mult: {line}")
        if not mults or _count(mults[0], line) != _count(counts[0], line):
            found.append(line)
    return found


def add_mult(text):
    """The netlist with mult = M on every device line that has an M and no mult."""
    lines = []
    for line in logical_lines(text):
        counts = COUNT.findall(line) if line[:1].lower() == "x" else []
        if counts and not MULT.search(line):
            line = f"{line} mult={_count(counts[0], line)}"
        lines.append(line)
    fixed = "\n".join(lines) + "\n"
    left = mismatched(fixed)
    if left:
        raise ExtractionError(f"mult differs from M: {left[0]}")
    return fixed


def drop_floating(text):
    """The netlist without capacitors on nets that no device or port reaches, and their count.

    A metal island that reaches no device holds only coupling capacitors,
    which leave its node without a DC path and the operating point singular.
    """
    lines = logical_lines(text)
    reached = {"0"}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            reached.update(words[2:])
        elif words[0][:1].lower() in "xrmdq":
            reached.update(word for word in words[1:] if "=" not in word)
    kept, dropped = [], 0
    for line in lines:
        words = line.split()
        if words and words[0][:1].lower() == "c" and not set(words[1:3]) <= reached:
            dropped += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m umbcsa.extraction")
    parser.add_argument("netlist", help="extracted netlist, rewritten in place")
    parser.add_argument("--check", action="store_true", help="only report devices whose mult is not their M")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.netlist)
    try:
        if not path.is_file():
            raise ExtractionError(f"there is no netlist at {path}")
        text = path.read_text()
        if args.check:
            left = mismatched(text)
            if left:
                raise ExtractionError(f"{len(left)} devices have M without an equal mult, the first: {left[0]}")
            merged = sum(1 for line in logical_lines(text) if line[:1].lower() == "x" and COUNT.search(line))
            if merged == 0:
                raise ExtractionError(f"{path} has no merged device")
            print(f"{merged} merged devices, each with mult equal to M")
        else:
            text, dropped = drop_floating(add_mult(text))
            if dropped:
                print(f"{path}: {dropped} capacitors on floating metal left out")
            path.write_text(text)
    except ExtractionError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
