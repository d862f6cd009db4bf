# Tests of the conversion and temperature model

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

from pvtmon_model import (LAW_DEGREE, VREF, Channel, KitLaw, LinearLaw, PolynomialLaw, fitted_law,  # noqa: E402
                          kit_law, offset_cycles, temperature_errors, trim_code, unquantized_code, worst)
from fit_law import fit  # noqa: E402
from channel_runs import (CHOP_STATES, ChannelRuns, chop_level, on_grid, read_state, temperature_legs,  # noqa: E402
                          write_guesses)
from spice import BlockRunError, check_log, read_echo, read_table  # noqa: E402

LAW = KitLaw(tc1=170e-6, tc2=0.4e-6, tnf=1.5e-4)


def ideal_channel(cap=3e-12, delay=10e-9, current_27=1.0e-6, law=LAW, offset=2, noise_mv=0.5):
    """A channel whose current follows the law exactly, with a perfect copy and a flat capacitance.
    The comparator's delay of one cycle is what the sequencer's fixed count assumes besides the
    synchronizer, so the codes follow the ideal law."""
    temps = np.linspace(-20, 100, 25)
    sense = current_27 * law.current(temps) / law.current(27.0)
    levels = np.linspace(0, VREF, 7)
    return Channel(temps=temps, sense=sense, ramp_start=np.zeros_like(temps),
                   copy_temps=temps, copy_levels=levels, copy_ratio=np.ones((len(temps), len(levels))),
                   cap_levels=np.array([0.1, 0.3, 0.5]), cap_node=np.full(3, cap), cap_lone=cap,
                   delay_temps=np.array([-20.0, 27.0, 100.0]), delay_slopes=np.array([0.2, 0.45, 0.95]),
                   delay=np.full((3, 3), delay), noise_mv=noise_mv, offset=offset)


# Conversion law
def test_code_of_a_known_ramp():
    # 3 pF, 0.6 V and 1 uA take 1.8 us, 180 cycles. The 10 ns delay adds one, the release on the
    # falling edge rounds, the synchronizer adds one and the sequencer subtracts two.
    channel = ideal_channel()
    assert channel.cycles(1e-6, 27.0)[0] == pytest.approx(181.0, abs=1e-6)
    assert channel.code(1e-6, 27.0) == 180
    assert channel.code(2e-6, 27.0) == 90
    assert channel.code(0.5e-6, 27.0) == 255


def test_copy_ratio_and_capacitance_enter_the_ramp():
    channel = ideal_channel(delay=0.0)
    channel.copy_ratio = channel.copy_ratio * 0.99
    channel.cap_node = channel.cap_node * 1.02
    assert channel.ramp_time(1e-6, 27.0)[0] == pytest.approx(1.8e-6 * 1.02 / 0.99, rel=1e-9)


def test_release_charge_costs_its_time():
    channel = ideal_channel(delay=0.0)
    channel.release_charge = 3e-15
    # 3 fC at 1 uA is 3 ns, and at 2 uA 1.5 ns, on top of 1.8 us and 0.9 us
    assert channel.ramp_time(1e-6, 27.0)[0] == pytest.approx(1.803e-6, rel=1e-9)
    assert channel.ramp_time(2e-6, 27.0)[0] == pytest.approx(0.9015e-6, rel=1e-9)
    assert channel.ramp_time(1e-6, 27.0, level=0.3)[0] == pytest.approx(0.903e-6, rel=1e-9)


def test_offset_read_from_the_rtl():
    assert offset_cycles() == 2


def test_delay_interpolates_in_temperature_and_slope():
    channel = ideal_channel()
    channel.delay = np.array([[9e-9, 8e-9, 7e-9], [10e-9, 9e-9, 8e-9], [12e-9, 11e-9, 10e-9]])
    assert channel.delay_at(27.0, 0.45)[0] == pytest.approx(9e-9)
    assert channel.delay_at(63.5, 0.45)[0] == pytest.approx(10e-9)
    assert channel.delay_at(-20.0, 0.95)[0] == pytest.approx(7e-9)


