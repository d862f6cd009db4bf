# Conversion and temperature readout of the channel

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

F_CLK = 100e6
VREF = 0.6
CODE_MAX = 255
KELVIN = 273.15

# Tester's trim at wafer sort
TRIM_TEMP = 27.0
FORCE_CURRENT = 1e-6
SEARCH_STEP = 5e-4

# Read-mode current over the conversion's own at 27 C, typical corner, from the plain model run
# at tt (make model, 2026-12-25). The tester divides it out of the read-mode current.
READ_EXCESS = 0.00189

# Temperatures at which the readout is judged
TEMPS = np.linspace(-20.0, 100.0, 2401)

ROOT = Path(__file__).resolve().parent.parent


def offset_cycles(rtl=ROOT / "rtl" / "pvtmon_seq.sv"):
    """Return the fixed count that the sequencer subtracts, as its RTL sets it."""
    match = re.search(r"parameter\s+int\s+OFFSET_CYCLES\s*=\s*(\d+)", Path(rtl).read_text())
    if not match:
        raise ValueError(f"{rtl} sets no OFFSET_CYCLES")
    return int(match.group(1))


@dataclass
class KitLaw:
    """The kit's nominal rppd and npn13G2 temperature terms, both referred to 27 C."""
    tc1: float
    tc2: float
    tnf: float
    tnom: float = 27.0

    def resistance(self, temp):
        delta = np.asarray(temp) - self.tnom
        return 1 + self.tc1 * delta + self.tc2 * delta ** 2

    def emission(self, temp):
        return 1 + self.tnf * (np.asarray(temp) - self.tnom)

    def current(self, temp):
        """PTAT current up to a scale: NF(T) * T / R(T)."""
        return self.emission(temp) * (np.asarray(temp) + KELVIN) / self.resistance(temp)


def model_block(text, name):
    match = re.search(rf"^\.model\s+{re.escape(name)}\b(.*?)(?=^\.model|^\.ends|\Z)", text, re.S | re.M | re.I)
    if not match:
        raise ValueError(f"no model {name}")
    return match.group(1)


def model_value(block, key, name):
    match = re.search(rf"^\+\s*{key}\s*=\s*([-+0-9.eE]+)\s*$", block, re.M | re.I)
    if not match:
        raise ValueError(f"model {name} has no {key}")
    return float(match.group(1))


def kit_law(models=None):
    """Read the temperature terms from the kit's nominal model files."""
    if models is None:
        models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    resistor = model_block((Path(models) / "resistors_mod.lib").read_text(errors="replace"), "res_rppd")
    bipolar = model_block((Path(models) / "sg13g2_hbt_mod.lib").read_text(errors="replace"), "npn13G2_NX_vbic")
    tnom = model_value(bipolar, "tnom", "npn13G2_NX_vbic")
    if tnom != 27.0:
        raise ValueError(f"npn13G2 is referred to {tnom} C, the readout law to 27 C")
    return KitLaw(tc1=model_value(resistor, "tc1", "res_rppd"), tc2=model_value(resistor, "tc2", "res_rppd"),
                  tnf=model_value(bipolar, "tnf", "npn13G2_NX_vbic"))


class LinearLaw(KitLaw):
    """Temperature read as 1/T, with no resistor or emission term."""

    def __init__(self):
        super().__init__(tc1=0.0, tc2=0.0, tnf=0.0)


