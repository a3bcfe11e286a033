#!/usr/bin/env python3
"""Figures from the waveforms that the startup, sweep, refstep, codestep, finestep, prescaler, finetran, tankstop,
sscstep and biasloss decks write with wrdata."""

import argparse
import os
import sys

import numpy as np


FINE_UNITS = 30
FINE_COLUMNS = [f"v(t{unit})" for unit in range(FINE_UNITS)]


class MeasureError(Exception):
    pass


def read_table(path, columns):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    table = {}
    for name in ["time"] + columns:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}, has {' '.join(header)}")
        table[name] = data[:, header.index(name)]
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


def crossings(time, value, level, direction):
    """Interpolated times where value crosses level; direction +1 rising, -1 falling, 0 both."""
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def half_cycle_peaks(time, value):
    """Peak of |value| between successive zero crossings, with its time."""
    sign = value >= 0
    edges = np.nonzero(sign[1:] != sign[:-1])[0] + 1
    times, peaks = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        segment = np.abs(value[start:stop])
        if segment.size == 0:
            continue
        peak = int(np.argmax(segment))
        times.append(time[start + peak])
        peaks.append(segment[peak])
    return np.array(times), np.array(peaks)


def window_drift(times, peaks, window, end):
    """Mean envelope over the last window before end, and the change from its first half to its second
    as a share of that mean (signed, positive while the envelope still rises)."""
    inside = (times >= end - window) & (times <= end)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"only {np.count_nonzero(inside)} tank peaks in the final window")
    settled = peaks[inside]
    amplitude = float(np.mean(settled))
    half = np.count_nonzero(inside) // 2
    return amplitude, float(np.mean(settled[half:]) - np.mean(settled[:half])) / amplitude


def settled_amplitude(times, peaks, window, end):
    """Mean envelope over the last window before end; fails if the envelope still moves there."""
    amplitude, drift = window_drift(times, peaks, window, end)
    if abs(drift) > 0.02:
        raise MeasureError(f"envelope still moves by {100 * abs(drift):.1f}% in the final window")
    return amplitude


def settle_time(times, peaks, amplitude, start, band=0.1):
    """Time after start from which every peak stays within band of amplitude."""
    after = times >= start
    times, peaks = times[after], peaks[after]
    outside = np.nonzero(np.abs(peaks - amplitude) > band * amplitude)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= times.size:
        raise MeasureError("the envelope is outside the band at the end of the run")
    return float(times[last + 1] - start)


def duty_cycle(time, clock, threshold, start, stop):
    rising = crossings(time, clock, threshold, +1)
    falling = crossings(time, clock, threshold, -1)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 4:
        raise MeasureError(f"only {rising.size} clock edges in the window")
    high = []
    for first, second in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > first) & (falling < second)]
        if fall.size != 1:
            raise MeasureError(f"{fall.size} falling edges in one clock cycle at {first:.4g} s")
        high.append((fall[0] - first) / (second - first))
    return 100.0 * float(np.mean(high))


def full_swing_edges(time, clock, low, high):
    """Interpolated times of rising passes through high that follow a dip below low."""
    edges, armed = [], False
    for index, value in enumerate(clock):
        if value < low:
            armed = True
        elif value > high and armed and index > 0:
            before, after = clock[index - 1], value
            share = (high - before) / (after - before)
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
    return np.array(edges)


def clock_per_tank(time, tank, clock, low, high, start, stop):
    """Full-swing clock cycles per tank cycle: the mean tank period over the mean full-swing clock period.

    Periods come from the first and last interpolated edge in the window, so the figure does not
    depend on where the clock edges fall against the window's ends. A clock that stops inside the
    window is spread over the whole window less one tank period at each end, so it reads low.
    """
    rising = crossings(time, tank, 0.0, +1)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 4:
        raise MeasureError(f"only {rising.size} tank cycles in the window")
    tank_period = (rising[-1] - rising[0]) / (rising.size - 1)
    edges = full_swing_edges(time, clock, low, high)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        return 0.0
    span = max(edges[-1] - edges[0], (stop - start) - 2 * tank_period)
    return (edges.size - 1) * tank_period / span


