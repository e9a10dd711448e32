import math
import os
import sys

import numpy


class SpectrumError(RuntimeError):
    pass


def load(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise SpectrumError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise SpectrumError(f"{path} holds no waveform")
    names, rows = lines[0], lines[1:]
    try:
        data = numpy.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise SpectrumError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SpectrumError(f"{path}: rows do not match the header {names}")
    return {name: data[:, column] for column, name in enumerate(names)}


def harmonics(time, signal, frequency, start, periods, count=5, points_per_period=400):
    """Complex amplitudes of harmonics 1..count over whole periods from start."""
    stop = start + periods / frequency
    if time[0] > start + 1e-12 or time[-1] < stop - 1e-12:
        raise SpectrumError(f"waveform covers {time[0]:.3e} to {time[-1]:.3e} s, window is {start:.3e} to {stop:.3e} s")
    points = periods * points_per_period
    grid = start + numpy.arange(points) / (points_per_period * frequency)
    samples = numpy.interp(grid, time, signal)
    phase = 2 * math.pi * frequency * (grid - start)
    return [2 * numpy.mean(samples * numpy.exp(-1j * k * phase)) for k in range(1, count + 1)]


def thd_dbc(amplitudes):
    fundamental = abs(amplitudes[0])
    if fundamental == 0:
        raise SpectrumError("no fundamental")
    rest = math.sqrt(sum(abs(value) ** 2 for value in amplitudes[1:]))
    return 20 * math.log10(max(rest, 1e-30) / fundamental)


def rejection_db(clean, disturbed):
    """Fundamental over the change the disturbance made to it."""
    change = abs(disturbed - clean)
    return 20 * math.log10(abs(clean) / max(change, 1e-30))


def thd_main(path, amplitude, frequency, start, periods):
    data = load(path)
    tones = harmonics(data["time"], data["iout"], frequency, start, periods)
    print(f"gain_db = {20 * math.log10(abs(tones[0]) / amplitude):.4f}")
    print(f"thd_dbc = {thd_dbc(tones):.3f}")


def ripple_main(path, frequency, clean_start, disturbed_start, periods):
    data = load(path)
    clean = harmonics(data["time"], data["iout"], frequency, clean_start, periods, count=1)[0]
    disturbed = harmonics(data["time"], data["iout"], frequency, disturbed_start, periods, count=1)[0]
    print(f"output_ua = {abs(clean) * 1e6:.4f}")
    print(f"ripple_ua = {abs(disturbed - clean) * 1e6:.5f}")
    print(f"rejection_db = {rejection_db(clean, disturbed):.3f}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if sys.argv[1:2] == ["thd"]:
            thd_main(os.path.join(folder, "thd.dat"), 20e-6, 1e6, 9.5e-6, 2)
        elif sys.argv[1:2] == ["ripple"]:
            ripple_main(os.path.join(folder, "ripple.dat"), 1e6, 9.5e-6, 12.5e-6, 2)
        else:
            raise SpectrumError("usage: spectrum.py thd|ripple")
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        sys.exit(1)
