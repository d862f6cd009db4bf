#!/usr/bin/env python3
# Mirror cascode bias sweep

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MIRROR = ROOT / "ip" / "mirror.spice"
BUILD = ROOT / "build" / "mirror_sweep"
DOC_TABLE = ROOT / "doc" / "mirror_sweep.md"
DOC_PLOT = ROOT / "doc" / "mirror_sweep.png"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

# The ibm current is the PTAT unit current of ip/ptat_core.spice at each corner.
CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt",
               temp=27, vdd=1.2, ibm=1.09e-6),
    "ss_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss",
                    temp=-20, vdd=1.14, ibm=0.83e-6),
    "ff_hot": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff",
                   temp=100, vdd=1.32, ibm=1.50e-6),
}
CURRENTS = [0.8e-6, 1.6e-6, 2.5e-6]
WIDTHS_UM = [1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 7.0, 10.0]
RAMP_TOP = 0.6
LIMIT_PCT = 1.0
V_USABLE = 0.7
WORKERS = 3


def mirror_width():
    """Return the mirror device width and the bias device width in ip/mirror.spice."""
    text = MIRROR.read_text()
    mirror_w = float(re.search(r"^XMO1 .* w=([\d.]+)u", text, re.M).group(1))
    bias_w = float(re.search(r"^XMB .* w=([\d.]+)u", text, re.M).group(1))
    return mirror_w, bias_w


def mirror_with_bias_width(width_um):
    """Return the mirror netlist with the bias device width replaced."""
    text = MIRROR.read_text()
    junction = f"w={width_um:g}u l=\\2 ad={width_um * 0.3:g}p as={width_um * 0.3:g}p " \
               f"pd={2 * (width_um + 0.3):g}u ps={2 * (width_um + 0.3):g}u"
    return re.sub(r"^(XMB .*?) w=[\d.]+u l=(\S+) .*$", lambda m: m.group(1) + " " +
                  junction.replace("\\2", m.group(2)), text, count=1, flags=re.M)


def corner_header(corner, corners=CORNERS):
    c = corners[corner]
    lines = [f"* corner {corner}"]
    lines += [f".lib {MODELS / 'cornerMOSlv.lib'} {c['mos']}",
              f".lib {MODELS / 'cornerMOShv.lib'} {c['mos']}",
              f".lib {MODELS / 'cornerRES.lib'} {c['res']}",
              f".lib {MODELS / 'cornerCAP.lib'} {c['cap']}",
              f".lib {MODELS / 'cornerHBT.lib'} {c['hbt']}",
              f".lib {MODELS / 'cornerDIO.lib'} {c['dio']}",
              f".include {MODELS / 'sg13g2_bondpad.lib'}",
              f".temp {c['temp']}",
              f".param vdd={c['vdd']}"]
    return "\n".join(lines)


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {OSDI / name}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def write_run(corner, width_um):
    rundir = BUILD / corner / f"w{width_um:g}"
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(spiceinit())
    (rundir / "mirror.spice").write_text(mirror_with_bias_width(width_um))
    sweeps = []
    for index, current in enumerate(CURRENTS):
        sweeps.append(f"alter Iref dc={current:g}\n"
                      f"dc Vout 0 0.9 0.005\n"
                      f"wrdata out{index}.txt i(Vout) v(isense) v(ibm)")
    deck = f"""mirror sweep {corner} bias width {width_um:g}u
{corner_header(corner)}
.include mirror.spice
VDD vdd 0 {{vdd}}
Iref isense 0 1u
Ibm ibm 0 {CORNERS[corner]['ibm']:g}
Vout ramp 0 0
Xmir isense ramp ibm vdd 0 mirror
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(sweeps)}
.endc
.end
"""
    (rundir / "deck.sp").write_text(deck)
    return rundir


def run(corner, width_um):
    rundir = write_run(corner, width_um)
    for index in range(len(CURRENTS)):
        (rundir / f"out{index}.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir,
                            capture_output=True, text=True)
    (rundir / "ngspice.log").write_text(result.stdout + result.stderr)
    missing = [i for i in range(len(CURRENTS)) if not (rundir / f"out{i}.txt").exists()]
    if result.returncode != 0 or missing:
        return corner, width_um, None
    curves = []
    for index in range(len(CURRENTS)):
        data = np.loadtxt(rundir / f"out{index}.txt", skiprows=1)
        curves.append(data)
    return corner, width_um, curves


def figures(curves):
    """Copy error figures of one run, worst over the three currents."""
    result = dict(err03=[], err06=[], worst=0.0, v_low=0.0, v_high=np.inf, isense_min=np.inf)
    for current, data in zip(CURRENTS, curves):
        vout, iout, visense = data[:, 0], data[:, 1], data[:, 2]
        error = 100 * (iout - current) / current
        result["err03"].append(np.interp(0.3, vout, error))
        result["err06"].append(np.interp(0.6, vout, error))
        ramp = vout <= RAMP_TOP + 1e-9
        worst = error[ramp][np.argmax(np.abs(error[ramp]))]
        if abs(worst) > abs(result["worst"]):
            result["worst"] = worst
        within = np.abs(error) <= LIMIT_PCT
        if not within.any():
            result["v_low"], result["v_high"] = np.nan, np.nan
            continue
        low = vout[np.argmax(within)]
        result["v_low"] = max(result["v_low"], low)
        falling = (vout >= low) & (error < -LIMIT_PCT)
        high = vout[np.argmax(falling)] if falling.any() else vout[-1]
        result["v_high"] = min(result["v_high"], high)
        result["isense_min"] = min(result["isense_min"], visense[0])
    return result