def divided_clock_per_tank(time, tank, clock, low, high, start, stop, ratio=16):
    """Full-swing cycles of a divided clock per ratio tank cycles, as clock_per_tank counts them.

    A divided clock's edges may lie up to one of its own periods inside each end of the window, so
    the guard against a clock that stops takes the window less ratio tank periods at each end.
    """
    rising = crossings(time, tank, 0.0, +1)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 4:
        raise MeasureError(f"only {rising.size} tank cycles in the window")
    tank_period = (rising[-1] - rising[0]) / (rising.size - 1)
    if stop - start < 3 * ratio * tank_period:
        raise MeasureError(f"the window holds fewer than three cycles of the tank divided by {ratio}")
    edges = full_swing_edges(time, clock, low, high)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        return 0.0
    span = max(edges[-1] - edges[0], (stop - start) - 2 * ratio * tank_period)
    return (edges.size - 1) * ratio * tank_period / span


def clock_start(time, clock, low, high, enable):
    """Time from enable to the first full-swing rising CLK edge."""
    edges = full_swing_edges(time, clock, low, high)
    edges = edges[edges > enable]
    if edges.size == 0:
        raise MeasureError("no full-swing clock edge after enable")
    return float(edges[0] - enable)


def frequency(time, value, start, stop):
    rising = crossings(time, value, 0.0, +1)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 4:
        raise MeasureError(f"only {rising.size} tank cycles between {start:.4g} and {stop:.4g} s")
    return (rising.size - 1) / (rising[-1] - rising[0])


def smallest_drop(frequencies):
    return float(np.min(frequencies[:-1] - frequencies[1:]))


def step_overshoot(times, peaks, before, after, settle_window, smooth):
    """Overshoot of the envelope after a step, in % of the step; before and after are step times."""
    start = settled_amplitude(times, peaks, settle_window, before)
    final = settled_amplitude(times, peaks, settle_window, after)
    step = final - start
    if abs(step) < 1e-3:
        raise MeasureError(f"the amplitude moved only {1e3 * step:.2f} mV")
    inside = (times > before) & (times < after)
    kernel = np.ones(smooth) / smooth
    envelope = np.convolve(peaks[inside], kernel, mode="valid")
    beyond = (envelope - final) / step
    return max(0.0, 100.0 * float(np.max(beyond)))


def startup(args, vdd):
    table = read_table(args.data, ["vd", "clk", "clkdiv", "idd"])
    time, vd, clock = table["time"], table["vd"], table["clk"]
    end = time[-1]
    enable = args.enable_ns * 1e-9
    window = args.window_ns * 1e-9
    start = end - window
    times, peaks = half_cycle_peaks(time, vd)
    if peaks.size < 20 or np.max(peaks) < 0.05:
        print(f"amp_v = {np.max(np.abs(vd)):.4f}")
        raise MeasureError("the tank does not oscillate")
    amplitude = settled_amplitude(times, peaks, window, end)
    inside = time >= start
    figures = {
        "amp_v": lambda: amplitude,
        "peak_v": lambda: float(np.max(peaks[times > enable])),
        "settle_ns": lambda: 1e9 * settle_time(times, peaks, amplitude, enable),
        "settle_2pct_ns": lambda: 1e9 * settle_time(times, peaks, amplitude, enable, band=0.02),
        "drift_pct": lambda: 100 * window_drift(times, peaks, window, end)[1],
        "duty_pct": lambda: duty_cycle(time, clock, vdd / 2, start, end),
        "clk_per_tank": lambda: clock_per_tank(time, vd, clock, 0.1 * vdd, 0.9 * vdd, start, end),
        "clkdiv_per_16": lambda: divided_clock_per_tank(time, vd, table["clkdiv"], 0.1 * vdd, 0.9 * vdd,
                                                        end - args.divided_window_ns * 1e-9, end),
        "clk_start_ns": lambda: 1e9 * clock_start(time, clock, 0.1 * vdd, 0.9 * vdd, enable),
        "idd_ma": lambda: 1e3 * np.trapezoid(table["idd"][inside], time[inside]) / window,
        "f_ghz": lambda: 1e-9 * frequency(time, vd, start, end),
    }
    failed = print_figures(figures)
    if failed:
        raise MeasureError("; ".join(failed))


