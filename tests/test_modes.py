import importlib.util
import random
from pathlib import Path

import pytest

from leaps import frontend, modes
from leaps.cdac import GROUP_UNITS
from leaps.frontend import PERIOD, ModeConversion, ModeSchedule, timeline_error
from leaps.measure import MeasureError
from leaps import model as model_module
from leaps.model import Model, Parameters, settings_text
from leaps.spice import Corner, SimulationError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
EDGES = modes.Config(resolution=4, threshold=100, edges=[100, 150, 180])


def load_bench():
    spec = importlib.util.spec_from_file_location("modes_bench", ROOT / "benches" / "modes.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


# reference sequences

def test_full_search_tries_both_levels_around_the_code():
    search = modes.search(100, modes.FULL)
    assert search.trials == [128, 64, 96, 112, 104, 100, 102, 101]
    assert (search.result, search.last_code, search.cycles) == (100, 100, 12)


@pytest.mark.parametrize("code, bits, trials, result", [
    (47, 4, [128, 64, 32, 48], 32),
    (48, 4, [128, 64, 32, 48], 48),
    (191, 4, [128, 192, 160, 176], 176),
    (200, 1, [128], 128),
    (127, 1, [128], 0),
])
def test_reduced_resolution_ends_early_and_keeps_the_last_code(code, bits, trials, result):
    search = modes.search(code, modes.RESOLUTION, modes.Config(resolution=bits), last_code=77)
    assert (search.trials, search.result, search.last_code) == (trials, result, 77)
    assert search.cycles == 4 + bits


@pytest.mark.parametrize("code, threshold, trials, result", [
    (36, 37, [128, 37], 0),
    (37, 37, [128, 37], 1),
    (100, 101, [128, 64, 101], 0),
    (200, 37, [128], 1),
    (20, 219, [128], 0),
    (218, 219, [128, 192, 219], 0),
    (127, 128, [128], 0),
    (128, 128, [128], 1),
])
def test_threshold_decides_only_inside_the_half(code, threshold, trials, result):
    search = modes.search(code, modes.THRESHOLD, modes.Config(threshold=threshold))
    assert (search.trials, search.result) == (trials, result)


@pytest.mark.parametrize("code, trials, result", [
    (99, [128, 64, 100], 0),
    (100, [128, 64, 100], 1),
    (128, [128, 180, 150], 1),
    (149, [128, 180, 150], 1),
    (150, [128, 180, 150], 2),
    (179, [128, 180, 150], 2),
    (180, [128, 180], 3),
])
def test_bins_search_the_edges_of_the_half(code, trials, result):
    search = modes.search(code, modes.BINS, EDGES)
    assert (search.trials, search.result) == (trials, result)


def test_last_code_steps_out_then_bisects():
    # 113 lies beyond the step limit from 128, so 64 comes first
    down = modes.search(73, modes.LAST, last_code=113)
    assert down.trials == [128, 64, 113, 112, 111, 109, 105, 97, 81, 72, 76, 74, 73]
    assert (down.result, down.last_code) == (73, 73)
    up = modes.search(113, modes.LAST, last_code=110)
    assert up.trials == [128, 64, 110, 111, 112, 114, 113]
    assert modes.search(110, modes.LAST, last_code=110).trials == [128, 64, 110, 111]
    assert modes.search(40, modes.LAST, last_code=43).trials == [128, 43, 42, 41, 39, 40]
    # a last code in the other half, or none after PD, gives a plain search
    assert modes.search(193, modes.LAST, last_code=63).trials == modes.search(193, modes.FULL).trials
    assert modes.search(20, modes.LAST).trials == modes.search(20, modes.FULL).trials
    assert modes.search(128, modes.LAST).trials == modes.search(128, modes.FULL).trials


def test_last_code_at_the_bracket_end_is_decided():
    # 128 and 0 are the low ends of the two halves, so the msb decides them
    assert modes.search(128, modes.LAST, last_code=128).trials == [128, 129]
    assert modes.search(0, modes.LAST, last_code=0).trials == [128, 1]
    assert modes.search(130, modes.LAST, last_code=128).trials == [128, 129, 130, 132, 131]
    assert modes.search(1, modes.LAST, last_code=0).trials == [128, 1, 2]


@pytest.mark.parametrize("mode", [5, 6, 7, -1])
def test_unused_modes_decode_to_the_full_search(mode):
    assert modes.search(200, mode, EDGES, 60) == modes.search(200, modes.FULL)


def test_every_mode_gives_the_ideal_answer_and_keeps_top_in_range():
    generator = random.Random(7)
    for _ in range(300):
        code = generator.randrange(256)
        edges = sorted(generator.sample(range(1, 256), generator.randrange(1, 8)))
        config = modes.Config(resolution=generator.randrange(1, 9), threshold=edges[0], edges=edges)
        last = generator.randrange(256)
        assert modes.search(code, modes.FULL).result == code
        assert modes.search(code, modes.LAST, config, last).result == code
        bits = config.resolution
        assert modes.search(code, modes.RESOLUTION, config).result == code >> (8 - bits) << (8 - bits)
        assert modes.search(code, modes.THRESHOLD, config).result == int(code >= edges[0])
        assert modes.search(code, modes.BINS, config).result == sum(edge <= code for edge in edges)
        for mode in range(5):
            trials = modes.search(code, mode, config, last).trials
            assert all((trial >= 128) == (code >= 128) for trial in trials[1:])
            assert modes.top_swing_lsb(code, trials) <= 128
            for previous, trial in zip(trials, trials[1:]):
                assert (trial & ~previous & 0x7F) <= modes.STEP_LIMIT
                assert (previous & ~trial & 0x7F) <= modes.STEP_LIMIT


def test_register_bytes_of_a_config():
    assert EDGES.registers() == [(0, 0x34), (1, 100), (2, 150), (3, 180)]
    assert modes.Config(resolution=8, threshold=99).registers() == [(0, 0x08), (1, 99)]
    with pytest.raises(ValueError):
        modes.Config(threshold=71, edges=[70, 160]).registers()
    with pytest.raises(ValueError):
        modes.Config(resolution=0).registers()


def test_search_refuses_a_code_out_of_range():
    with pytest.raises(ValueError):
        modes.search(256, modes.FULL)
    with pytest.raises(ValueError):
        modes.search(-1, modes.FULL)


# the bench's register file and expectations

@pytest.mark.parametrize("first, resolution, edges", [
    (0x34, 4, [70, 160, 200]),
    (0x08, 8, []),
    (0x00, 8, []),
    (0x09, 8, []),
    (0x11, 1, [70]),
])
def test_config_from_the_register_bytes(first, resolution, edges):
    config = bench.config([first, 70, 160, 200, 0, 0, 0, 0])
    assert (config.resolution, config.threshold, config.edges) == (resolution, 70, edges)


@pytest.mark.parametrize("registers", [[8, 128, 0, 0, 0, 0, 0], [8, 256, 0, 0, 0, 0, 0, 0], [8, -1, 0, 0, 0, 0, 0, 0]])
def test_config_refuses_garbled_registers(registers):
    with pytest.raises(MeasureError):
        bench.config(registers)


def test_expectations_carry_writes_and_the_last_code():
    cases = [
        bench.Case("a", 40.5, modes.FULL),
        bench.Case("b", 36.4, modes.THRESHOLD, ((1, 37),)),
        bench.Case("c", 43.5, modes.LAST),
        bench.Case("d", 36.4, modes.THRESHOLD),
        bench.Case("e", 47.4, modes.RESOLUTION, ((0, 0x14),)),
        bench.Case("f", 40.0, modes.BINS),
    ]
    searches = bench.expectations(cases)
    assert [search.result for search in searches] == [40, 0, 43, 0, 32, 1]
    # the threshold conversion leaves the last code at 40
    assert searches[2].trials == [128, 40, 41, 42, 44, 43]


def test_the_bench_cases_hold_every_mode_and_their_margins():
    cases = [case for run in bench.RUNS.values() for case in run]
    assert {case.mode for case in cases} == {modes.FULL, modes.RESOLUTION, modes.THRESHOLD, modes.BINS, modes.LAST}
    assert sum(case.mode == modes.THRESHOLD for case in cases) == 8
    assert sum(case.mode == modes.BINS for case in cases) == 6
    assert sum(case.mode == modes.RESOLUTION for case in cases) == 4
    for run in bench.RUNS.values():
        for case, search in zip(run, bench.expectations(run)):
            # a full-resolution search tries both levels around the input, so
            # those inputs sit mid-code
            margin = 0.5 if case.mode in (modes.FULL, modes.LAST) else 0.6
            assert min(abs(case.position - trial) for trial in search.trials) >= margin - 1e-9
    with pytest.raises(MeasureError):
        bench.ideal_code(256.2)


# schedule and its check

def conversion(decisions, writes=(), mode=modes.FULL, vin=0.5):
    return ModeConversion(vin, mode, writes, decisions)


def test_schedule_holds_start_high_and_takes_writes_at_the_launch_edge():
    schedule = ModeSchedule([conversion(8, ((0, 4), (1, 9), (2, 7))), conversion(2, ((1, 37),)), conversion(8)])
    assert schedule.launches == [2, 14, 20]
    assert schedule.dones == [13, 19, 31]
    assert schedule.start_low == []
    assert schedule.writes() == [(0, 0, 4), (1, 1, 9), (2, 2, 7), (14, 1, 37)]
    track, done = schedule.expected(20)
    assert [cycle for cycle, level in enumerate(track) if level] == [2, 3, 4, 14, 15, 16, 20]
    assert [cycle for cycle, level in enumerate(done) if level] == [13, 19]


def test_schedule_drops_start_for_extra_writes():
    schedule = ModeSchedule([conversion(1), conversion(3, ((2, 160), (3, 200), (0, 0x34)))])
    assert schedule.launches == [2, 9]
    assert schedule.start_low == [(6.5, 8.5)]
    assert schedule.writes() == [(7, 2, 160), (8, 3, 200), (9, 0, 0x34)]
    vin, driven, start = schedule.drivers(VDD)
    rise = schedule.time
    assert start[:2] == [(0.0, VDD), (rise(6.5), VDD)] and start[3] == (rise(8.5), 0.0)
    assert start[2][1] == 0.0 and start[4][1] == VDD
    # one write-enable pulse over the three edges
    high = [time for time, level in driven["cfg_we"] if level == VDD]
    assert min(high) == pytest.approx(rise(6.5), abs=1e-9) and max(high) == pytest.approx(rise(9.5))
    assert "cfg_addr2" not in driven and "mode0" not in driven
    assert vin[1] == (rise(6.5), 0.5)


def test_first_writes_change_after_power_down_ends():
    schedule = ModeSchedule([conversion(8, ((0, 4), (1, 9), (2, 7)), mode=modes.BINS)])
    _, driven, _ = schedule.drivers(VDD)
    assert driven["cfg_we"][1] == (schedule.clk_start / 2, 0.0)
    assert driven["mode0"][1] == (schedule.clk_start / 2, 0.0)
    assert schedule.time(2) == pytest.approx(schedule.clk_start + 2 * PERIOD)


@pytest.mark.parametrize("plan", [[], [conversion(0)], [conversion(8, ((8, 1),))], [conversion(8, ((1, 256),))],
                                  [conversion(8, mode=8)]])
def test_schedule_refuses_a_garbled_plan(plan):
    with pytest.raises(MeasureError):
        ModeSchedule(plan)


def test_timeline_finds_a_late_done_and_a_missing_launch():
    track, done = ModeSchedule([conversion(2), conversion(2)]).expected(13)
    assert timeline_error(track, done, track, done) is None
    late = done[:7] + [0, 1] + done[9:]
    assert "DONE high in cycles [8, 13], expected [7, 13]" in timeline_error(track, done, track, late)
    early = done[:6] + [1, 0] + done[8:]
    assert "DONE high in cycles [6, 13]" in timeline_error(track, done, track, early)
    missing = track[:8] + [0, 0, 0] + track[11:]
    assert "TRACK high in cycles [2, 3, 4], expected [2, 3, 4, 8, 9, 10]" in timeline_error(track, done, missing, done)
    assert "cycles read" in timeline_error(track, done, track[:-1], done)


# the model in every mode

def test_settings_file_lines():
    assert settings_text([(2, ((1, 37),)), (0, ())], 2) == "2 1 1 37\n0 0\n"


@pytest.mark.parametrize("settings, count", [
    ([(2, ())], 2),
    ([(8, ())], 1),
    ([(1, ((8, 1),))], 1),
    ([(1, ((0, 256),))], 1),
    ([(1, ((0, 1.5),))], 1),
    ([(1, ((0, 1),) * 9)], 1),
])
def test_settings_refuse_a_garbled_plan(settings, count):
    with pytest.raises(MeasureError):
        settings_text(settings, count)


def ideal_parameters():
    return Parameters(vdd=VDD, temperature=27.0, capacitance={name: units * 6.6e-15 for name, units in GROUP_UNITS.items()},
                      parasitic=300e-15, msb_offset=0.0, sigma=0.0, sampling_noise=False)


def test_ideal_model_runs_the_bench_cases(tmp_path):
    model = Model(tmp_path)
    for tag, cases in bench.RUNS.items():
        levels = [case.position * VDD / 256 for case in cases]
        codes = model.convert(ideal_parameters(), levels, 21, tag, [(case.mode, case.writes) for case in cases])
        assert codes == [search.result for search in bench.expectations(cases)]


def test_ideal_model_follows_the_reference_over_random_settings(tmp_path):
    generator = random.Random(3)
    cases = []
    for index in range(60):
        writes = ()
        if index % 4 == 0:
            edges = sorted(generator.sample(range(1, 256), 3))
            writes = ((0, (3 << 4) | generator.randrange(1, 9)), (1, edges[0]), (2, edges[1]), (3, edges[2]))
        cases.append(bench.Case(str(index), generator.randrange(256) + 0.5, generator.randrange(8), writes))
    codes = Model(tmp_path).convert(ideal_parameters(), [case.position * VDD / 256 for case in cases], 21, "random",
                                    [(case.mode, case.writes) for case in cases])
    assert codes == [search.result for search in bench.expectations(cases)]


@pytest.mark.parametrize("text, message", [
    ("2 1 1 37\n", "holds no settings for conversion 1"),
    ("2 1 9 37\n0 0\n", "garbled write"),
    ("2 x\n0 0\n", "holds no settings for conversion 0"),
    ("2 1 1 z\n0 0\n", "garbled write"),
])
def test_model_stops_on_a_short_or_garbled_settings_file(tmp_path, monkeypatch, text, message):
    monkeypatch.setattr(model_module, "settings_text", lambda settings, count: text)
    with pytest.raises(SimulationError, match="the model stopped"):
        Model(tmp_path).convert(ideal_parameters(), [0.3, 0.6], 21, "garbled", [(0, ()), (0, ())])
    assert message in (tmp_path / "garbled.log").read_text()


# reading a run's waveforms

def fake_run(schedule, codes, shift_done=0, drop=None, level=VDD):
    """A run_deck stand-in that writes the waveforms a run of the schedule would give."""
    def run_deck(folder, name, text, expect):
        last = schedule.dones[-1]
        track, done = schedule.expected(last)
        names = ["done", "xdut.xcore.track"] + [f"dout{bit}" for bit in range(7, -1, -1)]
        rows = []
        for step in range(4 * (last + 1) + 3):
            cycle = step // 4
            dout = 0
            for finish, code in zip(schedule.dones, codes):
                if finish + shift_done <= cycle:
                    dout = code
            values = [done[cycle - shift_done] if 0 <= cycle - shift_done <= last else 0,
                      track[cycle] if cycle <= last else 0]
            values += [(dout >> bit) & 1 for bit in range(7, -1, -1)]
            row = [schedule.time(step / 4)] + [level * value for value in values]
            rows.append(" ".join(f"{value:.9e}" for value in row))
        header = ["time"] + [f"v({name})" for name in names if name != drop]
        if drop:
            index = names.index(drop) + 1
            rows = [" ".join(row.split()[:index] + row.split()[index + 1:]) for row in rows]
        (folder / "mode_waves.txt").write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")
        return {}
    return run_deck


def run_modes(tmp_path, monkeypatch, **fake):
    plan = [conversion(8), conversion(2, ((1, 37),), modes.THRESHOLD), conversion(4, (), modes.RESOLUTION)]
    schedule = ModeSchedule(plan)
    monkeypatch.setattr(frontend, "run_deck", fake_run(schedule, [201, 1, 96], **fake))
    corner = Corner("tt", VDD, tmp_path / "header.spice", tmp_path / "cells.spice", 0)
    return frontend.mode_conversions(corner, tmp_path, plan, 16, "run")


def test_reading_a_run_gives_each_done_cycle_code(tmp_path, monkeypatch):
    assert run_modes(tmp_path, monkeypatch) == [201, 1, 96]


@pytest.mark.parametrize("fake, message", [
    ({"shift_done": 1}, "out of step, DONE high in cycles"),
    ({"drop": "dout3"}, "no waveform of dout3"),
    ({"level": VDD / 2}, "no logic level"),
])
def test_reading_a_run_refuses_a_late_done_or_a_garbled_waveform(tmp_path, monkeypatch, fake, message):
    with pytest.raises(MeasureError, match=message):
        run_modes(tmp_path, monkeypatch, **fake)
