import pytest

from leaps import measure
from leaps.measure import MeasureError
from leaps.spice import SimulationError, parse_values, read_wrdata

VDD = 1.2
LSB = VDD / 256


def test_code_error_inside_and_outside_the_bin():
    assert measure.code_error_lsb(100.5 * LSB, VDD, 100) == 0
    assert measure.code_error_lsb(100.5 * LSB, VDD, 98) == pytest.approx(1.5)
    assert measure.code_error_lsb(100.5 * LSB, VDD, 102) == pytest.approx(1.5)
    # a factor of 2 in the supply or a swapped bin edge shows
    assert measure.code_error_lsb(100.5 * LSB, 2 * VDD, 100) > 40


def test_code_error_at_the_transition():
    assert measure.code_error_lsb(64 * LSB, VDD, 63) == 0
    assert measure.code_error_lsb(64 * LSB, VDD, 64) == 0
    assert measure.code_error_lsb(64 * LSB, VDD, 65) == pytest.approx(1)


def test_worst_code_error_in_both_orders():
    levels = [10.5 * LSB, 200.5 * LSB]
    assert measure.worst_code_error_lsb(levels, VDD, [10, 197]) == pytest.approx(2.5)
    assert measure.worst_code_error_lsb(levels[::-1], VDD, [197, 10]) == pytest.approx(2.5)
    assert measure.worst_code_error_lsb(levels, VDD, [12, 200]) == pytest.approx(1.5)


def test_code_error_rejects_garbage():
    with pytest.raises(MeasureError):
        measure.code_error_lsb(float("nan"), VDD, 3)
    with pytest.raises(MeasureError):
        measure.code_error_lsb(0.3, VDD, 256)
    with pytest.raises(MeasureError):
        measure.worst_code_error_lsb([0.3], VDD, [])


def test_ideal_levels():
    levels = measure.ideal_levels(VDD)
    assert len(levels) == 8
    assert levels[0] == pytest.approx(0.03 * VDD)
    assert levels[-1] == pytest.approx(0.97 * VDD)


def test_bits_and_levels():
    assert measure.bits_to_code([1, 0, 0, 0, 0, 0, 0, 1]) == 129
    assert measure.logic_level(1.15, VDD) == 1
    assert measure.logic_level(0.05, VDD) == 0
    with pytest.raises(MeasureError):
        measure.logic_level(0.6, VDD)
    with pytest.raises(MeasureError):
        measure.bits_to_code([1, 0])


def test_energy_of_a_known_pulse():
    # 10 uA for 1 us from 1.2 V is 12 pJ; a pulse at the wrong edge gives less
    times = [0, 1e-6, 1.0001e-6, 2e-6, 2.0001e-6, 3e-6]
    current = [0, 0, 10e-6, 10e-6, 0, 0]
    assert measure.energy_pj(times, current, VDD, 0.5e-6, 2.5e-6) == pytest.approx(12, rel=1e-3)
    assert measure.energy_pj(times, current, VDD, 0.5e-6, 1.5e-6) == pytest.approx(6, rel=1e-3)


def test_sleep_window_average():
    times = [0, 1e-6, 2e-6, 3e-6]
    current = [1e-6, 1e-6, 100e-9, 100e-9]
    assert measure.average_current_na(times, current, 2e-6, 3e-6) == pytest.approx(100)
    assert measure.average_current_na(times, current, 0, 1e-6) == pytest.approx(1000)
    with pytest.raises(MeasureError):
        measure.average_current_na(times, current, 2e-6, 4e-6)
    with pytest.raises(MeasureError):
        measure.integrate([0], [1], 0, 1)


def test_nearest_to_zero():
    assert measure.nearest_to_zero([-0.5, 1.8]) == (0, -0.5)
    assert measure.nearest_to_zero([1.8, -0.5]) == (1, -0.5)
    with pytest.raises(MeasureError):
        measure.nearest_to_zero([])


def test_first_rise():
    times = [0, 1, 2, 3, 4]
    values = [0, 1.2, 0, 0, 1.2]
    assert measure.first_rise(times, values, 0.6, 0) == 1
    assert measure.first_rise(times, values, 0.6, 1.5) == 4
    with pytest.raises(MeasureError):
        measure.first_rise(times, values, 0.6, 4)