def print_figures(figures):
    failed = []
    for name, compute in figures.items():
        try:
            print(f"{name} = {compute():.4f}")
        except MeasureError as error:
            failed.append(f"{name}: {error}")
    return failed


def code_frequencies(table, lead, dwell, window, count):
    """Tank frequency in the window at the end of each code's dwell, codes stepped after lead (seconds)."""
    if table["time"][-1] < (lead + count * dwell) * 0.999:
        raise MeasureError(f"the run ends before code {count - 1} has its dwell")
    frequencies = []
    for code in range(count):
        stop = lead + (code + 1) * dwell
        frequencies.append(frequency(table["time"], table["vd"], stop - window, stop))
    return np.array(frequencies)


def sweep(args, vdd):
    table = read_table(args.data, ["vd"])
    frequencies = code_frequencies(table, args.lead_ns * 1e-9, args.dwell_ns * 1e-9, args.window_ns * 1e-9, args.codes)
    for code, value in enumerate(frequencies):
        print(f"f{code}_ghz = {1e-9 * value:.4f}")
    print(f"drop_min_mhz = {1e-6 * smallest_drop(frequencies):.2f}")


def refstep(args, vdd):
    table = read_table(args.data, ["vd"])
    times, peaks = half_cycle_peaks(table["time"], table["vd"])
    up, down, end = (value * 1e-9 for value in (args.up_ns, args.down_ns, args.end_ns))
    window = args.window_ns * 1e-9
    if table["time"][-1] < end * 0.999:
        raise MeasureError("the run ends before the last step has settled")
    print(f"amp_before_v = {settled_amplitude(times, peaks, window, up):.4f}")
    print(f"overshoot_up_pct = {step_overshoot(times, peaks, up, down, window, args.smooth):.2f}")
    print(f"overshoot_down_pct = {step_overshoot(times, peaks, down, end, window, args.smooth):.2f}")


def cycle_frequencies(time, value, start, stop):
    """Frequency of each whole tank cycle that starts and ends in the window, with its start time."""
    rising = crossings(time, value, 0.0, +1)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 4:
        raise MeasureError(f"only {rising.size} tank cycles between {start:.4g} and {stop:.4g} s")
    return rising[:-1], 1.0 / np.diff(rising)


def codestep(args, vdd):
    table = read_table(args.data, ["vd", "clk"])
    time, vd, clock = table["time"], table["vd"], table["clk"]
    up, down, end = (value * 1e-9 for value in (args.up_ns, args.down_ns, args.end_ns))
    window = args.window_ns * 1e-9
    if time[-1] < end * 0.999:
        raise MeasureError("the run ends before the last step has settled")
    times, peaks = half_cycle_peaks(time, vd)

    def lowest(start, stop):
        inside = (times > start) & (times < stop)
        if np.count_nonzero(inside) < 8:
            raise MeasureError(f"only {np.count_nonzero(inside)} tank peaks between {start:.4g} and {stop:.4g} s")
        return float(np.min(peaks[inside]))

    def fastest(start, stop):
        return float(np.max(cycle_frequencies(time, vd, start, stop)[1]))

    figures = {
        "f_before_ghz": lambda: 1e-9 * frequency(time, vd, up - window, up),
        "f_up_ghz": lambda: 1e-9 * frequency(time, vd, down - window, down),
        "f_down_ghz": lambda: 1e-9 * frequency(time, vd, end - window, end),
        "f_fastest_up_ghz": lambda: 1e-9 * fastest(up, down),
        "f_fastest_down_ghz": lambda: 1e-9 * fastest(down, end),
        "amp_before_v": lambda: settled_amplitude(times, peaks, window, up),
        "amp_min_up_v": lambda: lowest(up, down),
        "amp_min_down_v": lambda: lowest(down, end),
        "amp_min_v": lambda: min(lowest(up, down), lowest(down, end)),
        "amp_max_v": lambda: float(np.max(peaks[(times > up) & (times < end)])),
        "clk_per_tank": lambda: clock_per_tank(time, vd, clock, 0.1 * vdd, 0.9 * vdd, up - window, end),
    }
    failed = print_figures(figures)
    if failed:
        raise MeasureError("; ".join(failed))


