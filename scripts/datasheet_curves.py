#!/usr/bin/env python3
# Datasheet curves from the benches

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "datasheet"
DOC = ROOT / "doc" / "datasheet"
PVTMON = "signoff/pvtmon.toml"
MIRROR = "signoff/mirror.toml"
JOBS = "2"

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CHANNELS = {1: "NMOS replica", 2: "PMOS replica", 3: "PTAT"}
MIRROR_CURRENTS = {"0u8": 0.8e-6, "2u5": 2.5e-6}
RAMPS = {"1e-06": "1 us", "0.001": "1 ms"}
VREF = 0.6
VDD_CROSS = 1.14
WINDOW_US = (-2.0, 20.0)

# Two sweeps to 0.9 V appended to the mirror bench, which stops at the ramp's 0.6 V
MIRROR_SWEEPS = """
* Sweep the ramp to 0.9 V at both currents
set wr_singlescale
set wr_vecnames
alter IIN dc = 0.8e-6
dc VRAMP 0 0.9 0.005
wrdata mirror_0u8.txt i(VRAMP)
alter IIN dc = 2.5e-6
dc VRAMP 0 0.9 0.005
wrdata mirror_2u5.txt i(VRAMP)
.endc
"""

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)$", re.I)


class Missing(Exception):
    pass


# Benches read from a signoff run's own folder (--from) instead of runs made here, with the
# words that name that run in the captions
TAKEN = {}
ORIGIN = {}


def corner_list():
    return ",".join(CORNERS)


def mirror_config():
    """Write the mirror bench with the long sweeps, and a copy of its configuration that runs it."""
    folder = BUILD / "config"
    folder.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches" / "mirror_copy.sp").read_text()
    if deck.count("\n.endc") != 1:
        raise Missing("benches/mirror_copy.sp has no single .endc to extend")
    (folder / "mirror_curve.sp").write_text(deck.replace("\n.endc\n", MIRROR_SWEEPS, 1))

    config = (ROOT / MIRROR).read_text()
    bench = 'name = "mirror_copy"\ndeck = "benches/mirror_copy.sp"'
    if bench not in config:
        raise Missing(f"{MIRROR} has no mirror_copy bench to copy")
    config = config.replace(bench, 'name = "mirror_curve"\n'
                            f'deck = "{(folder / "mirror_curve.sp").relative_to(ROOT)}"')
    config = config.replace('figure = "mirror_copy.', 'figure = "mirror_curve.')
    path = folder / "mirror_curve.toml"
    path.write_text(config)
    return path.relative_to(ROOT)


# Runs of signoff sim, each in its own folder under build/datasheet
def runs():
    return {
        "mirror": [str(mirror_config()), "mirror_curve", "--corner", corner_list(),
                   "--samples", "0"],
        "startup": [PVTMON, "startup", "--corner", corner_list(), "--samples", "0",
                    "--at", "tramp=" + ",".join(RAMPS)],
        "ripple": [PVTMON, "ripple", "--corner", corner_list(), "--samples", "0",
                   "--at", "channel=" + ",".join(str(c) for c in CHANNELS)],
    }


def command(name, arguments):
    return ["signoff", "sim", *arguments, "-j", JOBS, "--out", f"build/datasheet/{name}"]


