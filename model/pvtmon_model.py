# Conversion and temperature readout of the channel

import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

F_CLK = 100e6
VREF = 0.6
CODE_MAX = 255
KELVIN = 273.15

# Tester's trim at wafer sort: forced-current step, conversions a step, steps at most
TRIM_TEMP = 27.0
TRIM_STEP = 0.25e-9
TRIM_CONVERSIONS = 256
TRIM_STEPS_MAX = 400

# Temperatures at which the readout is judged
TEMPS = np.linspace(-20.0, 100.0, 2401)

ROOT = Path(__file__).resolve().parent.parent

# Readout law, fitted by model/fit_law.py
LAW_FILE = ROOT / "model" / "readout_law.json"
LAW_DEGREE = 3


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

    def temperature(self, ratio):
        """Temperature at which code / code(27 C) = I(27 C) / I(T)."""
        grid = np.linspace(-80.0, 200.0, 28001)
        values = self.current(self.tnom) / self.current(grid)
        order = np.argsort(values)
        return np.interp(np.asarray(ratio, dtype=float), values[order], grid[order])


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


@dataclass
class PolynomialLaw:
    """The channel's own readout law: temperature as a polynomial of code(27 C) / code, which is
    close to linear in temperature."""
    coefficients: tuple

    def temperature(self, ratio):
        return np.polyval(self.coefficients, 1 / np.asarray(ratio, dtype=float))


def fitted_law(path=LAW_FILE):
    """Read the committed readout law."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"no readout law at {path}")
    record = json.loads(path.read_text())
    coefficients = record.get("coefficients")
    if not coefficients or len(coefficients) != LAW_DEGREE + 1:
        raise ValueError(f"{path} holds no law of degree {LAW_DEGREE}")
    return PolynomialLaw(tuple(float(value) for value in coefficients))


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
    release_charge: float = 0.0  # charge taken from the ramp at release, C

    def sense_at(self, temp):
        return np.interp(temp, self.temps, self.sense)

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

    def ramp_time(self, currents, temps, level=VREF):
        """Time from release to the ramp reaching a level: the integral of C(v) dv / (k(v) I), from
        the level that the reset switch leaves, which scales with the current, plus the time that
        the charge taken at release costs."""
        currents, temps = np.broadcast_arrays(np.atleast_1d(currents), np.atleast_1d(temps))
        fraction = np.linspace(0, 1, 121)
        start = np.interp(temps, self.temps, self.ramp_start) * currents / self.sense_at(temps)
        levels = start[:, None] + (level - start[:, None]) * fraction[None, :]
        unique, index = np.unique(temps, return_inverse=True)
        ratio = self.copy_at(unique, np.linspace(0, VREF, 61))[index]
        copy = np.array([np.interp(levels[row], np.linspace(0, VREF, 61), ratio[row]) for row in range(len(temps))])
        integrand = self.cap_at(levels) / (copy * currents[:, None])
        charging = np.sum((integrand[:, 1:] + integrand[:, :-1]) / 2 * np.diff(levels, axis=1), axis=1)
        return charging + self.release_charge / (copy[:, 0] * currents)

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


def unquantized_code(channel, currents, temps):
    """Code before rounding: the code steps from k to k - 1 where this crosses k - 0.5."""
    return channel.cycles(currents, temps) + 1 - channel.offset


def trim_code(channel, current, rng, temp=TRIM_TEMP, step=TRIM_STEP, conversions=TRIM_CONVERSIONS):
    """The tester's trim value: the channel's unquantized code at zero forced current.

    Force mode with the channel selected adds the forced current to the sense current. The tester
    raises it in steps and takes the first two code_f transitions, each as the 50 % point of
    conversions that carry the comparator's noise, then extrapolates 1 / code linearly in the
    forced current back to zero. Returns the trim value and the two transitions."""
    sigma = channel.jitter_lsb(temp)

    def fraction_below(forced, level):
        exact = unquantized_code(channel, current + forced, temp)[0]
        codes = np.floor(exact + rng.normal(0.0, sigma, conversions) + 0.5)
        return float(np.mean(codes < level))

    # Take the code that most conversions give at zero forced current
    exact = unquantized_code(channel, current, temp)[0]
    start = int(np.median(np.floor(exact + rng.normal(0.0, sigma, conversions) + 0.5)))

    # Sweep the forced current up through two transitions
    forced = 0.0
    transitions = []
    for level in (start, start - 1):
        previous = fraction_below(forced, level)
        for _ in range(TRIM_STEPS_MAX):
            forced += step
            fraction = fraction_below(forced, level)
            if fraction >= 0.5 > previous:
                crossing = forced - step + (0.5 - previous) / (fraction - previous) * step
                transitions.append((crossing, level - 0.5))
                break
            previous = fraction
        else:
            raise ValueError(f"code_f did not step below {level} within {TRIM_STEPS_MAX} steps")

    # Extrapolate to zero forced current
    (first, code_first), (second, code_second) = transitions
    inverse = 1 / code_first - (1 / code_second - 1 / code_first) * first / (second - first)
    return 1 / inverse, transitions


def temperature_errors(channel, law, trim=None, temps=TEMPS):
    """Error of the temperature reading after the one-point trim at 27 C, at each temperature.
    Without a trim value the exact unquantized code at 27 C is taken."""
    if trim is None:
        trim = unquantized_code(channel, channel.sense_at(TRIM_TEMP), TRIM_TEMP)[0]
    codes = channel.codes(channel.sense_at(temps), temps)
    return law.temperature(codes / trim) - temps


def worst(errors):
    """Largest error by magnitude, with its sign."""
    errors = np.asarray(errors)
    if not len(errors) or not np.all(np.isfinite(errors)):
        raise ValueError("the errors are empty or not finite")
    return float(errors[np.argmax(np.abs(errors))])