def finestep(args, vdd):
    table = read_table(args.data, ["vd", "clk"])
    time, vd, clock = table["time"], table["vd"], table["clk"]
    lead, dwell, steps = args.lead_ns * 1e-9, args.dwell_ns * 1e-9, args.steps
    end = lead + steps * dwell
    window = args.window_ns * 1e-9
    if time[-1] < end * 0.999:
        raise MeasureError("the run ends before the last step has its dwell")
    times, peaks = half_cycle_peaks(time, vd)
    inside = (times > lead - window) & (times < end)
    if np.count_nonzero(inside) < 8:
        raise MeasureError("too few tank peaks while the fine code steps")
    figures = {
        "f_start_ghz": lambda: 1e-9 * frequency(time, vd, lead - window, lead),
        "f_end_ghz": lambda: 1e-9 * frequency(time, vd, end - window, end),
        "amp_before_v": lambda: settled_amplitude(times, peaks, window, lead),
        "amp_min_v": lambda: float(np.min(peaks[inside])),
        "amp_max_v": lambda: float(np.max(peaks[inside])),
        "clk_per_tank": lambda: clock_per_tank(time, vd, clock, 0.1 * vdd, 0.9 * vdd, lead - window, end),
    }
    failed = print_figures(figures)
    if failed:
        raise MeasureError("; ".join(failed))


def average_over_cycles(time, value, clock, low, high, start, stop):
    """Mean of value over the whole full-swing clock cycles in the window."""
    edges = full_swing_edges(time, clock, low, high)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} full-swing clock edges in the window")
    inside = (time >= edges[0]) & (time <= edges[-1])
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def prescaler(args, vdd):
    failed = []
    for case in args.cases:
        path = args.data.format(case=case)
        table = read_table(path, ["vd", "clkdiv", "ipre"])
        if case == args.cases[0]:
            before = table["time"] < args.enable_ns * 1e-9
            if np.count_nonzero(before) < 10:
                raise MeasureError(f"{path}: too few samples before enable")
            print(f"idd_off_na = {1e9 * float(np.mean(table['ipre'][before])):.4g}")
        time, vd, clock = table["time"], table["vd"], table["clkdiv"]
        start, stop = args.start_ns * 1e-9, time[-1]

        def ratio():
            divided = divided_clock_per_tank(time, vd, clock, 0.1 * vdd, 0.9 * vdd, start, stop)
            if divided == 0:
                raise MeasureError("no full-swing CLKDIV cycles in the window")
            return 16 / divided

        figures = {
            f"ratio_{case}": ratio,
            f"clkdiv_first_ns_{case}": lambda: 1e9 * clock_start(time, clock, 0.1 * vdd, 0.9 * vdd, 0.0),
            f"idd_ua_{case}": lambda: 1e6 * average_over_cycles(time, table["ipre"], clock, 0.1 * vdd, 0.9 * vdd,
                                                                start, stop),
        }
        failed += print_figures(figures)
    if failed:
        raise MeasureError("; ".join(failed))


