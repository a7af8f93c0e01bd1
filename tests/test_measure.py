import numpy as np
import pytest

from pigrail import measure

T = measure.PERIOD
VDD = 1.8


def fire_wave(pattern, points=40):
    """FIRE for each cycle of the pattern, high from 2 ns into a fired cycle to 2 ns into the next."""
    time = np.linspace(0, len(pattern) * T, len(pattern) * points + 1)
    cycle = np.minimum((np.maximum(time - 2e-9, 0) // T).astype(int), len(pattern) - 1)
    fire = np.where(np.array(pattern, bool)[cycle] & (time >= 2e-9), VDD, 0.0)
    return time, fire


def sawtooth(time, starts, low, step):
    """Steps up by step at each start, then falls linearly to low at the next start."""
    out = np.full_like(time, low + step)
    for begin, end in zip(starts[:-1], starts[1:]):
        inside = (time >= begin) & (time < end)
        out[inside] = low + step * (1 - (time[inside] - begin) / (end - begin))
    return out


def write(tmp_path, columns, name="run.dat"):
    path = tmp_path / name
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[n] for n in names]), header=" ".join(names), comments="")
    return path


def test_load_reads_named_columns(tmp_path):
    path = write(tmp_path, {"time": np.array([0, 1e-9, 2e-9]), "v(vout)": np.array([0.9, 0.91, 0.92])})
    assert measure.load(path, ["v(vout)"])["v(vout)"][1] == pytest.approx(0.91)


