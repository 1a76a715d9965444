import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stress"
sys.path.insert(0, str(ROOT))

from leaps import stress  # noqa: E402
INSTANCE = "xdut vdd 0 in out chip"


def flat():
    return stress.flatten((CASES / "cells.spice").read_text(),
                          (CASES / "top.spice").read_text(), INSTANCE)


def by_path(devices):
    return {device.path: device for device in devices}


def results(devices, times, voltages):
    return {(item.device, item.check): item
            for item in stress.device_stress(devices, times, voltages)}


# flattener

def test_devices_and_their_nodes():
    devices = by_path(flat().devices)
    assert set(devices) == {"xdut.xone.xsw", "xdut.xone.xbuf.xn1", "xdut.xone.xbuf.xp1",
                            "xdut.xguard"}
    assert devices["xdut.xone.xsw"].model == "sg13_hv_nmos"
    assert devices["xdut.xone.xsw"].nodes == {"d": "in", "g": "xdut.xone.gate",
                                              "s": "xdut.xone.mid", "b": "0"}
    assert devices["xdut.xone.xbuf.xn1"].nodes == {"d": "out", "g": "xdut.xone.mid",
                                                   "s": "0", "b": "0"}


def test_continuation_line_keeps_nets():
    device = by_path(flat().devices)["xdut.xone.xbuf.xp1"]
    assert device.model == "sg13_lv_pmos"
    assert device.nodes == {"d": "out", "g": "xdut.xone.mid", "s": "vdd", "b": "vdd"}


def test_passives_listed_and_logic_skipped():
    result = flat()
    assert result.unchecked == {"cap_cmim": 1, "rhigh": 1, "capacitor": 1}
    assert result.skipped == {"sar_ctrl": 1, "sg13g2_tielo": 1}


def test_node_names_are_distinct_and_leave_out_ground():
    nodes = stress.node_names(flat().devices)
    assert len(nodes) == len(set(nodes))
    assert "0" not in nodes
    assert set(nodes) == {"in", "out", "vdd", "xdut.xone.gate", "xdut.xone.mid"}


def test_undefined_subcircuit_fails():
    top = (CASES / "top.spice").read_text().replace("vss block", "vss blocks")
    with pytest.raises(stress.StressError, match="no definition of subcircuit blocks"):
        stress.flatten((CASES / "cells.spice").read_text(), top, INSTANCE)


def test_port_count_mismatch_fails():
    with pytest.raises(stress.StressError, match="gives 3 nets to chip, which has 4 ports"):
        stress.flatten((CASES / "cells.spice").read_text(),
                       (CASES / "top.spice").read_text(), "xdut vdd 0 in chip")


def test_device_with_three_nets_fails():
    cells = (CASES / "cells.spice").read_text().replace("y a vss vss sg13_lv_nmos",
                                                       "y a vss sg13_lv_nmos")
    with pytest.raises(stress.StressError, match="xdut.xone.xbuf.xn1 .* has 3 nets"):
        stress.flatten(cells, (CASES / "top.spice").read_text(), INSTANCE)


# margins

def device(model, path="xm"):
    return stress.Device(path, model, {"d": "d", "g": "g", "s": "s", "b": "b"})


def test_lv_pairs_each_measured_from_its_own_terminals():
    times = [0.0, 1e-9, 2e-9]
    voltages = {"d": [0, 1.3, 0], "g": [0, 0.5, 0], "s": [0, 0.1, 0], "b": [0, 0.0, 0]}
    found = results([device("sg13_lv_nmos")], times, voltages)
    expected = {"gs": 0.4, "gd": 0.8, "gb": 0.5, "ds": 1.2, "db": 1.3, "sb": 0.1}
    for pair, value in expected.items():
        assert found[("xm", pair)].stress == pytest.approx(value)
        assert found[("xm", pair)].limit == 1.6
        assert found[("xm", pair)].margin == pytest.approx(1.6 - value)
        assert found[("xm", pair)].time == 1e-9


def test_pair_stress_is_absolute():
    voltages = {"d": [0, 0], "g": [0, -1.7], "s": [0, 0], "b": [0, 0]}
    found = results([device("sg13_lv_pmos")], [0.0, 1e-9], voltages)
    assert found[("xm", "gs")].stress == pytest.approx(1.7)
    assert found[("xm", "gs")].margin == pytest.approx(-0.1)


def test_hv_limits():
    voltages = {"d": [0, 2.6], "g": [0, 0.0], "s": [0, 0.0], "b": [0, 2.9]}
    found = results([device("sg13_hv_pmos")], [0.0, 1e-9], voltages)
    assert found[("xm", "gd")].limit == 3.0
    assert found[("xm", "gd")].margin == pytest.approx(0.4)
    assert found[("xm", "ds")].margin == pytest.approx(0.4)
    assert found[("xm", "sb")].limit == 3.0
    assert found[("xm", "sb")].margin == pytest.approx(0.1)


def test_nmos_bulk_above_source_is_forward():
    voltages = {"d": [1.0, 1.0, 1.0], "g": [0, 0, 0], "s": [0, 0, 0], "b": [0, 0.4, 0.1]}
    found = results([device("sg13_hv_nmos")], [0.0, 1e-9, 2e-9], voltages)
    assert found[("xm", "sb_forward")].stress == pytest.approx(0.4)
    assert found[("xm", "sb_forward")].margin == pytest.approx(-0.1)
    assert found[("xm", "sb_forward")].time == 1e-9
    assert found[("xm", "db_forward")].margin == pytest.approx(0.3 + 0.6)