def cycle_admittance(time, voltage, current, frequency, start, count, points=256):
    """Admittance current/voltage at frequency over each of count whole cycles from start.

    Both waveforms are resampled on a uniform grid and demodulated over each cycle, so the result
    holds the capacitance (imaginary part over omega) and the conductance (real part) of that cycle.
    """
    period = 1.0 / frequency
    if start < time[0] or start + count * period > time[-1] * (1 + 1e-9):
        raise MeasureError(f"{count} cycles from {start:.4g} s do not fit in the run")
    result = []
    for cycle in range(count):
        grid = start + cycle * period + (np.arange(points) + 0.5) * period / points
        phasor = np.exp(-2j * np.pi * frequency * grid)
        volts = np.mean(np.interp(grid, time, voltage) * phasor)
        amps = np.mean(np.interp(grid, time, current) * phasor)
        if abs(volts) < 1e-6:
            raise MeasureError(f"no drive at {frequency:.4g} Hz in the cycle from {grid[0]:.4g} s")
        result.append(amps / volts)
    return np.array(result)


def settle_cycles(admittance, frequency, final, band):
    """Cycles after which every capacitance stays within band of final (farads)."""
    capacitance = admittance.imag / (2 * np.pi * frequency)
    outside = np.nonzero(np.abs(capacitance - final) > band)[0]
    if outside.size == 0:
        return 0
    if outside[-1] + 1 >= capacitance.size:
        raise MeasureError("the capacitance is still outside the band at the end of the run")
    return int(outside[-1] + 1)


def positive(value, name):
    if not value > 0:
        raise MeasureError(f"{name} is {value:.4g}, not positive")
    return float(value)


def unit_step(args, vdd):
    """One fine unit turned on and off while driven: settling in tank cycles, loss, plate levels and the VPLATE dip."""
    table = read_table(args.data, ["vd", "id", "cm", "vplate"])
    time, vd, current = table["time"], table["vd"], table["id"]
    frequency = args.freq_ghz * 1e9
    period = 1.0 / frequency
    on, off, end = (value * 1e-9 for value in (args.on_ns, args.off_ns, args.end_ns))
    if time[-1] < end * 0.999:
        raise MeasureError("the run ends before the unit has settled")
    window = args.window_cycles

    def settled(stop):
        return cycle_admittance(time, vd, current, frequency, stop - window * period, window)

    on_value = float(np.mean(settled(off).imag)) / (2 * np.pi * frequency)
    last = settled(end)
    off_value = float(np.mean(last.imag)) / (2 * np.pi * frequency)
    step = on_value - off_value
    if step <= 0:
        raise MeasureError(f"the unit adds {1e15 * step:.3f} fF when on")
    band = args.band * step
    rising = cycle_admittance(time, vd, current, frequency, on, int(round((off - on) / period)) - 1)
    falling = cycle_admittance(time, vd, current, frequency, off, int(round((end - off) / period)) - 1)
    before = (time >= off - window * period) & (time <= off)
    after = time >= off
    figures = {
        "c_off_ff": lambda: 1e15 * off_value,
        "c_on_ff": lambda: 1e15 * on_value,
        "on_cycles": lambda: settle_cycles(rising, frequency, on_value, band),
        "off_cycles": lambda: settle_cycles(falling, frequency, off_value, band),
        "r_min_kohm": lambda: 1e-3 / positive(np.max(falling.real), "conductance after turn-off"),
        "r_off_kohm": lambda: 1e-3 / positive(np.mean(last.real), "settled conductance"),
        "plate_1ns_v": lambda: float(np.interp(off + 1e-9, time, table["cm"])),
        "plate_end_v": lambda: float(np.mean(table["cm"][time >= end - window * period])),
        "vplate_dip_mv": lambda: 1e3 * (float(np.mean(table["vplate"][before])) - float(np.min(table["vplate"][after]))),
    }
    failed = print_figures(figures)
    if failed:
        raise MeasureError("; ".join(failed))


def excursions(time, value, low, high):
    """Pulses of a logic signal: each stretch above low, as (start, stop, peak), and each stretch below
    high, as (start, stop, trough)."""
    pulses = []
    for above in (True, False):
        inside = value > low if above else value < high
        edges = np.nonzero(inside[1:] != inside[:-1])[0] + 1
        bounds = np.concatenate(([0], edges, [value.size]))
        for first, last in zip(bounds[:-1], bounds[1:]):
            if inside[first]:
                segment = value[first:last]
                extreme = np.max(segment) if above else np.min(segment)
                pulses.append((above, time[first], time[last - 1], float(extreme)))
    return pulses


