#!/usr/bin/env python3
# Model bench: block runs, temperature error after trim, agreement with a transistor conversion

import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from channel_runs import ChannelRuns  # noqa: E402
from comparator_runs import run_comparator  # noqa: E402
from pvtmon_model import (TRIM_TEMP, Channel, fitted_law, kit_law, offset_cycles, temperature_errors,  # noqa: E402
                          trim_code, unquantized_code, worst)
from spice import ROOT, BlockRunError, read_echo, replica_parent, run, spiceinit  # noqa: E402

# Seed of the comparator noise in the tester's trim, the same for every corner and sample
TRIM_SEED = 27


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockRunError(f"not set: {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_SEED", ""))


def block_runs(run_dir, header, netlist, vdd, temp):
    """Run every block run of the model and gather its parameters."""
    channel = ChannelRuns(run_dir, header, netlist, vdd, temp)
    print("model: sense current against temperature", flush=True)
    temps, sense, isense, ramp_start = channel.sense()
    print("model: mirror copy against ramp level", flush=True)
    copy_temps, copy_levels, copy_ratio = channel.copy()
    print("model: ramp net capacitance", flush=True)
    cap_levels, cap_ramp, cap_lone = channel.capacitance()
    print("model: comparator delay, pin charge and noise", flush=True)
    comparator = run_comparator(run_dir, header, netlist, vdd)
    print("model: sense current at the tester's supply", flush=True)
    sense_trim = channel.trim_current()
    print("model: ramp release", flush=True)
    release = channel.release()

    # Ramp net in conversion: the comparator's pin takes its conversion charge, not its auto-zero load
    cmp_temps = sorted(comparator["charge_ff"])
    charge = np.interp(temp, cmp_temps, [comparator["charge_ff"][t] for t in cmp_temps]) * 1e-15
    az_cap = np.interp(temp, cmp_temps, [comparator["az_cap_ff"][t] for t in cmp_temps]) * 1e-15
    slopes = sorted({slope for _, slope in comparator["delay_ns"]})
    delay = np.array([[comparator["delay_ns"][(t, s)] * 1e-9 for s in slopes] for t in cmp_temps])
    noise = math.hypot(np.interp(temp, cmp_temps, [comparator["store_noise_mv"][t] for t in cmp_temps]),
                       np.interp(temp, cmp_temps, [comparator["compare_noise_mv"][t] for t in cmp_temps]))
    model = Channel(temps=temps, sense=sense, ramp_start=ramp_start, copy_temps=copy_temps, copy_levels=copy_levels, copy_ratio=copy_ratio,
                   cap_levels=cap_levels, cap_node=cap_ramp - az_cap + charge, cap_lone=float(np.mean(cap_lone)),
                   delay_temps=np.array(cmp_temps), delay_slopes=np.array(slopes), delay=delay,
                   noise_mv=float(noise), offset=offset_cycles())

    # Take the charge lost at release as the time that the run's ramp lags the model's, at its current
    elapsed, level, current = release
    model.release_charge = (elapsed - model.ramp_time(current, temp, level)[0]) * current
    return model, sense_trim, channel.chop_spread


def transistor_conversion(run_dir, header, netlist):
    """Run the channel bench's frame on transistors in this run's netlist and return code_t, the
    unrounded cycles from its release to the comparator edge, and its sense current."""
    deck = (ROOT / "benches" / "channel.sp").read_text()
    title, body = deck.split("\n", 1)
    replica = replica_parent(run_dir)
    body = body.replace(".include $ROOT/ip/replica.spice", f".include {replica}")
    if "$ROOT/ip/replica.spice" in body or f".include {replica}" not in body:
        raise BlockRunError("the channel bench no longer includes the replica parent as expected")
    # ngspice lowercases the d_cosim line, so the sequencer is copied into the run folder and
    # named there, as signoff does for its own runs of this deck
    sequencer = "$ROOT/build/rtl/pvtmon_cosim.vvp"
    if sequencer not in body:
        raise BlockRunError("the channel bench no longer names the sequencer as expected")
    shutil.copyfile(ROOT / "build" / "rtl" / "pvtmon_cosim.vvp", Path(run_dir) / "pvtmon_cosim.vvp")
    body = body.replace(sequencer, "./pvtmon_cosim.vvp").replace("$ROOT", str(ROOT))
    deck = f"{title}\n.include {header}\n.include {netlist}\n{body}"
    try:
        log = run(run_dir, "transistor_frame", deck)
    except BlockRunError as error:
        # A temperature conversion that runs out of counts has no comparator edge to time
        log = overflowed_frame((run_dir / "transistor_frame.log").read_text(errors="replace"), error)
        cycles = None
    else:
        cycles = read_echo(log, "cycles_t", 1)[0]
    return int(read_echo(log, "code_t", 1)[0]), cycles, read_echo(log, "i_t_ua", 1)[0]


