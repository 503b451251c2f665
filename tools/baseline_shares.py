# ------------------------------------------------------------------
# baseline_shares.py  baseline mismatch split along the chain
# ------------------------------------------------------------------
"""make baseline_shares: 30 mismatch samples of benches/records/baseline_shares.sp at tt, then doc/baseline_shares.rst.

The held baseline is the sum of its terms, so each term's share of its
variance follows from measure.variance_shares.
"""

import datetime
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from umbcsa import measure  # noqa: E402

CONFIG = "records/umbcsa_records.toml"
OUT = ROOT / "build" / "records" / "baseline_shares"
DOC = ROOT / "doc" / "baseline_shares.rst"
SAMPLES = 30
TERMS = [("vref_mv", "vref (input replica of the CSA)"),
         ("otan_mv", "ota_n offset, pz - vref"),
         ("iped_mv", "Iped through Rfb, pz_out - pz"),
         ("shaper_mv", "shaper, shaper_out - pz_out"),
         ("follower_mv", "follower in track mode, out - shaper_out"),
         ("pedestal_mv", "pedestal of the hold, held - tracked out")]


def main():
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    command = ["signoff", "sim", CONFIG, "baseline_shares", "--corner", "tt", "--samples", str(SAMPLES),
               "--out", str(OUT), "-j", "4"]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / "build" / "records").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "records" / "baseline_shares.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit("signoff sim failed; see build/records/baseline_shares.log")

    names = [name for name, _ in TERMS] + ["held_mv"]
    samples = []
    for index in range(1, SAMPLES + 1):
        log = OUT / "spec" / "baseline_shares" / f"tt_sample_{index}" / "run.log"
        if not log.is_file():
            raise SystemExit(f"there is no run of sample {index} in {log.parent}")
        samples.append(measure.read_values(log.read_text(), names))
    terms = {name: [sample[name] for sample in samples] for name, _ in TERMS}
    held = [sample["held_mv"] for sample in samples]
    result = measure.variance_shares(terms, held)

    rows = [(label, f"{result[name][0]:.2f}", f"{result[name][1] * 100:.0f}") for name, label in TERMS]
    rows.append(("held baseline", f"{np.std(held, ddof=1):.2f}", "100"))
    widths = [max(len(row[column]) for row in rows + [("Term", "Sigma (mV)", "Share (%)")]) for column in range(3)]
    rule = "  ".join("=" * width for width in widths)
    lines = [".. " + "-" * 66,
             ".. baseline_shares.rst  baseline mismatch along the chain, generated",
             ".. " + "-" * 66, "",
             "Baseline mismatch along the chain", "=================================", "",
             "This file is written by ``make baseline_shares`` (tools/baseline_shares.py) and is not edited by hand.",
             f"The run behind it is that command on commit {commit} of {datetime.date.today().isoformat()}: {SAMPLES}",
             "fixed-seed mismatch samples of benches/records/baseline_shares.sp at tt, with no charge and a hold at",
             "count 30. The held baseline is split into the steps of the chain, read in track mode before the",
             "hold. The share of a step is its covariance with the held baseline over the variance of the held",
             "baseline, so the shares add up to 100 % and a step that cancels another has a negative share.", "",
             "The sigma and share of each step are listed below.", "", rule,
             "  ".join(text.ljust(width) for text, width in zip(("Term", "Sigma (mV)", "Share (%)"), widths)), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)) for row in rows]
    lines += [rule, ""]
    DOC.write_text("\n".join(lines))
    print(f"wrote {DOC.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
