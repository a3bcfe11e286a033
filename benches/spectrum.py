#!/usr/bin/env python3
"""Spectrum bench: the tank frequency at every fine code from small-signal runs at the corner, the
sequencer's code sequence from its RTL at the product dwell, and the peak power in a 1 MHz bandwidth
against the unmodulated line."""

import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic  # noqa: E402
import model  # noqa: E402

ROOT = os.getcwd()
UNITS = 30
COARSE = 8
FTRIM = 15
DEPTHS = {0: 0, 1: 4, 2: 8, 3: 15}
TANK_CYCLES_PER_CLOCK = 16
TRIANGLE_CLOCKS = 4032
PERIODS = 3
RBW_HZ = 1e6
RTL_SOURCES = ["rtl/trimseq.sv", "benches/trimseq_codes.sv"]


class SpectrumError(Exception):
    pass


def read_frequencies(path, units=UNITS):
    """Tank frequency in Hz at fine codes 0 to units, from lines 'CODE FREQUENCY_HZ'."""
    if not os.path.isfile(path):
        raise SpectrumError(f"{path}: no such file")
    frequencies = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2:
                raise SpectrumError(f"{path}:{number}: {len(fields)} fields, not CODE FREQUENCY_HZ")
            try:
                code, frequency = int(fields[0]), float(fields[1])
            except ValueError:
                raise SpectrumError(f"{path}:{number}: not a code and a number: {text}")
            if not 0 <= code <= units:
                raise SpectrumError(f"{path}:{number}: code {code} outside 0 to {units}")
            if code in frequencies:
                raise SpectrumError(f"{path}:{number}: code {code} given twice")
            if not math.isfinite(frequency) or frequency <= 0:
                raise SpectrumError(f"{path}:{number}: frequency {fields[1]} is not positive")
            frequencies[code] = frequency
    missing = [code for code in range(units + 1) if code not in frequencies]
    if missing:
        raise SpectrumError(f"{path}: no frequency for codes {', '.join(map(str, missing))}")
    return np.array([frequencies[code] for code in range(units + 1)])


def read_codes(path, units=UNITS):
    if not os.path.isfile(path):
        raise SpectrumError(f"{path}: no such file")
    with open(path) as handle:
        try:
            codes = np.array([int(line) for line in handle if line.strip()])
        except ValueError:
            raise SpectrumError(f"{path}: a line is not a fine code")
    if codes.size == 0 or codes.min() < 0 or codes.max() > units:
        raise SpectrumError(f"{path}: codes empty or outside 0 to {units}")
    return codes


def baseband(codes, frequencies, reference_hz, step_s=None):
    """The tank signal against a line at reference_hz, exp(j phase), sampled evenly.

    Each CLKDIV clock lasts 16 tank cycles at its code's frequency, and the phase against the reference
    moves linearly within it, so it is interpolated exactly between clock boundaries."""
    tank = frequencies[codes]
    duration = TANK_CYCLES_PER_CLOCK / tank
    boundaries = np.concatenate(([0.0], np.cumsum(duration)))
    phase = np.concatenate(([0.0], np.cumsum(2 * np.pi * (tank - reference_hz) * duration)))
    if step_s is None:
        step_s = float(np.min(duration)) / 2
    times = np.arange(0.0, boundaries[-1], step_s)
    return np.exp(1j * np.interp(times, boundaries, phase)), step_s


