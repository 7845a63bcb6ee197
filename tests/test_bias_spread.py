"""Tests of benches/bias_spread.py."""

import pytest

from bias_spread import TEMPERATURES, deck, read_currents, spread

LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
i(vcp) = 1.500000e-05
v(vcm) = 8.0e-01
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
i(vcp) = 2.000000e-05
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
i(vcp) = 3.000000e-05
bench_done
"""


def test_reads_one_current_a_temperature_in_order():
    assert read_currents(LOG) == [15e-6, 20e-6, 30e-6]


def test_log_without_done_mark_raises():
    with pytest.raises(ValueError, match="bench_done"):
        read_currents(LOG.replace("bench_done", ""))


def test_missing_current_raises():
    with pytest.raises(ValueError, match="2 ib_cp currents, not 3"):
        read_currents(LOG.replace("i(vcp) = 3.000000e-05\n", ""))


def test_garbled_current_raises():
    with pytest.raises(ValueError, match="not a number"):
        read_currents(LOG.replace("2.000000e-05", "2.0e-0x5"))


def _results(low, high, low_at=("ss", "high"), high_at=("ff", "low")):
    """Every point at 20 uA but one low point (at -40 C) and one high point (at 125 C)."""
    results = {(p, r): [20e-6] * len(TEMPERATURES) for p in ("tt", "ss", "ff") for r in ("low", "nom", "high")}
    results[low_at] = [low, 20e-6, 20e-6]
    results[high_at] = [20e-6, 20e-6, high]
    return results


def test_spread_is_around_tt_nominal_27c():
    results = _results(17e-6, 25e-6)
    results[("tt", "nom")] = [10e-6, 20e-6, 40e-6]
    typical, deviations, lowest, highest = spread(results)
    assert typical == 20e-6
    assert deviations[("tt", "nom")] == pytest.approx([-50.0, 0.0, 100.0])
    assert lowest == pytest.approx(-50.0)
    assert highest == pytest.approx(100.0)


def test_spread_extremes_in_both_orders():
    _, _, lowest, highest = spread(_results(17e-6, 25e-6))
    assert (lowest, highest) == (pytest.approx(-15.0), pytest.approx(25.0))
    _, _, lowest, highest = spread(_results(16e-6, 23e-6, low_at=("ff", "high"), high_at=("ss", "low")))
    assert (lowest, highest) == (pytest.approx(-20.0), pytest.approx(15.0))


def test_deck_takes_the_kit_corner_files():
    text = deck("ss", "high", "/x/dll_bias.spice")
    assert "parameters_fet_ss.spice" in text and "corners/ss.spice" in text
    assert "parameters_res_high.spice" in text and "rescap/res_high__cap_high.spice" in text
    assert "parameters_res_nom" not in text and "parameters_fet_tt" not in text
    assert text.count("\nop\n") == len(TEMPERATURES)
    nominal = deck("tt", "nom", "/x/dll_bias.spice")
    assert "parameters_res_nom.spice" in nominal and "res_typical__cap_typical.spice" in nominal
    assert ".include /x/dll_bias.spice" in nominal
