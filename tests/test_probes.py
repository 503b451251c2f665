# ------------------------------------------------------------------
# test_probes.py  device lists written from a netlist
# ------------------------------------------------------------------

import pathlib

import pytest

from umbcsa import measure, probes

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "probes"
NETLIST = (CASES / "extracted.spice").read_text()
RULES = {
    "otan_devices": ("ota_n", (), "all"),
    "otan_tail": ("ota_n", ("tail", "vdd"), "pair"),
    "ibn_csa_devices": ("bias", ("ibn_csa",), "on"),
}


def test_transistors_are_named_as_ngspice_probes_them():
    names = [name for name, *_ in probes.transistors(NETLIST, "ota_n")]
    assert names == ["x0.msky130_fd_pr__pfet_01v8", "x1.msky130_fd_pr__pfet_01v8",
                     "x2.msky130_fd_pr__pfet_01v8_lvt", "x3.msky130_fd_pr__pfet_01v8",
                     "x5.msky130_fd_pr__nfet_01v8_lvt"]


def test_shorted_dummies_are_left_out():
    chosen = probes.chosen(probes.transistors(NETLIST, "ota_n"), (), "all")
    assert "x3.msky130_fd_pr__pfet_01v8" not in chosen
    assert len(chosen) == 4


def test_a_pair_is_found_either_way_round():
    chosen = probes.chosen(probes.transistors(NETLIST, "ota_n"), ("tail", "vdd"), "pair")
    assert chosen == ["x0.msky130_fd_pr__pfet_01v8", "x1.msky130_fd_pr__pfet_01v8"]


def test_an_output_list_takes_every_device_on_the_net():
    chosen = probes.chosen(probes.transistors(NETLIST, "bias"), ("ibn_csa",), "on")
    assert chosen == ["x0.msky130_fd_pr__pfet_01v8", "x1.msky130_fd_pr__pfet_01v8"]


def test_the_deck_gets_the_lists_and_keeps_other_lines():
    text = probes.with_lists((CASES / "bench.sp").read_text(), NETLIST, RULES)
    assert "set otan_tail = ( x0.msky130_fd_pr__pfet_01v8 x1.msky130_fd_pr__pfet_01v8 )" in text
    assert "set other = ( kept as it is )" in text
    assert "xm1" not in text


def test_a_list_that_finds_no_device_fails():
    rules = {**RULES, "otan_tail": ("ota_n", ("tail", "vss"), "pair")}
    with pytest.raises(measure.MeasureError):
        probes.with_lists((CASES / "bench.sp").read_text(), NETLIST, rules)


def test_a_rule_without_its_line_in_the_deck_fails():
    rules = {**RULES, "otap_devices": ("ota_n", (), "all")}
    with pytest.raises(measure.MeasureError):
        probes.with_lists((CASES / "bench.sp").read_text(), NETLIST, rules)


def test_a_missing_subcircuit_fails():
    with pytest.raises(measure.MeasureError):
        probes.transistors(NETLIST, "ota_p")


def test_every_bench_deck_names_each_of_its_lists():
    for bench, path in probes.BENCHES.items():
        text = (probes.inl.ROOT / path).read_text()
        found = {match[2].lower() for match in probes.LIST.finditer(text)}
        assert set(probes.RULES[bench]) <= found, bench
