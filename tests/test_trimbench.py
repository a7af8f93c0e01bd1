import math
import re

import numpy as np
import pytest

from pigrail import measure, trimbench

T = measure.PERIOD
HEADER_TEMP = 85.0
# tap ratios of a string with 4.4 mV a code at FB
STRING = tuple(0.5 + (8 - code) * 0.0044 / 0.9 for code in range(16))


class FakeSession:
    """Answers the bench's ngspice commands with a regulated sawtooth instead of a simulation.

    A burst of one pulse starts every `every` cycles, and VOUT falls from low + step to low across
    each burst period, and from moved = (time, low) on it falls to the new low. reset puts the
    temperature back to the header's, as ngspice does.
    """

    def __init__(self, every=7, low=0.900, step=0.010, fb=0.45, garble=False, moved=None):
        self.every, self.low, self.step, self.fb, self.garble = every, low, step, fb, garble
        self.moved = moved
        self.temp, self.stop, self.now, self.longest = HEADER_TEMP, math.inf, 0.0, 0.0
        self.commands = []
        self.params = {"fbstart": fb, "vstart": 0.9, "code": 8}

    def command(self, text):
        self.commands.append(text)
        words = text.split()
        if text == "reset":
            self.temp = HEADER_TEMP
        elif words[0] == "alterparam":
            name, value = words[1].split("=")
            self.params[name] = float(value)
        elif words[0] == "option":
            self.temp = float(words[1].split("=")[1])
        elif words[:3] == ["stop", "when", "time"]:
            self.stop = float(words[4])
        elif words[0] == "tran":
            self.longest, self.now = measure_seconds(words[2]), 0.0
            self.now = min(self.stop, self.longest)
        elif words[0] == "resume":
            self.now = min(self.stop, self.longest)
        elif words[0] == "wrdata":
            self.write(words[1], words[2:])
        return []

    def string(self, time):
        """FB drifts towards tap 0 while reset holds it, as a first-order lag, and pulls tap 0 through its switch."""
        fb, vout = self.params["fbstart"], self.params["vstart"]
        free = STRING[0] * vout
        drift = fb + (free - fb) * (1 - np.exp(-time / 200e-9))
        tap0 = free + 0.9 * (drift - free)
        columns = {"v(xdut.fb)": drift}
        for code, ratio in enumerate(STRING):
            columns[f"v(xdut.xdivider.tap{code})"] = ratio * vout + (tap0 - free) * ratio / STRING[0]
        return columns

    def write(self, path, names):
        time = np.arange(0, self.now + 1e-13, 0.1e-9)
        cycle = (np.maximum(time - 2e-9, 0) // T).astype(int)
        fire = np.where((cycle % self.every == 0) & (time >= 2e-9), 1.8, 0.0)
        period = self.every * T
        low = np.full_like(time, self.low)
        if self.moved:
            low[time >= self.moved[0]] = self.moved[1]
        vout = low + self.step * (1 - (time % period) / period)
        thermometer = np.full_like(time, 1 + 0.01 * (self.temp - 27))
        columns = {"v(vout)": vout, "v(xdut.fire)": fire, "i(vsupply)": np.full_like(time, -2e-4), "v(thermometer)": thermometer,
                   "v(xdut.vlim)": np.full_like(time, 1.73), **{node: np.full_like(time, 0.5) for node in trimbench.FLYING}}
        columns.update(self.string(time))
        with open(path, "w") as stream:
            stream.write(" ".join(["time", *names]) + "\n")
            for at, row in enumerate(time):
                line = " ".join(f"{value:.9e}" for value in [row, *(columns[name][at] for name in names)])
                stream.write(line.replace("e", "x", 1) + "\n" if self.garble and at == 5 else line + "\n")


def measure_seconds(word):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def environment(tmp_path, **changes):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 85\n")
    netlist.write_text("* cells\n")
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                "SIGNOFF_VDD": "1.9", "SIGNOFF_TEMP": "85", "SIGNOFF_CORNER": "fast", "SIGNOFF_SEED": "10001"}
    settings.update(changes)
    return {name: value for name, value in settings.items() if value is not None}


