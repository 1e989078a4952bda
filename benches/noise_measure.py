"""Jitter estimate arithmetic"""
import math
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    pass


def _vector(values, name, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise NoiseError(f"{name}: needs {minimum} values or more in one row")
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{name}: values are not all finite")
    return values


# Impulse sensitivity from phase steps

def kick_steps(kicked, reference, kicks, width, settle, guard=50e-12):
    """Phase of each kick in the cycle (0 to 1) and the phase step it caused in radians, advance positive.

    kicked and reference are the rising crossings of a run with the kicks and of the same run without them. Their
    difference is flat between kicks once a kick has settled, so each step is the mean difference after the kick
    less the mean before it. The reference run's own disturbances (the divider's edges, drift) cancel.
    """
    kicked = _vector(kicked, "kicked crossings", 6)
    reference = _vector(reference, "reference crossings", 6)
    kicks = _vector(kicks, "kicks")
    if np.any(np.diff(kicked) <= 0) or np.any(np.diff(reference) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("crossings and kicks must increase")
    if not (width > 0 and settle > width and guard >= 0):
        raise NoiseError("the settling time must be longer than the kick")
    period = float(np.median(np.diff(reference)))
    count = min(kicked.size, reference.size)
    if abs(kicked.size - reference.size) > 1 or abs(kicked[0] - reference[0]) > period / 4:
        raise NoiseError("the kicked and reference runs do not cross in step")
    times, delta = reference[:count], kicked[:count] - reference[:count]
    if np.max(np.abs(delta)) > period / 4:
        raise NoiseError("a kick moved the phase by more than a quarter cycle, so the kicks are not small")
    bounds = np.concatenate([[times[0] - guard], kicks, [times[-1] + guard]])
    phases, steps = [], []
    for index, kick in enumerate(kicks):
        start = bounds[index] + settle if index else bounds[0]
        before = delta[(times > start) & (times < kick - guard)]
        after = delta[(times > kick + settle) & (times < bounds[index + 2] - guard)]
        if before.size < 2 or after.size < 2:
            raise NoiseError(f"kick {index} at {kick * 1e9:.3f} ns has fewer than two settled crossings on a side")
        last = times[times < kick][-1]
        phases.append(((kick + width / 2 - last) / period) % 1.0)
        steps.append(-2 * np.pi * (np.mean(after) - np.mean(before)) / period)
    return np.array(phases), np.array(steps)


def periodic_interp(phases, values, at):
    """Linear interpolation over one cycle that wraps from the last phase to the first."""
    phases = _vector(phases, "phases", 3)
    values = _vector(values, "values", 3)
    if phases.shape != values.shape:
        raise NoiseError("phases and values differ in length")
    if np.any(phases < 0) or np.any(phases >= 1) or np.unique(phases).size != phases.size:
        raise NoiseError("phases must be distinct and lie in 0 to 1 cycles")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    wrapped = np.concatenate([[phases[-1] - 1], phases, [phases[0] + 1]])
    return np.interp(np.asarray(at, dtype=float) % 1.0, wrapped, np.concatenate([[values[-1]], values, [values[0]]]))


def dc_and_rms(samples):
    """Mean and root mean square of a function sampled evenly over one cycle."""
    samples = _vector(samples, "samples", 2)
    return float(np.mean(samples)), float(np.sqrt(np.mean(samples ** 2)))


# Phase noise of a cyclostationary source

def oscillator_phase_noise(frequency, sensitivity, white, flicker):
    """One-sided phase noise S_phi in rad^2/Hz at each offset, from a source sampled at phases over one cycle.

    sensitivity is the phase step per unit charge (rad/C) at each phase, white the source's white current density
    (A^2/Hz) at each phase, and flicker its excess density (A^2/Hz) with shape (phases, offsets). White noise folds
    from every harmonic and takes the mean of sensitivity squared times density. Flicker is slow, so it takes the
    square of the mean of sensitivity times its amplitude.
    """
    frequency = _vector(frequency, "frequency")
    sensitivity = _vector(sensitivity, "sensitivity", 2)
    white = _vector(white, "white density", 2)
    flicker = np.asarray(flicker, dtype=float)
    if white.shape != sensitivity.shape or flicker.shape != (sensitivity.size, frequency.size):
        raise NoiseError("sensitivity, white and flicker do not match in phases or offsets")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(flicker)) or np.any(frequency <= 0):
        raise NoiseError("densities must be finite and not negative, offsets positive")
    white_part = np.mean(sensitivity ** 2 * white)
    flicker_part = np.mean(sensitivity[:, None] * np.sqrt(flicker), axis=0) ** 2
    return (white_part + flicker_part) / (2 * np.pi * frequency) ** 2


def split_flicker(frequency, density, white_above):
    """White level (mean density above white_above) and the excess at each frequency, clipped at zero."""
    frequency = _vector(frequency, "frequency", 2)
    density = np.asarray(density, dtype=float)
    if density.shape[-1] != frequency.size or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("density does not match the frequencies or is not a finite, positive density")
    high = frequency >= white_above
    if not np.any(high):
        raise NoiseError(f"no frequency at or above {white_above:.3e} Hz for the white level")
    white = np.mean(density[..., high], axis=-1)
    return white, np.clip(density - np.asarray(white)[..., None], 0, None)


def gated_density(white, flicker, duty):
    """Density of a source switched on for a share of each reference cycle, at offsets far below that rate.

    White noise keeps the duty's share of its power, and flicker, which stays still while it is gated, the square.
    """
    if not 0 <= duty <= 1:
        raise NoiseError(f"duty {duty} outside 0 to 1")
    return duty * np.asarray(white, dtype=float) + duty ** 2 * np.asarray(flicker, dtype=float)


def edge_timing_density(white_input, flicker_input, slew, bandwidth, rate):
    """One-sided edge timing density in s^2/Hz from a stage's input-referred noise (V^2/Hz) at its switching point.

    Each edge samples the white noise over the edge's bandwidth, which gives independent edges at `rate`. Flicker
    moves every edge alike and passes as density over slew squared.
    """
    if not (slew > 0 and bandwidth > 0 and rate > 0):
        raise NoiseError("slew, bandwidth and edge rate must be positive")
    sigma_squared = white_input * bandwidth / slew ** 2
    return 2 * sigma_squared / rate + np.asarray(flicker_input, dtype=float) / slew ** 2


# Loop transfers and integration

def loop_transfers(loop, frequency):
    """Jitter transfer H from reference timing to output timing, and 1 - H from oscillator timing to output."""
    gain = loop.open_loop(frequency)
    return gain / (1 + gain), 1 / (1 + gain)


def integrate(frequency, density, low, high):
    """Integral of a density from low to high, each interval taken as a power law between its points."""
    frequency = _vector(frequency, "frequency", 2)
    density = _vector(density, "density", 2)
    if frequency.shape != density.shape or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("frequencies must be positive and increasing, one density at each")
    if np.any(density < 0):
        raise NoiseError("a density is negative")
    if not (frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9)):
        raise NoiseError(f"band {low:.3e} to {high:.3e} Hz outside the grid")
    grid = np.unique(np.concatenate([[low, min(high, frequency[-1])], frequency[(frequency > low) & (frequency < high)]]))
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    total = 0.0
    for (f1, f2), (s1, s2) in zip(zip(grid[:-1], grid[1:]), zip(values[:-1], values[1:])):
        if s1 <= 1e-299 or s2 <= 1e-299:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(frequency, timing_density, low, high):
    """RMS jitter in seconds from a one-sided timing density in s^2/Hz."""
    return math.sqrt(integrate(frequency, timing_density, low, high))


