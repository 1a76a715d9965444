#!/usr/bin/env python3
"""Wake from a VDD ramp, one conversion, sleep current, and a second wake-up."""

import sys

sys.path.insert(0, __file__.rsplit("/benches/", 1)[0])

from leaps import measure
from leaps.frontend import CORE_DUT, SUPPLIES, SUPPLY_METERS, DOUT, EDGE, PERIOD, FrontEnd, deck, pin_drivers, pwl
from leaps.spice import COSIM_LOGIC, Corner, bench_main, read_wrdata, run_deck, work_folder

RAMP_END = 1e-6
FIRST_RELEASE = 2e-6
WAKE_START = 2e-6
START_LEAD = 20e-9
SLEEP_WINDOW = 2e-6
RISE_MARGIN = 5e-9
RESET_LOW = 0.2
SPLIT_TOLERANCE = 0.02


def main():
    corner = Corner.from_environment()
    vdd = corner.vdd
    folder = work_folder()

    # the wake conversions run trimmed, as every conversion is
    trim = FrontEnd(corner, folder / "trim").trim_search().code
    print(f"trim_code = {trim}")

    # clock phase: a rising edge lands START_LEAD after each start, the
    # earliest edge that can launch a conversion 2 us after wake-up
    first_start = FIRST_RELEASE + WAKE_START
    first_edge = first_start + START_LEAD
    clock_delay = first_edge - 4 * PERIOD
    conversion_end = first_edge + 11 * PERIOD
    sleep_begin = conversion_end + 0.8e-6
    cycles = int((sleep_begin + 5e-6 + WAKE_START + START_LEAD - first_edge) / PERIOD) + 1
    second_edge = first_edge + cycles * PERIOD
    second_release = second_edge - START_LEAD - WAKE_START
    second_start = second_release + WAKE_START
    stop = second_edge + 11 * PERIOD + PERIOD / 2

    pd = [(0, vdd), (FIRST_RELEASE, vdd), (FIRST_RELEASE + EDGE, 0), (sleep_begin, 0),
          (sleep_begin + EDGE, vdd), (second_release, vdd), (second_release + EDGE, 0), (stop, 0)]
    start = []
    for begin in (first_start, second_start):
        start += [(begin, 0), (begin + EDGE, vdd), (begin + PERIOD / 2, vdd), (begin + PERIOD / 2 + EDGE, 0)]
    start = [(0, 0)] + start + [(stop, 0)]
    # a bin centre keeps every decision at least half an LSB from balance
    vin = (128.5 / measure.CODES) * vdd
    body = pin_drivers(vdd, trim, pd_points=pd, clk_start=clock_delay, start_points=start,
                       vin_source=f"vin vin_src 0 {vin:.9g}")
    body = body.replace(f"vdd vdd 0 {vdd}", f"vdd vdd 0 {pwl([(0, 0), (RAMP_END, vdd), (stop, vdd)])}")

    # the logic runs as its RTL under d_cosim, as in convert. the kit-cell
    # netlist stopped ngspice at clock and supply edges in every corner
    # (doc/failures/wake-stalls.rst). rst_n comes from pwrsw's transistors,
    # so its hold while vddl rises is still checked here
    # the core, with each block's supply through a source of its own
    body += "\n" + SUPPLY_METERS
    block_currents = [f"i(v{name})" for name in SUPPLIES]
    nodes = ["i(vdd)", *block_currents, "v(xdut.rst_n)", "v(xdut.track)"] + [f"v({name})" for name in DOUT]
    text = deck("leaps power-down and wake-up", corner, body, f".include {COSIM_LOGIC}", nodes,
                f"tran 1n {stop:.6g} 0 10n", [f"wrdata waves.txt {' '.join(nodes)}", 'echo "written = 1"'],
                dut=CORE_DUT)
    run_deck(folder, "powerdown", text, ["written"])
    times, columns = read_wrdata(folder / "waves.txt", len(nodes))
    current, blocks = columns[0], columns[1:len(SUPPLIES) + 1]
    reset, track, *bits = columns[len(SUPPLIES) + 1:]

    # sleep current at the pin and through each block's own supply source
    sleep = (second_release - SLEEP_WINDOW, second_release)
    supply = [-value for value in current]
    idd = measure.average_current_na(times, supply, *sleep)
    shares = {name: measure.average_current_na(times, column, *sleep) for name, column in zip(SUPPLIES, blocks)}
    if abs(sum(shares.values()) - idd) > SPLIT_TOLERANCE * abs(idd):
        raise measure.MeasureError(f"the blocks sum to {sum(shares.values()):.3f} nA against {idd:.3f} nA at the pin")
    print(f"idd_na = {idd:.3f}")
    for block, share in shares.items():
        print(f"idd_{block}_na = {share:.3f}")

    errors = []
    for label, release, edge in (("first", FIRST_RELEASE, first_edge), ("second", second_release, second_edge)):
        # reset hold: rst_n low from the release until the hold lets it rise
        released, peak = measure.held_peak(times, reset, vdd / 2, release, RISE_MARGIN)
        print(f"{label}_reset_release_ns = {(released - release) * 1e9:.3f}")
        print(f"{label}_reset_peak_v = {peak:.4f}")
        if peak > RESET_LOW * vdd:
            print(f"powerdown: rst_n rose to {peak:.3f} V before the {label} reset release", file=sys.stderr)
            return

        began = measure.first_rise(times, track, vdd / 2, edge - PERIOD / 2)
        late = began - edge
        print(f"{label}_launch_delay_ns = {late * 1e9:.3f}")
        read = edge + 11 * PERIOD + PERIOD / 2 - 5e-9
        index = min(range(len(times)), key=lambda k: abs(times[k] - read))
        code = measure.bits_to_code([measure.logic_level(column[index], vdd) for column in bits])
        print(f"{label}_code = {code}")
        if not 0 <= late < PERIOD / 2:
            print(f"powerdown: the {label} wake conversion did not begin at the first rising edge "
                  f"after START ({late * 1e9:.1f} ns)", file=sys.stderr)
            return
        errors.append(measure.code_error_lsb(vin, vdd, code))
    print(f"wake_error_lsb = {max(errors):.4f}")


if __name__ == "__main__":
    bench_main("powerdown", main)