def test_deck_includes_header_netlist_and_circuit():
    text = trimbench.deck("/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    for name in trimbench.INCLUDES:
        assert f'.include "{trimbench.ROOT / name}"' in lines
        assert (trimbench.ROOT / name).is_file()
    assert "rsupply supply vin 1" in lines and "iload sink 0 {iload}" in lines
    # the header alone gives models, temperature and vdd
    assert not re.search(r"(?im)^\.(lib|temp)\b|^\.param vdd", text)
    assert lines[-1] == ".end"


def test_conditions_read_from_environment(tmp_path):
    found = trimbench.conditions(environment(tmp_path))
    assert (found.vdd, found.temp, found.corner) == (1.9, 85.0, "fast")
    assert found.header == (tmp_path / "header.spice").resolve()


@pytest.mark.parametrize("name", trimbench.SETTINGS)
def test_missing_setting_fails(tmp_path, name):
    with pytest.raises(trimbench.BenchError, match=name):
        trimbench.conditions(environment(tmp_path, **{name: None}))


def test_bad_settings_fail(tmp_path):
    with pytest.raises(trimbench.BenchError):
        trimbench.conditions(environment(tmp_path, SIGNOFF_VDD="1,8"))
    with pytest.raises(trimbench.BenchError):
        trimbench.conditions(environment(tmp_path, SIGNOFF_TEMP="nan"))
    with pytest.raises(trimbench.BenchError):
        trimbench.conditions(environment(tmp_path, SIGNOFF_HEADER=str(tmp_path / "absent.spice")))


def test_main_fails_without_environment(monkeypatch, capsys):
    for name in trimbench.SETTINGS:
        monkeypatch.delenv(name, raising=False)
    assert trimbench.main([]) == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_HEADER" in captured.err
    assert " = " not in captured.out


def test_error_lines_are_found():
    lines = ["Circuit: pigrail trim bench", "doAnalyses: pause requested", "simulation interrupted",
             "Warning: singular matrix:  check node xdut.fb"]
    assert trimbench.errors(lines) == []
    for bad in ["Error: unknown subckt: xdut vin vout pigrail", "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07",
                "Error on line 12 :", "run simulation(s) aborted", "Could not find include file /run/cells.spice"]:
        assert trimbench.errors([*lines, bad]) == [bad]


TESTER = trimbench.Plan(0.3e-6, 0.3e-6, 2e-6)


def test_reading_stops_after_two_whole_bursts(tmp_path):
    session = FakeSession(every=7)
    found = trimbench.reading(session, tmp_path, "tester", 8, 0.2, 1.8, 27.0, TESTER)
    # bursts start every 140 ns, and the first one 0.3 us after the first burst is at 560 ns
    assert found.window == (pytest.approx(560e-9), pytest.approx(980e-9))
    assert found.periods == 3
    assert found.mean == pytest.approx(0.905, abs=2e-5)
    # after the first 0.6 us the run skips ahead to two cycles past each burst that is due
    assert found.stop == pytest.approx(1.02e-6)
    assert found.witness[1] == pytest.approx(-2e-4)
    assert session.commands.index("reset") < session.commands.index("option temp=27.0")
    assert "alterparam code=8" in session.commands and "alterparam iload=0.0002" in session.commands


def test_reading_waits_for_a_moved_set_point(tmp_path):
    # the set point moves up by 15 mV at 0.7 us, and no window across the move is taken
    session = FakeSession(every=7, moved=(0.7e-6, 0.915))
    found = trimbench.reading(session, tmp_path, "moved", 8, 0.2, 1.8, 27.0, TESTER)
    assert found.window == (pytest.approx(700e-9), pytest.approx(1120e-9))
    assert found.mean == pytest.approx(0.920, abs=2e-5)
    falling = trimbench.reading(FakeSession(every=7, low=0.915, moved=(0.7e-6, 0.900)), tmp_path, "falling", 8, 0.2, 1.8, 27.0, TESTER)
    assert falling.mean == pytest.approx(0.905, abs=2e-5)


def test_reading_tells_light_from_heavy(tmp_path):
    light = trimbench.reading(FakeSession(every=25, low=0.895), tmp_path, "light", 7, 0.05, 1.7, -20.0)
    heavy = trimbench.reading(FakeSession(every=2, low=0.880, step=0.006), tmp_path, "heavy", 7, 0.5, 1.7, -20.0)
    assert light.mean == pytest.approx(0.900, abs=2e-5)
    assert heavy.mean == pytest.approx(0.883, abs=2e-5)
    assert light.window[0] >= trimbench.PLANS[0.05].settle
    assert light.window[1] - light.window[0] == pytest.approx(2 * 25 * T)
    assert heavy.periods >= 2 and heavy.window[1] - heavy.window[0] >= 0.3e-6


def test_reading_without_bursts_fails(tmp_path):
    # a pulse every cycle is no burst start at all
    with pytest.raises(trimbench.BenchError, match="no settled window"):
        trimbench.reading(FakeSession(every=1), tmp_path, "stuck", 8, 0.5, 1.8, 27.0)


def test_garbled_or_missing_output_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        trimbench.reading(FakeSession(garble=True), tmp_path, "garbled", 8, 0.2, 1.8, 27.0, TESTER)
    with pytest.raises(measure.MeasureError):
        trimbench.evaluate(tmp_path / "absent.dat", 1.8, trimbench.PLANS[0.2])
    short = tmp_path / "short.dat"
    short.write_text("time v(vout) v(xdut.fire)\n0 0.9 0\n1e-9 0.9 0\n")
    with pytest.raises(measure.MeasureError, match="fb"):
        trimbench.evaluate(short, 1.8, trimbench.PLANS[0.2])


def test_wrong_temperature_fails(tmp_path):
    class NoTemperature(FakeSession):
        def command(self, text):
            return [] if text.startswith("option") else super().command(text)

    with pytest.raises(trimbench.BenchError, match="85"):
        trimbench.reading(NoTemperature(), tmp_path, "hot", 8, 0.2, 1.8, 27.0, TESTER)


def test_same_draw_in_both_orders():
    first, other = (0.451234567, -2.0e-4), (0.452345678, -2.0e-4)
    assert trimbench.same_draw(first, first)
    assert not trimbench.same_draw(first, other)
    assert not trimbench.same_draw(other, first)
    assert not trimbench.same_draw((0.45, -2.0e-4), (0.45, -2.1e-4))


def test_thermometer_reads_degrees():
    assert trimbench.temperature(1.0) == pytest.approx(27.0)
    assert trimbench.temperature(1.58) == pytest.approx(85.0)
    assert trimbench.temperature(0.53) == pytest.approx(-20.0)


def test_session_raises_on_ngspice_errors():
    session = object.__new__(trimbench.Session)
    session.lines, session.exited = [], None
    session.log = open("/dev/null", "w")

    class Library:
        said, status = [], 0

        def ngSpice_Command(self, text):
            for line in self.said:
                session._text(line, 0, None)
            return self.status

    session.library = Library()
    Library.said = [b"stdout Circuit: pigrail trim bench"]
    assert session.command("source trim.sp") == ["Circuit: pigrail trim bench"]
    Library.said = [b"stderr Error: unknown subckt: xdut pigrail"]
    with pytest.raises(trimbench.BenchError, match="unknown subckt"):
        session.command("source trim.sp")
    Library.said, Library.status = [], 1
    with pytest.raises(trimbench.BenchError, match="returned 1"):
        session.command("run")
    Library.status, session.exited = 0, 1
    with pytest.raises(trimbench.BenchError, match="exited"):
        session.command("run")


def linear_probe(fb, keep=0.92, tap0=0.4839, ratio=0.5131, vout_release=0.896):
    """A probe whose FB keeps `keep` of its start over the reset and drifts towards tap 0 for the rest."""
    taps = tuple(tap0 * (1 - 0.0044 * code / 0.4839) for code in range(16))
    return trimbench.Probe(fb, taps, 0.9, -2e-4, keep * fb + (1 - keep) * tap0, vout_release)


def test_fb_start_puts_fb_on_the_ratio_at_the_release():
    # keep * fb + (1 - keep) * tap0 = ratio * vout_release
    for keep in (0.92, 0.8):
        answer = (0.5131 * 0.896 - (1 - keep) * 0.4839) / keep
        first, second = linear_probe(0.46, keep), linear_probe(0.45, keep)
        assert trimbench.fb_start(first, second, 0.5131) == pytest.approx(answer, abs=1e-9)
        assert trimbench.fb_start(second, first, 0.5131) == pytest.approx(answer, abs=1e-9)
    # a higher ratio asks for a higher start, by the ratio's change over the share kept
    higher = trimbench.fb_start(linear_probe(0.46), linear_probe(0.45), 0.5231)
    assert higher - trimbench.fb_start(linear_probe(0.46), linear_probe(0.45), 0.5131) == pytest.approx(0.01 * 0.896 / 0.92)


def test_fb_start_refuses_probes_that_do_not_fit():
    assert trimbench.fb_start(linear_probe(0.45), linear_probe(0.45), 0.5) == 0.45
    for keep in (-0.9, 0.2, 1.5):
        with pytest.raises(trimbench.BenchError, match="release"):
            trimbench.fb_start(linear_probe(0.46, keep), linear_probe(0.45, keep), 0.5131)


def test_string_ratio_moves_by_the_taps():
    found = linear_probe(0.45)
    assert trimbench.string_ratio(8, None, found) == pytest.approx(0.5)
    assert trimbench.string_ratio(0, None, found) == pytest.approx(0.45 / 0.836)

    class Before:
        code, ratio = 8, 0.4996

    # the string falls by 4.4 mV a code from 0.4839 V at tap 0
    assert trimbench.string_ratio(5, Before, found) == pytest.approx(0.4996 * (0.4839 - 0.022) / (0.4839 - 0.0352))
    assert trimbench.string_ratio(11, Before, found) == pytest.approx(0.4996 * (0.4839 - 0.0484) / (0.4839 - 0.0352))
    assert trimbench.string_ratio(8, Before, found) == pytest.approx(0.4996)


def test_last_state_is_taken_before_the_last_burst(tmp_path):
    path = tmp_path / "state.dat"
    time = np.arange(0, 1.0001e-6, 1e-9)
    columns = {"v(vout)": 0.9 + time, "v(xdut.fire)": np.zeros_like(time), "v(xdut.fb)": np.full_like(time, 0.45),
               "i(vsupply)": np.full_like(time, -2e-4), "v(thermometer)": np.ones_like(time), "v(xdut.vlim)": 1.7 + time,
               **{node: np.full_like(time, 0.1 * (at + 1)) for at, node in enumerate(trimbench.FLYING)}}
    with open(path, "w") as stream:
        stream.write(" ".join(["time", *trimbench.VECTORS]) + "\n")
        for at, row in enumerate(time):
            stream.write(" ".join(f"{value:.12e}" for value in [row, *(columns[name][at] for name in trimbench.VECTORS)]) + "\n")
    state = trimbench.last_state(measure.load(path, list(trimbench.VECTORS)), (0.2e-6, 0.5e-6), 2.0)
    assert state.vout == pytest.approx(0.9 + 0.499e-6, abs=1e-12)
    assert state.vlim == pytest.approx(1.7 + 0.499e-6, abs=1e-12)
    assert state.flying == pytest.approx((0.05, 0.1, 0.15, 0.2, 0.25, 0.3))


def test_follow_on_starts_above_the_level_at_the_new_code():
    before = trimbench.Reading(8, 0.2, 1.8, 27.0, 0.92, (0, 1e-6), 3, 1e-6, (0.45, -2e-4), 1.0,
                               None, trimbench.Start(0.918, 1.731, (1, 0.5, 1, 0.7, 0.7, 0.5)), 0.46, 0.5, None, 0.46)
    lower = trimbench.follow_on(before, 5, 0.2, 0.005)
    # 3 codes of 8 mV down, the margin and 0.2 mA for 20 ns on 2.4 nF
    assert lower.vout == pytest.approx(0.918 - 0.024 + 0.005 + 0.2e-3 * 20e-9 / 2.4e-9)
    assert lower.vlim == 1.731
    # C1's bottom plate follows 0.92 of the level's 24 mV fall, its top plate 0.15
    assert lower.flying[1] == pytest.approx(0.5 - 0.92 * 0.024 / 1.8)
    assert lower.flying[0] == pytest.approx(1 - 0.15 * 0.024 / 1.8)
    higher = trimbench.follow_on(before, 11, 0.05, 0.015, same_supply=False)
    assert higher.vout == pytest.approx(0.918 + 0.024 + 0.015 + 0.05e-3 * 20e-9 / 2.4e-9)
    assert higher.vlim == trimbench.LIMIT_START
    assert higher.flying == (1, 0.5, 1, 0.7, 0.7, 0.5)


def test_a_following_reading_starts_from_the_one_before(tmp_path):
    session = FakeSession(every=7)
    first = trimbench.reading(session, tmp_path, "first", 8, 0.2, 1.8, 27.0, TESTER)
    start = trimbench.follow_on(first, 5, 0.2, trimbench.MARGIN)
    later = trimbench.reading(session, tmp_path, "later", 5, 0.2, 1.8, 27.0, TESTER, start=start, before=first)
    assert later.start.vout == pytest.approx(first.last.vout - 0.024 + trimbench.MARGIN + 0.2e-3 * 20e-9 / 2.4e-9)
    assert later.start.flying == pytest.approx([(0.5 - 0.024 * follow) / 1.8 for follow in trimbench.FLYING_FOLLOW])
    # every parameter reaches ngspice as a plain number
    values = [text.split("=", 1)[1] for text in session.commands if text.startswith("alterparam")]
    assert all(re.fullmatch(r"-?[0-9.e+-]+", value) for value in values)
    assert f"alterparam vstart={later.start.vout!r}" in session.commands