def overflowed_frame(log, error):
    """Return the log of a frame whose temperature conversion overflowed: it read code_t 255 and
    had no comparator edge to time, and ngspice reported nothing else. Raise error otherwise."""
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*Error\b", line)]
    edge = "channel failed: no release or comparator edge in conversion t"
    codes = re.findall(r"^\s*code_t\s*=\s*(\S+)\s*$", log, re.M)
    if ("Transient op" in log or edge not in log or codes != ["255"]
            or not errors or any(not line.startswith("Error: measure  t_edge") for line in errors)):
        raise error
    return log


def main():
    run_dir, header, netlist, vdd, temp, seed = environment()
    spiceinit(run_dir)
    channel, sense_trim, chop_spread = block_runs(run_dir, header, netlist, vdd, temp)

    # Save the parameters first, since the readout law is fitted from them
    record = {key: (value.tolist() if isinstance(value, np.ndarray) else value)
              for key, value in vars(channel).items()}
    parameters = run_dir / "model_parameters.json"
    parameters.write_text(json.dumps({"channel": record}, indent=1))
    law = fitted_law()

    # Trim as the tester does at its own supply, with the comparator noise drawn from a fixed seed
    trim, transitions = trim_code(channel, sense_trim, np.random.default_rng(TRIM_SEED))
    exact = unquantized_code(channel, sense_trim, TRIM_TEMP)[0]

    # Temperature error after the trim, and with an exact trim or the kit's law instead
    errors = temperature_errors(channel, law, trim)
    figures = {
        "temp_error_c": abs(worst(errors)),
        "temp_error_signed_c": worst(errors),
        "temp_error_exact_trim_c": abs(worst(temperature_errors(channel, law))),
        "temp_error_kit_law_c": abs(worst(temperature_errors(channel, kit_law(), trim))),
        "trim_code": trim,
        "trim_residue_counts": trim - exact,
        "trim_first_na": transitions[0][0] * 1e9,
        "trim_second_na": transitions[1][0] * 1e9,
    }

    # Block figures at the corner's own temperature and at the ends of the range
    sense = channel.sense_at(temp)
    figures.update({
        "i_t_ua": sense * 1e6,
        "i_t_trim_ua": sense_trim * 1e6,
        "sense_chop_spread": chop_spread,
        "release_charge_fc": channel.release_charge * 1e15,
        "i_t_m20_ua": channel.sense_at(-20.0) * 1e6,
        "code_t_m20": channel.code(channel.sense_at(-20.0), -20.0),
        "code_t_100": channel.code(channel.sense_at(100.0), 100.0),
        "ratio_100_27": channel.sense_at(100) / channel.sense_at(TRIM_TEMP),
        "ramp_extra_ff": channel.extra_cap() * 1e15,
        "cap_cmim_pf": channel.cap_lone * 1e12,
        "model_cycles_t": float(channel.cycles(sense, temp)[0]),
        "code_t_model": channel.code(sense, temp),
        "comparator_noise_mv_estimate": channel.noise_mv,
        "jitter_lsb_estimate": channel.jitter_lsb(temp),
    })

    # Compare with a transistor conversion in plain runs only
    if not seed:
        print("model: transistor conversion of one frame", flush=True)
        code, cycles, current = transistor_conversion(run_dir, header, netlist)
        figures["code_t_transistor"] = code
        figures["i_t_transistor_ua"] = current
        figures["code_t_diff_lsb"] = abs(figures["code_t_model"] - code)
        if cycles is None:
            print("model: the transistor frame's temperature conversion overflowed, so it has no "
                  "crossing to time and code_t_diff_cycles is not printed", flush=True)
        else:
            figures["cycles_t_transistor"] = cycles
            figures["code_t_diff_cycles"] = figures["model_cycles_t"] - cycles
    else:
        print("model: mismatch sample, block runs only", flush=True)

    parameters.write_text(json.dumps({"figures": figures, "channel": record}, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BlockRunError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
