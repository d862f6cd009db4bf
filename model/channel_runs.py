# Channel block runs at DC and 1 MHz

import math
import re
from pathlib import Path

import numpy as np

from spice import DECKS, ROOT, BlockRunError, read_echo, read_table, replica_parent, run

STEER = ("@n.xdut.xrep.xmsn1.nsg13_lv_nmos[ids] + @n.xdut.xrep.xmsp1.nsg13_lv_nmos[ids]"
         " + @n.xdut.xcore.xmnt1.nsg13_lv_nmos[ids]")
TEMP_LOW = -20.0
TEMP_HIGH = 100.0
TEMP_STEP = 2.5
RAMP_STEP = 0.05
COPY_STEP = 0.1
VREF = 0.6
TRIM_TEMP = 27.0
CAP_LEVELS = (0.1, 0.3, 0.5)
CAP_FREQUENCY = 1e6

# Power-up before the DC runs: the PTAT core settles within 4.5 us and gp within 14 us
SUPPLY_RAMP = 1e-6
POWERUP_TIME = 20e-6
POWERUP_STEP = 100e-9

# Power-ups tried in turn: supply ramp, run length and largest time step. At ss_cold one
# mismatch sample stopped with a timestep too small in Q1 at 0.36 us of the first.
POWERUP_TRIES = ((SUPPLY_RAMP, POWERUP_TIME, POWERUP_STEP), (SUPPLY_RAMP, POWERUP_TIME, 10e-9),
                 (5e-6, 25e-6, 10e-9))
MIN_NODES = 50

# Static chop states (chop1, chop0) in the order of the Gray counter
CHOP_STATES = ((0, 0), (0, 1), (1, 1), (1, 0))

# Static states of the channel: settle (ramp on its reset switch) and released ramp held
STATES = {
    "settle": dict(extra="", reset_v="{vdd}", az_v="{vdd}", force_v="0", pin_v="{vdd}", pin_r="1e12", ramp_v="0",
                   ramp_r="1e12", chop0_v="0", chop1_v="0"),
    "released": dict(extra="", reset_v="0", az_v="{vdd}", force_v="0", pin_v="{vdd}", pin_r="1e12", ramp_v="0",
                     ramp_r="1e-3", chop0_v="0", chop1_v="0"),
}

# Tester's supply at the trim
TRIM_VDD = 1.2

# Release run: az falls, then the ramp is released and runs this long towards VREF
AZ_FALL = 20e-9
RELEASE = 60e-9
RELEASE_RUN = 400e-9
EDGE = 100e-12

# Nets that some runs hold, left out of the guesses
HELD = ("v(xdut.ramp)", "v(xdut.xramp.")

# Start-up branch nodes held by leakage alone in operation, left out of every set of guesses.
# Newton fails from their own settled level at ff_hot, ff_27 and fs_27, and converges without them.
LEAKAGE_HELD = ("v(xdut.xcore.pr)", "v(xdut.xcore.pq)")


def temperature_legs(start):
    """Return the sweeps from a start temperature up and down, each ending on its limit."""
    legs = []
    for name, stop in (("up", TEMP_HIGH), ("down", TEMP_LOW)):
        if abs(stop - start) < 1e-9:
            continue
        count = max(1, math.ceil(abs(stop - start) / TEMP_STEP - 1e-9))
        step = (stop - start) / count
        legs.append((name, start, stop, step, count + 1))
    return legs


def read_state(path):
    """Return the channel's node voltages from a wrnodev file, as v(node) and value."""
    path = Path(path)
    if not path.exists():
        raise BlockRunError(f"{path.name} was not written")
    state = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\.ic\s+(v\(xdut\.[^)]*\))\s*=\s*(\S+)$", line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise BlockRunError(f"{path.name}: '{line.strip()}' is not numeric") from error
        if not math.isfinite(value):
            raise BlockRunError(f"{path.name}: '{line.strip()}' is not finite")
        state[match.group(1)] = value
    if len(state) < MIN_NODES:
        raise BlockRunError(f"{path.name}: only {len(state)} channel nodes")
    return state