@dataclass
class Channel:
    """Block-run parameters of the temperature channel at one corner and sample."""
    temps: np.ndarray          # C
    sense: np.ndarray          # conversion's own sense current, A
    ramp_start: np.ndarray     # ramp level at release, V
    read_temps: np.ndarray
    read: np.ndarray           # read-mode pin current, A
    copy_temps: np.ndarray
    copy_levels: np.ndarray    # V
    copy_ratio: np.ndarray     # [temp, level], current into the ramp over the sense current
    cap_levels: np.ndarray     # V
    cap_node: np.ndarray       # ramp net in conversion, F
    cap_lone: float            # the cap_cmim alone, F
    delay_temps: np.ndarray
    delay_slopes: np.ndarray   # mV/ns
    delay: np.ndarray          # [temp, slope], s
    noise_mv: float            # comparator noise, input-referred rms, estimate
    offset: int = 2

    def sense_at(self, temp):
        return np.interp(temp, self.temps, self.sense)

    def read_at(self, temp):
        if not self.read_temps[0] - 1e-6 <= temp <= self.read_temps[-1] + 1e-6:
            raise ValueError(f"no read-mode current at {temp} C")
        return float(np.interp(temp, self.read_temps, self.read))

    def copy_at(self, temps, levels):
        """Copy ratio on a grid of temperatures (rows) and ramp levels (columns)."""
        temps = np.atleast_1d(temps)
        by_level = np.array([np.interp(temps, self.copy_temps, self.copy_ratio[:, index])
                             for index in range(len(self.copy_levels))])
        return np.array([np.interp(levels, self.copy_levels, by_level[:, row]) for row in range(len(temps))])

    def cap_at(self, levels):
        return np.interp(levels, self.cap_levels, self.cap_node)

    def delay_at(self, temps, slopes):
        """Comparator delay, linear in temperature and in the logarithm of the slope."""
        temps, slopes = np.broadcast_arrays(np.atleast_1d(temps), np.atleast_1d(slopes))
        order = np.argsort(self.delay_slopes)
        logs = np.log(self.delay_slopes[order])
        by_slope = np.array([np.interp(temps, self.delay_temps, self.delay[:, index]) for index in order])
        return np.array([np.interp(np.log(slope), logs, by_slope[:, point])
                         for point, slope in enumerate(slopes)])

    def ramp_time(self, currents, temps):
        """Time from release to the ramp reaching VREF: the integral of C(v) dv / (k(v) I), from the
        level that the reset switch leaves, which scales with the current."""
        currents, temps = np.broadcast_arrays(np.atleast_1d(currents), np.atleast_1d(temps))
        fraction = np.linspace(0, 1, 121)
        start = np.interp(temps, self.temps, self.ramp_start) * currents / self.sense_at(temps)
        levels = start[:, None] + (VREF - start[:, None]) * fraction[None, :]
        unique, index = np.unique(temps, return_inverse=True)
        ratio = self.copy_at(unique, np.linspace(0, VREF, 61))[index]
        copy = np.array([np.interp(levels[row], np.linspace(0, VREF, 61), ratio[row]) for row in range(len(temps))])
        integrand = self.cap_at(levels) / (copy * currents[:, None])
        return np.sum((integrand[:, 1:] + integrand[:, :-1]) / 2 * np.diff(levels, axis=1), axis=1)

    def cycles(self, currents, temps):
        """Cycles from the release edge to the comparator's output edge, not rounded."""
        ramp = self.ramp_time(currents, temps)
        slope = VREF / ramp * 1e-6
        return (ramp + self.delay_at(temps, slope)) * F_CLK

    def codes(self, currents, temps):
        """Codes as the sequencer counts them: rounded by the falling-edge release, the synchronizer's
        cycle added, the fixed count subtracted, and 255 at overflow."""
        count = np.floor(self.cycles(currents, temps) + 0.5) + 1
        count = np.minimum(count, CODE_MAX + self.offset)
        return np.clip(count - self.offset, 0, CODE_MAX).astype(int)

    def code(self, current, temp):
        return int(self.codes(current, temp)[0])

    def jitter_lsb(self, temp):
        """Crossing-time jitter from the comparator noise at this temperature's slope, an estimate."""
        slope = VREF / self.ramp_time(self.sense_at(temp), temp)[0] * 1e-6
        return self.noise_mv / slope * 1e-9 * F_CLK

    def extra_cap(self):
        """Ramp net capacitance beyond the cap_cmim, averaged over 0 to VREF."""
        levels = np.linspace(0, VREF, 61)
        return float(np.mean(self.cap_at(levels)) - self.cap_lone)


def transition_capacitance(channel, search=True):
    """The capacitance that the tester finds at 27 C from force-mode codes.

    With search, the forced current is raised in 0.05 % steps until code_f changes, and the
    capacitance is the one at which the ideal law puts that change. Without it, the single code at
    1 uA is taken as exact."""
    first = channel.code(FORCE_CURRENT, TRIM_TEMP)
    if not search:
        return first * FORCE_CURRENT / (VREF * F_CLK)
    currents = FORCE_CURRENT * (1 + SEARCH_STEP * np.arange(1, 4001))
    changed = np.nonzero(channel.codes(currents, TRIM_TEMP) != first)[0]
    if not len(changed):
        raise ValueError("code_f did not change over the search")
    return (first - 0.5) * currents[changed[0]] / (VREF * F_CLK)


def readout(codes, scale, law):
    """Temperatures whose law value puts the reading at each code: law(T) = scale / code."""
    grid = np.linspace(-80.0, 200.0, 28001)
    values = law.current(grid)
    codes = np.asarray(codes, dtype=float)
    with np.errstate(divide="ignore"):
        targets = np.where(codes > 0, scale / np.maximum(codes, 1e-30), np.inf)
    readings = np.interp(targets, values, grid)
    return np.where(codes > 0, readings, np.nan)


def temperature_errors(channel, law, search=True, read_fix=True, temps=TEMPS):
    """Error of the temperature reading after the one-point trim at 27 C, at each temperature."""
    capacitance = transition_capacitance(channel, search)
    current = channel.read_at(TRIM_TEMP)
    if read_fix:
        current /= 1 + READ_EXCESS
    scale = capacitance * VREF * F_CLK / current * law.current(TRIM_TEMP)
    return readout(channel.codes(channel.sense_at(temps), temps), scale, law) - temps


def worst(errors):
    """Largest error by magnitude, with its sign."""
    errors = np.asarray(errors)
    if not len(errors) or not np.all(np.isfinite(errors)):
        raise ValueError("the errors are empty or not finite")
    return float(errors[np.argmax(np.abs(errors))])