def test_load_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "absent.dat", [])
    path = write(tmp_path, {"time": np.array([0, 1e-9]), "vout": np.array([0.9, 0.9])})
    with pytest.raises(measure.MeasureError, match="fire"):
        measure.load(path, ["vout", "fire"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time vout\n0 0.9\n1e-9 abc\n")
    with pytest.raises(measure.MeasureError):
        measure.load(garbled, ["vout"])
    headless = tmp_path / "headless.dat"
    headless.write_text("0 0.9\n1e-9 0.9\n")
    with pytest.raises(measure.MeasureError):
        measure.load(headless, ["vout"])


def test_longest_burst_in_both_orders():
    for pattern in ([1, 1, 1, 0, 0, 1, 0, 0, 1, 0], [1, 0, 0, 1, 0, 0, 1, 1, 1, 0]):
        time, fire = fire_wave(pattern)
        starts, fired = measure.fired_cycles(time, fire, VDD / 2)
        assert list(fired) == [bool(p) for p in pattern[:len(fired)]]
        assert measure.longest_run(fired) == 3


def test_mean_over_unequal_burst_periods():
    pattern = [1, 0, 0, 1, 0, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 1, 0, 0]
    time, fire = fire_wave(pattern, points=400)
    starts, fired = measure.fired_cycles(time, fire, VDD / 2)
    begins = [i * T for i, p in enumerate(pattern) if p]
    vout = sawtooth(time, np.array(begins + [len(pattern) * T]), 0.900, 0.010)
    window = measure.whole_bursts(starts, fired, 0.0)
    assert window == (pytest.approx(3 * T), pytest.approx(15 * T))
    assert measure.mean(time, vout, window) == pytest.approx(0.905, abs=2e-5)
    # a window of whole cycles but not whole bursts reads another mean
    assert abs(measure.mean(time, vout, (3 * T, 12 * T)) - 0.905) > 3e-4


def test_too_few_bursts_fails():
    time, fire = fire_wave([1, 1, 1, 0, 0, 0, 0, 0])
    starts, fired = measure.fired_cycles(time, fire, VDD / 2)
    with pytest.raises(measure.MeasureError):
        measure.whole_bursts(starts, fired, 0.0)


def test_steady_figures():
    pattern = [0, 1, 0, 0, 1, 1, 0, 0, 1, 0, 0, 1, 0, 0]
    time, fire = fire_wave(pattern)
    vout = 0.9 + 0.01 * np.sin(2 * np.pi * time / (3 * T))
    columns = {"time": time, "fire": fire, "vout": vout, "vin": np.full_like(time, 1.8),
               "iin": np.full_like(time, 0.4e-3), "iload": np.full_like(time, 0.5e-3)}
    found = measure.steady(columns, VDD, 0.0)
    window = (T, 11 * T)
    expected = 100 * measure.mean(time, vout * 0.5e-3, window) / (1.8 * 0.4e-3)
    assert found.efficiency_pct == pytest.approx(expected, rel=1e-6)
    assert found.efficiency_pct == pytest.approx(62.5, abs=0.5)
    assert found.ripple_mv == pytest.approx(20, abs=0.2)
    assert found.burst_max == 2
    columns["iin"] = -columns["iin"]
    with pytest.raises(measure.MeasureError):
        measure.steady(columns, VDD, 0.0)


def test_tone_amplitude():
    time = np.linspace(0, 4.5e-6, 90001)
    vout = 0.9 + 3e-3 * np.sin(2 * np.pi * 1e6 * time + 0.4) + 5e-3 * np.sin(2 * np.pi * 2e6 * time) + 8e-3 * ((time / T) % 1)
    assert measure.tone(time, vout, 1e6, 0.3e-6, 4) == pytest.approx(3e-3, rel=0.02)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, vout, 1e6, 1e-6, 4)


def test_droop_against_pre_step_mean():
    pattern = [1, 0, 0, 1, 0, 0, 1, 0, 0, 1, 1, 1, 1, 1, 1, 1]
    time, fire = fire_wave(pattern, points=200)
    vout = sawtooth(time, np.array([0, 3 * T, 6 * T, 9 * T]), 0.9, 0.01)
    after = time >= 9 * T
    vout[after] = 0.905 - 0.03 * np.exp(-((time[after] - 10 * T) / T) ** 2)
    value, before = measure.droop({"time": time, "fire": fire, "vout": vout}, VDD, 9 * T, 0.0)
    assert before == pytest.approx(0.905, abs=1e-4)
    assert value == pytest.approx(30, abs=0.2)


def no_load_run(refill=0.0):
    """10 uA static, one 30 pC burst in cycle 5, and a refill of the given charge in cycle 60."""
    time = np.linspace(0, 3e-6, 30001)
    burst = (time >= 5 * T) & (time < 6 * T)
    iin = np.full_like(time, 10e-6) + np.where(burst, 30e-12 / T, 0.0)
    iin += np.where((time >= 60 * T) & (time < 61 * T), refill / T, 0.0)
    vout = np.where(time < 5 * T, 0.895, 0.905 - 2e3 * (time - 6 * T).clip(0))
    vout[burst] = 0.895 + 0.01 * (time[burst] - 5 * T) / T
    fire = np.where(burst | ((time >= 5 * T + 2e-9) & (time < 6 * T + 2e-9)), VDD, 0.0)
    return {"time": time, "iin": iin, "vout": vout, "fire": fire}


def test_no_load_current_from_burst_rate():
    current, interval, static = measure.no_load_current(no_load_run(), VDD, 0.0)
    assert interval == pytest.approx(5e-6, rel=0.01)
    assert current == pytest.approx(16.0, rel=0.01)
    assert static == pytest.approx(10e-6, rel=1e-3)


def test_static_current_leaves_out_a_refill():
    # 2 pC in one cycle of a 139-cycle quiet window would lift a plain mean by 0.7 uA
    current, interval, static = measure.no_load_current(no_load_run(refill=2e-12), VDD, 0.0)
    assert static == pytest.approx(10e-6, rel=1e-3)
    assert current > 16.5


def test_static_power_printed(tmp_path, capsys):
    path = write(tmp_path, no_load_run())
    assert measure.main(["noload", str(path), "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["static_uw"]) == pytest.approx(18.0, rel=1e-3)
    assert float(printed["iin_ua"]) == pytest.approx(16.0, rel=0.01)


def test_static_current_refuses_a_wrong_sign():
    columns = no_load_run()
    columns["iin"] = columns["iin"] - 20e-6
    with pytest.raises(measure.MeasureError):
        measure.no_load_current(columns, VDD, 0.0)


def test_rail_excursion():
    time = np.array([0.0, 1e-9])
    columns = {name: np.array([0.5, 0.5]) for name in measure.FLYING} | {"time": time, "vin": np.full(2, 1.8)}
    columns["c1b"] = np.array([0.5, -0.4])
    assert measure.rail_excursion(columns) == pytest.approx(0.4)
    columns["c1b"] = np.array([0.5, 0.5])
    columns["c2t"] = np.array([2.1, 1.0])
    assert measure.rail_excursion(columns) == pytest.approx(0.3)


def test_rail_excursion_follows_a_ramping_input():
    time = np.array([0.0, 1e-9, 2e-9])
    columns = {name: np.zeros(3) for name in measure.FLYING} | {"time": time, "vin": np.array([0.2, 1.0, 1.8])}
    columns["c1t"] = np.array([0.6, 1.0, 1.7])
    assert measure.rail_excursion(columns) == pytest.approx(0.4)
    columns["c1t"] = np.array([0.2, 1.5, 1.7])
    assert measure.rail_excursion(columns) == pytest.approx(0.5)


def test_settle_time_is_the_last_exit_from_the_band():
    time = np.linspace(0, 1e-6, 1001)
    vout = np.where(time < 0.4e-6, 0.5, 0.9) + np.where((time > 0.6e-6) & (time < 0.61e-6), 0.05, 0.0)
    assert measure.settle_time({"time": time, "vout": vout}, 0.9, 0.03) == pytest.approx(0.61e-6, abs=2e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time({"time": time, "vout": np.where(time < 0.999e-6, 0.9, 0.5)}, 0.9, 0.03)


def test_losses_split_by_block():
    pattern = [1, 0, 0, 0] * 10
    time, fire = fire_wave(pattern)
    vout = np.full_like(time, 0.9)
    vin = np.full_like(time, 1.8)
    columns = {"time": time, "fire": fire, "vout": vout, "vin": vin, "iload": np.full_like(time, 0.5e-3),
               "idivider": np.full_like(time, 2e-6), "icore": np.full_like(time, 0.33e-3),
               "iphase": np.full_like(time, 5e-6), "icomp": np.full_like(time, 3e-6), "ilimit": np.full_like(time, 2e-6),
               "ictrl": np.full_like(time, 1e-6)}
    found = dict(measure.losses(columns, VDD, 0.0))
    assert found["p_core_uw"] == pytest.approx(594.0)
    assert found["p_phase_uw"] == pytest.approx(9.0)
    assert found["p_load_uw"] == pytest.approx(450.0)
    assert found["p_divider_uw"] == pytest.approx(1.8)
    assert found["p_ideal_loss_uw"] == pytest.approx(0.18 * 0.502e-3 * 1e6)
    assert found["p_core_overhead_uw"] == pytest.approx(594.0 - 450.0 - 1.8 - 0.18 * 502.0)
    assert found["p_limit_uw"] == pytest.approx(3.6)
    assert found["efficiency_pct"] == pytest.approx(100 * 450.0 / (594.0 + 9.0 + 5.4 + 3.6 + 1.8))
    columns["icomp"] = -columns["icomp"]
    with pytest.raises(measure.MeasureError, match="sign"):
        measure.losses(columns, VDD, 0.0)
    del columns["ictrl"]
    with pytest.raises(KeyError):
        measure.losses(columns, VDD, 0.0)


def test_limited_supply_after_settling():
    time = np.linspace(0, 1e-6, 10001)
    vlim = np.where(time < 0.2e-6, 1.9, 1.76 + 0.02 * ((time / (20 * T)) % 1))
    found = dict(measure.limited_supply({"time": time, "xdut.vlim": vlim}, 0.2e-6))
    assert found["vlim_mean_v"] == pytest.approx(1.77, abs=3e-4)
    assert found["vlim_min_v"] == pytest.approx(1.76, abs=1e-4)
    assert found["vlim_max_v"] == pytest.approx(1.78, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.limited_supply({"time": time, "xdut.vlim": vlim}, 1e-6)


def test_limiter_needs_vlim_and_stress(tmp_path):
    path = write(tmp_path, {"time": np.array([0, 1e-9]), "vin": np.array([1.9, 1.9])})
    with pytest.raises(measure.MeasureError, match="vlim"):
        measure.main(["limiter", str(path), "--vdd", "1.9", "--stress", "spice/pigrail_core.spice"])
    with pytest.raises(measure.MeasureError, match="stress"):
        measure.main(["limiter", str(path), "--vdd", "1.9"])


def test_after_drops_the_start():
    time = np.linspace(0, 1e-6, 101)
    columns = measure.after({"time": time, "vin": np.where(time < 0.2e-6, 2.2, 1.9)}, 0.2e-6)
    assert columns["time"][0] == pytest.approx(0.2e-6)
    assert columns["vin"].max() == pytest.approx(1.9)
    with pytest.raises(measure.MeasureError):
        measure.after({"time": time, "vin": time}, 2e-6)


def losses_run(pattern, spill):
    """Every block 5 uA static, pigrail_phase adds 2 pJ in each fired cycle, the given fraction of it
    in the first 2 ns of the next cycle."""
    time, fire = fire_wave(pattern, points=200)
    cycle = np.minimum((time // T).astype(int), len(pattern) - 1)
    phase_in_cycle = time - cycle * T
    fired = np.array(pattern, bool)
    extra = np.zeros_like(time)
    body = fired[cycle] & (phase_in_cycle >= 4e-9) & (phase_in_cycle < 12e-9)
    extra[body] = (1 - spill) * 2e-12 / 1.8 / 8e-9
    after = np.concatenate([[False], fired[:-1]])[cycle] & (phase_in_cycle < 2e-9)
    extra[after] = spill * 2e-12 / 1.8 / 2e-9
    columns = {"time": time, "fire": fire, "vout": np.full_like(time, 0.9), "vin": np.full_like(time, 1.8),
               "iload": np.full_like(time, 0.5e-3), "idivider": np.full_like(time, 2e-6)}
    for name in measure.BLOCKS:
        columns["i" + name] = np.full_like(time, 5e-6)
    columns["iphase"] = columns["iphase"] + extra
    return columns


def test_losses_static_and_fired_parts():
    for pattern in ([1, 0, 1, 0, 0, 1, 0, 0, 0, 1, 0, 1, 0, 0, 1] * 2, [1, 0, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1] * 2):
        found = dict(measure.losses(losses_run(pattern, 0.3), VDD, 0.0))
        assert found["static_phase_uw"] == pytest.approx(9.0, rel=1e-3)
        assert found["fired_phase_pj"] == pytest.approx(2.0, rel=0.01)
        assert found["static_ctrl_uw"] == pytest.approx(9.0, rel=1e-3)
        assert found["fired_ctrl_pj"] == pytest.approx(0.0, abs=1e-3)


def test_losses_need_pulse_free_cycles():
    with pytest.raises(measure.MeasureError, match="pulse-free"):
        measure.losses(losses_run([1, 0, 1, 1, 0] * 6, 0.3), VDD, 0.0)
