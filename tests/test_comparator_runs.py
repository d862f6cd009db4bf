# Comparator block-run parser tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "comparator"
sys.path.insert(0, str(ROOT / "model"))
import comparator_runs  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_good_case_known_figures():
    result = comparator_runs.parse_output(case("good.log"))

    # Check a delay at each end of both axes, so a swapped key shows
    assert result["delay_ns"][(-20.0, 0.95)] == pytest.approx(6.592)
    assert result["delay_ns"][(-20.0, 0.2)] == pytest.approx(9.357)
    assert result["delay_ns"][(100.0, 0.95)] == pytest.approx(7.127)
    assert result["delay_ns"][(100.0, 0.2)] == pytest.approx(11.447)

    # Check that the charge comes from the middle slope
    assert result["charge_ff"][27.0] == pytest.approx(5.49472)
    assert result["charge_ff_by_slope"][(27.0, 0.95)] == pytest.approx(5.50309)
    assert result["charge_ff_by_slope"][(27.0, 0.2)] == pytest.approx(5.48777)

    # Check the per-temperature figures, sign included
    assert result["az_cap_ff"][100.0] == pytest.approx(0.51282)
    assert result["store_noise_mv"][-20.0] == pytest.approx(0.414242)
    assert result["compare_noise_mv"][100.0] == pytest.approx(0.22858)
    assert result["n2_gain"][27.0] == pytest.approx(-0.0558163)


def test_good_case_is_complete():
    result = comparator_runs.parse_output(case("good.log"))
    assert len(result["delay_ns"]) == 9
    for name in ("charge_ff", "az_cap_ff", "store_noise_mv", "compare_noise_mv"):
        assert sorted(result[name]) == [-20.0, 27.0, 100.0]


def test_missing_figure_raises():
    with pytest.raises(RuntimeError, match="missing delay_ns at 100 C and 0.2 mV/ns"):
        comparator_runs.parse_output(case("missing_delay.log"))


def test_garbled_number_raises():
    with pytest.raises(RuntimeError, match="garbled number"):
        comparator_runs.parse_output(case("garbled_charge.log"))


def test_transient_op_raises():
    with pytest.raises(RuntimeError, match="transient fallback"):
        comparator_runs.parse_output(case("transient_op.log"))


def test_failed_measure_raises():
    text = case("good.log").replace("cmp delay_ns 27 0.45 8.091", "cmp delay_ns 27 0.45 failed")
    with pytest.raises(RuntimeError, match="measure failed"):
        comparator_runs.parse_output(text)


def test_repeated_figure_raises():
    text = case("good.log") + "cmp az_cap_ff 27 - 0.6\n"
    with pytest.raises(RuntimeError, match="printed twice"):
        comparator_runs.parse_output(text)


def test_ngspice_error_raises():
    text = case("good.log") + "Error: no such vector onoise_total\n"
    with pytest.raises(RuntimeError, match="ngspice reported an error"):
        comparator_runs.parse_output(text)


def test_deck_fills_every_placeholder():
    deck = comparator_runs.render_deck(Path("/tmp/header.spice"), Path("/tmp/cells.spice"), 1.14)
    assert '.include "/tmp/header.spice"' in deck
    assert "foreach temp_c -20 27 100" in deck
    assert "let vdd_v = 1.14" in deck
    assert "{{" not in deck