def write_guesses(path, state, digits=None, held=HELD):
    """Write a state as .nodeset lines without the held nets, rounded to some digits if asked,
    since Newton sometimes fails from close guesses and not from rough ones."""
    entries = [f"{node}={value if digits is None else round(value, digits):.6g}"
               for node, value in state.items()
               if node not in LEAKAGE_HELD and not (held and node.startswith(held))]
    lines = [".nodeset " + " ".join(entries[index:index + 5]) for index in range(0, len(entries), 5)]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def chop_level(bit):
    return "{vdd}" if bit else "0"


def ramp_cap_line(netlist):
    """Return the size of the ramp's cap_cmim as written in the netlist's ramp subcircuit."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+ramp\b.*?^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise BlockRunError("the netlist has no ramp subcircuit")
    sizes = re.findall(r"^X\S*\s+\S+\s+\S+\s+cap_cmim\s+(w=\S+\s+l=\S+)", body.group(0), re.M | re.I)
    if len(sizes) != 1:
        raise BlockRunError(f"the ramp subcircuit has {len(sizes)} cap_cmim devices, expected 1")
    return sizes[0]


class ChannelRuns:
    """Block runs of the whole channel at one corner and sample, each in its own ngspice process."""

    def __init__(self, run_dir, header, netlist, vdd, temp):
        self.run_dir = Path(run_dir)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.replica = replica_parent(self.run_dir)
        self.template = (DECKS / "channel_dc.sp").read_text()
        self.powerups = {}
        self.guesses = list(self.powerup(self.temp))
        # Some mismatch samples find no operating point at a hot or cold corner from its own
        # guesses, yet reach it by sweeping from 27 C, and the kit's fs at 27 C reaches it only
        # from 100 C, so a run may start at any of these in turn
        self.starts = list(dict.fromkeys([self.temp, TRIM_TEMP, TEMP_HIGH, TEMP_LOW]))
        self.good = {}
        self.chop_spread = None

    def powerup(self, temp, chop=(0, 0), supply=None):
        """Power the channel up from 0 V at one temperature in the settle state and a static chop
        state, at the corner's supply or another, and return its final state as guesses, exact and
        rounded to 10 mV. Each case is run once, since the sources' drains sit elsewhere in each
        chop state."""
        supply = self.own_supply(supply)
        key = (temp, chop, supply)
        if key in self.powerups:
            return self.powerups[key]
        name = (f"powerup_{round(temp * 10)}" + ("" if chop == (0, 0) else f"_{chop[0]}{chop[1]}")
                + ("" if supply is None else f"_{round(supply * 1000)}mv"))
        print(f"model: power-up at {temp:g} C for the operating-point guesses", flush=True)
        failures = []
        for ramp, length, step in POWERUP_TRIES:
            analysis = (f"option temp={temp:g}\n"
                        f"tran {POWERUP_STEP:g} {length:g} 0 {step:g} uic\n"
                        f"wrnodev {name}.ic")
            deck = (DECKS / "channel_powerup.sp").read_text().format(
                header=self.header, netlist=self.netlist, replica=self.replica, root=ROOT,
                ramp_time=f"{ramp:g}", analysis=analysis,
                chop0="vddd" if chop[1] else "0", chop1="vddd" if chop[0] else "0",
                supply="" if supply is None else f".param vdd={supply:g}")
            try:
                run(self.run_dir, name, deck)
                break
            except BlockRunError as error:
                failures.append(str(error))
        else:
            raise BlockRunError("; ".join(failures))
        state = read_state(self.run_dir / f"{name}.ic")
        self.powerups[key] = [write_guesses(self.run_dir / f"{name}.nodeset", state),
                              write_guesses(self.run_dir / f"{name}_rounded.nodeset", state, digits=2)]
        return self.powerups[key]

    def own_supply(self, supply):
        """None for the corner's own supply, so that a run at the tester's supply on a corner at
        1.2 V shares the corner's power-ups and guesses."""
        return None if supply is None or abs(supply - self.vdd) < 1e-9 else supply

    def deck(self, state, analysis, guesses=None, **overrides):
        values = {key: value.format(vdd=self.vdd) for key, value in dict(STATES[state], **overrides).items()}
        return self.template.format(header=self.header, netlist=self.netlist, replica=self.replica,
                                    root=ROOT, guesses=guesses or self.guesses[0], analysis=analysis, **values)

    def run(self, name, state, analysis, start=None, probe=None, supply=None, **overrides):
        """Run one analysis, trying each set of guesses in turn until Newton converges without the
        transient fallback. Guesses only steer Newton; a run that needs the fallback still fails.

        The set that served the last run from the same start goes first, then the power-up at the
        start's temperature, then the later states. Any other set is first tried on the probe, an
        operating point at the sweep's first value: a sweep whose first point needs the fallback
        goes on through the fallback at every point (a minute or two), the probe fails in seconds."""
        start = self.temp if start is None else start
        supply = self.own_supply(supply)
        chop = tuple(int(overrides.get(key, "0") != "0") for key in ("chop1_v", "chop0_v"))
        if supply is not None:
            overrides["extra"] = f".param vdd={supply:g}"
        good = self.good.get((start, chop, supply))
        later = self.guesses if chop == (0, 0) and supply is None else []
        candidates = list(dict.fromkeys(([good] if good else []) + self.powerup(start, chop, supply) + later))
        failures = []
        for guesses in candidates:
            try:
                if probe and guesses != good:
                    run(self.run_dir, f"{name}_probe", self.deck(state, probe, guesses=guesses, **overrides))
                log = run(self.run_dir, name, self.deck(state, analysis, guesses=guesses, **overrides))
            except BlockRunError as error:
                if "transient fallback" not in str(error):
                    raise
                failures.append(guesses.name)
                continue
            self.good[(start, chop, supply)] = guesses
            self.prefer(start)
            return log
        raise BlockRunError(f"{name}: no operating point by Newton from {', '.join(failures)}")

    def prefer(self, start):
        """Try a start that served first in the runs after it, since each failed start costs its probes."""
        self.starts.remove(start)
        self.starts.insert(0, start)

    def keep_state(self, name):
        """Add the state that a run wrote with wrnodev as guesses for the runs after it."""
        path = self.run_dir / f"{name}.ic"
        if not path.exists():
            return
        self.guesses.insert(1, write_guesses(self.run_dir / f"{name}.nodeset", read_state(path)))

    def sweep(self, name, state, make_analysis, rows, **overrides):
        """Run both temperature legs of a sweep, from the corner's temperature or else from the
        other starts, and return the legs' output tables."""
        failures = []
        for start in list(self.starts):
            try:
                tables = []
                for leg, leg_start, stop, step, count in temperature_legs(start):
                    leg_name = f"{name}_{leg}"
                    self.run(leg_name, state, make_analysis(leg_name, leg_start, stop, step), start=start,
                             probe=f"option temp={leg_start:g}\nop", **overrides)
                    tables.append(read_table(self.run_dir / f"{leg_name}.txt", rows, count))
                return tables
            except BlockRunError as error:
                if "no operating point by Newton" not in str(error):
                    raise
                failures.append(str(error))
        raise BlockRunError("; ".join(failures))

    def sense(self):
        """Sense current, isense and the ramp at the end of a settle, -20 to 100 C, each the mean
        over the four static chop states."""
        temps, columns = None, []
        for chop1, chop0 in CHOP_STATES:
            label = f"{chop1}{chop0}"
            print(f"model: sense sweep in chop state {label}", flush=True)

            # The state 00 sweep ends in the state that seeds the later runs
            def analysis(name, start, stop, step, keep=(label == "00")):
                return (f"dc temp {start:g} {stop + step / 100:.10g} {step:.10g}\n"
                        f"let isense = {STEER}\n"
                        f"wrdata {name}.txt isense v(xdut.isense) v(xdut.ramp)"
                        + ("\nwrnodev settle_state.ic" if keep else ""))
            tables = self.sweep(f"sense_{label}", "settle", analysis, 3,
                                chop0_v=chop_level(chop0), chop1_v=chop_level(chop1))
            if label == "00":
                self.keep_state("settle_state")
            table = np.concatenate(tables)
            merged = sorted_by_temperature(list(table[:, 0]), list(table[:, 1]), list(table[:, 3]),
                                           list(table[:, 5]))
            if temps is None:
                temps = merged[0]
            columns.append(np.array([on_grid(temps, merged[0], column) for column in merged[1:]]))

        # Report the chop states' spread of the sense current about their mean
        states = np.array(columns)
        mean = states.mean(axis=0)
        spread = float(np.max(np.abs(states[:, 0] / mean[0] - 1)))
        self.chop_spread = spread
        print(f"model: chop states differ from their mean sense current by at most {spread:.1e}", flush=True)
        return temps, mean[0], mean[1], mean[2]

    def trim_current(self, vdd=TRIM_VDD, temp=TRIM_TEMP):
        """Sense current at the tester's supply and temperature, mean over the four chop states."""
        currents = []
        for chop1, chop0 in CHOP_STATES:
            analysis = (f"option temp={temp:g}\nop\n"
                        f"let isense = {STEER}\n"
                        f"echo \"trim_sense = $&isense\"")
            log = self.run(f"trim_{chop1}{chop0}", "settle", analysis, start=temp, supply=vdd,
                           chop0_v=chop_level(chop0), chop1_v=chop_level(chop1))
            currents += read_echo(log, "trim_sense", 1)
        return float(np.mean(currents))

    def release(self):
        """Ramp level and sense current after az falls and the reset switch opens, at the corner's
        temperature in chop state 00. Returns the time from the release to the end of the run, the
        ramp level there and the sense current."""
        vdd = f"{self.vdd:g}"
        az = f"pwl(0 {vdd} {AZ_FALL:g} {vdd} {AZ_FALL + EDGE:g} 0)"
        reset = f"pwl(0 {vdd} {RELEASE:g} {vdd} {RELEASE + EDGE:g} 0)"
        stop = RELEASE + RELEASE_RUN
        analysis = (f"tran 0.5n {stop:g}\n"
                    f"let isense = {STEER}\n"
                    f"let t_release = -1\n"
                    f"meas tran t_release WHEN v(ramp_rst)={self.vdd / 2:g} FALL=1\n"
                    f"let level = -1\n"
                    f"meas tran level FIND v(xdut.ramp) AT={stop:g}\n"
                    f"let current = isense[0]\n"
                    f"echo \"release_time = $&t_release\"\n"
                    f"echo \"release_level = $&level\"\n"
                    f"echo \"release_current = $&current\"")
        log = self.run("release", "settle", analysis, reset_v=reset, az_v=az)
        released, level, current = (read_echo(log, name, 1)[0]
                                    for name in ("release_time", "release_level", "release_current"))
        if not 0 < released < stop or not 0 < level < VREF or current <= 0:
            raise BlockRunError(f"release: unreadable run, release {released}, level {level}, current {current}")
        return stop - released, level, current

    def copy(self):
        """Current into the held ramp net against the sense current, over ramp level and temperature."""
        # One temperature sweep a ramp level, since a nested sweep loses Newton on its restarts
        levels = np.round(np.arange(0, VREF + RAMP_STEP / 2, COPY_STEP), 6)
        temps, ratios = None, []
        for level in levels:
            def analysis(name, start, stop, step):
                return (f"dc temp {start:g} {stop + step / 100:.10g} {step:.10g}\n"
                        f"let isense = {STEER}\n"
                        f"wrdata {name}.txt i(vramp) isense")
            table = np.concatenate(self.sweep(f"copy_{round(level * 1000)}mv", "released", analysis, 2,
                                              ramp_v=f"{level:g}"))
            merged = sorted_by_temperature(list(table[:, 0]), list(table[:, 1] / table[:, 3]))
            if temps is None:
                temps = merged[0]
            ratios.append(on_grid(temps, merged[0], merged[1]))
        return temps, levels, np.array(ratios).T

    def capacitance(self):
        """Ramp net and a lone cap_cmim of the ramp's size at 1 MHz, ramp released, az high."""
        size = ramp_cap_line(self.netlist)
        ramp = []
        for level in CAP_LEVELS:
            name = f"cap_{round(level * 1000)}mv"
            failures = []
            for start in list(self.starts):
                analysis = (f"option temp={start:g}\nac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}\n"
                            f"let cap = abs(imag(i(vramp))) / (2*pi*{CAP_FREQUENCY:g})\n"
                            f"echo \"ramp_cap = $&cap\"")
                try:
                    log = self.run(name, "released", analysis, start=start, ramp_v=f"{level:g}")
                    break
                except BlockRunError as error:
                    if "no operating point by Newton" not in str(error):
                        raise
                    failures.append(str(error))
            else:
                raise BlockRunError("; ".join(failures))
            ramp += read_echo(log, "ramp_cap", 1)

        # The capacitor alone, in a deck of its own
        sources = "\n".join(f"Vlone{index} lone{index} 0 {level:g} ac 1\nXlone{index} lone{index} 0 cap_cmim {size}"
                            for index, level in enumerate(CAP_LEVELS))
        measures = "\n".join(f"let cap = abs(imag(i(vlone{index}))) / (2*pi*{CAP_FREQUENCY:g})\n"
                             f"echo \"lone_cap = $&cap\"" for index in range(len(CAP_LEVELS)))
        deck = (f"Model block runs, ramp capacitor alone\n.include \"{self.header}\"\n.include \"{self.netlist}\"\n"
                f"{sources}\n.control\nac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}\n{measures}\n.endc\n.end\n")
        alone = read_echo(run(self.run_dir, "cap_lone", deck), "lone_cap", len(CAP_LEVELS))
        return np.array(CAP_LEVELS), np.array(ramp), np.array(alone)


