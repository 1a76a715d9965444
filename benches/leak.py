#!/usr/bin/env python3
"""TOP held at about 1.5 VDD for one search, against the level that its charge gives.

C_total is the array's groups and its parasitic (cdac deck), refsw with M1 off
and the well boosted, and the comparator's input with CKC low (loads deck).
TOP's expected level counts from M1's release, plus each plate's step and the
charge that M1's gate and the well couple on as they rise, which the loads
deck measures with TOP held at VDD. The pedestal before the release and that
coupling are fixed offsets that the trim takes out
(doc/failures/leak-gain-blind.rst).
"""

import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, __file__.rsplit("/benches/", 1)[0])

from leaps import hold
from leaps.cdac import GROUP_UNITS, group_capacitances
from leaps.frontend import CONFIG_NODES, EDGE, PERIOD, TRIM_MIDDLE, deck, pin_drivers, pwl
from leaps.measure import MeasureError
from leaps.spice import (SimulationError, bench_main, Corner, nodesets, parse_values, read_wrdata, run_log,
                         work_folder)

# reltol=1e-4 resolves TOP only to some 0.2 mV at 1.9 V (0.04 LSB), so every
# deck of this bench tightens the tolerances to resolve about 2 uV
# (doc/failures/leak-resolution.rst); at 1e-4 the cdac deck's C_b8 was also
# 0.08% off, 0.4 mV of TOP
TOLERANCES = ".option reltol=1e-6 vntol=1e-9"
RISE0 = 200e-9
HELD = 2.6
END_MARGIN = 10e-9
GROUPS = list(GROUP_UNITS)
WAVES = "hold_waves.txt"

# loads deck: SAMPLE rises at LOADS_SAMPLE; TOP is held at VDD until a
# quarter period later, when the well has long been boosted (the deck fails
# if it has not), then ramps to 1.5 VDD, where each load is read once the
# comparator's tail has crept as far as in the hold deck
LOADS_SAMPLE = 100e-9
LOADS_RAMP = 5e-9
LOADS_LIFT = 0.5


def rise(cycle):
    return RISE0 + cycle * PERIOD


def stand_in(vdd):
    """sar_ctrl replaced by timed sources through kit buffers on vddl: track
    from rise 0 to 3, SAMPLE from rise 2 to 11, D7 from rise 2, CKC low."""
    lines = [
        ".subckt sar_ctrl clk start rst_n dec " + CONFIG_NODES,
            "+ track sample ckc d7 d6 d5 d4 d3 d2 d1 d0",
        "+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready vddl vss",
        f"vtrack track_s vss {pwl([(0, 0), (rise(0), 0), (rise(0) + EDGE, vdd), (rise(3), vdd), (rise(3) + EDGE, 0)])}",
        f"vsample sample_s vss {pwl([(0, 0), (rise(2), 0), (rise(2) + EDGE, vdd), (rise(11), vdd), (rise(11) + EDGE, 0)])}",
        f"vd7 d7_s vss {pwl([(0, 0), (rise(2), 0), (rise(2) + EDGE, vdd)])}",
        "xtrack track track_s vddl vss sg13g2_buf_2",
        "xsample sample sample_s vddl vss sg13g2_buf_2",
        "xckc ckc vss vddl vss sg13g2_buf_2",
        "xd7 d7 d7_s vddl vss sg13g2_buf_2",
    ]
    lines += [f"xd{k} d{k} vss vddl vss sg13g2_buf_2" for k in range(6, -1, -1)]
    lines.append(".ends sar_ctrl")
    return "\n".join(lines)


def sources(corner):
    return pin_drivers(corner.vdd, TRIM_MIDDLE, vin_source="vin vin_src 0 0")


def settle_deck(corner):
    """The hold deck's operating point at the header's tolerances; its node voltages become nodesets.

    At the tight tolerances the operating point failed every method at
    ss_bcs and 1.3 V, the transient op included. At the header's it is
    found at every corner, by gmin stepping or by the transient op; only
    its node voltages are kept, and from them the hold finds its own
    operating point by Newton iteration alone.
    """
    return deck("leaps top-plate hold, operating point", corner, sources(corner), stand_in(corner.vdd),
                ["all"], "op", ["print all"])