# Readout and trim
def test_kit_law_inverts_its_ratio():
    for temp in (-20.0, 27.0, 100.0):
        ratio = LAW.current(27.0) / LAW.current(temp)
        assert LAW.temperature([ratio])[0] == pytest.approx(temp, abs=0.02)


def test_unquantized_code_steps_where_the_code_does():
    channel = ideal_channel()
    # 1 uA gives 181 cycles and code 180; the code steps down where the unquantized code is 179.5
    assert unquantized_code(channel, 1e-6, 27.0)[0] == pytest.approx(180.0, abs=1e-6)
    current = 1e-6 * 180.0 / 179.5
    assert channel.code(current * 0.9999, 27.0) == 180
    assert channel.code(current * 1.0001, 27.0) == 179


@pytest.mark.parametrize("noise_mv", [0.0, 0.5, 2.0])
def test_trim_finds_the_unquantized_code(noise_mv):
    channel = ideal_channel(noise_mv=noise_mv)
    for current in (0.97e-6, 1.0e-6, 1.013e-6):
        exact = unquantized_code(channel, current, 27.0)[0]
        found, transitions = trim_code(channel, current, np.random.default_rng(1))
        assert found == pytest.approx(exact, abs=0.03)
        assert 0 < transitions[0][0] < transitions[1][0]
        assert transitions[0][1] == transitions[1][1] + 1


def test_trim_follows_the_current_and_capacitance():
    base, _ = trim_code(ideal_channel(), 1e-6, np.random.default_rng(1))
    double_current, _ = trim_code(ideal_channel(current_27=2e-6), 2e-6, np.random.default_rng(1))
    double_cap, _ = trim_code(ideal_channel(cap=6e-12, current_27=2e-6), 2e-6, np.random.default_rng(1))
    # The one-cycle delay, the synchronizer's cycle and the fixed count of two cancel
    assert base == pytest.approx(180.0, abs=0.03)
    assert double_current == pytest.approx(base / 2, abs=0.03)
    assert double_cap == pytest.approx(base, abs=0.03)


def test_trim_without_a_transition_fails():
    with pytest.raises(ValueError):
        trim_code(ideal_channel(), 1e-6, np.random.default_rng(1), step=1e-15)


def test_ideal_channel_reads_within_half_a_count():
    channel = ideal_channel()
    errors = temperature_errors(channel, LAW)
    # Half a count at the smallest code, in kelvin, with the one-cycle delay's share
    smallest = channel.code(channel.sense_at(100.0), 100.0)
    bound = (0.5 / smallest) * (100 + 273.15) * 1.1
    assert abs(worst(errors)) < bound
    assert abs(worst(errors)) > 0.3


def test_linear_law_reads_low_when_hot():
    errors = temperature_errors(ideal_channel(), LinearLaw())
    # Average over several counts, so that the quantization drops out
    assert np.mean(errors[-400:]) < -0.5


def test_trim_error_moves_the_reading_with_its_sign():
    channel = ideal_channel()
    exact = unquantized_code(channel, channel.sense_at(27.0), 27.0)[0]
    high = temperature_errors(channel, LAW, trim=exact * 1.01)
    low = temperature_errors(channel, LAW, trim=exact * 0.99)
    # A trim value read 1 % high makes every code look 1 % low, so the die reads hot
    assert np.mean(high) > 2.0 and np.mean(low) < -2.0


def test_fitted_law_reads_back_its_channel():
    channel = ideal_channel(delay=0.0)
    coefficients, ratio, residue = fit(channel)
    assert len(coefficients) == LAW_DEGREE + 1
    assert np.abs(residue).max() < 0.05
    law = PolynomialLaw(tuple(coefficients))
    assert law.temperature([1.0])[0] == pytest.approx(27.0, abs=0.05)
    assert law.temperature([ratio[0]])[0] == pytest.approx(-20.0, abs=0.05)


@pytest.mark.parametrize("text", [None, "{}", '{"coefficients": [1.0, 2.0]}'])
def test_fitted_law_rejects_a_missing_or_short_file(tmp_path, text):
    path = tmp_path / "law.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError):
        fitted_law(path)


