# ngspice runs for the model's block runs

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Generous per-process limit; a run that reaches it has failed
TIMEOUT_S = 900


class BlockRunError(RuntimeError):
    """A block run that failed, wrote nothing, or wrote something unreadable."""


def spiceinit(run_dir):
    """Write the start-up file that every ngspice run in run_dir reads."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    osdi_dir = pdk / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi_dir / name}" for name in OSDI]
    (Path(run_dir) / ".spiceinit").write_text("\n".join(lines) + "\n")


def replica_parent(run_dir):
    """Copy the replica parent without its include of replica_core, which the netlist holds."""
    text = (ROOT / "ip" / "replica.spice").read_text()
    kept = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    path = Path(run_dir) / "replica_parent.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def check_log(log, name):
    """Raise on an ngspice error or an operating point from the transient fallback."""
    if "Transient op" in log:
        raise BlockRunError(f"{name}: the operating point came from the transient fallback")
    for line in log.splitlines():
        if re.match(r"\s*Error\b", line) or "simulation(s) aborted" in line:
            raise BlockRunError(f"{name}: ngspice reported '{line.strip()}'")


def run(run_dir, name, deck):
    """Run one deck in run_dir and return its log."""
    run_dir = Path(run_dir)
    (run_dir / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, capture_output=True,
                                text=True, errors="replace", timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BlockRunError(f"{name}: ngspice did not finish in {TIMEOUT_S} s") from error
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if "Transient op" in log:
        check_log(log, name)
    if result.returncode != 0:
        raise BlockRunError(f"{name}: ngspice exited with {result.returncode}, see {run_dir / name}.log")
    check_log(log, name)
    return log


def read_table(path, columns, rows=None):
    """Read a wrdata file as an array of its value columns (every second column)."""
    path = Path(path)
    if not path.exists():
        raise BlockRunError(f"{path.name} was not written")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise BlockRunError(f"{path.name} line {number}: {len(fields)} fields, expected {2 * columns}")
        try:
            values.append([float(field) for field in fields])
        except ValueError as error:
            raise BlockRunError(f"{path.name} line {number}: '{line.strip()}' is not numeric") from error
    table = np.array(values)
    if rows is not None and len(table) != rows:
        raise BlockRunError(f"{path.name}: {len(table)} rows, expected {rows}")
    if not len(table) or not np.all(np.isfinite(table)):
        raise BlockRunError(f"{path.name}: empty or not finite")
    return table


def read_echo(log, key, count=None):
    """Return the numbers printed as 'key = value' lines, in order."""
    found = []
    for line in log.splitlines():
        match = re.match(rf"\s*{re.escape(key)}\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found.append(float(match.group(1)))
            except ValueError as error:
                raise BlockRunError(f"'{line.strip()}' is not a number") from error
    if not found or (count is not None and len(found) != count):
        raise BlockRunError(f"expected {count or 'some'} '{key} =' lines, found {len(found)}")
    if not all(np.isfinite(found)):
        raise BlockRunError(f"'{key}' is not finite")
    return found