def hold_deck(corner, settled):
    vdd = corner.vdd
    body = "\n".join([sources(corner), TOLERANCES, settled])
    times = {"held": rise(HELD), "end": rise(11) - END_MARGIN}
    half = f"{vdd / 2:.6g}"
    after = f"from={rise(2) - EDGE:.6g}"
    prints = [
        f"meas tran supply_v find v(vdd) at={rise(2):.6g}",
        f"meas tran top_before_v find v(xdut.xcore.top) at={rise(2) - 20e-9:.6g}",
        f"meas tran t_release when v(xdut.xcore.released)={half} rise=1 {after}",
        f"meas tran t_boosted when v(xdut.xcore.boosted)={half} rise=1 {after}",
        f"meas tran top_release_v find v(xdut.xcore.top) when v(xdut.xcore.released)={half} rise=1 {after}",
    ]
    names = ["supply_v", "top_before_v", "t_release", "t_boosted", "top_release_v"]
    for group in GROUPS:
        prints.append(f"meas tran {group}_release_v find v(xdut.xcore.{group}) when v(xdut.xcore.released)={half} rise=1 {after}")
        names.append(f"{group}_release_v")
    for label, time in times.items():
        prints.append(f"meas tran top_{label}_v find v(xdut.xcore.top) at={time:.6g}")
        names.append(f"top_{label}_v")
        for group in GROUPS:
            prints.append(f"meas tran {group}_{label}_v find v(xdut.xcore.{group}) at={time:.6g}")
            names.append(f"{group}_{label}_v")
    saves = ["v(vdd)", "v(xdut.xcore.top)", "v(xdut.xcore.xref.well)", "v(xdut.xcore.released)", "v(xdut.xcore.boosted)"]
    saves += [f"v(xdut.xcore.{group})" for group in GROUPS]
    prints += ["set numdgt=12", f"print {' '.join(names)}",
               f"wrdata {WAVES} v(xdut.xcore.xref.well) v(xdut.xcore.top)"]
    text = deck("leaps top-plate hold at 1.5 vdd", corner, body, stand_in(vdd), saves,
                f"tran 1n {rise(11.1):.6g} 0 20n", prints)
    return text, names


def run_direct(folder, name, text, names):
    """Run a deck once, and refuse an operating point that ngspice found by its transient op.

    After a transient op, TOP drooped by some 1.6 mV over the hold at ss_bcs
    (1.1 V) and tt (1.3 V), a fixed 0.24 nS to ground at both, as a shunt on
    every node gives (doc/failures/leak-gain-blind.rst). Nor is the run
    repeated from zero initial conditions, which leaves the nodes that only
    off devices reach unsettled for the hold.
    """
    log = run_log(folder, name, text)
    if "transient op started" in log.lower():
        raise SimulationError(f"{folder / name}.sp: no operating point without ngspice's transient op")
    return parse_values(log, names, f"{folder / name}.sp")


def loads_deck(corner):
    """refsw and the comparator on a TOP driven by a source, each through a sense source.

    The gate, the well and CKC move as in the macro; RELEASED, BOOSTED and
    DEC carry their wires' loads and drive nothing else.
    """
    vdd = corner.vdd
    sample = LOADS_SAMPLE
    lift = sample + PERIOD / 4
    read = sample + (HELD - 2) * PERIOD
    high = (1 + LOADS_LIFT) * vdd
    half = f"{vdd / 2:.6g}"
    lines = [
        "leaps loads of refsw and the comparator on top",
        f".include {corner.header}",
        f".include {corner.netlist}",
        TOLERANCES,
        f"vdd vdd 0 {vdd}",
        f"vsample sample 0 {pwl([(0, 0), (sample, 0), (sample + EDGE, vdd)])}",
        "vckc ckc 0 0",
        f"vtop top 0 {pwl([(0, vdd), (lift, vdd), (lift + LOADS_RAMP, high)])}",
        "vsref top top_ref 0",
        "vscomp top top_comp 0",
        "xref top_ref sample released boosted vdd 0 refsw",
        "xcomp vdd top_comp ckc dec vdd 0 comparator",
        "xcwreleased released 0 cparasitic c=20f",
        "xcwboosted boosted 0 cparasitic c=20f",
        "xcwdec dec 0 cparasitic c=20f",
        ".control",
        "set num_threads=1",
        "save v(released) v(boosted) v(xref.well) i(vsref) i(vscomp)",
        f"tran 0.1n {read + 10e-9:.6g}",
        f"meas tran t_release when v(released)={half} rise=1 from={sample:.6g}",
        # fails, and so voids the run, unless the well is boosted before TOP ramps
        f"meas tran t_boosted when v(boosted)={half} rise=1 from={sample:.6g} to={lift - 1e-9:.6g}",
        f"meas tran well_lift_v find v(xref.well) at={lift:.6g}",
        f"meas tran q_boost_ref integ i(vsref) from=$&t_release to={lift - 1e-9:.6g}",
        f"meas tran q_boost_comp integ i(vscomp) from=$&t_release to={lift - 1e-9:.6g}",
        f"meas tran q_ref integ i(vsref) from={lift - 1e-9:.6g} to={read:.6g}",
        f"meas tran q_comp integ i(vscomp) from={lift - 1e-9:.6g} to={read:.6g}",
        # a sense source's current flows from TOP into the block
        "let injected_fc = -(q_boost_ref + q_boost_comp) * 1e15",
        f"let c_refsw_ff = q_ref / {high - vdd:.9g} * 1e15",
        f"let c_comparator_ff = q_comp / {high - vdd:.9g} * 1e15",
        "set numdgt=12",
        "print t_release t_boosted well_lift_v injected_fc c_refsw_ff c_comparator_ff",
        ".endc",
        ".end",
        "",
    ]
    names = ["t_release", "t_boosted", "well_lift_v", "injected_fc", "c_refsw_ff", "c_comparator_ff"]
    return "\n".join(lines), names