def test_worst_keeps_the_sign_in_both_orders():
    assert worst([1.0, -2.0]) == -2.0
    assert worst([-2.0, 1.0]) == -2.0
    assert worst([2.0, -1.0]) == 2.0
    assert worst([-1.0, 2.0]) == 2.0
    with pytest.raises(ValueError):
        worst([1.0, float("nan")])
    with pytest.raises(ValueError):
        worst([])


# Kit law from the model files
def test_kit_law_from_model_files():
    law = kit_law(CASES)
    assert (law.tc1, law.tc2, law.tnf) == (170e-6, 0.4e-6, 1.5e-4)
    assert law.current(100.0) / law.current(27.0) == pytest.approx(1.2432 * 0.99646, rel=2e-4)


def test_kit_law_missing_term_fails():
    with pytest.raises(ValueError):
        kit_law(CASES / "no_tnf")


# Block-run outputs
def test_table_reads_good_output():
    table = read_table(CASES / "sense_good.txt", 2, 2)
    assert table[1, 1] == pytest.approx(1.1019929369e-06)


@pytest.mark.parametrize("name", ["sense_garbled.txt", "sense_short_row.txt", "missing.txt"])
def test_table_rejects_bad_output(name):
    with pytest.raises(BlockRunError):
        read_table(CASES / name, 2)


def test_table_rejects_wrong_row_count():
    with pytest.raises(BlockRunError):
        read_table(CASES / "sense_good.txt", 2, 3)


def test_echo_reads_and_rejects():
    good = (CASES / "cap_good.log").read_text()
    assert read_echo(good, "ramp_cap", 1) == [3.0277e-12]
    with pytest.raises(BlockRunError):
        read_echo(good, "lone_cap", 2)
    with pytest.raises(BlockRunError):
        read_echo((CASES / "cap_garbled.log").read_text(), "ramp_cap", 1)


def test_transient_fallback_fails():
    with pytest.raises(BlockRunError):
        check_log((CASES / "transient_op.log").read_text(), "cap")
    check_log((CASES / "cap_good.log").read_text(), "cap")


# Guesses from the power-up and the chop states
def write_state(path, count, extra=""):
    lines = ["* Intermediate Transient Solution", ".ic v(vdd_src) = 1.2", ".ic v(xdut.ramp) = 0.0015",
             ".ic v(xdut.xramp.sw) = 0.3"]
    lines += [f".ic v(xdut.xcore.n{index}) = {0.01 * index + 0.001234:g}" for index in range(count)]
    lines += [".ic v(xdut.xcore.pq) = 3.7e-06"]
    path.write_text("\n".join(lines + [extra]) + "\n")
    return path


def test_state_keeps_only_channel_nodes(tmp_path):
    state = read_state(write_state(tmp_path / "powerup.ic", 60))
    assert "v(vdd_src)" not in state
    assert state["v(xdut.xcore.n3)"] == pytest.approx(0.031234)
    assert len(state) == 63


@pytest.mark.parametrize("count, extra", [(20, ""), (60, ".ic v(xdut.gp) = nan"), (60, ".ic v(xdut.gp) = 0.6x")])
def test_state_rejects_short_or_bad_files(tmp_path, count, extra):
    with pytest.raises(BlockRunError):
        read_state(write_state(tmp_path / "powerup.ic", count, extra))


def test_state_missing_file_fails(tmp_path):
    with pytest.raises(BlockRunError):
        read_state(tmp_path / "missing.ic")


def test_guesses_leave_out_the_ramp_and_round(tmp_path):
    state = read_state(write_state(tmp_path / "powerup.ic", 60))
    exact = write_guesses(tmp_path / "exact.nodeset", state).read_text()
    rounded = write_guesses(tmp_path / "rounded.nodeset", state, digits=2).read_text()
    kept = write_guesses(tmp_path / "kept.nodeset", state, held=()).read_text()
    assert "xdut.ramp" not in exact and "xdut.xramp." not in exact
    assert "v(xdut.ramp)=0.0015" in kept
    assert "xcore.pq" not in exact + rounded + kept
    assert "v(xdut.xcore.n3)=0.031234" in exact
    assert re.search(r"v\(xdut\.xcore\.n3\)=0\.03(\s|$)", rounded)
    assert all(line.startswith(".nodeset ") for line in exact.splitlines())


