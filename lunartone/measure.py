"""Signal measurements shared by the bench post-processors."""
import numpy as np
from scipy.integrate import cumulative_trapezoid, trapezoid

TONE_HZ = 20e3
PERIOD = 1 / TONE_HZ


class MeasureError(ValueError):
    """A measurement cannot be made from the data given."""


def window_mean(t, y, start, stop):
    """Time average of y over [start, stop] on a non-uniform time grid."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if not stop > start:
        raise MeasureError(f"empty window {start}..{stop}")
    if start < t[0] - 1e-12 or stop > t[-1] + 1e-12:
        raise MeasureError(f"window {start:g}..{stop:g} s outside data {t[0]:g}..{t[-1]:g} s")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, y)
    return trapezoid(values, grid) / (stop - start)


def period_mean(t, y, stop, period=PERIOD):
    """Reading averaged over the one tone period that ends at stop."""
    return window_mean(t, y, stop - period, stop)


def running_mean(t, y, stops, period=PERIOD):
    """Mean of y over the period that ends at each of stops."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    stops = np.asarray(stops, float)
    if np.min(stops) - period < t[0] - 1e-12 or np.max(stops) > t[-1] + 1e-12:
        raise MeasureError(f"windows {np.min(stops) - period:g}..{np.max(stops):g} s outside data "
                           f"{t[0]:g}..{t[-1]:g} s")
    integral = cumulative_trapezoid(y, t, initial=0)
    return (np.interp(stops, t, integral) - np.interp(stops - period, t, integral)) / period


def line_fit(x, y):
    """Least-squares line; returns slope, intercept and the largest residual."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) < 3 or len(x) != len(y):
        raise MeasureError("a line fit needs at least three paired points")
    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    return slope, intercept, residual[np.argmax(np.abs(residual))]


def nonlinearity_pct_fs(x, y):
    """Largest deviation from the fitted line, in % of the full-scale reading."""
    slope, intercept, worst = line_fit(x, y)
    full_scale = abs(slope * max(x, key=abs) + intercept)
    if full_scale == 0:
        raise MeasureError("zero full-scale reading")
    return 100 * abs(worst) / full_scale


def harmonics(t, y, frequency, orders, periods):
    """Amplitudes of the given harmonics over the last whole periods of y."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    stop = t[-1]
    start = stop - periods / frequency
    if start < t[0] - 1e-12:
        raise MeasureError(f"{periods} periods do not fit in the data")
    points = 64 * periods * (max(orders) + 1)
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    values = np.interp(grid, t, y)
    phase = 2 * np.pi * frequency * grid
    return [2 * abs(np.mean(values * np.exp(-1j * order * phase))) for order in orders]


def phasor(t, y, frequency, start, stop):
    """Complex amplitude of y at frequency over [start, stop], a whole number of periods."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"{periods:g} periods is not a whole number")
    if start < t[0] - 1e-12 or stop > t[-1] + 1e-12:
        raise MeasureError("window outside data")
    points = 64 * round(periods)
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    values = np.interp(grid, t, y)
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))


def hd3_dbc(t, y, frequency=TONE_HZ, periods=10):
    first, third = harmonics(t, y, frequency, (1, 3), periods)
    if first == 0:
        raise MeasureError("no fundamental")
    return 20 * np.log10(max(third, 1e-30) / first)


def loop_gain(voltage_run, current_run):
    """Loop gain T from a voltage and a current injection (Middlebrook).

    Each run is (v_forward, v_return, i_probe): the probe voltage source runs from the
    forward node (+) to the return node, and the current run injects 1 A into the forward
    node. i_probe is ngspice's branch current, positive into the + terminal.
    """
    v_forward, v_return, _ = (np.asarray(a, complex) for a in voltage_run)
    i_forward_node, _, i_probe = (np.asarray(a, complex) for a in current_run)
    if np.max(np.abs(v_forward - v_return - 1)) > 1e-3:
        raise MeasureError("voltage run: probe voltage is not 1 V")
    if np.max(np.abs(current_run[0] - current_run[1])) > 1e-6 * max(1.0, np.max(np.abs(i_forward_node))):
        raise MeasureError("current run: forward and return nodes differ")
    t_voltage = -v_return / v_forward
    t_current = i_probe / (1 - i_probe)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def crossover(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain.

    Every crossing where |T| falls through unity counts, since a loop that is
    held low at DC by another loop (the integrator inside the restore loop)
    first rises through unity. The crossing with the smallest margin is returned.
    """
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, complex)
    magnitude = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falling = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(falling) == 0:
        raise MeasureError("loop gain never falls through unity")
    crossings = []
    for k in falling:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        log_f = np.log10(frequency[k]) + share * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
        phase_at = phase[k] + share * (phase[k + 1] - phase[k])
        # where |T| is tiny the phase is noisy and may have wrapped, so it is
        # taken modulo 360 at the crossing, in [-270, 90) degrees
        phase_at = (phase_at + 270) % 360 - 270
        crossings.append((180 + phase_at, 10 ** log_f))
    margin, unity = min(crossings)
    return unity, margin


def settle_time(t, y, trigger, band):
    """Time after trigger until y stays within band (relative) of its final value."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    final = y[-1]
    if final == 0:
        raise MeasureError("final value is zero")
    if trigger < t[0] or trigger > t[-1]:
        raise MeasureError("trigger outside data")
    outside = np.nonzero((np.abs(y - final) > band * abs(final)) & (t >= trigger))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("never settles within the data")
    return t[last + 1] - trigger


def recovery_time(t, y, trigger, band, hold, period=PERIOD):
    """Time after trigger until the reading is back within band (relative) of its final value.

    The reading is the mean of y over the tone period ending at each point of a grid
    a fifth of a period apart, and the final value is the last reading. It must stay
    in the band for at least hold before the data ends.
    """
    t = np.asarray(t, float)
    stops = np.append(np.arange(trigger, t[-1], period / 5), t[-1])
    readings = running_mean(t, y, stops, period)
    recovery = settle_time(stops, readings, trigger, band)
    if t[-1] - trigger - recovery < hold:
        raise MeasureError(f"reading back in its band only {1e3 * (t[-1] - trigger - recovery):.3g} ms "
                           f"before the end, {1e3 * hold:g} ms needed to take the last value as final")
    return recovery


def band_rms(frequency, density, low, high):
    """RMS of a noise density (per root hertz) over [low, high]."""
    frequency = np.asarray(frequency, float)
    density = np.abs(np.asarray(density))
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasureError("band outside the swept range")
    grid = np.geomspace(low, high, 400)
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return np.sqrt(trapezoid(power, grid))
