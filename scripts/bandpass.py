"""Band-pass f0 as the frequency of the peak of |VBP/VIN|."""

import math
import os

# coarsest grid on which a parabola in log f still finds the peak to 0.01 %
POINTS_PER_DECADE = 200


class ResponseError(ValueError):
    pass


def read_response(path):
    """Return (frequencies in Hz, gains in dB) from a two-column wrdata file.

    A first line of vector names, as wrdata writes with wr_vecnames, is skipped.
    """
    name = os.path.basename(path)
    if not os.path.exists(path):
        raise ResponseError("missing simulator output " + name)
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if rows and len(rows[0]) == 2 and not any(_numbers([field]) for field in rows[0]):
        rows = rows[1:]
    freqs, gains = [], []
    for row in rows:
        values = _numbers(row)
        if len(row) != 2 or values is None:
            raise ResponseError(f"garbled line in {name}: {' '.join(row)}")
        freqs.append(values[0])
        gains.append(values[1])
    return freqs, gains


def _numbers(fields):
    try:
        return [float(field) for field in fields]
    except ValueError:
        return None


def peak(freqs, gains_db, points_per_decade=POINTS_PER_DECADE):
    """Return (frequency in Hz, gain in dB) of the maximum of a response.

    The grid point of the maximum and its two neighbours give a parabola in
    log f, whose vertex is the peak. The grid must rise, hold at least
    points_per_decade points a decade, and hold the peak inside its ends.
    """
    if len(freqs) != len(gains_db) or len(freqs) < 3:
        raise ResponseError(f"response of {len(freqs)} frequencies and {len(gains_db)} gains")
    if not all(math.isfinite(value) for value in list(freqs) + list(gains_db)):
        raise ResponseError("non-finite value in the response")
    if freqs[0] <= 0:
        raise ResponseError("frequency at or below zero in the response")
    logs = [math.log(f) for f in freqs]
    widest = math.log(10) / points_per_decade * (1 + 1e-6)
    steps = [b - a for a, b in zip(logs, logs[1:])]
    if min(steps) <= 0:
        raise ResponseError("frequencies of the response do not rise")
    if max(steps) > widest:
        raise ResponseError(f"response grid coarser than {points_per_decade} points a decade")

    top = max(range(len(gains_db)), key=lambda k: gains_db[k])
    if top in (0, len(gains_db) - 1):
        raise ResponseError(f"peak at the edge of the sweep, {freqs[top]:.6g} Hz")

    (u_peak, gain), _curvature = vertex(list(zip(logs[top - 1:top + 2], gains_db[top - 1:top + 2])))
    return math.exp(u_peak), gain


def vertex(points):
    """Return ((u, g) of the vertex, curvature d2g/du2 / 2) of the parabola through three (u, g) points."""
    (u0, g0), (u1, g1), (u2, g2) = sorted(points)
    slope_low = (g1 - g0) / (u1 - u0)
    slope_high = (g2 - g1) / (u2 - u1)
    curvature = (slope_high - slope_low) / (u2 - u0)
    if curvature >= 0:
        raise ResponseError(f"no maximum between {math.exp(u0):.6g} and {math.exp(u2):.6g} Hz")
    u = (u0 + u1) / 2 - slope_low / (2 * curvature)
    return (u, g1 + slope_low * (u - u1) + curvature * (u - u0) * (u - u1)), curvature


def f0_khz(path):
    """Return the band-pass f0 in kHz from a wrdata file of |VBP/VIN| in dB."""
    try:
        return peak(*read_response(path))[0] / 1e3
    except ResponseError as error:
        raise ResponseError(f"{os.path.basename(path)}: {error}") from None
