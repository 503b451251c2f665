# ------------------------------------------------------------------
# test_tau_trim.py  decks, logs and choice of the tau trim search
# ------------------------------------------------------------------

import re

import pytest

from umbcsa import measure, tau_trim


def code_log(peaks_s, baseline=0.55, vmax=0.62):
    lines = []
    for code, peak in enumerate(peaks_s):
        lines += [f"baseline_{code}            =  {baseline:e} from=  1.500000e-06 to=  2.000000e-06",
                  f"tmax_{code}                =  {peak:e} with=  {vmax:e}",
                  f"vmax_{code}                =  {vmax:e} at=  {peak:e}"]
    return "\n".join(lines) + "\n"


PEAKS_S = [4.29e-6, 4.45e-6, 4.62e-6, 4.82e-6, 5.04e-6, 5.34e-6, 5.68e-6, 6.07e-6]


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def test_without_control_keeps_the_circuit():
    text = "* title\nvx x 0 1\n.control\ntran 1n 1u\necho done\n.endc\nrx x 0 1k\n.end"
    assert tau_trim.without_control(text) == "* title\nvx x 0 1\nrx x 0 1k\n.end"


@pytest.mark.parametrize("text", ["vx x 0 1\n.control\ntran 1n 1u\n", "vx x 0 1\n.endc\n", ".control\n.control\n.endc\n"])
def test_without_control_fails_on_an_unbalanced_block(text):
    with pytest.raises(measure.MeasureError):
        tau_trim.without_control(text)


def test_code_loop_sets_every_code_and_names_each_measure_by_its_code():
    text = tau_trim.code_loop()
    assert re.search(r"(?m)^foreach code 0 1 2 3 4 5 6 7$", text)
    assert "alterparam tau_code = $code" in text
    assert text.index("alterparam") < text.index("reset") < text.index("tran ")
    for kind in ("baseline", "tmax", "vmax"):
        assert f"meas tran {kind}_$code " in text
    assert text.count(".control") == text.count(".endc") == 1


def test_saving_stores_only_the_nodes_given_before_the_analysis():
    text = tau_trim.saving("* pair\n.control\nset num_threads=1\ntran 5n 54u\n.endc\n", ("v(out)", "v(hold)"))
    assert text == "* pair\n.control\nset num_threads=1\nsave v(out) v(hold)\ntran 5n 54u\n.endc\n"


def test_saving_fails_without_a_thread_count():
    with pytest.raises(measure.MeasureError):
        tau_trim.saving("* pair\n.control\ntran 5n 54u\n.endc\n", ("v(out)",))


@pytest.mark.parametrize("path", [tau_trim.TRACK_DECK, tau_trim.PAIR_DECK])
def test_the_channel_templates_have_a_place_for_the_save_line(path):
    assert "\nsave v(" in tau_trim.saving(tau_trim.inl.flatten(path), tau_trim.PAIR_NODES)


def test_peaking_deck_has_the_front_end_and_one_control_block():
    text = tau_trim.peaking_deck("/h/header.spice", "/h/cells.spice")
    assert text.count(".control") == 1
    assert re.search(r"(?m)^xfront ", text)
    assert re.search(r"(?m)^iq ", text)
    assert "echo tpeak_us" not in text
    assert text.index('.include "/h/cells.spice"') < text.index(".control")


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def test_peaks_are_timed_from_the_middle_of_the_charge():
    found = tau_trim.peaks(code_log(PEAKS_S))
    assert list(found) == list(range(8))
    for code, peak in enumerate(PEAKS_S):
        assert found[code] == pytest.approx((peak - 2.0055e-6) * 1e6)


def test_peaks_fail_on_a_missing_code():
    text = "\n".join(line for line in code_log(PEAKS_S).splitlines() if not line.startswith("tmax_5"))
    with pytest.raises(measure.MeasureError):
        tau_trim.peaks(text)


@pytest.mark.parametrize("peak_s", [11.95e-6, 12e-6, 2e-6])
def test_peaks_fail_on_a_peak_at_the_edge_of_its_window(peak_s):
    with pytest.raises(measure.MeasureError):
        tau_trim.peaks(code_log([*PEAKS_S[:7], peak_s]))


def test_peaks_fail_on_a_flat_output():
    with pytest.raises(measure.MeasureError):
        tau_trim.peaks(code_log(PEAKS_S, baseline=0.55, vmax=0.555))


def test_peaks_fail_on_a_garbled_value():
    text = code_log(PEAKS_S).replace("tmax_2                =  4.620000e-06", "tmax_2                =  failed")
    with pytest.raises(measure.MeasureError):
        tau_trim.peaks(text)


@pytest.mark.parametrize("found, code", [
    ({0: 2.29, 1: 2.44, 2: 2.62, 3: 2.82, 4: 3.04, 5: 3.33, 6: 3.67, 7: 4.07}, 4),
    ({0: 2.71, 1: 2.90, 2: 3.11, 3: 3.36, 4: 3.62, 5: 3.98, 6: 4.39, 7: 4.87}, 1),
    ({0: 3.40, 1: 3.60, 2: 3.80, 3: 4.00, 4: 4.20, 5: 4.40, 6: 4.60, 7: 4.80}, 0),
    ({0: 1.20, 1: 1.30, 2: 1.40, 3: 1.50, 4: 1.60, 5: 1.70, 6: 1.80, 7: 1.90}, 7),
])
def test_choose_takes_the_peak_nearest_3_us(found, code):
    assert tau_trim.choose(found) == code


def test_choose_takes_the_lower_of_two_equally_near_codes():
    assert tau_trim.choose({5: 3.25, 2: 2.75, 3: 2.90}) == 3
    assert tau_trim.choose({6: 3.5, 1: 2.5}) == 1


def test_choose_fails_without_peaks():
    with pytest.raises(measure.MeasureError):
        tau_trim.choose({})


@pytest.mark.parametrize("peak_s", [5.3e-6, 2.46e-6, 8.85e-6])
def test_tracked_peak_inside_the_run(peak_s):
    assert tau_trim.tracked_peak(f"tpeak = {peak_s:e} with= 0.9\n") == peak_s


@pytest.mark.parametrize("peak_s", [2.4e-6, 8.95e-6, 9e-6])
def test_tracked_peak_at_the_edge_fails(peak_s):
    with pytest.raises(measure.MeasureError):
        tau_trim.tracked_peak(f"tpeak = {peak_s:e} with= 0.9\n")


# ------------------------------------------------------------------
# Log checks
# ------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "Error: measure  tmax_3  (MAX_AT) : out of interval",
    " meas tran tmax_3 max_at v(shaper_out) from=2u to=12u failed!",
    "Too many parameters for subcircuit type \"bias\" (instance: xxfront.xbias)",
    "Undefined parameter [tau_code]",
])
def test_check_log_fails_on_a_failed_measure_or_netlist_line(line):
    with pytest.raises(measure.MeasureError):
        tau_trim.check_log(f"tmax_2 = 4.6e-06\n{line}\n", "codes")


def test_check_log_lets_a_named_measure_fail():
    text = "Error: measure  thold  when(WHEN) : out of interval\n meas tran thold when v(hold)=0.8 rise=1 failed!\n"
    tau_trim.check_log(text, "track", may_fail=("thold",))
    with pytest.raises(measure.MeasureError):
        tau_trim.check_log(text, "track")


def test_check_log_passes_a_clean_log():
    tau_trim.check_log(code_log(PEAKS_S), "codes")