def test_pmos_well_above_drain_is_not_forward():
    voltages = {"d": [0.9, 0.9], "g": [0, 0], "s": [1.3, 1.3], "b": [1.3, 1.3]}
    found = results([device("sg13_lv_pmos")], [0.0, 1e-9], voltages)
    assert found[("xm", "db_forward")].stress == pytest.approx(-0.4)
    assert found[("xm", "db_forward")].margin == pytest.approx(0.7)
    assert found[("xm", "sb_forward")].margin == pytest.approx(0.3)


def test_pmos_drain_above_well_is_forward():
    voltages = {"d": [1.3, 1.75], "g": [0, 0], "s": [1.3, 1.3], "b": [1.3, 1.3]}
    found = results([device("sg13_hv_pmos")], [0.0, 1e-9], voltages)
    assert found[("xm", "db_forward")].margin == pytest.approx(-0.15)


def test_ground_needs_no_waveform():
    part = stress.Device("xm", "sg13_lv_nmos", {"d": "d", "g": "g", "s": "0", "b": "0"})
    found = results([part], [0.0, 1e-9], {"d": [0, 1.0], "g": [0, 1.2]})
    assert found[("xm", "gs")].stress == pytest.approx(1.2)


def test_least_margin_in_either_order():
    small = stress.Stress("xa", "sg13_lv_nmos", "gs", 1.5, 1.6, 1e-9)
    large = stress.Stress("xb", "sg13_hv_pmos", "db_forward", 0.45, 0.3, 2e-9)
    assert stress.least_margin([small, large]) is large
    assert stress.least_margin([large, small]) is large
    assert stress.least_margin([large, small]).margin == pytest.approx(-0.15)


def test_worst_over_devices():
    devices = [stress.Device("xa", "sg13_lv_nmos", {"d": "n1", "g": "n2", "s": "0", "b": "0"}),
               stress.Device("xb", "sg13_lv_nmos", {"d": "n2", "g": "n1", "s": "0", "b": "0"})]
    voltages = {"n1": np.array([0.0, 1.0, 0.2]), "n2": np.array([0.0, 0.5, 1.5])}
    worst = stress.least_margin(stress.device_stress(devices, [0.0, 1e-9, 2e-9], voltages))
    assert (worst.device, worst.check) == ("xa", "gs")
    assert worst.margin == pytest.approx(0.1)
    assert worst.time == 2e-9


def test_missing_node_fails():
    with pytest.raises(stress.StressError, match="missing from the waveforms: b"):
        stress.device_stress([device("sg13_lv_nmos")], [0.0],
                             {"d": [0.0], "g": [0.0], "s": [0.0]})


def test_no_device_fails():
    with pytest.raises(stress.StressError, match="no MOS device"):
        stress.device_stress([], [0.0], {})


# waveform files

def test_read_waveforms():
    times, voltages = stress.read_waveforms(CASES / "waves.txt")
    assert list(times) == [0.0, 1e-9, 2e-9]
    assert set(voltages) == {"in", "xdut.mid", "out"}
    assert voltages["xdut.mid"][2] == pytest.approx(-0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(stress.StressError, match="was not written"):
        stress.read_waveforms(tmp_path / "waves.txt")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("")
    with pytest.raises(stress.StressError, match="is empty"):
        stress.read_waveforms(path)


def test_header_without_samples_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text((CASES / "waves.txt").read_text().splitlines()[0] + "\n")
    with pytest.raises(stress.StressError, match="no samples"):
        stress.read_waveforms(path)


def test_unparsable_line_fails(tmp_path):
    path = tmp_path / "waves.txt"
    lines = (CASES / "waves.txt").read_text().splitlines()
    lines[2] = lines[2].replace("6.50000000e-01", "6.5e-01x")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(stress.StressError, match="unparsable line"):
        stress.read_waveforms(path)


def test_short_line_fails(tmp_path):
    path = tmp_path / "waves.txt"
    lines = (CASES / "waves.txt").read_text().splitlines()
    lines[2] = lines[2].rsplit(maxsplit=1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(stress.StressError, match="unparsable line"):
        stress.read_waveforms(path)


# well over top while enabled
def test_least_difference_only_inside_the_window():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    well = [1.2, 1.2, 2.4, 2.3, 1.2]
    top = [1.3, 1.2, 1.8, 1.9, 1.2]
    boosted = [0.0, 0.0, 1.2, 1.2, 0.0]
    sample = [0.0, 1.2, 1.2, 1.2, 1.2]
    margin, time = stress.least_difference_while(times, well, top, [boosted, sample], 0.6)
    assert margin == pytest.approx(0.4)
    assert time == 3.0


def test_least_difference_takes_the_sign_of_high_less_low():
    times = [0.0, 1.0]
    enable = [1.0, 1.0]
    assert stress.least_difference_while(times, [1.0, 2.0], [1.5, 1.0], [enable], 0.5)[0] == pytest.approx(-0.5)
    assert stress.least_difference_while(times, [1.5, 1.0], [1.0, 2.0], [enable], 0.5)[0] == pytest.approx(-1.0)


def test_least_difference_needs_every_enable():
    with pytest.raises(stress.StressError, match="never all high"):
        stress.least_difference_while([0.0, 1.0], [2.0, 2.0], [1.0, 1.0], [[1.0, 0.0], [0.0, 1.0]], 0.5)


def test_least_difference_with_a_lost_sample_fails():
    with pytest.raises(stress.StressError, match="no value"):
        stress.least_difference_while([0.0, 1.0], [float("nan"), 2.0], [1.0, 1.0], [[1.0, 1.0]], 0.5)
