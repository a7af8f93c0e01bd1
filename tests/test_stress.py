import pathlib

import numpy as np
import pytest

from pigrail import stress

ROOT = pathlib.Path(__file__).resolve().parent.parent

NETLIST = """
.subckt inner VIN VSS SET T B G
xset Z SET B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xbuf G Z T T sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29
.ends inner
.subckt pigrail_core VIN VOUT VSS PHA PHB PRE_N
* switch
xsw c1t gate VOUT VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 $ 50 ohm
xboot VIN VSS PHA top bottom gate inner
ccap top bottom 1p
.ends pigrail_core
"""


def columns(**nodes):
    time = np.array([0.0, 1e-9, 2e-9])
    found = {"time": time}
    for name, values in nodes.items():
        found[name] = np.array(values, float)
    return found


def test_devices_flatten_the_hierarchy():
    found = {device.name: device.nodes for device in stress.devices(NETLIST)}
    assert set(found) == {"xsw", "xboot.xset", "xboot.xbuf"}
    assert found["xsw"] == {"d": "c1t", "g": "gate", "s": "vout", "b": "vss"}
    assert found["xboot.xset"] == {"d": "xboot.z", "g": "pha", "s": "bottom", "b": "vss"}
    assert found["xboot.xbuf"] == {"d": "gate", "g": "xboot.z", "s": "top", "b": "top"}


def test_saves_name_both_spellings_of_inner_nodes():
    text = stress.saves(stress.devices(NETLIST))
    assert ".save v(xdut.xcore.xboot.z)" in text
    assert ".save v(xdut.xcore.xboot_z)" in text
    assert ".save v(xdut.pha)" in text
    assert "vss" not in text


def test_worst_in_both_orders():
    base = dict(vin=[1.8] * 3, vout=[0.9] * 3, **{"xdut.pha": [0, 1.8, 0], "xdut.xcore.c1t": [0.9] * 3,
                "xdut.xcore.top": [2.7] * 3, "xdut.xcore.bottom": [0.9] * 3})
    first = columns(**base, **{"xdut.xcore.gate": [0.9, 2.9, 0.9], "xdut.xcore.xboot.z": [0.9, 0.9, 0.9]})
    found = stress.worst(first, stress.devices(NETLIST))
    assert found.volts == pytest.approx(2.0)
    assert (found.device, found.time) == ("xsw", 1e-9)
    second = columns(**base, **{"xdut.xcore.gate": [0.9, 1.0, 0.9], "xdut.xcore.xboot_z": [0.9, 0.0, 3.0]})
    found = stress.worst(second, stress.devices(NETLIST))
    assert found.volts == pytest.approx(3.0)
    assert (found.device, found.pair, found.time) == ("xboot.xset", "gd", 2e-9)


def test_ground_is_zero_and_sign_does_not_matter():
    netlist = ".subckt pigrail_core VIN VOUT VSS PHA PHB PRE_N\nxn VSS PHA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    found = stress.worst(columns(**{"xdut.pha": [0.0, -1.2, 0.5]}), stress.devices(netlist))
    assert found.volts == pytest.approx(1.2)


def test_missing_node_and_bad_netlist_fail():
    with pytest.raises(stress.StressError, match="saved no node"):
        stress.worst(columns(vin=[1.8] * 3, vout=[0.9] * 3, **{"xdut.pha": [0] * 3}), stress.devices(NETLIST))
    with pytest.raises(stress.StressError, match="pigrail_core"):
        stress.devices(".subckt other A B\n.ends\n")
    with pytest.raises(stress.StressError, match="ports"):
        stress.devices(NETLIST.replace("xboot VIN VSS PHA top bottom gate inner", "xboot VIN VSS PHA top gate inner"))


def test_every_mos_of_the_core_under_extracted_names():
    text = (ROOT / "spice" / "pigrail_core.spice").read_text()
    library = stress.subcircuits(text)
    counts = {name: sum("fet" in model for _, _, model in instances) for name, (_, instances) in library.items()}
    expected = counts["pigrail_core"] + sum(counts[model] for _, _, model in library["pigrail_core"][1] if model in library)
    found = stress.devices(text)
    assert len(found) == expected
    names = [line.removeprefix(".save v(").removesuffix(")") for line in stress.saves(found).split("\n")]
    flat = [name for name in names if not name.startswith("xdut.xcore.") or "." not in name.removeprefix("xdut.xcore.")]
    time = np.array([0.0, 1e-9, 2e-9])
    data = {"time": time, **{name: np.full(3, 0.9) for name in flat}}
    inner = next(node for device in found for node in device.nodes.values() if "." in node)
    data["xdut.xcore." + inner.replace(".", "_")] = np.array([0.9, 3.2, 0.9])
    worst = stress.worst(data, found)
    assert worst.volts == pytest.approx(2.3)
    assert worst.device.split(".")[0] == inner.split(".")[0] and worst.time == 1e-9


def test_saved_nodes_follow_the_netlist():
    text = (ROOT / "spice" / "pigrail_core.spice").read_text()
    saved = (ROOT / "benches" / "core_save.spice").read_text().split("\n", 1)[1].strip()
    assert saved == stress.saves(stress.devices(text))


def test_every_port_of_the_core_has_its_bench_name():
    text = (ROOT / "spice" / "pigrail_core.spice").read_text()
    ports, _ = stress.subcircuits(text)["pigrail_core"]
    assert sorted(ports) == sorted(stress.PORTS)
    assert stress.spellings("run") == ["xdut.run"]
    assert stress.spellings("hold") == ["xdut.xcore.hold"]
