#!/usr/bin/env python3
# Operating-point guesses for the whole channel

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mirror_sweep import CORNERS, corner_header, spiceinit

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["ptat_core", "opamp", "opamp_ptat", "gatebias", "replica", "mirror", "ramp", "comparator", "testbus"]
DRAWN = ["xmir", "xrep.xcore"]
RUNDIR = ROOT / "build" / "nodeset"
OUTDIR = ROOT / "benches" / "nodeset"
WORKERS = 3

TESTER_SINK = ("Cat atest 0 50p\nIforce atest 0 1u\nVclamp clamp 0 -0.2\n"
               "Dclamp clamp atest tester_clamp\n.model tester_clamp d(is=1e-14 n=1)")

# Control levels (a node) and test pin of each state
STATES = {
    "idle": dict(sel_n="0", sel_p="0", sel_t="vdd", force="0", pin="Cat atest 0 10p"),
    "sel_n": dict(sel_n="vdd", sel_p="0", sel_t="0", force="0", pin="Cat atest 0 10p"),
    "sel_p": dict(sel_n="0", sel_p="vdd", sel_t="0", force="0", pin="Cat atest 0 10p"),
    "force": dict(sel_n="0", sel_p="0", sel_t="0", force="vdd", pin=TESTER_SINK),
    "pin_low": dict(sel_n="0", sel_p="0", sel_t="0", force="0", pin="Vpin atest 0 0"),
}

# The pin wait is set at the extremes only
PIN_WAIT_CORNERS = ["ss_cold", "ff_hot"]

# Crossings of benches/outside.toml where the guesses of the main corners fail
CROSSINGS = {
    "ss_cold_high": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss",
                         temp=-20, vdd=1.32),
    "ss_cold_bcs": dict(mos="mos_ss", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ss",
                        temp=-20, vdd=1.14),
    "ff_cold": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff",
                    temp=-20, vdd=1.32),
}
CROSSING_STATES = ["idle", "sel_n", "sel_p", "force"]
ALL_CORNERS = {**CORNERS, **CROSSINGS}

# ff_cold has every kit parameter of ff_hot, so a bench cannot pick its file by .if. Its
# guesses go in a file read after ff_hot's, where each one holds only if the corner sets this.
COLD_FLAG = "cold_guesses"

# Drawn nets that keep their names in the extracted netlist
KEPT_NAMES = ["v(xdut.xmir.x)", "v(xdut.xmir.y)"]

# Channel in one static state, after the title and the corner's header
CIRCUIT = """\
{includes}
.include {root}/ip/pvtmon.spice
.options method=gear reltol=1e-4
Vref vref 0 0.6
{pin}
Vsel_n sel_n {sel_n} 0
Vsel_p sel_p {sel_p} 0
Vsel_t sel_t {sel_t} 0
Vrst ramp_rst vdd 0
Vaz az vdd 0
Vforce tb_force {force} 0
Vread tb_read 0 0
Vchop0 chop0 0 0
Vchop1 chop1 0 0
Xdut vdd 0 vref atest sel_n sel_p sel_t ramp_rst az tb_force tb_read chop0 chop1 cmp pvtmon
"""

# Power the channel up from 0 V and keep its state at the end, since Newton and the
# transient operating point both fail on the whole channel from zero
DECK = """\
EmergePVTMonitor {state} operating point at {corner}
{header}
{circuit}
Vdd vdd 0 pwl(0 0 1u {{vdd}})
.control
tran 20n 60u uic
write final.raw
.endc
.end
"""

# Try Newton alone from a set of guesses
NEWTON = """\
EmergePVTMonitor {state} operating point at {corner}, from guesses
{header}
{circuit}
Vdd vdd 0 {{vdd}}
{seed}
.control
op
print v(xdut.isense)
.endc
.end
"""


def final_state(raw):
    """Return the node voltages at the last point of a binary ngspice raw file."""
    data = raw.read_bytes()
    header, sep, body = data.partition(b"Binary:\n")
    if not sep:
        raise RuntimeError(f"{raw} is not a binary raw file")
    lines = header.decode(errors="replace").splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [line.split()[1] for line in lines[start:start + count]]
    values = np.frombuffer(body[:8 * count * points], dtype=np.float64).reshape(points, count)
    return dict(zip(names, values[-1]))


