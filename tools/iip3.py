#!/usr/bin/env python3
"""Two-tone IIP3 from an ngspice transient."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# This folder goes on the path, so that the file runs as a script and also imports as a module of tools.
sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import read_table  # noqa: E402

STEP_TOLERANCE = 0.01
FLOOR_MARGIN_DB = 20.0


def read_transient(path):
    """Return time, the output and the input pin voltage (None if absent) from a wrdata file.

    ngspice must write the file after `linearize` and with `set wr_singlescale` and
    `set wr_vecnames`, as `wrdata FILE v(out)` or `wrdata FILE v(out) v(in)`. The first
    vector is taken as the output and the second, if any, as the input pin.
    """
    header, data = read_table(path)
    if header[0] != "time":
        raise ValueError(f"{path} has no wrdata header starting with 'time' (set wr_vecnames)")
    if len(header) not in (2, 3):
        raise ValueError(f"{path} has the columns {' '.join(header)}, "
                         "not time, the output and optionally the input pin")
    if len(set(header)) != len(header):
        raise ValueError(f"{path} repeats a column (set wr_singlescale, real vectors only)")
    if len(data) < 2:
        raise ValueError(f"{path} holds fewer than two samples")
    pin = data[:, 2] if len(header) == 3 else None
    return data[:, 0], data[:, 1], pin


def uniform_step(time):
    """Return the time step, failing unless the steps are uniform."""
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(abs(np.diff(time) - step)) > STEP_TOLERANCE * step:
        raise ValueError("the time steps are not uniform (run linearize before wrdata)")
    return step


def window(time, step, start, stop, tones):
    """Return the slice of samples with start <= t < stop.

    The window must lie within the data and hold a whole number of periods of every
    tone, so that the DFT at each tone sees no leakage from the others.
    """
    slack = STEP_TOLERANCE * step
    if not time[0] - slack <= start < stop <= time[-1] + slack:
        raise ValueError(f"window {start:g} to {stop:g} s is not within the data, "
                         f"{time[0]:g} to {time[-1]:g} s")
    first = math.ceil((start - time[0]) / step - STEP_TOLERANCE)
    last = math.ceil((stop - time[0]) / step - STEP_TOLERANCE)
    length = (last - first) * step
    for frequency in tones:
        periods = length * frequency
        if abs(periods - round(periods)) > slack * frequency or round(periods) < 1:
            raise ValueError(f"window of {length:g} s holds {periods:.6g} periods of "
                             f"{frequency:g} Hz, not a whole number")
    return slice(first, last)


def amplitude(samples, step, frequency):
    """Return the amplitude of the tone at frequency, by a DFT at that frequency."""
    phase = 2 * np.pi * frequency * step * np.arange(len(samples))
    return 2 * abs(np.sum(samples * np.exp(-1j * phase))) / len(samples)


def noise_floor(samples, step, low, high, tones):
    """Return the median DFT bin amplitude from low to high, the tone bins left out."""
    bins = np.fft.rfftfreq(len(samples), step)
    amplitudes = 2 * abs(np.fft.rfft(samples)) / len(samples)
    keep = (bins >= low) & (bins <= high)
    for frequency in tones:
        keep &= abs(bins - frequency) > 0.5 / (len(samples) * step)
    if np.count_nonzero(keep) < 8:
        raise ValueError("the window is too short to estimate the noise floor")
    return np.median(amplitudes[keep])


def tones_above_floor(samples, step, tones, what):
    """Return the amplitudes of tones, failing for any within FLOOR_MARGIN_DB of the floor."""
    floor = noise_floor(samples, step, min(tones) / 2, 1.5 * max(tones), tones)
    found = [amplitude(samples, step, frequency) for frequency in tones]
    for frequency, value in zip(tones, found):
        if value <= floor * 10 ** (FLOOR_MARGIN_DB / 20):
            raise ValueError(f"the {what} tone at {frequency:g} Hz is not {FLOOR_MARGIN_DB:g} dB "
                             f"above the noise floor ({value:.3g} V against {floor:.3g} V)")
    return found


def iip3(time, output, f1, f2, pin_dbm, start, stop, pin=None):
    """Return IIP3 in dBm, IM3 in dBc and the gain in dB (None without the input pin).

    pin_dbm is the available power of a 50 ohm source, one value for equal tones or a
    pair for the f1 and the f2 tone: P = Vs^2 / (8 * 50) for a tone of EMF amplitude
    Vs. At the pin of a matched amplifier that tone has the amplitude Vs / 2.

    Each IM3 product is set against the adjacent fundamental, 2f1-f2 against f1 and
    2f2-f1 against f2, and so referred to the input. For y = a1 x + a3 x^3 the 2f1-f2
    product has the amplitude 3/4 a3 A1^2 A2 and 2f2-f1 has 3/4 a3 A1 A2^2, so the
    side's IIP3 is (2 P1 + P2 - P_IM3) / 2 or (P1 + 2 P2 - P_IM3) / 2 with the IM3
    power P_IM3 at the input. The lower IIP3 of the two sides is returned with its IM3.
    """
    p1_dbm, p2_dbm = np.broadcast_to(np.asarray(pin_dbm, dtype=float), 2)
    if not 0 < f1 < f2:
        raise ValueError(f"tones {f1:g} and {f2:g} Hz must be positive and rising")
    step = uniform_step(time)
    tones = [2 * f1 - f2, f1, f2, 2 * f2 - f1]
    if tones[0] <= 0 or tones[-1] >= 0.5 / step:
        raise ValueError(f"the IM3 products do not lie between 0 Hz and {0.5 / step:g} Hz")
    span = window(time, step, start, stop, [f1, f2])

    low_im3, fund1, fund2, high_im3 = tones_above_floor(output[span], step, tones, "output")
    low_dbc = 20 * math.log10(low_im3 / fund1)
    high_dbc = 20 * math.log10(high_im3 / fund2)

    # each product referred to the input through the gain of its adjacent tone
    low_in_dbm = p1_dbm + low_dbc
    high_in_dbm = p2_dbm + high_dbc
    sides = [((2 * p1_dbm + p2_dbm - low_in_dbm) / 2, low_dbc),
             ((p1_dbm + 2 * p2_dbm - high_in_dbm) / 2, high_dbc)]
    iip3_dbm, im3_dbc = min(sides)

    gain_db = None
    if pin is not None:
        (pin_fund1,) = tones_above_floor(pin[span], step, [f1], "input")
        gain_db = 20 * math.log10(fund1 / pin_fund1)
    return iip3_dbm, im3_dbc, gain_db


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file", help="wrdata file of time, the output and optionally the input pin")
    parser.add_argument("--f1", type=float, default=2.44e9, help="lower tone, Hz (2.44e9)")
    parser.add_argument("--f2", type=float, default=2.46e9, help="upper tone, Hz (2.46e9)")
    parser.add_argument("--pin-dbm", type=float, nargs="+", required=True, metavar="DBM",
                        help="available power of the 50 ohm source, one value per tone "
                             "or one for both, dBm")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window stop, s")
    args = parser.parse_args(argv)
    if len(args.pin_dbm) > 2:
        parser.error("--pin-dbm takes one power for both tones or one for each")

    try:
        time, output, pin = read_transient(args.file)
        iip3_dbm, im3_dbc, gain_db = iip3(time, output, args.f1, args.f2, args.pin_dbm,
                                          args.start, args.stop, pin)
    except (OSError, ValueError) as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1
    print(f"iip3_dbm = {iip3_dbm:.6g}")
    print(f"im3_dbc = {im3_dbc:.6g}")
    if gain_db is not None:
        print(f"gain_db = {gain_db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