def run_hold(corner, folder):
    """The hold, from nodesets that an operating point of the same deck gave.

    Without them the tight run found no operating point by Newton, gmin or
    source stepping at ss_bcs (1.1 V) and tt (1.3 V), only by ngspice's
    transient op, and at ss_bcs (1.3 V) none at all.
    """
    settled = nodesets(run_log(folder, "operating_point", settle_deck(corner)))
    text, names = hold_deck(corner, settled)
    values = run_direct(folder, "hold", text, names)
    times, (well, top) = read_wrdata(folder / WAVES, 2)
    return values, times, well, top


def run_loads(corner, folder):
    text, names = loads_deck(corner)
    return run_direct(folder, "loads", text, names)


def plates(values, label):
    return {group: values[f"{group}_{label}_v"] for group in GROUPS}


def main():
    corner = Corner.from_environment()
    folder = work_folder()
    vdd = corner.vdd
    with ThreadPoolExecutor(max_workers=3) as pool:
        hold_run = pool.submit(run_hold, corner, folder / "hold")
        array_run = pool.submit(group_capacitances, corner, folder / "cdac", TOLERANCES)
        loads_run = pool.submit(run_loads, corner, folder / "loads")
        values, times, well, top = hold_run.result()
        capacitance, parasitic = array_run.result()
        loads = loads_run.result()

    # the row's supply must be the one that the deck ran on
    if abs(values["supply_v"] - vdd) > 1e-6:
        raise MeasureError(f"the hold deck ran at {values['supply_v']} V, not SIGNOFF_VDD {vdd} V")
    print(f"supply_v = {values['supply_v']:.6f}")

    extra = {"refsw": loads["c_refsw_ff"] * 1e-15, "comparator": loads["c_comparator_ff"] * 1e-15}
    total = hold.total_capacitance(capacitance, parasitic, extra)
    injected = loads["injected_fc"] * 1e-15
    print(f"c_b8_ff = {capacitance['b8'] * 1e15:.4f}")
    print(f"c_array_ff = {sum(capacitance.values()) * 1e15:.4f}")
    print(f"c_parasitic_ff = {parasitic * 1e15:.4f}")
    print(f"c_refsw_ff = {loads['c_refsw_ff']:.4f}")
    print(f"c_comparator_ff = {loads['c_comparator_ff']:.4f}")
    print(f"c_total_ff = {total * 1e15:.4f}")
    print(f"injected_fc = {loads['injected_fc']:.4f}")
    print(f"boost_ns = {(loads['t_boosted'] - loads['t_release']) * 1e9:.2f}")

    top_release = values["top_release_v"]
    print(f"top_release_v = {top_release:.6f}")
    print(f"pedestal_mv = {(top_release - values['top_before_v']) * 1e3:.4f}")
    print(f"top_held_v = {values['top_held_v']:.6f}")
    print(f"top_end_v = {values['top_end_v']:.6f}")

    release = plates(values, "release")
    expected = hold.expected_gain(capacitance, total)
    gain = hold.lift_gain(top_release, values["top_held_v"], capacitance, total, release,
                          plates(values, "held"), injected)
    print(f"gain_expected = {expected:.5f}")
    print(f"gain = {gain:.5f}")
    print(f"gain_error_pct = {(gain / expected - 1) * 100:.4f}")
    held_level = hold.expected_top(top_release, capacitance, total, release, plates(values, "held"), injected)
    end_level = hold.expected_top(top_release, capacitance, total, release, plates(values, "end"), injected)
    print(f"top_expected_v = {end_level:.6f}")
    print(f"lift_error_mv = {(values['top_held_v'] - held_level) * 1e3:.4f}")
    print(f"droop_mv = {(values['top_end_v'] - values['top_held_v']) * 1e3:.4f}")

    # the hold: from the sensed boost to SAMPLE's fall
    _, margin = hold.least_margin(times, well, top, values["t_boosted"], rise(11) - END_MARGIN)
    print(f"well_margin_v = {margin:.4f}")

    # the figure only once the lift has passed the check
    hold.gain_error(gain, expected)
    print(f"error_lsb = {hold.error_lsb(values['top_end_v'], end_level, expected, vdd):.4f}")


if __name__ == "__main__":
    bench_main("leak", main)