def on_grid(grid, temps, values):
    """Values of a sweep taken onto the first sweep's temperatures. A sweep that served from another
    start temperature has steps of its own, since each leg is cut evenly from its start to its end
    of the range; both legs still reach -20 and 100 C, so a linear interpolation joins them."""
    grid, temps, values = np.asarray(grid, float), np.asarray(temps, float), np.asarray(values, float)
    if len(temps) != len(values) or len(temps) < 2:
        raise BlockRunError(f"a sweep has {len(temps)} temperatures and {len(values)} values")
    if abs(temps[0] - grid[0]) > 1e-6 or abs(temps[-1] - grid[-1]) > 1e-6:
        raise BlockRunError(f"a sweep spans {temps[0]:g} to {temps[-1]:g} C, the first one "
                            f"{grid[0]:g} to {grid[-1]:g} C")
    if len(temps) == len(grid) and np.allclose(temps, grid):
        return values
    return np.interp(grid, temps, values)


def sorted_by_temperature(temps, *columns):
    """Merge the two legs, dropping the corner's own temperature where both hold it."""
    order = np.argsort(temps)
    temps = np.array(temps)[order]
    keep = np.concatenate(([True], np.diff(temps) > 1e-6))
    return (temps[keep],) + tuple(np.array(column)[order][keep] for column in columns)