def peak_power(signal, step_s, rbw_hz=RBW_HZ):
    """Largest share of the signal's power in any band of width rbw_hz, and as (offset in Hz, share) the power
    in a band of rbw_hz about each frequency bin, through a Hann window. Bands at the record's ends are cut
    short, so they never exceed a whole band."""
    window = np.hanning(signal.size)
    power = np.abs(np.fft.fftshift(np.fft.fft(signal * window))) ** 2
    total = power.sum()
    if not total > 0:
        raise SpectrumError("the signal has no power")
    power /= total
    offsets = np.fft.fftshift(np.fft.fftfreq(signal.size, step_s))
    resolution = offsets[1] - offsets[0]
    width = int(round(rbw_hz / resolution))
    if width < 8:
        raise SpectrumError(f"the record resolves {resolution:.4g} Hz, too coarse for a {rbw_hz:.4g} Hz band")
    summed = np.concatenate(([0.0], np.cumsum(power)))
    low = np.clip(np.arange(power.size) - width // 2, 0, power.size)
    high = np.clip(np.arange(power.size) - width // 2 + width, 0, power.size)
    bands = summed[high] - summed[low]
    return float(bands.max()), offsets, bands


def tank_frequencies(folder):
    figures = model.simulate(os.path.join(folder, "finecodes"), "benches/finecodes.sp", {"coarse": COARSE})
    values = model.need(figures, [f"f_fine{code}" for code in range(UNITS + 1)], "finecodes")
    path = os.path.join(folder, "fine_frequencies.txt")
    with open(path, "w") as handle:
        handle.write(f"# tank frequency at coarse code {COARSE}, fine codes 0 to {UNITS}, written by benches/spectrum.py\n")
        for code, value in enumerate(values):
            handle.write(f"{code} {value:.9g}\n")
    return path


def rtl_codes(folder, ssc, clocks):
    binary = os.path.join(folder, "trimseq_codes.vvp")
    if not os.path.isfile(binary):
        result = subprocess.run(["iverilog", "-g2012", "-o", binary] + [os.path.join(ROOT, source) for source in RTL_SOURCES],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise SpectrumError(f"iverilog: {result.stderr.strip()}")
    path = os.path.join(folder, f"codes_ssc{ssc}.txt")
    result = subprocess.run(["vvp", "-n", binary, f"+ftrim={FTRIM}", f"+ssc={ssc}", f"+clocks={clocks}", f"+out={path}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise SpectrumError(f"trimseq_codes at SSC {ssc}: {(result.stdout + result.stderr).strip()}")
    codes = read_codes(path)
    if codes.size != clocks:
        raise SpectrumError(f"{path}: {codes.size} codes, not {clocks}")
    return codes


def triangle_rises(codes, depth):
    """Clock indices at which the code rises off the bottom, after checking the triangle's bounds."""
    low, high = FTRIM, FTRIM + depth
    if codes.min() != low or codes.max() != high:
        raise SpectrumError(f"codes span {codes.min()} to {codes.max()}, not {low} to {high}")
    rises = np.nonzero((codes[:-1] == low) & (codes[1:] == low + 1))[0] + 1
    if depth and rises.size < PERIODS:
        raise SpectrumError(f"only {rises.size} rises off the bottom in the record at depth {depth}")
    return rises


def write_spectrum(path, offsets, bands, rbw_hz=RBW_HZ):
    """Each band's power within 100 MHz of the reference, in dB of the whole signal, every tenth of a band."""
    keep = np.abs(offsets) <= 100e6
    step = max(1, int(round(0.1 * rbw_hz / (offsets[1] - offsets[0]))))
    with open(path, "w") as handle:
        handle.write("offset_mhz power_db\n")
        for offset, value in zip(offsets[keep][::step], bands[keep][::step]):
            handle.write(f"{offset / 1e6:.4f} {10 * math.log10(max(value, 1e-30)):.3f}\n")


def main(argv=None):
    folder = logic.run_folder(argv, "spectrum")
    if folder is None:
        return 2

    try:
        frequencies = read_frequencies(tank_frequencies(folder))
        steps = frequencies[:-1] - frequencies[1:]
        print(f"f_fine0_ghz = {frequencies[0] / 1e9:.6f}")
        print(f"f_ftrim_ghz = {frequencies[FTRIM] / 1e9:.6f}")
        print(f"f_fine30_ghz = {frequencies[UNITS] / 1e9:.6f}")
        print(f"step_min_mhz = {steps.min() / 1e6:.4f}")
        print(f"step_max_mhz = {steps.max() / 1e6:.4f}")
        clocks = PERIODS * TRIANGLE_CLOCKS + 64
        for ssc, depth in DEPTHS.items():
            codes = rtl_codes(folder, ssc, clocks)
            rises = triangle_rises(codes, depth)
            signal, step_s = baseband(codes, frequencies, frequencies[FTRIM])
            peak, offsets, bands = peak_power(signal, step_s)
            write_spectrum(os.path.join(folder, f"spectrum_ssc{ssc}.txt"), offsets, bands)
            print(f"reduction_db_ssc{ssc} = {-10 * math.log10(peak):.3f}")
            if depth:
                durations = TANK_CYCLES_PER_CLOCK / frequencies[codes]
                period = np.sum(durations[rises[0]:rises[-1]]) / (rises.size - 1)
                print(f"spread_khz_ssc{ssc} = {1e-3 / period:.3f}")
    except (SpectrumError, model.BenchError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
