"""Power-stage sizing by output-impedance balance.

R_SSL = (sum |a_c|)^2 / (C_tot f) with C_i proportional to |a_c,i|, and
R_FSL = sum R_i a_r,i^2 / D_i with R_i proportional to 1 / a_r,i,
each set to R_out / sqrt(2). Method after Seeman and Sanders, "Analysis and optimization of
switched-capacitor DC-DC converters", as applied in Otero, "Design of the charge pump for a DC-DC
converter using switched capacitors", chapters 1 and 3.
"""

import argparse
import dataclasses
import math
import re
import sys

import numpy as np

TERMINALS = ("vin", "vout", "vss")

# 3:5 stage, nodes as in the switch table
CAPACITORS = {"C1": ("c1t", "c1b"), "C2": ("c2t", "c2b"), "C3": ("c3t", "c3b")}
SWITCHES = {
    "SA1": ("A", "c1t", "vout"),
    "SA2": ("A", "c1b", "c2t"),
    "SA3": ("A", "c1b", "c3t"),
    "SA4": ("A", "c2b", "vss"),
    "SA5": ("A", "c3b", "vss"),
    "SB1": ("B", "c1t", "vin"),
    "SB2": ("B", "c1b", "vout"),
    "SB3": ("B", "c2t", "vin"),
    "SB4": ("B", "c2b", "c3t"),
    "SB5": ("B", "c3b", "vout"),
}
PHASES = ("A", "B")

# bench figure that gives each switch's resistance per micron
RHO_FIGURE = {
    "SA1": "rho_sa1", "SA2": "rho_sa23", "SA3": "rho_sa23", "SA4": "rho_sa45", "SA5": "rho_sa45",
    "SB1": "rho_sb13", "SB2": "rho_sb25", "SB3": "rho_sb13", "SB4": "rho_sb4", "SB5": "rho_sb25",
}


class SizingError(Exception):
    pass


@dataclasses.dataclass
class Multipliers:
    capacitor: dict
    switch: dict
    ratio: float


def multipliers(capacitors, switches):
    """Charge multipliers per unit output charge, from charge balance in each phase."""
    nodes = sorted({n for pair in capacitors.values() for n in pair} | {n for _, a, b in switches.values() for n in (a, b)} | set(TERMINALS))
    unknowns = []
    for phase in PHASES:
        unknowns += [("cap", name, phase) for name in capacitors]
        unknowns += [("sw", name, phase) for name, (on, _, _) in switches.items() if on == phase]
        unknowns += [("term", name, phase) for name in TERMINALS]
    column = {key: at for at, key in enumerate(unknowns)}
    rows, right = [], []

    # charge conservation at every node in every phase, element charge taken from first node to second
    for phase in PHASES:
        for node in nodes:
            row = np.zeros(len(unknowns))
            for name, (a, b) in capacitors.items():
                row[column[("cap", name, phase)]] += (a == node) - (b == node)
            for name, (on, a, b) in switches.items():
                if on == phase:
                    row[column[("sw", name, phase)]] += (a == node) - (b == node)
            if node in TERMINALS:
                row[column[("term", node, phase)]] -= 1
            rows.append(row)
            right.append(0.0)

    # periodic steady state, and unit output charge per period
    for name in capacitors:
        row = np.zeros(len(unknowns))
        row[column[("cap", name, "A")]] = row[column[("cap", name, "B")]] = 1
        rows.append(row)
        right.append(0.0)
    row = np.zeros(len(unknowns))
    for phase in PHASES:
        row[column[("term", "vout", phase)]] = -1
    rows.append(row)
    right.append(1.0)

    matrix, right = np.array(rows), np.array(right)
    if np.linalg.matrix_rank(matrix) < len(unknowns):
        raise SizingError("the charge balance does not fix every charge: a node floats or a capacitor is never charged")
    solution, *_ = np.linalg.lstsq(matrix, right, rcond=None)
    if np.max(np.abs(matrix @ solution - right)) > 1e-9:
        raise SizingError("the charge balance has no solution")
    value = dict(zip(unknowns, solution))
    capacitor = {name: abs(value[("cap", name, "A")]) for name in capacitors}
    switch = {name: abs(value[("sw", name, on)]) for name, (on, _, _) in switches.items()}
    ratio = sum(value[("term", "vin", phase)] for phase in PHASES)
    return Multipliers(capacitor, switch, ratio)


def ssl_capacitance(a_c, r_ssl, frequency):
    """Total capacitance for a slow-limit impedance, split in proportion to |a_c|."""
    total = sum(a_c.values()) ** 2 / (r_ssl * frequency)
    return total, {name: total * a / sum(a_c.values()) for name, a in a_c.items()}


def ssl_impedance(a_c, capacitance, frequency):
    return sum(a ** 2 / (capacitance[name] * frequency) for name, a in a_c.items())


def fsl_resistances(a_r, phase_of, duty, r_fsl):
    """R_i = k / a_r,i with k set so that sum R_i a_r,i^2 / D_i equals r_fsl."""
    k = r_fsl / sum(a / duty[phase_of[name]] for name, a in a_r.items())
    return {name: k / a for name, a in a_r.items()}


def fsl_impedance(a_r, phase_of, duty, resistance):
    return sum(resistance[name] * a ** 2 / duty[phase_of[name]] for name, a in a_r.items())


