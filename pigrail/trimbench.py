"""Trim command bench: the production trim against a simulated tester, one mismatch sample a run.

Every reading runs in one libngspice session, so that alterparam and reset keep the sample's
mismatch draw. signoff starts it from the project's root as python3 -m pigrail.trimbench.
"""

import argparse
import ctypes
import dataclasses
import math
import os
import pathlib
import re
import resource
import sys

import numpy as np

from pigrail import measure, trim
from pigrail.divider import CENTER, CENTER_CODE, CODES, STEP as CODE_STEP, VREF, thresholds

ROOT = pathlib.Path(__file__).resolve().parents[1]
INCLUDES = ("spice/pigrail.spice", "benches/pigrail_bench.spice")
SETTINGS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER", "SIGNOFF_SEED")
LIBRARY = "libngspice.so.0"

TESTER_VDD = 1.8
TESTER_TEMP = 27.0
LIGHT_MA = 0.05
HEAVY_MA = 0.5

# vectors of a reading, as wrdata names them
FLYING = tuple(f"v(xdut.xcore.{node})" for node in ("c1t", "c1b", "c2t", "c2b", "c3t", "c3b"))
VECTORS = ("v(vout)", "v(xdut.fire)", "v(xdut.fb)", "i(vsupply)", "v(thermometer)", "v(xdut.vlim)", *FLYING)
TAPS = tuple(f"v(xdut.xdivider.tap{code})" for code in range(CODES))
STEP = "100p"
MAX_STEP = "1n"
CHUNK = 50e-9
PERIODS = 2
DRIFT = 1e-3

# Start of a reading. The flying-capacitor nodes are at their state before a burst at code 8
# (tt sample 1, 0.2 mA, 1.8 V, 27 C) as fractions of VDD. VLIM starts below any limit so that
# the limiter charges it at once, since it would otherwise fall by only a few millivolts a burst
FLYING_START = (0.973, 0.503, 1.056, 0.815, 0.615, 0.386)
# Before a burst the flying-capacitor nodes move by these shares of a change in the level (tt
# sample 1, codes 8 and 5, 23.8 mV apart). They converge by only about 0.6 a pulse, so a start
# left at the old level's state reads 1 mV low after 1 us
FLYING_FOLLOW = (0.15, 0.92, 0.08, 0.42, 0.15, 0.51)
LIMIT_START = 1.66
# A reading must start above its level, because a comparator that reads below at the first clock
# edge after reset keeps the precharge on for a whole cycle, some 40 mV. The first reading starts
# above the untrimmed spread, later ones above the level before them by a margin and by the droop
# over the reset (1 nF of load and 1.4 nF of decoupling)
FIRST_START = CENTER + 0.03
MARGIN = 0.005
CORNER_MARGIN = 0.015
LOAD_CAP = 2.4e-9
# the light reading starts from the heavy one, whose burst may start a whole cycle's droop below
# the comparator's level
LIGHT_MARGIN = MARGIN + HEAVY_MA * 1e-3 * measure.PERIOD / LOAD_CAP
RELEASE = 20e-9
# FB keeps about this share of its start over the reset, as it drifts towards tap 0
KEEP = 0.92


@dataclasses.dataclass(frozen=True)
class Plan:
    settle: float
    window: float
    longest: float


# settling after the first burst before a window may start. The light reading starts from the
# heavy one's state and takes its first two burst periods (0.6 us each at tt, 1 to 2 us at fast)
PLANS = {LIGHT_MA: Plan(0.0, 0.0, 7.0e-6), trim.LOAD_MA: Plan(0.3e-6, 0.5e-6, 3.5e-6), HEAVY_MA: Plan(0.2e-6, 0.3e-6, 2.0e-6)}

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^\s*Undefined parameter|"
                   r"Unable to open input file|Could not find include file|^\s*Too (few|many) parameters for subcircuit|"
                   r"unknown subckt|Unknown model")


class BenchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Conditions:
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    vdd: float
    temp: float
    corner: str
    seed: str


@dataclasses.dataclass(frozen=True)
class Start:
    vout: float
    vlim: float
    flying: tuple = FLYING_START


@dataclasses.dataclass(frozen=True)
class Probe:
    fb: float
    taps: tuple
    vout: float
    isupply: float
    fb_release: float
    vout_release: float