def test_chop_states_follow_the_gray_counter():
    assert CHOP_STATES[0] == (0, 0)
    assert len(set(CHOP_STATES)) == 4
    for state, following in zip(CHOP_STATES, CHOP_STATES[1:] + CHOP_STATES[:1]):
        assert sum(a != b for a, b in zip(state, following)) == 1


def test_decks_take_chop_levels_and_guesses(tmp_path):
    runs = ChannelRuns.__new__(ChannelRuns)
    runs.header, runs.netlist, runs.replica = tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "r.spice"
    runs.vdd = 1.2
    runs.template = (ROOT / "model" / "decks" / "channel_dc.sp").read_text()
    runs.guesses = [tmp_path / "powerup_270.nodeset"]
    deck = runs.deck("settle", "op", chop0_v=chop_level(1), chop1_v=chop_level(0))
    assert "Vchop0 chop0 0 1.2" in deck and "Vchop1 chop1 0 0" in deck
    assert f'.include "{tmp_path / "powerup_270.nodeset"}"' in deck
    assert "nodeset/" not in deck and ".if" not in deck
    for state in ("settle", "released"):
        assert "Vchop0 chop0 0 0" in runs.deck(state, "op")

    powerup = (ROOT / "model" / "decks" / "channel_powerup.sp").read_text().format(
        header="h", netlist="n", replica="r", root=ROOT, ramp_time="1e-06", analysis="tran 1n 1u uic",
        chop0="vddd", chop1="0", supply=".param vdd=1.2")
    assert "pwl(0 0 1e-06 {vdd})" in powerup and "tran 1n 1u uic" in powerup
    assert "Rchop0 vddd chop0 50" in powerup and "Rchop1 0 chop1 50" in powerup


def legs_grid(start):
    """The temperatures of both legs of a sweep from start, merged as the model merges them."""
    temps = []
    for _, first, stop, step, count in temperature_legs(start):
        temps += list(first + step * np.arange(count))
    return np.unique(np.round(temps, 9))


def test_on_grid_joins_sweeps_from_other_starts():
    # Legs from 100 C step by 2.5 K, legs from 27 C by 2.43 and 2.47 K: 49 and 50 temperatures
    grid, other = legs_grid(100.0), legs_grid(27.0)
    assert (len(grid), len(other)) == (49, 50)
    values = 1e-6 * (1 + 0.003 * other)
    assert np.allclose(on_grid(grid, other, values), 1e-6 * (1 + 0.003 * grid), rtol=1e-12)
    assert np.array_equal(on_grid(grid, grid, 1 + grid), 1 + grid)


def test_on_grid_refuses_a_short_or_garbled_sweep():
    grid = legs_grid(27.0)
    with pytest.raises(BlockRunError):
        on_grid(grid, grid[:-3], grid[:-3])
    with pytest.raises(BlockRunError):
        on_grid(grid, grid, grid[:-1])


FRAME_LOG = """ meas tran t_edge when v(cmp)=5.700000e-01 rise=1 from=3.718770e-05 failed!
channel failed: no release or comparator edge in conversion t
code_n = 149
code_p = 218
code_t = {code}
code_f = 0
i_t_ua = 0.749505
Error: measure  t_edge  when(WHEN) : out of interval
"""


def test_overflowed_frame_is_read_as_code_255():
    from bench import overflowed_frame
    error = BlockRunError("transistor_frame: ngspice reported an error")
    log = FRAME_LOG.format(code=255)
    assert overflowed_frame(log, error) == log


def test_frame_without_an_edge_below_overflow_or_with_other_errors_still_fails():
    from bench import overflowed_frame
    error = BlockRunError("transistor_frame: ngspice reported an error")
    for log in (FRAME_LOG.format(code=236),
                FRAME_LOG.format(code=255) + "Error: measure  t_release  when(WHEN) : out of interval\n",
                FRAME_LOG.format(code=255).replace("conversion t", "conversion p"),
                FRAME_LOG.format(code=255) + "Transient op finished successfully\n"):
        with pytest.raises(BlockRunError):
            overflowed_frame(log, error)