def read_figures(text, names):
    """Values of 'name = number' lines; every wanted name must be there exactly as a number."""
    found = {}
    for name, word in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        try:
            found[name.lower()] = float(word)
        except ValueError:
            continue
    missing = [name for name in names if name not in found]
    if missing:
        raise SizingError(f"the bench output has no figure {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name]) or found[name] <= 0]
    if bad:
        raise SizingError(f"the bench output gives no positive value for {', '.join(bad)}")
    return {name: found[name] for name in names}


@dataclasses.dataclass
class Sizing:
    r_out: float
    r_ssl: float
    r_fsl: float
    multipliers: Multipliers
    capacitance: dict
    units: dict
    unit_pf: float
    resistance: dict
    width: dict


def size(rho, unit_pf, duty, r_out=180.0, frequency=50e6, capacitors=CAPACITORS, switches=SWITCHES, ground_scale=1.0):
    """rho: resistance per micron of each switch (ohm um); unit_pf: one MIM unit at the low-capacitance corner.

    ground_scale widens the switches to VSS past the balance. Their drop puts the flying-capacitor
    bottoms below VSS, where the gates beside them see that drop on top of their own swing.
    """
    found = multipliers(capacitors, switches)
    target = r_out / math.sqrt(2)
    _, capacitance = ssl_capacitance(found.capacitor, target, frequency)
    smallest = min(found.capacitor.values())
    base = math.ceil(min(capacitance.values()) / (unit_pf * 1e-12))
    units = {name: round(base * a / smallest) for name, a in found.capacitor.items()}
    phase_of = {name: on for name, (on, _, _) in switches.items()}
    resistance = fsl_resistances(found.switch, phase_of, duty, target)
    for name, (_, first, second) in switches.items():
        if "vss" in (first, second):
            resistance[name] /= ground_scale
    width = {name: rho[name] / resistance[name] for name in switches}
    drawn = {name: units[name] * unit_pf * 1e-12 for name in capacitors}
    r_ssl = ssl_impedance(found.capacitor, drawn, frequency)
    r_fsl = fsl_impedance(found.switch, phase_of, duty, resistance)
    return Sizing(math.hypot(r_ssl, r_fsl), r_ssl, r_fsl, found, drawn, units, unit_pf, resistance, width)


def report(sizing, duty):
    lines = [f"duty_a = {duty['A']:.4f}", f"duty_b = {duty['B']:.4f}", f"ratio = {sizing.multipliers.ratio:.4f}"]
    for name, a in sizing.multipliers.capacitor.items():
        lines.append(f"{name.lower()}_ac = {a:.4f}")
        lines.append(f"{name.lower()}_units = {sizing.units[name]}")
        lines.append(f"{name.lower()}_pf = {sizing.capacitance[name] * 1e12:.2f}")
    for name, a in sizing.multipliers.switch.items():
        lines.append(f"{name.lower()}_ar = {a:.4f}")
        lines.append(f"{name.lower()}_ohm = {sizing.resistance[name]:.1f}")
        lines.append(f"{name.lower()}_w_um = {sizing.width[name]:.2f}")
    lines += [f"r_ssl_ohm = {sizing.r_ssl:.1f}", f"r_fsl_ohm = {sizing.r_fsl:.1f}", f"r_out_ohm = {sizing.r_out:.1f}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pigrail.sizing", description="Size the 3:5 stage from the switch bench at the slow corner.")
    parser.add_argument("bench_log", help="output of benches/switch_ron.sp at the slow corner")
    parser.add_argument("--duty-a", type=float, help="phase A on-time over the period")
    parser.add_argument("--duty-b", type=float, help="phase B on-time over the period")
    parser.add_argument("--phase-log", help="output of benches/phase.sp at the slow corner, for ta_ns and tb_ns")
    parser.add_argument("--r-out", type=float, default=180.0)
    parser.add_argument("--frequency", type=float, default=50e6)
    parser.add_argument("--ground-scale", type=float, default=1.0, help="width of the switches to VSS over their balanced width")
    args = parser.parse_args(argv)
    if args.phase_log:
        try:
            phases = read_figures(open(args.phase_log).read(), ["ta_ns", "tb_ns"])
        except OSError as error:
            raise SizingError(f"cannot read the phase bench output: {error}") from None
        args.duty_a, args.duty_b = (phases[name] * 1e-9 * args.frequency for name in ("ta_ns", "tb_ns"))
    if args.ground_scale < 1:
        raise SizingError("the switches to VSS are never drawn narrower than the balance")
    if args.duty_a is None or args.duty_b is None:
        raise SizingError("give the duties, or the phase bench output")
    if not (0 < args.duty_a < 1 and 0 < args.duty_b < 1 and args.duty_a + args.duty_b < 1):
        raise SizingError("the duties must lie between 0 and 1 and add up to less than 1")
    try:
        text = open(args.bench_log).read()
    except OSError as error:
        raise SizingError(f"cannot read the bench output: {error}") from None
    names = sorted(set(RHO_FIGURE.values())) + ["unit_pf"]
    figures = read_figures(text, names)
    rho = {switch: figures[figure] for switch, figure in RHO_FIGURE.items()}
    duty = {"A": args.duty_a, "B": args.duty_b}
    print(report(size(rho, figures["unit_pf"], duty, args.r_out, args.frequency, ground_scale=args.ground_scale), duty))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        sys.exit(1)
