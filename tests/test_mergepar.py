import pathlib

import pytest

from pigrail import mergepar

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "mergepar_fingers.spice"


def instances(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def values(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_fingers_in_either_orientation_become_one_instance():
    lines, fingers, count = mergepar.merge(CASE.read_text().splitlines())
    found = instances(lines)
    assert (fingers, count) == (8, 5)
    assert found["X0"].split()[1:6] == ["VOUT", "G", "c1", "VSS", "sky130_fd_pr__nfet_01v8"]
    merged = values(found["X0"])
    assert merged["m"] == "3" and merged["w"] == "5"
    # X1 is drawn the other way round, so its drain area counts as source area
    assert float(merged["ad"]) == pytest.approx((1 + 1500 + 1) / 3)
    assert float(merged["as"]) == pytest.approx((0.5 + 2 + 0.5) / 3)
    assert float(merged["ps"]) == pytest.approx((3 + 6 + 3) / 3)


def test_other_width_bulk_and_plate_order_stay_apart():
    lines, _, _ = mergepar.merge(CASE.read_text().splitlines())
    found = instances(lines)
    assert values(found["X3"])["m"] == "1" and values(found["X3"])["w"] == "2.5"
    assert values(found["X4"])["m"] == "1"
    assert values(found["X5"])["m"] == "2"
    assert found["X7"].split()[1:3] == ["c2", "c1"] and values(found["X7"])["m"] == "1"
    assert any(line.startswith("Cw0 c1 VSS") for line in lines)
    assert lines[-1] == ".ends stage"


@pytest.mark.parametrize("bad", ["X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=4",
                                 "X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=4 ps=4x",
                                 "X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=4 ps=4 m=2",
                                 "X9 a b c d nokit_nfet w=1 l=0.15",
                                 "L9 a b 1n"])
def test_garbled_instance_fails(bad):
    text = CASE.read_text().replace("Cw0 c1 VSS 1.5e-15", bad)
    with pytest.raises(mergepar.MergeError):
        mergepar.merge(text.splitlines())


def test_missing_ends_or_file_fails(tmp_path):
    with pytest.raises(mergepar.MergeError):
        mergepar.merge(CASE.read_text().replace(".ends stage", "").splitlines())
    assert mergepar.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