def partial_pulses(time, value, low, high, start, stop):
    """Pulses that start inside the window and never reach the far level: highs below high, lows above low."""
    count = 0
    for above, first, _, extreme in excursions(time, value, low, high):
        if start <= first <= stop and (extreme < high if above else extreme > low):
            count += 1
    return count


def pulses_after(time, value, low, high, start, stop):
    """Pulses above low that start inside the window, full or partial."""
    return sum(1 for above, first, _, _ in excursions(time, value, low, high) if above and start <= first <= stop)


def envelope_below(times, peaks, level, start, stop):
    """Time after start from which every tank peak up to stop stays below level."""
    inside = (times > start) & (times < stop)
    times, peaks = times[inside], peaks[inside]
    if times.size < 2:
        raise MeasureError("too few tank peaks after the stop")
    above = np.nonzero(peaks >= level)[0]
    if above.size == 0:
        return float(start)
    if above[-1] + 1 >= times.size:
        raise MeasureError(f"the swing is still above {level:.3g} V when the window ends")
    return float(times[above[-1] + 1])


def level_settles_high(time, value, level, start):
    """Time after start from which value stays above level. A value that ends at or below level gives the end
    of the run, a lower bound, so a deck that runs longer than a row's limit fails that row."""
    after = time >= start
    time, value = time[after], value[after]
    if value[-1] <= level:
        return float(time[-1])
    below = np.nonzero(value <= level)[0]
    if below.size == 0:
        return float(start)
    last = below[-1]
    return float(time[last] + (level - value[last]) * (time[last + 1] - time[last]) / (value[last + 1] - value[last]))


def tankstop(args, vdd):
    table = read_table(args.data, ["vd", "clk", "clkdiv", "noclk", "v(ready)"] + FINE_COLUMNS)
    time, vd = table["time"], table["vd"]
    stop, restart = args.stop_ns * 1e-9, args.return_ns * 1e-9
    if time[-1] < restart:
        raise MeasureError("the run ends before VREF returns")
    times, peaks = half_cycle_peaks(time, vd)
    low, high = 0.1 * vdd, 0.9 * vdd

    def noclk_edge(direction, start, end, failure):
        edges = crossings(time, table["noclk"], vdd / 2, direction)
        edges = edges[(edges > start) & (edges < end)]
        if edges.size == 0:
            raise MeasureError(failure)
        return float(edges[0])

    noclk_rise = lambda: noclk_edge(+1, stop, restart, "NOCLK does not rise while the tank is stopped")
    noclk_fall = lambda: noclk_edge(-1, restart, np.inf, "NOCLK does not fall after VREF returns")

    below_threshold = lambda: envelope_below(times, peaks, args.threshold_v, stop, restart)
    below_floor = lambda: envelope_below(times, peaks, args.floor_v, stop, restart)

    def ready_fall():
        if np.interp(stop, time, table["v(ready)"]) < vdd / 2:
            raise MeasureError("READY is low when the tank is stopped")
        falls = crossings(time, table["v(ready)"], vdd / 2, -1)
        falls = falls[(falls > stop) & (falls < restart)]
        if falls.size == 0:
            raise MeasureError("READY does not fall while the tank is stopped")
        return float(falls[0])

    def reset_code():
        """Time after the stop from which every T output stays low until VREF returns."""
        inside = (time > stop) & (time < restart)
        high = np.any(np.array([table[column][inside] > vdd / 2 for column in FINE_COLUMNS]), axis=0)
        if not np.any(high):
            raise MeasureError("T is already at its reset code when the tank is stopped")
        if high[-1]:
            raise MeasureError("T does not return to its reset code while the tank is stopped")
        return float(time[inside][np.nonzero(high)[0][-1] + 1])
    figures = {
        "stop_ns": lambda: 1e9 * (below_floor() - stop),
        "noclk_after_stop_ns": lambda: 1e9 * (noclk_rise() - below_floor()),
        "partial_pulses": lambda: partial_pulses(time, table["clkdiv"], low, high, below_threshold(), restart),
        "clk_partial_pulses": lambda: partial_pulses(time, table["clk"], low, high, below_threshold(), restart),
        "clkdiv_pulses_stopped": lambda: pulses_after(time, table["clkdiv"], low, high, below_floor(), restart),
        "clk_pulses_stopped": lambda: pulses_after(time, table["clk"], low, high, below_floor(), restart),
        "noclk_fall_ns": lambda: 1e9 * (noclk_fall() - restart),
        "ready_after_stop_ns": lambda: 1e9 * (ready_fall() - below_floor()),
        "t_reset_after_stop_ns": lambda: 1e9 * (reset_code() - below_floor()),
    }
    failed = print_figures(figures)
    if failed:
        raise MeasureError("; ".join(failed))