def test_held_peak():
    times = [0, 1, 2, 3, 4, 5, 6]
    values = [0.0, 0.05, 0.02, 0.3, 0.1, 1.0, 1.2]
    assert measure.held_peak(times, values, 0.6, 0, 0.5) == (5, 0.3)
    # the glitch at 3 is left out once the window ends before it
    assert measure.held_peak(times, values, 0.6, 0, 2.5) == (5, 0.05)
    assert measure.held_peak(times, [0.0, 0.3, 0.05, 0.02, 0.1, 1.0, 1.2], 0.6, 0, 0.5) == (5, 0.3)
    # a peak is never taken after the rise
    assert measure.held_peak(times, values, 0.6, 1, 0.5)[1] == 0.3
    with pytest.raises(MeasureError):
        measure.held_peak(times, values, 0.6, 4.8, 0.5)
    with pytest.raises(MeasureError):
        measure.held_peak(times, [0.0, float("nan"), 0.0, 0.0, 0.0, 1.0, 1.0], 0.6, 0, 0.5)
    with pytest.raises(MeasureError):
        measure.held_peak(times, [0.0] * 7, 0.6, 0, 0.5)


def test_parse_values():
    log = "td = 1.5e-9\nenergy_pj = 12.5\nnoise line\n"
    assert parse_values(log, ["energy_pj"]) == {"energy_pj": 12.5}
    with pytest.raises(SimulationError, match="no value printed for missing"):
        parse_values(log, ["missing"])
    with pytest.raises(SimulationError, match="failed"):
        parse_values("meas dec failed!\ndec = 1\n", ["dec"])
    with pytest.raises(SimulationError, match="exit status 1"):
        parse_values("dec = 1\n", ["dec"], returncode=1)
    with pytest.raises(SimulationError):
        parse_values("", ["dec"])
    # a figure named error is a value, not an error message
    assert parse_values("weight_error_lsb = 0.07\n", ["weight_error_lsb"]) == {"weight_error_lsb": 0.07}
    with pytest.raises(SimulationError, match="Error"):
        parse_values("Error: no such vector\nweight_error_lsb = 0.07\n", ["weight_error_lsb"])


def test_read_wrdata(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" 0 1.0 0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    times, (first, second) = read_wrdata(path, 2)
    assert times == [0, 1e-9] and first == [1.0, 1.5] and second == [2.0, 2.5]
    path.write_text("0 1 0\n")
    with pytest.raises(SimulationError, match="expected 4 columns"):
        read_wrdata(path, 2)
    path.write_text("")
    with pytest.raises(SimulationError, match="no waveform data"):
        read_wrdata(path, 2)
    path.write_text("0 x 0 1\n")
    with pytest.raises(SimulationError):
        read_wrdata(path, 2)


def test_run_deck_retries_a_stall(monkeypatch, tmp_path):
    from leaps import spice
    texts = []

    def fake(folder, name, text, expect):
        texts.append(text)
        if len(texts) < 3:
            raise spice.Stall("deck: Timestep too small; time = 1e-6")
        return {"dec": 1.0}

    monkeypatch.setattr(spice, "_run_once", fake)
    deck = "tran 1n 3e-06 0 20n\n"
    assert spice.run_deck(tmp_path, "d", deck, ["dec"]) == {"dec": 1.0}
    assert "0 1n\n" in texts[1] and texts[2].endswith("0 1n uic\n")
    assert "run again with a 1 ns step limit" in (tmp_path / "retries.log").read_text()


def test_run_deck_does_not_retry_other_errors(monkeypatch, tmp_path):
    from leaps import spice
    calls = []

    def fake(folder, name, text, expect):
        calls.append(name)
        raise SimulationError("deck: no value printed for dec")

    monkeypatch.setattr(spice, "_run_once", fake)
    with pytest.raises(SimulationError, match="no value printed"):
        spice.run_deck(tmp_path, "d", "tran 1n 3e-06 0 20n\n", ["dec"])
    assert calls == ["d"]


def test_stall_found_after_many_failed_measures():
    from leaps import spice
    # ngspice prints the failed measures on stdout and the stall on stderr,
    # which comes last in the log
    stdout = "\n".join(f"meas tran m{k} find v(a) at=1e-6 failed!" for k in range(12))
    stderr = "doAnalyses: TRAN:  Timestep too small; trouble with node vin"
    assert spice.stalled(stdout + "\n" + stderr)
    assert spice.stalled(stderr + "\n" + stdout)
    assert not spice.stalled(stdout)
    assert spice.stalled("Error: Transient op failed, timestep too small")
    assert spice.stalled("Warning: Dynamic gmin stepping failed")


def test_run_once_marks_a_stall_behind_failed_measures(monkeypatch, tmp_path):
    from leaps import spice

    class Result:
        returncode = 0
        stdout = "\n".join(f"meas tran m{k} find v(a) at=1e-6 failed!" for k in range(8))
        stderr = "doAnalyses: TRAN:  Timestep too small; trouble with node vin\n"

    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: Result())
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(spice.Stall):
        spice._run_once(tmp_path, "d", "tran 1n 3e-06 0 20n\n", ["m0"])
