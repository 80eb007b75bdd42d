"""Step settling extractor"""

import argparse
import math
import sys

import numpy as np

from ascwd import rawfile


def find_edges(time, stimulus, threshold):
    """The steps of a stepped stimulus that move it by more than threshold, as (time of the 50% crossing, sign)."""
    time, stimulus = np.asarray(time, float), np.asarray(stimulus, float)
    slope_floor = 1e-6 * threshold
    edges, level, index, last = [], stimulus[0], 1, len(stimulus) - 1
    while index <= last:
        if abs(stimulus[index] - level) <= threshold:
            index += 1
            continue
        sign = 1 if stimulus[index] > level else -1

        # walk back to the foot of the ramp and on to its top
        start = index - 1
        while start > 0 and (stimulus[start] - stimulus[start - 1]) * sign > slope_floor:
            start -= 1
        stop = index
        while stop < last and (stimulus[stop + 1] - stimulus[stop]) * sign > slope_floor:
            stop += 1
        if stop == last:
            raise ValueError(f"the stimulus is still moving at the end of the data ({time[-1] * 1e6:.3f} us)")

        # take the middle of the step by linear interpolation
        middle = (stimulus[start] + stimulus[stop]) / 2
        crossing = start + np.argmax((stimulus[start:stop + 1] - middle) * sign >= 0)
        edges.append((crossing_time(time, stimulus, crossing, middle), sign))
        level, index = stimulus[stop], stop + 1
    return edges


def crossing_time(time, values, after, level):
    """Where the segment ending at sample after reaches level."""
    if after == 0 or values[after] == values[after - 1]:
        return float(time[after])
    before = after - 1
    rise = values[after] - values[before]
    return float(time[before] + (level - values[before]) / rise * (time[after] - time[before]))


def window_mean(time, values, start, stop):
    """The time average of values from start to stop, linear between samples."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start * 1e6:.3f} to {stop * 1e6:.3f} us is not inside the data")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (stop - start))


def settling_time(time, output, t_edge, t_end, band_fraction, min_step=0.1, window=None):
    """Seconds from t_edge to the output's last exit from its settling band, in the hold that ends at t_end."""
    time, output = np.asarray(time, float), np.asarray(output, float)
    hold = t_end - t_edge
    if hold <= 0:
        raise ValueError(f"the hold from {t_edge * 1e6:.3f} us is empty")
    window = 0.05 * hold if window is None else window

    # measure the step
    final = window_mean(time, output, t_end - 0.05 * hold, t_end)
    initial = window_mean(time, output, t_edge - window, t_edge)
    step = abs(final - initial)
    if step < min_step:
        raise ValueError(f"the output moves only {step * 1e3:.3g} mV at {t_edge * 1e6:.3f} us, less than {min_step * 1e3:.3g} mV")
    band = band_fraction * step

    # find the last sample outside the band
    inside = (time > t_edge) & (time <= t_end)
    times = np.concatenate(([t_edge], time[inside]))
    values = np.concatenate(([np.interp(t_edge, time, output)], output[inside]))
    outside = np.flatnonzero(np.abs(values - final) > band)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(values) - 1:
        raise ValueError(f"the output is still outside the band at the end of the hold ({t_end * 1e6:.3f} us)")

    # interpolate the exit from the band
    limit = final + band * np.sign(values[last] - final)
    exit_time = crossing_time(times, values, last + 1, limit)
    return exit_time - t_edge


def worst(values):
    """The largest value and its index, the first of equal ones."""
    values = list(values)
    if not values:
        raise ValueError("no values to choose from")
    if any(math.isnan(value) for value in values):
        raise ValueError("a value is not a number")
    index = max(range(len(values)), key=lambda i: (values[i], -i))
    return values[index], index


def measure_file(path, stimulus_name, output_name, band, min_step):
    """The settling time of every edge in a raw file, in seconds."""
    variables = rawfile.read(path)
    time = rawfile.find(variables, "time")
    stimulus = rawfile.find(variables, stimulus_name)
    output = rawfile.find(variables, output_name)
    if np.iscomplexobj(time) or np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: the time vector is not a rising real scale")

    edges = find_edges(time, stimulus, min_step)
    if not edges:
        raise ValueError(f"{path}: {stimulus_name} has no step larger than {min_step:g} V")

    # bound each hold by the edges around it
    previous = [time[0]] + [t_edge for t_edge, _ in edges[:-1]]
    following = [t_edge for t_edge, _ in edges[1:]] + [time[-1]]

    results = []
    for number, ((t_edge, sign), t_before, t_end) in enumerate(zip(edges, previous, following), 1):
        # average the level before the edge over the end of the hold before it
        window = 0.05 * min(t_end - t_edge, t_edge - t_before)
        settle = settling_time(time, output, t_edge, t_end, band, min_step, window)
        direction = "rising" if sign > 0 else "falling"
        print(f"edge {number} {direction} at {t_edge * 1e6:.3f} us: {settle * 1e6:.3f} us", flush=True)
        results.append(settle)
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ascwd.settle", description="Settling time of each step in an ngspice raw file.")
    parser.add_argument("rawfiles", nargs="+", metavar="RAWFILE", help="raw file with time, the stimulus and the output")
    parser.add_argument("--stimulus", required=True, help="stepped source vector, v(node) or node")
    parser.add_argument("--output", required=True, help="output vector, v(node) or node")
    parser.add_argument("--band", type=float, default=0.001, help="settling band as a share of each step (default 0.001)")
    parser.add_argument("--min-step", type=float, default=0.1, help="smallest step in volts that counts, on the stimulus and on the output (default 0.1)")
    options = parser.parse_args(arguments)

    # take the worst edge of all the files
    results = []
    try:
        for path in options.rawfiles:
            if len(options.rawfiles) > 1:
                print(f"edges of {path}", flush=True)
            results += measure_file(path, options.stimulus, options.output, options.band, options.min_step)
    except (ValueError, OSError) as error:
        sys.exit(f"settle: error: {error}")
    value, _ = worst(results)
    print(f"settle_us = {value * 1e6:.6g}")


if __name__ == "__main__":
    main()