def fine_words(table, at, vdd):
    """The fine units' logic levels at the given times, one row a time; a word that is not a thermometer
    code (unit k on with unit k - 1 off) raises."""
    words = np.array([np.interp(at, table["time"], table[column]) > vdd / 2 for column in FINE_COLUMNS]).T
    broken = np.nonzero(np.any(words[:, 1:] & ~words[:, :-1], axis=1))[0]
    if broken.size:
        raise MeasureError(f"T is not a thermometer code at {at[broken[0]]:.4g} s")
    return words


def turns(codes):
    """Reversals of a code sequence, repeats left out."""
    moves = np.diff(codes)
    moves = np.sign(moves[moves != 0])
    return int(np.count_nonzero(moves[1:] != moves[:-1]))


def sscstep(args, vdd):
    table = read_table(args.data, ["vd", "v(clk)", "v(clkdiv)", "v(ready)"] + FINE_COLUMNS)
    time, vd = table["time"], table["vd"]
    rises = crossings(time, table["v(ready)"], vdd / 2, +1)
    if rises.size == 0:
        raise MeasureError("READY never rises")
    ready = float(rises[0])
    if np.any(crossings(time, table["v(ready)"], vdd / 2, -1) > ready):
        raise MeasureError("READY falls after it has risen")

    # the code midway between CLKDIV rising edges from READY on
    edges = crossings(time, table["v(clkdiv)"], vdd / 2, +1)
    edges = edges[edges >= ready]
    if edges.size < 3:
        raise MeasureError("too few CLKDIV edges after READY")
    words = fine_words(table, (edges[:-1] + edges[1:]) / 2, vdd)
    codes = words.sum(axis=1)
    times, peaks = half_cycle_peaks(time, vd)
    after = times > ready
    if np.count_nonzero(after) < 8:
        raise MeasureError("too few tank peaks after READY")
    figures = {
        "ready_ns": lambda: 1e9 * ready,
        "amp_min_v": lambda: float(np.min(peaks[after])),
        "amp_max_v": lambda: float(np.max(peaks[after])),
        "clk_per_tank": lambda: clock_per_tank(time, vd, table["v(clk)"], 0.1 * vdd, 0.9 * vdd, ready, time[-1]),
        "bits_per_edge": lambda: int(np.max(np.count_nonzero(words[1:] != words[:-1], axis=1))),
        "code_min": lambda: int(codes.min()),
        "code_max": lambda: int(codes.max()),
        "turns": lambda: turns(codes),
    }
    failed = print_figures(figures)
    if failed:
        raise MeasureError("; ".join(failed))


def biasloss(args, vdd):
    table = read_table(args.data, ["vd", "clk", "noclk"])
    time, vd = table["time"], table["vd"]
    # a run with the bias missing from the start counts from time zero
    loss = 0.0 if args.missing else args.loss_ns * 1e-9
    after = time >= loss
    if np.count_nonzero(after) < 10:
        raise MeasureError("the run ends at the loss")
    noclk = lambda: level_settles_high(time, table["noclk"], vdd / 2, loss)
    figures = {
        "swing_after_loss_v": lambda: float(np.max(np.abs(vd[after]))),
        "noclk_after_loss_ns": lambda: 1e9 * (noclk() - loss),
        "clk_pulses_after_noclk": lambda: pulses_after(time, table["clk"], 0.1 * vdd, 0.9 * vdd, noclk() + 1e-12, time[-1]),
        "swing_end_v": lambda: float(np.max(np.abs(vd[time >= time[-1] - args.window_ns * 1e-9]))),
    }
    failed = print_figures(figures)
    if failed:
        raise MeasureError("; ".join(failed))


