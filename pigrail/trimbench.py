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

from pigrail import measure, trim
from pigrail.divider import CENTER, CENTER_CODE

ROOT = pathlib.Path(__file__).resolve().parents[1]
INCLUDES = ("spice/pigrail.spice", "benches/pigrail_bench.spice", "benches/pigrail_ic.spice")
SETTINGS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER", "SIGNOFF_SEED")
LIBRARY = "libngspice.so.0"

TESTER_VDD = 1.8
TESTER_TEMP = 27.0
LIGHT_MA = 0.05
HEAVY_MA = 0.5

# vectors of a reading, as wrdata names them
VECTORS = ("v(vout)", "v(xdut.fire)", "v(xdut.fb)", "i(vsupply)", "v(thermometer)")
STEP = "100p"
MAX_STEP = "1n"
CHUNK = 50e-9
PERIODS = 2
DRIFT = 1e-3


@dataclasses.dataclass(frozen=True)
class Plan:
    settle: float
    window: float
    longest: float


# settling before a window may start. Every reading starts from the flying-capacitor state of
# 0.5 mA, and at 0.2 mA the mean rose by 16 mV over the first 1.2 us at tt (burst periods of
# 160 ns); at 0.05 mA a burst period is about 0.6 us
PLANS = {LIGHT_MA: Plan(1.5e-6, 0.0, 7.0e-6), trim.LOAD_MA: Plan(1.4e-6, 0.5e-6, 3.5e-6), HEAVY_MA: Plan(0.7e-6, 0.3e-6, 2.0e-6)}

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
             "vsupply supply 0 {vdd}",
             "rsupply supply vin 1",
             "iload sink 0 {iload}",
             "",
             "* thermometer: a plain resistor with tnom 27 C gives 1 V at 27 C and 10 mV a degree",
             "ithermometer 0 thermometer 1m",
             "rthermometer thermometer 0 1k tc1=0.01",
             "",
             ".save " + " ".join(VECTORS),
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
    """(mean, window, periods, end) of a reading's file so far, mean None while it has no settled window.

    The window is the shortest run of whole burst periods that ends at the latest burst start and
    holds at least PERIODS of them and plan.window seconds. It counts as settled when its two halves,
    split at the burst start nearest its middle, agree within DRIFT.
    """
    columns = measure.load(path, list(VECTORS))
    time, vout = columns["time"], columns["v(vout)"]
    starts, fired = measure.fired_cycles(time, columns["v(xdut.fire)"], vdd / 2)
    found = measure.burst_starts(starts, fired, plan.settle)
    fits = [at for at in range(len(found) - PERIODS) if found[-1] - found[at] >= plan.window]
    if not fits:
        return None, None, max(len(found) - 1, 0), time[-1]
    first = fits[-1]
    window = measure.whole_bursts(starts, fired, found[first])
    middle = min(found[first + 1:-1], key=lambda at: abs(at - (window[0] + window[1]) / 2))
    halves = measure.mean(time, vout, (window[0], middle)), measure.mean(time, vout, (middle, window[1]))
    if abs(halves[0] - halves[1]) > DRIFT:
        return None, None, len(found) - 1 - first, time[-1]
    return measure.mean(time, vout, window), window, len(found) - 1 - first, time[-1]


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


def prepare(session, code, load_ma, vdd, temp):
    # alterparam and reset keep the draw, and reset restores the header's .temp
    session.command(f"alterparam vdd={vdd!r}")
    session.command(f"alterparam code={int(code)}")
    session.command(f"alterparam iload={load_ma * 1e-3!r}")
    session.command("reset")
    session.command(f"option temp={temp!r}")
    session.command("destroy all")
    session.command("delete all")


def reading(session, folder, name, code, load_ma, vdd, temp, plan=None):
    """Mean VOUT at one code, load, input and temperature, over whole burst periods after the plan's settling."""
    plan = plan or PLANS[load_ma]
    path = folder / f"{name}.dat"
    start = cpu_seconds()
    prepare(session, code, load_ma, vdd, temp)

    stop = plan.settle + max(plan.window, 2 * CHUNK)
    session.command(f"stop when time > {stop!r}")
    session.command(f"tran {STEP} {plan.longest!r} 0 {MAX_STEP}")
    while True:
        session.command(f"wrdata {path} {' '.join(VECTORS)}")
        mean, window, periods, end = evaluate(path, vdd, plan)
        if mean is not None:
            break
        if end >= plan.longest * (1 - 1e-6):
            raise BenchError(f"{name}: no settled window of {PERIODS} whole burst periods after {plan.settle * 1e6:g} us "
                             f"in a run of {plan.longest * 1e6:g} us ({periods} in the last one tried)")
        if end < stop * (1 - 1e-6):
            raise BenchError(f"{name}: the transient stopped at {end:g} s, before {stop:g} s")
        stop = round(stop + CHUNK, 12)
        session.command("delete all")
        session.command(f"stop when time > {stop!r}")
        session.command("resume")
    session.command("delete all")
    return Reading(code, load_ma, vdd, temp, mean, window, periods, end, witness(path, temp), cpu_seconds() - start)


def start_point(session, folder, name, code, load_ma, vdd, temp):
    """The witness of a run of a few nanoseconds, for comparison with a reading at the same conditions."""
    path = folder / f"{name}.dat"
    prepare(session, code, load_ma, vdd, temp)
    session.command(f"tran {STEP} 2n 0 {MAX_STEP}")
    session.command(f"wrdata {path} {' '.join(VECTORS)}")
    return witness(path, temp)


def same_draw(first, later):
    """Whether two runs at the same conditions start from the same operating point, as they do with one draw."""
    return all(math.isclose(this, that, rel_tol=1e-6, abs_tol=1e-12) for this, that in zip(first, later))


def describe(found):
    low, high = found.window
    return (f"code {found.code:2d}  {found.load_ma:4.2f} mA  {found.vdd:g} V  {found.temp:g} C  mean {found.mean:.6f} V  "
            f"window {low * 1e6:.3f} to {high * 1e6:.3f} us ({found.periods} burst periods)  run {found.stop * 1e6:.3f} us  "
            f"fb0 {found.witness[0]:.9g} V  isupply0 {found.witness[1]:.9g} A  cpu {found.cpu_s:.0f} s")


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

    def tester(code, load_ma):
        # the simulated tester is exact, so a repeated reading would repeat the same run
        if (code, load_ma) not in readings:
            readings[code, load_ma] = reading(session, where.folder, f"tester_code{code}", code, load_ma, TESTER_VDD, TESTER_TEMP)
            report(describe(readings[code, load_ma]))
        return readings[code, load_ma].mean

    result = trim.trim(tester, aim)
    report(f"trim: code {result.code}, {'passed' if result.passed else 'failed'}: {result.reason}")

    light = reading(session, where.folder, "light", result.code, LIGHT_MA, where.vdd, where.temp)
    report(describe(light))
    heavy = reading(session, where.folder, "heavy", result.code, HEAVY_MA, where.vdd, where.temp)
    report(describe(heavy))

    # back at the first reading's conditions, the run must start from its operating point
    first = readings[CENTER_CODE, trim.LOAD_MA]
    again = start_point(session, where.folder, "draw_check", CENTER_CODE, trim.LOAD_MA, TESTER_VDD, TESTER_TEMP)
    if not same_draw(first.witness, again):
        raise BenchError(f"FB and the supply current at the start were {first.witness} in the first reading and {again} "
                         "in the last run at the same conditions, so the mismatch draw changed")
    report(f"draw held: FB {again[0]:.9g} V and supply current {again[1]:.9g} A at the start, as in the first reading")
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