def guess(name, value, vdd):
    """Write a node above mid-supply relative to VDD, so that the guess carries to other supplies."""
    # Keep nets of the drawn blocks absolute, because ngspice fails on an expression
    # for a node that extraction has renamed
    drawn = any(f".{block}." in f".{name}" for block in DRAWN)
    if value > vdd / 2 and not drawn:
        return f"v({name})={{vdd-{vdd - value:.9g}}}"
    return f"v({name})={value:.9g}"


def settle(state, corner):
    """Settle the channel in one state at one corner and return its nodeset lines."""
    rundir = RUNDIR / f"{state}_{corner}"
    rundir.mkdir(parents=True, exist_ok=True)
    includes = "\n".join(f".include {ROOT}/ip/{leaf}.spice" for leaf in LEAVES)
    circuit = CIRCUIT.format(includes=includes, root=ROOT, **STATES[state])
    deck = DECK.format(state=state, corner=corner, header=corner_header(corner, ALL_CORNERS), circuit=circuit)
    (rundir / "deck.sp").write_text(deck)
    (rundir / ".spiceinit").write_text(spiceinit())
    print(f"nodeset: settling the {state} channel at {corner}", flush=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, capture_output=True, text=True)
    (rundir / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "solution failed" in result.stdout + result.stderr:
        raise RuntimeError(f"the {state} operating point at {corner} failed, see {rundir / 'run.log'}")

    # Keep the channel's own nodes
    raw = rundir / "final.raw"
    if not raw.exists():
        raise RuntimeError(f"the {state} power-up at {corner} wrote no raw file, see {rundir / 'run.log'}")
    guesses = []
    for name, value in final_state(raw).items():
        name = name[2:-1] if name.startswith("v(") else name
        if name.startswith("xdut.") and "#" not in name:
            guesses.append(guess(name, float(value), ALL_CORNERS[corner]["vdd"]))
    if len(guesses) < 50:
        raise RuntimeError(f"only {len(guesses)} nodes read at {corner}, see {rundir / 'run.log'}")

    # Keep the guesses in place while Newton still converges from them, else take the power-up state
    # At tt Newton fails from the exact solution itself, while approximate guesses converge, so
    # a set that works is not replaced.
    seeds = []
    current = OUTDIR / f"{state}_{corner}.nodeset"
    # ff_cold's file holds expressions over ff_hot's values, which Newton alone cannot read
    # Guesses of nodes that the channel no longer has are dropped, and its new nodes take
    # their power-up values
    if current.exists() and corner != "ff_cold":
        settled = {entry.split("=")[0]: entry for entry in guesses}
        kept = {entry.split("=")[0]: entry for entry in re.findall(r"v\([^)]*\)=\S+", current.read_text())
                if entry.split("=")[0] in settled}
        seeds.append(("the present guesses", [kept.get(name, entry) for name, entry in settled.items()]))
    seeds.append(("the power-up state", guesses))
    for label, seed in seeds:
        if converges(state, corner, includes, seed):
            print(f"nodeset: {state} at {corner} converges by Newton from {label}", flush=True)
            return seed
    print(f"nodeset: {state} at {corner} does not converge by Newton, keeping the power-up state", flush=True)
    return guesses


def converges(state, corner, includes, seed):
    """Return whether Newton finds the operating point from the seed, without the transient fallback."""
    rundir = RUNDIR / f"{state}_{corner}"
    lines = "\n".join(".nodeset " + " ".join(seed[i:i + 5]) for i in range(0, len(seed), 5))
    circuit = CIRCUIT.format(includes=includes, root=ROOT, **STATES[state])
    deck = NEWTON.format(state=state, corner=corner, header=corner_header(corner, ALL_CORNERS),
                         circuit=circuit, seed=lines)
    (rundir / "newton.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "newton.sp"], cwd=rundir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (rundir / "newton.log").write_text(output)
    return result.returncode == 0 and "Transient op" not in output and "v(xdut.isense) = " in output


def write(state, corner, guesses):
    lines = [f"* Generated by scripts/nodeset.py from the {state} channel at {corner}. Do not edit."]
    if corner == "ff_cold":
        lines.append(f".param {COLD_FLAG}=0")
    lines += [".nodeset " + " ".join(guesses[i:i + 5]) for i in range(0, len(guesses), 5)]
    output = OUTDIR / f"{state}_{corner}.nodeset"
    output.write_text("\n".join(lines) + "\n")
    print(f"nodeset: wrote {len(guesses)} guesses to {output.relative_to(ROOT)}")


def cold_overlay(cold, hot):
    """Return ff_cold guesses that fall back to ff_hot's unless the corner sets the cold flag.
    Nets of the drawn blocks are left to ff_hot's file, because ngspice fails on an expression for
    a node that extraction has renamed. The mirror's cascode nodes keep their names, and Newton
    at ff_cold needs their cold level."""
    hot_values = dict(entry.split("=", 1) for entry in hot)
    overlay = []
    for entry in cold:
        node, value = entry.split("=", 1)
        drawn = any(f".{block}." in f".{node[2:-1]}" for block in DRAWN)
        if (drawn and node not in KEPT_NAMES) or node not in hot_values:
            continue
        overlay.append(f"{node}={{{COLD_FLAG}?{value.strip('{}')}:{hot_values[node].strip('{}')}}}")
    return overlay


def write_instances(bench, source, corner, instances, held):
    """Write a bench's guesses with one channel per instance, leaving out the nets that it holds."""
    lines = [f"* Generated by scripts/nodeset.py from the {source} at {corner}. Do not edit."]
    for instance, guesses in instances:
        renamed = [guess.replace("v(xdut.", f"v({instance}.") for guess in guesses
                   if not guess.startswith(held)]
        lines += [".nodeset " + " ".join(renamed[i:i + 5]) for i in range(0, len(renamed), 5)]
    if corner == "ff_cold":
        lines.insert(1, f".param {COLD_FLAG}=0")
    output = OUTDIR / f"{bench}_{corner}.nodeset"
    output.write_text("\n".join(lines) + "\n")
    print(f"nodeset: wrote the {bench} guesses to {output.relative_to(ROOT)}")


def write_psrr(corner, by_state):
    instances = [(instance, by_state[state]) for instance, state in (("xn", "sel_n"), ("xp", "sel_p"), ("xt", "idle"))]
    write_instances("psrr", "N, P and idle channels", corner, instances, ("v(xdut.ramp)", "v(xdut.xramp."))


def write_pin_wait(corner, guesses):
    instances = [(instance, guesses) for instance in ("x15", "x50", "x100")]
    write_instances("pin_wait", "pin_low channel", corner, instances, ("v(xdut.atest)",))


def main():
    # Settle every state at every corner, since Newton does not converge on the whole channel from zero
    OUTDIR.mkdir(parents=True, exist_ok=True)
    states = sys.argv[1:] or list(STATES)
    jobs = [(state, corner) for state in states for corner in CORNERS
            if state != "pin_low" or corner in PIN_WAIT_CORNERS]
    jobs += [(state, corner) for state in states for corner in CROSSINGS if state in CROSSING_STATES]
    failed = False
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {job: pool.submit(settle, *job) for job in jobs}
        results = {}
        for job, future in futures.items():
            try:
                results[job] = future.result()
            except RuntimeError as error:
                print(f"nodeset: {error}")
                failed = True

    # Lay ff_cold's guesses over ff_hot's, which must be settled in the same run
    for state, corner in list(results):
        if corner == "ff_cold":
            if (state, "ff_hot") not in results:
                print(f"nodeset: {state} at ff_cold needs {state} at ff_hot in the same run")
                failed = True
                del results[(state, corner)]
                continue
            results[(state, corner)] = cold_overlay(results[(state, corner)], results[(state, "ff_hot")])
    for (state, corner), guesses in results.items():
        if state != "pin_low":
            write(state, corner, guesses)
    for corner in ALL_CORNERS:
        if all((state, corner) in results for state in ("idle", "sel_n", "sel_p")):
            write_psrr(corner, {state: results[(state, corner)] for state in STATES if (state, corner) in results})
        if ("pin_low", corner) in results:
            write_pin_wait(corner, results[("pin_low", corner)])
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