def main(argv=None):
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="bench", required=True)
    one = sub.add_parser("startup")
    one.add_argument("--data", default="startup.dat")
    one.add_argument("--enable-ns", type=float, default=5.0)
    one.add_argument("--window-ns", type=float, default=30.0)
    one.add_argument("--divided-window-ns", type=float, default=60.0)
    two = sub.add_parser("sweep")
    two.add_argument("--data", default="sweep.dat")
    two.add_argument("--lead-ns", type=float, required=True)
    two.add_argument("--dwell-ns", type=float, required=True)
    two.add_argument("--window-ns", type=float, required=True)
    two.add_argument("--codes", type=int, default=16)
    for name, window in (("refstep", 30.0), ("codestep", 20.0)):
        steps = sub.add_parser(name)
        steps.add_argument("--data", default=f"{name}.dat")
        steps.add_argument("--up-ns", type=float, required=True)
        steps.add_argument("--down-ns", type=float, required=True)
        steps.add_argument("--end-ns", type=float, required=True)
        steps.add_argument("--window-ns", type=float, default=window)
        if name == "refstep":
            steps.add_argument("--smooth", type=int, default=4)
    fine = sub.add_parser("finestep")
    fine.add_argument("--data", default="finestep.dat")
    fine.add_argument("--lead-ns", type=float, required=True)
    fine.add_argument("--dwell-ns", type=float, required=True)
    fine.add_argument("--steps", type=int, required=True)
    fine.add_argument("--window-ns", type=float, default=20.0)
    divider = sub.add_parser("prescaler")
    divider.add_argument("--data", default="prescaler_{case}.dat")
    divider.add_argument("--start-ns", type=float, default=60.0)
    divider.add_argument("--enable-ns", type=float, default=5.0)
    divider.add_argument("--cases", nargs="+", default=["1g6", "2g5", "powerup"])
    unit = sub.add_parser("finetran")
    unit.add_argument("--data", default="finetran.dat")
    unit.add_argument("--on-ns", type=float, required=True)
    unit.add_argument("--off-ns", type=float, required=True)
    unit.add_argument("--end-ns", type=float, required=True)
    unit.add_argument("--freq-ghz", type=float, default=2.0)
    unit.add_argument("--window-cycles", type=int, default=4)
    unit.add_argument("--band", type=float, default=0.05)
    stopped = sub.add_parser("tankstop")
    stopped.add_argument("--data", default="tankstop.dat")
    stopped.add_argument("--stop-ns", type=float, required=True)
    stopped.add_argument("--return-ns", type=float, required=True)
    stopped.add_argument("--threshold-v", type=float, required=True)
    stopped.add_argument("--floor-v", type=float, default=0.1)
    spread = sub.add_parser("sscstep")
    spread.add_argument("--data", default="sscstep.dat")
    lost = sub.add_parser("biasloss")
    lost.add_argument("--data", default="biasloss.dat")
    lost.add_argument("--loss-ns", type=float, required=True)
    lost.add_argument("--window-ns", type=float, default=20.0)
    lost.add_argument("--missing", type=float, default=float(os.environ.get("SIGNOFF_MISSING", "0")))
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        args.data = os.path.join(folder, args.data)
    if "SIGNOFF_VDD" not in os.environ:
        print("measure: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        benches = {"startup": startup, "sweep": sweep, "refstep": refstep, "codestep": codestep, "finestep": finestep,
                   "prescaler": prescaler, "finetran": unit_step, "tankstop": tankstop, "sscstep": sscstep,
                   "biasloss": biasloss}
        benches[args.bench](args, vdd)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