@dataclasses.dataclass(frozen=True)
class Reading:
    code: int
    load_ma: float
    vdd: float
    temp: float
    mean: float
    window: tuple
    periods: int
    stop: float
    witness: tuple
    cpu_s: float
    start: Start
    last: Start
    fb_start: float
    ratio: float
    probe: Probe
    fb_mean: float


def conditions(environ):
    # the seed is empty where a run draws no mismatch
    missing = [name for name in SETTINGS if name not in environ or name != "SIGNOFF_SEED" and not environ[name].strip()]
    if missing:
        raise BenchError(f"the environment lacks {', '.join(missing)}")
    files = {name: pathlib.Path(environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    for name, path in files.items():
        if not path.is_file():
            raise BenchError(f"{name} names {path}, which is not a file")
    folder = pathlib.Path(environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR names {folder}, which is not a folder")
    numbers = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            numbers[name] = float(environ[name])
        except ValueError:
            raise BenchError(f"{name} = {environ[name]!r} is not a number") from None
        if not math.isfinite(numbers[name]):
            raise BenchError(f"{name} = {environ[name]!r} is not finite")
    return Conditions(files["SIGNOFF_HEADER"].resolve(), files["SIGNOFF_NETLIST"].resolve(), folder.resolve(),
                      numbers["SIGNOFF_VDD"], numbers["SIGNOFF_TEMP"], environ["SIGNOFF_CORNER"], environ["SIGNOFF_SEED"])


def deck(header, netlist, root=ROOT):
    lines = ["pigrail trim bench, one mismatch sample",
             f'.include "{header}"',
             f'.include "{netlist}"',
             *(f'.include "{root / name}"' for name in INCLUDES),
             "xdut vin vout 0 clk vref en rst_n trim0 trim1 trim2 trim3 pigrail",
             f".param code={CENTER_CODE}",
             f".param iload={trim.LOAD_MA}m",
             "",
             "* start of a reading, set by the bench",
             f".param vstart={CENTER} fbstart={CENTER / 2} limstart={LIMIT_START}",
             ".param " + " ".join(f"fly{at}={share}" for at, share in enumerate(FLYING_START)),
             ".ic v(vout)={vstart} v(xdut.fb)={fbstart} v(xdut.vlim)={min(vdd, limstart)}",
             "+ " + " ".join(f"{node}={{fly{at}*vdd}}" for at, node in enumerate(FLYING)),
             "",
             "vsupply supply 0 {vdd}",
             "rsupply supply vin 1",
             "iload sink 0 {iload}",
             "",
             "* thermometer: a plain resistor with tnom 27 C gives 1 V at 27 C and 10 mV a degree",
             "ithermometer 0 thermometer 1m",
             "rthermometer thermometer 0 1k tc1=0.01",
             "",
             ".save " + " ".join(VECTORS + TAPS),
             ".end"]
    return "\n".join(lines) + "\n"


def errors(lines):
    return [line.strip() for line in lines if ERROR.search(line)]


def temperature(volts):
    return TESTER_TEMP + (volts - 1.0) / 0.01


class Session:
    """One libngspice instance. Its output goes to a log, and any error line raises BenchError."""

    def __init__(self, log_path, library=LIBRARY):
        os.environ["OMP_NUM_THREADS"] = "1"
        try:
            self.library = ctypes.CDLL(library)
        except OSError as error:
            raise BenchError(f"cannot load {library}: {error}") from None
        self.log = open(log_path, "w")
        self.lines = []
        self.exited = None
        text = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        stop = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        # the library calls back into these, so they must outlive the session
        self.callbacks = (text(self._text), text(lambda *_: 0), stop(self._exit), running(lambda *_: 0))
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        status = self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None, self.callbacks[3], None)
        if status != 0:
            raise BenchError(f"ngSpice_Init returned {status}")

    def _text(self, message, ident, user):
        line = message.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ", "", line)
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        self.log.write(f"ngspice asked to exit with status {status}\n")
        return 0

    def command(self, text):
        first = len(self.lines)
        self.log.write(f"> {text}\n")
        self.log.flush()
        status = self.library.ngSpice_Command(text.encode())
        said = self.lines[first:]
        if self.exited is not None:
            raise BenchError(f"ngspice exited with status {self.exited} on '{text}'")
        if found := errors(said):
            raise BenchError(f"ngspice on '{text}': {found[0]}")
        if status != 0:
            raise BenchError(f"ngspice returned {status} on '{text}'")
        return said


def evaluate(path, vdd, plan):
    """(mean, window, periods, end, due) of a reading's file so far, mean None while it has no settled window.

    The window is the shortest run of whole burst periods that starts plan.settle or more after the
    first burst, ends at the latest burst start and holds at least PERIODS of them and plan.window
    seconds. It counts as settled when its two halves, split at the burst start nearest its middle,
    agree within DRIFT. The next burst is due one burst period after the latest, None before two bursts.
    """
    columns = measure.load(path, list(VECTORS))
    time, vout = columns["time"], columns["v(vout)"]
    starts, fired = measure.fired_cycles(time, columns["v(xdut.fire)"], vdd / 2)
    first = measure.burst_starts(starts, fired)
    found = measure.burst_starts(starts, fired, first[0] + plan.settle) if len(first) else first
    due = 2 * first[-1] - first[-2] if len(first) > 1 else None
    fits = [at for at in range(len(found) - PERIODS) if found[-1] - found[at] >= plan.window]
    if not fits:
        return None, None, max(len(found) - 1, 0), time[-1], due
    first = fits[-1]
    window = measure.whole_bursts(starts, fired, found[first])
    middle = min(found[first + 1:-1], key=lambda at: abs(at - (window[0] + window[1]) / 2))
    halves = measure.mean(time, vout, (window[0], middle)), measure.mean(time, vout, (middle, window[1]))
    if abs(halves[0] - halves[1]) > DRIFT:
        return None, None, len(found) - 1 - first, time[-1], due
    return measure.mean(time, vout, window), window, len(found) - 1 - first, time[-1], due


def witness(path, temp):
    """Values at the start of a reading that follow the mismatch draw, after its temperature is checked."""
    columns = measure.load(path, list(VECTORS))
    found = temperature(columns["v(thermometer)"][0])
    if abs(found - temp) > 0.01:
        raise BenchError(f"{path.name} ran at {found:.3f} C, not {temp:g} C")
    return float(columns["v(xdut.fb)"][0]), float(columns["i(vsupply)"][0])


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def prepare(session, code, load_ma, vdd, temp, start, fb):
    # alterparam and reset keep the draw, and reset restores the header's .temp
    session.command(f"alterparam vdd={vdd!r}")
    session.command(f"alterparam code={int(code)}")
    session.command(f"alterparam iload={load_ma * 1e-3!r}")
    session.command(f"alterparam vstart={float(start.vout)!r}")
    session.command(f"alterparam fbstart={float(fb)!r}")
    session.command(f"alterparam limstart={float(start.vlim)!r}")
    for at, share in enumerate(start.flying):
        session.command(f"alterparam fly{at}={float(share)!r}")
    session.command("reset")
    session.command(f"option temp={temp!r}")
    session.command("destroy all")
    session.command("delete all")


def probe(session, folder, name, code, load_ma, vdd, temp, start, fb):
    """The string's taps and VOUT at the start of a run up to the release of reset, and FB and VOUT at its end."""
    path = folder / f"{name}.dat"
    names = ["v(vout)", "v(xdut.fb)", "i(vsupply)", *TAPS]
    prepare(session, code, load_ma, vdd, temp, start, fb)
    session.command(f"tran {STEP} {RELEASE!r} 0 {MAX_STEP}")
    session.command(f"wrdata {path} {' '.join(names)}")
    session.command("delete all")
    columns = measure.load(path, names)
    if columns["time"][-1] < RELEASE * (1 - 1e-6):
        raise BenchError(f"{name}: the transient stopped at {columns['time'][-1]:g} s, before {RELEASE:g} s")
    return Probe(float(fb), tuple(float(columns[tap][0]) for tap in TAPS), float(columns["v(vout)"][0]),
                 float(columns["i(vsupply)"][0]), float(columns["v(xdut.fb)"][-1]), float(columns["v(vout)"][-1]))


def string_ratio(code, before, found):
    """FB over VOUT at a code: the design's before any reading, else the last reading's, moved by the string.

    FB's initial condition drives a current through the tap 0 switch into the string, so a probe's
    taps give no absolute ratio. Every tap lies below tap 0, though, so the ratio of two taps is the
    string's own.
    """
    if before is None:
        return VREF / thresholds()[code]
    return before.ratio * found.taps[code] / found.taps[before.code]


def fb_start(first, second, ratio):
    """FB's initial condition that puts FB on the string's ratio at the release of reset, from two probes.

    Reset holds tap 0, so FB drifts towards it until the code's tap takes over. FB at the release is
    linear in FB's start, so the secant of the two probes gives the start sought.
    """
    misses = [found.fb_release - ratio * found.vout_release for found in (first, second)]
    if abs(second.fb - first.fb) < 1e-9:
        return second.fb
    keep = (misses[1] - misses[0]) / (second.fb - first.fb)
    if not 0.5 < keep <= 1:
        raise BenchError(f"FB at the release of reset moved by {keep:.3g} times its start in the probes, not by most of it")
    return second.fb - misses[1] / keep


def reading(session, folder, name, code, load_ma, vdd, temp, plan=None, start=None, before=None):
    """Mean VOUT at one code, load, input and temperature, over whole burst periods after the plan's settling."""
    plan = plan or PLANS[load_ma]
    start = start or Start(FIRST_START, LIMIT_START)
    path = folder / f"{name}.dat"
    began = cpu_seconds()

    # FB's start: a guess on the ratio, then one step with FB's usual share kept over the reset
    estimate = before.ratio if before else VREF / thresholds()[code]
    first = probe(session, folder, f"{name}_fb0", code, load_ma, vdd, temp, start, start.vout * estimate)
    ratio = string_ratio(code, before, first)
    guess = first.fb - (first.fb_release - ratio * first.vout_release) / KEEP
    second = probe(session, folder, f"{name}_fb1", code, load_ma, vdd, temp, start, guess)
    fb = fb_start(first, second, ratio)
    prepare(session, code, load_ma, vdd, temp, start, fb)

    stop = plan.settle + max(plan.window, 2 * CHUNK)
    session.command(f"stop when time > {stop!r}")
    session.command(f"tran {STEP} {plan.longest!r} 0 {MAX_STEP}")
    while True:
        session.command(f"wrdata {path} {' '.join(VECTORS)}")
        mean, window, periods, end, due = evaluate(path, vdd, plan)
        if mean is not None:
            break
        if end >= plan.longest * (1 - 1e-6):
            raise BenchError(f"{name}: no settled window of {PERIODS} whole burst periods after {plan.settle * 1e6:g} us "
                             f"in a run of {plan.longest * 1e6:g} us ({periods} in the last one tried)")
        if end < stop * (1 - 1e-6):
            raise BenchError(f"{name}: the transient stopped at {end:g} s, before {stop:g} s")
        # nothing changes before the next burst, so the run skips ahead to it
        stop = round(float(max(stop + CHUNK, due + 2 * measure.PERIOD if due else 0)), 12)
        session.command("delete all")
        session.command(f"stop when time > {stop!r}")
        session.command("resume")
    session.command("delete all")
    columns = measure.load(path, list(VECTORS))
    fb_mean = float(measure.mean(columns["time"], columns["v(xdut.fb)"], window))
    return Reading(code, load_ma, vdd, temp, float(mean), window, periods, end, witness(path, temp), cpu_seconds() - began,
                   start, last_state(columns, window, vdd), fb, fb_mean / mean, first, fb_mean)


def last_state(columns, window, vdd):
    """VOUT, VLIM and the flying capacitors just before the window's last burst, to start a later reading."""
    at = max(int(np.searchsorted(columns["time"], window[1])) - 1, 0)
    return Start(float(columns["v(vout)"][at]), float(columns["v(xdut.vlim)"][at]),
                 tuple(float(columns[node][at]) / vdd for node in FLYING))


def follow_on(before, code, load_ma, margin, same_supply=True):
    """Start of a reading that follows another: above its level at the new code, and its capacitors and VLIM on the same input."""
    move = (code - before.code) * CODE_STEP
    vout = before.last.vout + move + margin + load_ma * 1e-3 * RELEASE / LOAD_CAP
    if not same_supply:
        return Start(float(vout), LIMIT_START, before.last.flying)
    flying = tuple(share + follow * move / before.vdd for share, follow in zip(before.last.flying, FLYING_FOLLOW))
    return Start(float(vout), before.last.vlim, flying)


def flat(found):
    return (found.fb, *found.taps, found.vout, found.isupply, found.fb_release, found.vout_release)


def same_draw(first, later):
    """Whether two runs at the same conditions start from the same operating point, as they do with one draw."""
    return all(math.isclose(this, that, rel_tol=1e-6, abs_tol=1e-12) for this, that in zip(first, later))


def describe(found):
    low, high = found.window
    return (f"code {found.code:2d}  {found.load_ma:4.2f} mA  {found.vdd:g} V  {found.temp:g} C  mean {found.mean:.6f} V  "
            f"window {low * 1e6:.3f} to {high * 1e6:.3f} us ({found.periods} burst periods)  run {found.stop * 1e6:.3f} us  "
            f"start {found.start.vout:.6f} V, FB {found.fb_start:.6f} V, VLIM {found.start.vlim:.4f} V  FB/VOUT {found.ratio:.6f}  "
            f"tap0 {found.probe.taps[0]:.9g} V  isupply0 {found.probe.isupply:.9g} A  cpu {found.cpu_s:.0f} s")


def run(where, aim=CENTER, library=LIBRARY):
    deck_path = where.folder / "trim.sp"
    deck_path.write_text(deck(where.header, where.netlist))
    session = Session(where.folder / "ngspice.log", library)
    for line in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa",
                 "set wr_singlescale", "set wr_vecnames"):
        session.command(line)
    session.command(f"source {deck_path}")

    summary = where.folder / "trim.txt"
    summary.write_text("")

    def report(text):
        print(text, file=sys.stderr)
        with open(summary, "a") as stream:
            stream.write(text + "\n")

    report(f"corner {where.corner}, seed {where.seed or 'none'}, {where.vdd:g} V, {where.temp:g} C")
    readings = {}
    latest = []

    def tester(code, load_ma):
        # the simulated tester is exact, so a repeated reading would repeat the same run
        if (code, load_ma) not in readings:
            before = latest[-1] if latest else None
            start = follow_on(before, code, load_ma, MARGIN) if before else None
            latest.append(reading(session, where.folder, f"tester_code{code}", code, load_ma, TESTER_VDD, TESTER_TEMP,
                                  start=start, before=before))
            readings[code, load_ma] = latest[-1]
            report(describe(latest[-1]))
        return readings[code, load_ma].mean

    result = trim.trim(tester, aim)
    report(f"trim: code {result.code}, {'passed' if result.passed else 'failed'}: {result.reason}")

    # the heavy reading first: its many bursts bring the flying capacitors to the corner's state,
    # from which the light one can take its window from its first burst
    confirm = readings[result.code, trim.LOAD_MA]
    same = (where.vdd, where.temp) == (TESTER_VDD, TESTER_TEMP)
    start = follow_on(confirm, result.code, HEAVY_MA, MARGIN if same else CORNER_MARGIN, same)
    heavy = reading(session, where.folder, "heavy", result.code, HEAVY_MA, where.vdd, where.temp, start=start, before=confirm)
    report(describe(heavy))
    start = follow_on(heavy, result.code, LIGHT_MA, LIGHT_MARGIN)
    light = reading(session, where.folder, "light", result.code, LIGHT_MA, where.vdd, where.temp, start=start, before=heavy)
    report(describe(light))

    # back at the first reading's conditions, the run must start from the same point
    first = readings[CENTER_CODE, trim.LOAD_MA]
    again = probe(session, where.folder, "draw_check", CENTER_CODE, trim.LOAD_MA, TESTER_VDD, TESTER_TEMP, first.start, first.probe.fb)
    if not same_draw(flat(first.probe), flat(again)):
        raise BenchError(f"the first reading's probe gave {first.probe} and the same probe at the end {again}, "
                         "so the mismatch draw changed")
    report(f"draw held: tap 0 {again.taps[0]:.9g} V and supply current {again.isupply:.9g} A at the start, as in the first reading")
    report(f"cpu {cpu_seconds():.0f} s in all")

    return {"untrimmed_mv": 1e3 * (result.v8 - CENTER), "code": result.code, "confirm_mv": 1e3 * (result.confirm - CENTER),
            "trim_pass": int(result.passed), "error_light_mv": 1e3 * (light.mean - CENTER),
            "error_heavy_mv": 1e3 * (heavy.mean - CENTER)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pigrail.trimbench")
    parser.add_argument("--aim", type=float, default=CENTER, help="trim aim in volts")
    args = parser.parse_args(argv)
    try:
        figures = run(conditions(os.environ), args.aim)
    except (BenchError, measure.MeasureError, trim.TrimError, ValueError) as error:
        print(f"trimbench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
