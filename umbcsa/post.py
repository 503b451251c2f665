# ------------------------------------------------------------------
# post.py  figures that benches leave to Python
# ------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

from . import measure

def _log(path):
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise measure.MeasureError("SIGNOFF_DIR is not set and no log was named")
        path = pathlib.Path(folder) / "run.log"
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"there is no log at {path}")
    return path.read_text(errors="replace")


def enc(text):
    values = measure.read_values(text, ["noise_v", "peak_v", "charge_c"])
    scale = measure.enc_electrons(1.0, values["peak_v"], values["charge_c"])
    devices = measure.noise_by_device(text)
    for device, noise in sorted(devices.items(), key=lambda item: -item[1])[:12]:
        print(f"MOS share {device:40s} {noise * scale:8.0f} e-")
    resistors = measure.noise_by_resistor(text)
    for device, noise in sorted(resistors.items(), key=lambda item: -item[1])[:6]:
        print(f"RES share {device:40s} {noise * scale:8.0f} e-")
    return {"enc_e": measure.enc_electrons(values["noise_v"], values["peak_v"], values["charge_c"])}


FIGURES = {"enc": enc}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m umbcsa.post")
    parser.add_argument("figure", choices=sorted(FIGURES))
    parser.add_argument("log", nargs="?", help="the bench's log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    try:
        figures = FIGURES[args.figure](_log(args.log))
    except measure.MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
