import os

import pytest

from pigrail import cost


def deck_folder(root, name, tran, seconds):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"title\n.tran 100p {tran} 0 1n\n.end\n")
    (folder / "run.log").write_text("done\n")
    start = 1_000_000.0
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (start + seconds, start + seconds))
    return folder


def test_stop_time_units():
    assert cost.stop_time(".tran 100p 3.5u 0 1n\n") == pytest.approx(3.5e-6)
    assert cost.stop_time(".tran 5p 182n\n") == pytest.approx(182e-9)
    assert cost.stop_time("tran 5p 182n\ntran 5p 20n\n") == pytest.approx(202e-9)
    with pytest.raises(cost.CostError):
        cost.stop_time("* no transient\n")


def test_bench_table_adds_runs(tmp_path):
    deck_folder(tmp_path / "steady", "tt", "3u", 360)
    deck_folder(tmp_path / "steady", "fast", "1.5u", 120)
    deck_folder(tmp_path / "psrr", "tt", "4.4u", 600)
    found = cost.table(tmp_path)
    assert (found["steady"].runs, found["psrr"].runs) == (2, 1)
    assert found["steady"].simulated_us == pytest.approx(4.5)
    assert found["steady"].minutes == pytest.approx(8.0)
    assert found["psrr"].minutes == pytest.approx(10.0)
    text = cost.markdown(found)
    assert text.index("| psrr |") < text.index("| steady |")
    assert "| all | 3 | 8.9 | 18.0 |" in text


def test_trim_sample_uses_its_own_cpu(tmp_path):
    folder = tmp_path / "trim" / "tt_sample1"
    folder.mkdir(parents=True)
    (folder / "trim.txt").write_text("code  8  0.20 mA  run 1.250 us  cpu 80 s\n"
                                     "code 10  0.20 mA  run 0.750 us  cpu 60 s\ncpu 300 s in all\n")
    found = cost.table(tmp_path)["trim"]
    assert found.simulated_us == pytest.approx(2.0)
    assert found.minutes == pytest.approx(5.0)


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(cost.CostError):
        cost.table(tmp_path / "absent")
    (tmp_path / "steady" / "tt").mkdir(parents=True)
    with pytest.raises(cost.CostError):
        cost.table(tmp_path)
    folder = tmp_path / "trim" / "tt_sample1"
    folder.mkdir(parents=True)
    (folder / "trim.txt").write_text("code 8 run 1.0 us\n")
    with pytest.raises(cost.CostError):
        cost.trim_run(folder)
    later = deck_folder(tmp_path / "psrr", "tt", "4u", -5)
    with pytest.raises(cost.CostError):
        cost.deck_run(later)
