# ------------------------------------------------------------------
# test_extraction.py  mult of the merged extracted devices
# ------------------------------------------------------------------

import pathlib

import pytest

from umbcsa import extraction

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extraction"
BUILT = ROOT / "build" / "layout" / "csa_extracted.spice"


def test_merged_devices_get_their_count_as_mult():
    fixed = extraction.add_mult((CASES / "merged.spice").read_text())
    lines = fixed.splitlines()
    assert lines[2].endswith("M=512 mult=512")
    assert lines[3].endswith("M=33 mult=33")
    assert "mult" not in lines[4] and "mult" not in lines[5]
    assert extraction.mismatched(fixed) == []


def test_a_merged_device_without_mult_is_found():
    found = extraction.mismatched((CASES / "merged.spice").read_text())
    assert [line.split()[0] for line in found] == ["X0", "X1"]


def test_a_mult_other_than_the_count_is_found_and_not_mended():
    text = (CASES / "disagreeing.spice").read_text()
    assert [line.split()[0] for line in extraction.mismatched(text)] == ["X0"]
    with pytest.raises(extraction.ExtractionError):
        extraction.add_mult(text)


def test_a_count_that_is_not_a_number_fails():
    with pytest.raises(extraction.ExtractionError):
        extraction.add_mult((CASES / "garbled.spice").read_text())


@pytest.mark.parametrize("name", ["merged.spice", "unmerged.spice", "absent.spice"])
def test_the_check_fails_on_a_missing_mult_no_merged_device_or_no_file(name):
    assert extraction.main(["--check", str(CASES / name)]) == 1


def test_every_merged_device_of_the_simulated_core_carries_its_mult():
    # the netlist that signoff/umbcsa.toml simulates; make layout writes it
    assert BUILT.is_file(), "build/layout/csa_extracted.spice is missing; run make layout"
    assert extraction.main(["--check", str(BUILT)]) == 0
