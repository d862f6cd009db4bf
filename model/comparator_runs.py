"""Comparator block runs"""

import math
import os
import re
import subprocess
from pathlib import Path

DECK = Path(__file__).resolve().parent / "decks" / "comparator.sp"

TEMPS_C = (-20.0, 27.0, 100.0)
SLOPES_MV_PER_NS = (0.95, 0.45, 0.2)

# The conversion whose pin charge stands for every conversion
CHARGE_SLOPE = 0.45

TEMP_FIGURES = (
    "az_cap_ff",
    "g2_noise_mv",
    "n2_noise_mv",
    "g2_gain",
    "n2_gain",
    "store_noise_mv",
    "compare_noise_mv",
    "compare_bw_mhz",
)
SLOPE_FIGURES = ("delay_ns", "charge_ff")

OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# A run takes about 6 s of CPU at every corner, so this only catches a hung ngspice
TIMEOUT_S = 600

FIGURE_LINE = re.compile(r"^cmp\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$")
FAULTS = (
    ("transient op", "an operating point was reached only by the transient fallback"),
    ("timestep too small", "a transient stopped on its time step"),
    ("simulation(s) aborted", "an analysis was aborted"),
    ("error", "ngspice reported an error"),
)


def write_spiceinit(run_dir: Path) -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("comparator run: PDK_ROOT is not set, so the kit's OSDI models cannot be loaded")
    osdi_dir = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in OSDI_FILES:
        path = osdi_dir / name
        if not path.is_file():
            raise RuntimeError(f"comparator run: missing OSDI model {path}")
        lines.append(f"osdi {path}")
    spiceinit = Path(run_dir) / ".spiceinit"
    spiceinit.write_text("\n".join(lines) + "\n")
    return spiceinit


def render_deck(header: Path, netlist: Path, vdd: float) -> str:
    return DECK.read_text().format(
        header=header,
        netlist=netlist,
        vdd=repr(float(vdd)),
        temps=" ".join(f"{temp:g}" for temp in TEMPS_C),
        slope_1=f"{SLOPES_MV_PER_NS[0]:g}",
        slope_2=f"{SLOPES_MV_PER_NS[1]:g}",
        slope_3=f"{SLOPES_MV_PER_NS[2]:g}",
    )


def _number(text: str, line: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise RuntimeError(f"comparator run: garbled number in line {line!r}") from None
    if not math.isfinite(value):
        raise RuntimeError(f"comparator run: number is not finite in line {line!r}")
    return value


def _one_of(value: float, allowed: tuple, what: str, line: str) -> float:
    for candidate in allowed:
        if abs(value - candidate) <= 1e-9 * max(1.0, abs(candidate)):
            return candidate
    raise RuntimeError(f"comparator run: unexpected {what} in line {line!r}")


def parse_output(text: str) -> dict:
    # Reject the whole run on any solver fault
    for raw in text.splitlines():
        lowered = raw.lower()
        for pattern, reason in FAULTS:
            if pattern in lowered:
                raise RuntimeError(f"comparator run: {reason}: {raw.strip()!r}")

    # Read the figure lines
    figures = {}
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith("cmp "):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise RuntimeError(f"comparator run: garbled figure line {line!r}")
        name, temp_text, slope_text, value_text = match.groups()
        if name not in TEMP_FIGURES and name not in SLOPE_FIGURES:
            raise RuntimeError(f"comparator run: unknown figure in line {line!r}")
        temp = _one_of(_number(temp_text, line), TEMPS_C, "temperature", line)
        if name in SLOPE_FIGURES:
            slope = _one_of(_number(slope_text, line), SLOPES_MV_PER_NS, "slope", line)
        elif slope_text == "-":
            slope = None
        else:
            raise RuntimeError(f"comparator run: {name} takes no slope, line {line!r}")
        if value_text == "failed":
            raise RuntimeError(f"comparator run: measure failed, line {line!r}")
        key = (name, temp, slope)
        if key in figures:
            raise RuntimeError(f"comparator run: figure printed twice, line {line!r}")
        figures[key] = _number(value_text, line)

    # Check that every figure is there
    missing = []
    for temp in TEMPS_C:
        for name in SLOPE_FIGURES:
            for slope in SLOPES_MV_PER_NS:
                if (name, temp, slope) not in figures:
                    missing.append(f"{name} at {temp:g} C and {slope:g} mV/ns")
        for name in TEMP_FIGURES:
            if (name, temp, None) not in figures:
                missing.append(f"{name} at {temp:g} C")
    if missing:
        raise RuntimeError("comparator run: missing " + ", ".join(missing))

    # Arrange them by temperature and slope
    def by_slope(name):
        return {(temp, slope): figures[(name, temp, slope)] for temp in TEMPS_C for slope in SLOPES_MV_PER_NS}

    result = {
        "delay_ns": by_slope("delay_ns"),
        "charge_ff": {temp: figures[("charge_ff", temp, CHARGE_SLOPE)] for temp in TEMPS_C},
        "charge_ff_by_slope": by_slope("charge_ff"),
    }
    for name in TEMP_FIGURES:
        result[name] = {temp: figures[(name, temp, None)] for temp in TEMPS_C}
    return result


def run_comparator(run_dir: Path, header: Path, netlist: Path, vdd: float) -> dict:
    # Write the deck and the start-up file
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run_dir)
    deck = run_dir / "comparator.sp"
    deck.write_text(render_deck(Path(header).resolve(), Path(netlist).resolve(), vdd))
    log = run_dir / "comparator.log"

    # Run ngspice in the run folder
    print(f"comparator run: ngspice on {deck}", flush=True)
    try:
        completed = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=run_dir,
            capture_output=True,
            text=True,
            errors="replace",
            timeout=TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"comparator run: ngspice took over {TIMEOUT_S} s in {run_dir}") from None
    except OSError as error:
        raise RuntimeError(f"comparator run: cannot start ngspice ({error})") from None
    text = completed.stdout + completed.stderr
    log.write_text(text)
    if completed.returncode != 0:
        raise RuntimeError(f"comparator run: ngspice exited with {completed.returncode}, see {log}")

    # Parse the figures
    try:
        return parse_output(text)
    except RuntimeError as error:
        raise RuntimeError(f"{error} (log {log})") from None