def shares(variances):
    """Each source's share of the total variance in percent."""
    if not variances:
        raise NoiseError("no sources")
    for name, value in variances.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise NoiseError(f"source {name}: variance {value!r} is not a finite, positive number")
    total = sum(variances.values())
    if total <= 0:
        raise NoiseError("every source is zero")
    return {name: 100.0 * value / total for name, value in variances.items()}


def largest(variances):
    """Name of the source with the largest variance."""
    shares(variances)
    return max(variances, key=lambda name: variances[name])


# Modulator quantisation

def quantisation_timing(ratios, oscillator_frequency):
    """Divider edge timing error of each reference cycle, from the ratio sequence, less its mean."""
    ratios = _vector(ratios, "ratios", 2)
    if not oscillator_frequency > 0:
        raise NoiseError("oscillator frequency must be positive")
    error = np.cumsum(ratios - np.mean(ratios)) / oscillator_frequency
    return error - np.mean(error)


def line_jitter(sequence, rate, transfer, low, high):
    """RMS of a periodic timing sequence after a transfer, over the lines from low to high.

    The sequence holds whole periods. transfer(f) gives the complex transfer at each line.
    """
    sequence = _vector(sequence, "sequence", 4)
    spectrum = np.fft.rfft(sequence) / sequence.size
    frequency = np.fft.rfftfreq(sequence.size, 1 / rate)
    power = 2 * np.abs(spectrum) ** 2
    if sequence.size % 2 == 0:
        power[-1] /= 2
    inside = (frequency >= low) & (frequency <= high)
    if not np.any(inside):
        return 0.0
    return float(math.sqrt(np.sum(power[inside] * np.abs(transfer(frequency[inside])) ** 2)))


# ngspice ASCII raw files

def read_ascii_raw(path):
    """Vectors of the first plot of an ngspice ASCII raw file, real parts of complex values."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ngspice ASCII raw file") from None
    numbers = []
    for line in lines[values_at:]:
        if line.startswith(("Title:", "Plotname:")):
            break
        words = line.split()
        # A point's first line starts with its index
        if len(words) == 2 and words[0].isdigit():
            words = words[1:]
        for word in words:
            try:
                numbers.append(float(word.split(",")[0]))
            except ValueError:
                raise NoiseError(f"{path}: unreadable value {word!r}") from None
    if len(numbers) < count * points or points < 1:
        raise NoiseError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    data = np.array(numbers[:count * points]).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: values are not all finite")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


COMPONENT = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(thermal|1overf))$")


def device_densities(vectors, prefix="onoise"):
    """Output noise density (V^2/Hz) of each device in a noise plot, its components summed by ngspice."""
    found = {}
    for name, values in vectors.items():
        if name.startswith(prefix) and name != f"{prefix}_spectrum" and not COMPONENT.search(name):
            found[name[len(prefix):].lstrip("._")] = np.asarray(values, dtype=float) ** 2
    if not found:
        raise NoiseError("the noise plot holds no device contributions")
    return found


def group_densities(densities, patterns):
    """Sum of the device densities in each group, a device going to the first group whose pattern it matches."""
    groups = {name: 0.0 for name in patterns}
    for device, density in densities.items():
        matches = [name for name, pattern in patterns.items() if re.search(pattern, device)]
        if not matches:
            raise NoiseError(f"device {device} falls in no group")
        groups[matches[0]] = groups[matches[0]] + density
    return groups