def simulate(name, arguments):
    """Run one signoff sim and stream its lines."""
    line = command(name, arguments)
    print(f"datasheet_curves: {name}: {' '.join(line)}", flush=True)
    started = datetime.datetime.now()
    log = BUILD / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(line, cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for text in process.stdout:
            output.write(text)
            print(f"  {text.rstrip()}", flush=True)
        process.wait()
    minutes = (datetime.datetime.now() - started).total_seconds() / 60
    print(f"datasheet_curves: {name}: exit {process.returncode} after {minutes:.1f} min, "
          f"log {log.relative_to(ROOT)}", flush=True)


def run_folder(bench, pattern):
    """Return the one run folder that matches, checked for a log without the transient fallback."""
    where = TAKEN.get(bench)
    found = sorted(where.glob(f"spec/{bench}/{pattern}") if where else BUILD.glob(f"*/spec/{bench}/{pattern}"))
    if len(found) != 1:
        raise Missing(f"{len(found)} run folders match {bench}/{pattern} under {where or BUILD}")
    folder = found[0]
    log = folder / "run.log"
    if not log.exists():
        raise Missing(f"no run.log in {folder}")
    if "Transient op" in log.read_text(errors="replace"):
        raise Missing(f"{folder} reached its operating point only through the transient fallback")
    return folder


def figures(folder):
    found = {}
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def figure(values, folder, name):
    if name not in values:
        raise Missing(f"{folder}/run.log prints no {name}")
    return values[name]


def data_file(folder, name):
    path = folder / name
    if not path.exists():
        raise Missing(f"no {name} in {folder}")
    return path


def source(folder):
    print(f"  source {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}", flush=True)


# Readers of each plot's runs
def read_mirror():
    curves = {}
    for corner in CORNERS:
        folder = run_folder("mirror_curve", corner)
        source(folder)
        values = figures(folder)
        for label, current in MIRROR_CURRENTS.items():
            data = np.loadtxt(data_file(folder, f"mirror_{label}.txt"), skiprows=1)
            error = 100 * (np.abs(data[:, 1]) / current - 1)
            curves[(corner, label)] = (data[:, 0], error)
            ramp = data[:, 0] <= VREF + 1e-9
            print(f"  {corner} {current * 1e6:g} uA: worst {np.max(np.abs(error[ramp])):.3f} % "
                  f"to {VREF:g} V (bench err_{label}_pct = "
                  f"{figure(values, folder, f'err_{label}_pct'):.3f} %)", flush=True)
    return curves


def read_ripple():
    curves = {}
    for corner in CORNERS:
        for channel in CHANNELS:
            folder = run_folder("ripple", f"{corner}_channel_{channel}*")
            source(folder)
            values = figures(folder)
            # Slot p + 1 sits p phase steps after the first ripple slot, so its phase in the
            # ripple period is the fraction of p times the step; the last slot is the repeat
            phases = int(figure(values, folder, "phase_count"))
            step = figure(values, folder, "phase_step")
            shift = np.array([figure(values, folder, f"shift_pct_p{p}") for p in range(phases + 1)])
            phase = 360.0 * np.mod(np.arange(phases + 1) * step, 1.0)
            order = np.argsort(phase)
            curves[(corner, channel)] = (phase[order], shift[order])
            print(f"  {corner} channel {channel}: shift_max_pct = "
                  f"{figure(values, folder, 'shift_max_pct'):.4f} %", flush=True)
    return curves


def read_startup():
    curves = {}
    for corner in CORNERS:
        for ramp in RAMPS:
            folder = run_folder("startup", f"{corner}_tramp_{ramp}")
            source(folder)
            values = figures(folder)
            crossing = figure(values, folder, "tcross")
            data = np.loadtxt(data_file(folder, "startup_wave.txt"))
            time, current, gp_error = data[:, 0], data[:, 1], data[:, 3]
            vdd, vref = data[:, 5], data[:, 7]
            after_us = (time - crossing) * 1e6
            curves[(corner, ramp)] = (after_us, current * 1e6, gp_error + vdd - vref, vdd - vref)
            start = values.get("t_start_us")
            print(f"  {corner} ramp {RAMPS[ramp]}: VDD crosses {VDD_CROSS:g} V at "
                  f"{crossing * 1e6:g} us, t_start_us = {start}", flush=True)
    return curves


# Plots
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.linewidth": 0.6, "lines.linewidth": 1.0})
    return plt


def save(plt, figure_object, name):
    path = DOC / name
    figure_object.savefig(path, dpi=100)
    plt.close(figure_object)
    size = path.stat().st_size
    print(f"datasheet_curves: wrote {path.relative_to(ROOT)} ({size // 1024} kB)", flush=True)
    if size > 80 * 1024:
        raise Missing(f"{path.relative_to(ROOT)} is over 80 kB")


def plot_mirror(curves):
    plt = pyplot()
    figure_object, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        for (label, current), style in zip(MIRROR_CURRENTS.items(), ("-", "--")):
            voltage, error = curves[(corner, label)]
            axis.plot(voltage, error, style, color=COLORS[corner],
                      label=f"{corner}, {current * 1e6:g} uA")
    axis.axvline(VREF, color="gray", linewidth=0.6, linestyle=":")
    axis.set_xlim(0, 0.9)
    axis.set_xlabel("Output (ramp) voltage (V)")
    axis.set_ylabel("Copy error (%)")
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    figure_object.tight_layout()
    save(plt, figure_object, "mirror_copy.png")


def plot_ripple(curves):
    plt = pyplot()
    figure_object, axes = plt.subplots(1, 3, figsize=(6.4, 4.0), sharey=True)
    for axis, channel in zip(axes, CHANNELS):
        for corner in CORNERS:
            phase, shift = curves[(corner, channel)]
            axis.plot(phase, shift, "o-", markersize=2.5, color=COLORS[corner], label=corner)
        axis.axhline(0, color="gray", linewidth=0.5)
        axis.set_xlim(0, 360)
        axis.set_xticks([0, 90, 180, 270, 360])
        axis.set_xlabel("Ripple phase (deg)")
        axis.text(0.04, 0.96, f"{CHANNELS[channel]} ({channel})", transform=axis.transAxes,
                  va="top", fontsize=7)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("Crossing-time shift (%)")
    axes[0].legend(fontsize=7, loc="lower left")
    figure_object.tight_layout()
    save(plt, figure_object, "ripple_phase.png")


def plot_startup(curves):
    plt = pyplot()
    figure_object, axes = plt.subplots(2, 2, figsize=(6.4, 4.0), sharex=True, sharey="row")
    for column, ramp in enumerate(RAMPS):
        for corner in CORNERS:
            after_us, current_ua, gp, target = curves[(corner, ramp)]
            shown = (after_us >= WINDOW_US[0]) & (after_us <= WINDOW_US[1])
            axes[0, column].plot(after_us[shown], current_ua[shown], color=COLORS[corner],
                                 label=corner)
            axes[1, column].plot(after_us[shown], gp[shown], color=COLORS[corner])
            axes[1, column].plot(after_us[shown], target[shown], ":", color=COLORS[corner],
                                 linewidth=0.7)
        axes[0, column].text(0.97, 0.06, f"{RAMPS[ramp]} supply ramp",
                             transform=axes[0, column].transAxes, ha="right", fontsize=7)
        axes[1, column].set_xlabel(f"Time after VDD crosses {VDD_CROSS:g} V (us)")
        axes[1, column].set_xlim(*WINDOW_US)
        for axis in axes[:, column]:
            axis.axvline(0, color="gray", linewidth=0.5)
            axis.grid(linewidth=0.3)
    axes[0, 0].set_ylabel("PTAT core current (uA)")
    axes[1, 0].set_ylabel("gp (V)")
    axes[0, 0].legend(fontsize=7, loc="upper right")
    figure_object.tight_layout()
    save(plt, figure_object, "startup.png")


PLOTS = {"mirror": (read_mirror, plot_mirror), "startup": (read_startup, plot_startup),
         "ripple": (read_ripple, plot_ripple)}


# Captions for the datasheet
CAPTIONS = {
    "mirror": ("mirror_copy.png", "Sense mirror copy error",
               "Copy error of the extracted sense mirror (output against input current) as its "
               "output is swept from 0 to 0.9 V with 0.8 and 2.5 uA in, at tt, ss_cold and "
               "ff_hot, the dotted line marking the 0.6 V top of the ramp.",
               "the mirror copy-error bench with two sweeps to 0.9 V appended"),
    "ripple": ("ripple_phase.png", "Crossing-time shift under supply ripple",
               "Ramp crossing-time shift of each channel against the phase of a 30 mV pp, "
               "25.3 MHz supply square wave at the conversion's release, at tt, ss_cold and ff_hot. "
               "Each point is one conversion of the bench, placed at its own phase: 16 phases 0.816 of a "
               "period apart on slots of 17 chop periods, 18 phases 0.056 apart on slots of 22, and the "
               "repeat slot. Where the curve is steep the worst shift can lie between two points.",
               "the supply ripple bench"),
    "startup": ("startup.png", "Start-up",
                "PTAT core current and gp after VDD crosses 1.14 V for 1 us and 1 ms supply "
                "ramps at tt, ss_cold and ff_hot, the dotted lines giving VDD - VREF, which gp "
                "settles to.",
                "the start-up bench"),
}


def write_captions(arguments):
    today = datetime.date.today().isoformat()
    lines = ["# Datasheet figure captions", ""]
    for name, (image, heading, shown, bench) in CAPTIONS.items():
        made = (ORIGIN[name] if name in ORIGIN else
                f"run on {today} by `python3 scripts/datasheet_curves.py` as "
                f"`{' '.join(command(name, arguments[name]))}`")
        lines += [f"## {heading} ({image})", "",
                  f"{shown} The curves come from {bench}, {made}.", ""]
    path = DOC / "captions.md"
    path.write_text("\n".join(lines))
    print(f"datasheet_curves: wrote {path.relative_to(ROOT)}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from the benches")
    parser.add_argument("parts", nargs="*", metavar="PLOT",
                        help=f"one of {', '.join(PLOTS)}, every one if none is named")
    parser.add_argument("--plot-only", action="store_true",
                        help="plot from the runs already in build/datasheet")
    parser.add_argument("--from", dest="source", metavar="FOLDER",
                        help="read the startup and ripple runs from a signoff run's folder of "
                             "signoff/pvtmon.toml (build/signoff/pvtmon of a CI run) instead of running them")
    parser.add_argument("--origin", help="the words that name the run given with --from, for the captions")
    options = parser.parse_args()
    if options.source:
        if not options.origin:
            parser.error("--from needs --origin")
        for name in ("startup", "ripple"):
            TAKEN[name] = Path(options.source).resolve()
            ORIGIN[name] = f"read from {options.origin}"
    unknown = set(options.parts) - set(PLOTS)
    if unknown:
        parser.error(f"no plot named {', '.join(sorted(unknown))}")
    parts = options.parts or list(PLOTS)

    BUILD.mkdir(parents=True, exist_ok=True)
    DOC.mkdir(parents=True, exist_ok=True)
    try:
        arguments = runs()

        # Run the benches, shortest first
        if not options.plot_only:
            for name in parts:
                if name not in TAKEN:
                    simulate(name, arguments[name])

        # Read the runs and plot
        for name in parts:
            print(f"datasheet_curves: reading the {name} runs", flush=True)
            reader, plotter = PLOTS[name]
            plotter(reader())
        write_captions(arguments)
    except (Missing, OSError, ValueError) as error:
        print(f"datasheet_curves failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
