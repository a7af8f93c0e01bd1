import math
import pathlib
import re

import pytest

from pigrail import sizing

ROOT = pathlib.Path(__file__).resolve().parents[1]

# 2:1 series-parallel stage: one capacitor, stacked from VIN to VOUT, then across VOUT
TWO_TO_ONE_CAPS = {"C": ("t", "b")}
TWO_TO_ONE_SWITCHES = {
    "S1": ("A", "t", "vin"),
    "S2": ("A", "b", "vout"),
    "S3": ("B", "t", "vout"),
    "S4": ("B", "b", "vss"),
}

RHO = {"SA1": 1000.0, "SA2": 1100.0, "SA3": 1100.0, "SA4": 750.0, "SA5": 750.0,
       "SB1": 3800.0, "SB2": 1700.0, "SB3": 3800.0, "SB4": 7200.0, "SB5": 1000.0}


def test_two_to_one_slow_limit_is_quarter_over_cf():
    found = sizing.multipliers(TWO_TO_ONE_CAPS, TWO_TO_ONE_SWITCHES)
    assert found.ratio == pytest.approx(0.5)
    assert found.capacitor["C"] == pytest.approx(0.5)
    capacitance, frequency = 10e-12, 50e6
    assert sizing.ssl_impedance(found.capacitor, {"C": capacitance}, frequency) == pytest.approx(1 / (4 * capacitance * frequency))


def test_three_to_five_vectors():
    found = sizing.multipliers(sizing.CAPACITORS, sizing.SWITCHES)
    assert found.ratio == pytest.approx(0.6)
    assert sum(found.capacitor.values()) == pytest.approx(0.8)
    assert sum(found.switch.values()) == pytest.approx(2.6)
    assert found.capacitor == pytest.approx({"C1": 0.4, "C2": 0.2, "C3": 0.2})
    big = {name for name, a in found.switch.items() if a > 0.3}
    assert big == {"SA1", "SB1", "SB2"}


def test_plan_resistances_at_equal_phases():
    found = sizing.multipliers(sizing.CAPACITORS, sizing.SWITCHES)
    phase_of = {name: on for name, (on, _, _) in sizing.SWITCHES.items()}
    target = 180 / math.sqrt(2)
    resistance = sizing.fsl_resistances(found.switch, phase_of, {"A": 0.5, "B": 0.5}, target)
    assert resistance["SA1"] == pytest.approx(61.2, abs=0.2)
    assert resistance["SA4"] == pytest.approx(122.4, abs=0.4)
    assert sizing.fsl_impedance(found.switch, phase_of, {"A": 0.5, "B": 0.5}, resistance) == pytest.approx(target)


def test_plan_capacitance_at_low_corner():
    found = sizing.multipliers(sizing.CAPACITORS, sizing.SWITCHES)
    total, split = sizing.ssl_capacitance(found.capacitor, 180 / math.sqrt(2), 50e6)
    assert total == pytest.approx(100.6e-12, rel=0.01)
    assert split["C1"] == pytest.approx(2 * split["C2"])


def test_shorter_phase_lowers_its_switches():
    even = sizing.size(RHO, 1.6, {"A": 0.45, "B": 0.45})
    short_a = sizing.size(RHO, 1.6, {"A": 0.3, "B": 0.45})
    assert short_a.width["SA1"] > even.width["SA1"]
    assert short_a.r_fsl == pytest.approx(even.r_fsl, rel=1e-6)


def test_balance_and_units():
    result = sizing.size(RHO, 1.6079, {"A": 0.38, "B": 0.46})
    assert result.units == {"C1": 32, "C2": 16, "C3": 16}
    assert result.r_fsl == pytest.approx(180 / math.sqrt(2), rel=1e-6)
    assert result.r_ssl <= 180 / math.sqrt(2)
    assert result.width["SB1"] == pytest.approx(RHO["SB1"] / result.resistance["SB1"])


def test_ground_switches_widen_alone():
    even = sizing.size(RHO, 1.6079, {"A": 0.38, "B": 0.46})
    wide = sizing.size(RHO, 1.6079, {"A": 0.38, "B": 0.46}, ground_scale=3)
    for name in sizing.SWITCHES:
        factor = 3 if name in ("SA4", "SA5") else 1
        assert wide.width[name] == pytest.approx(factor * even.width[name], rel=1e-9), name
    assert wide.r_fsl < even.r_fsl
    assert wide.units == even.units


def test_narrower_ground_switches_are_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="narrower"):
        sizing.main([str(tmp_path / "ron.log"), "--duty-a", "0.38", "--duty-b", "0.46", "--ground-scale", "0.5"])


def test_floating_node_is_refused():
    switches = dict(TWO_TO_ONE_SWITCHES)
    del switches["S4"]
    with pytest.raises(sizing.SizingError):
        sizing.multipliers(TWO_TO_ONE_CAPS, switches)


def test_missing_and_garbled_figures_fail():
    with pytest.raises(sizing.SizingError, match="rho_sb4"):
        sizing.read_figures("rho_sa1 = 1000\nunit_pf = 1.6\n", ["rho_sa1", "rho_sb4"])
    with pytest.raises(sizing.SizingError):
        sizing.read_figures("rho_sa1 = nan\n", ["rho_sa1"])
    with pytest.raises(sizing.SizingError):
        sizing.read_figures("rho_sa1 = -3\n", ["rho_sa1"])
    with pytest.raises(sizing.SizingError):
        sizing.read_figures("rho_sa1 = 1e3x\n", ["rho_sa1"])


def test_command_fails_without_bench_output(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.main([str(tmp_path / "absent.log"), "--duty-a", "0.38", "--duty-b", "0.46"])


def test_netlist_widths_follow_the_sizing():
    sizes = ROOT / "build" / "sizing" / "sizes.txt"
    assert sizes.exists(), "run 'make sizing' first"
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", sizes.read_text()))
    netlist = (ROOT / "spice" / "pigrail_core.spice").read_text()
    for name in sizing.SWITCHES:
        drawn = re.search(rf"(?m)^x{name.lower()} .* w=(\S+) ", netlist)
        assert drawn, f"{name} is not in the core netlist"
        assert float(drawn[1]) == pytest.approx(float(figures[f"{name.lower()}_w_um"]), abs=0.011), name
    for name in sizing.CAPACITORS:
        drawn = re.search(rf"(?m)^x{name.lower()} .* m=(\d+)", netlist)
        assert int(drawn[1]) == int(figures[f"{name.lower()}_units"]), name


def test_duties_from_the_phase_bench(tmp_path, capsys):
    ron = tmp_path / "ron.log"
    ron.write_text("".join(f"{name} = {value}\n" for name, value in
                           {"rho_sa1": 1005, "rho_sb25": 1005, "rho_sa23": 1120, "rho_sa45": 757,
                            "rho_sb13": 3800, "rho_sb4": 7200, "unit_pf": 1.608}.items()))
    phase = tmp_path / "phase.log"
    phase.write_text("ta_ns = 7.2\ntb_ns = 9.0\n")
    assert sizing.main([str(ron), "--phase-log", str(phase)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["duty_a"]) == pytest.approx(0.36)
    assert float(printed["duty_b"]) == pytest.approx(0.45)
    phase.write_text("ta_ns = 7.2\n")
    with pytest.raises(sizing.SizingError, match="tb_ns"):
        sizing.main([str(ron), "--phase-log", str(phase)])