def recommend(table):
    """Smallest worst copy error among widths usable up to V_USABLE at every corner."""
    best = None
    for width in WIDTHS_UM:
        rows = [table[(corner, width)] for corner in CORNERS]
        if not min(r["v_high"] for r in rows) >= V_USABLE:
            continue
        worst = max(abs(r["worst"]) for r in rows)
        if best is None or worst < best[1]:
            best = (width, worst)
    return best


def usable(voltage):
    return "never within 1 %" if np.isnan(voltage) else f"{voltage:.3f}"


def write_table(table, chosen, rule_width, best):
    lines = ["# Mirror cascode bias sweep", "",
             "This file is generated by scripts/mirror_sweep.py from ip/mirror.spice. "
             "Run `python3 scripts/mirror_sweep.py` from the repository root to refresh it.", "",
             "The cascode bias device of the sense mirror is a diode-connected PMOS with the "
             "mirror's length, fed by the ibm current (1.09, 0.83 and 1.50 uA at tt, ss_cold "
             "and ff_hot). Its width is swept while the output is swept from 0 to 0.9 V with "
             "0.8, 1.6 and 2.5 uA sunk from isense. The copy error is the output current "
             f"against the input current. The highest usable output voltage is where the copy "
             f"first falls {LIMIT_PCT:g} % low, the worst of the three currents. "
             f"The W/4 rule gives {rule_width:g} um.", "",
             "| Bias width (um) | Copy error 0..0.6 V, tt (%) | ss_cold (%) | ff_hot (%) "
             "| Highest output, tt (V) | ss_cold (V) | ff_hot (V) |",
             "|---|---|---|---|---|---|---|"]
    for width in WIDTHS_UM:
        rows = [table[(corner, width)] for corner in CORNERS]
        label = f"{width:g}"
        if width == chosen:
            label += " (chosen)"
        if width == rule_width:
            label += " (W/4 rule)"
        cells = [f"{r['worst']:+.3f}" for r in rows] + [usable(r["v_high"]) for r in rows]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines += ["", "Copy error at 0.3 V and 0.6 V of the chosen width, per input current:", "",
              "| Corner | Current (uA) | Error at 0.3 V (%) | Error at 0.6 V (%) |",
              "|---|---|---|---|"]
    for corner in CORNERS:
        r = table[(corner, chosen)]
        for current, e3, e6 in zip(CURRENTS, r["err03"], r["err06"]):
            lines.append(f"| {corner} | {current * 1e6:g} | {e3:+.3f} | {e6:+.3f} |")
    lowest = max(table[(corner, chosen)]["v_low"] for corner in CORNERS)
    lines += ["", f"The chosen width copies within {LIMIT_PCT:g} % from {lowest:.3f} V upward "
              "at every corner and current."]
    if best is not None and best[0] != chosen:
        lines.append(f"The smallest copy error usable up to {V_USABLE:g} V is at "
                     f"{best[0]:g} um ({best[1]:.3f} %).")
    DOC_TABLE.write_text("\n".join(lines) + "\n")


def write_plot(results, chosen, rule_width):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(9, 3), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for width, style in ((chosen, "-"), (rule_width, "--")):
            for current, data, color in zip(CURRENTS, results[(corner, width)],
                                            ("tab:blue", "tab:orange", "tab:green")):
                error = 100 * (data[:, 1] - current) / current
                label = f"{current * 1e6:g} uA, {width:g} um" if corner == "tt" else None
                axis.plot(data[:, 0], error, style, color=color, linewidth=1, label=label)
        axis.axvline(RAMP_TOP, color="gray", linewidth=0.5)
        axis.set_ylim(-3, 1)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("Output voltage (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("Copy error (%)", fontsize=8)
    axes[0].legend(fontsize=5, loc="lower left")
    figure.tight_layout()
    figure.savefig(DOC_PLOT, dpi=80)
    plt.close(figure)


def main():
    mirror_w, chosen = mirror_width()
    rule_width = mirror_w / 4
    widths = sorted(set(WIDTHS_UM + [chosen, rule_width]))
    WIDTHS_UM[:] = widths
    jobs = [(corner, width) for corner in CORNERS for width in widths]
    print(f"mirror_sweep: {len(jobs)} runs, {WORKERS} at a time, in {BUILD}", flush=True)

    # Run the decks
    results, failed = {}, []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run, corner, width) for corner, width in jobs]
        for done, future in enumerate(as_completed(futures), 1):
            corner, width, curves = future.result()
            status = "ok" if curves is not None else "FAILED"
            print(f"[{done}/{len(jobs)}] {corner} bias width {width:g} um: {status}", flush=True)
            if curves is None:
                failed.append((corner, width))
            else:
                results[(corner, width)] = curves
    if failed:
        for corner, width in failed:
            print(f"mirror_sweep: see {BUILD / corner / f'w{width:g}' / 'ngspice.log'}",
                  file=sys.stderr)
        return 1

    # Reduce and report
    table = {key: figures(curves) for key, curves in results.items()}
    best = recommend(table)
    for width in widths:
        rows = [table[(corner, width)] for corner in CORNERS]
        print(f"width {width:5g} um  worst error " +
              " ".join(f"{r['worst']:+.3f}%" for r in rows) + "  highest output " +
              " ".join(usable(r["v_high"]) for r in rows), flush=True)
    if best is not None:
        print(f"mirror_sweep: smallest copy error usable up to {V_USABLE:g} V at {best[0]:g} um "
              f"({best[1]:.3f} %); ip/mirror.spice has {chosen:g} um", flush=True)
    write_table(table, chosen, rule_width, best)
    write_plot(results, chosen, rule_width)
    print(f"mirror_sweep: wrote {DOC_TABLE.relative_to(ROOT)} and "
          f"{DOC_PLOT.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
