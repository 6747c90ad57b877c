"""Choice of the DCO codes nearest a target frequency from a few measured settings."""

from gista.measure import MeasureError

PROP_REST = 16
BANDS = 32
FINE_TOP = 255
FINE_MID = 128
REFINE = 2


def preset_code(frequency, target):
    """Band and fine code nearest `target`, with the band's frequencies at fine 0 and 255.

    `frequency(band, fine)` simulates one setting. The band comes from a binary search at mid
    fine, moved to a neighbour when its fine range misses the target, and the fine code is
    interpolated on the period between the band's ends and refined twice.
    """
    bottom, top = 0, BANDS - 1
    while bottom < top:
        middle = (bottom + top) // 2
        if frequency(middle, FINE_MID) < target:
            bottom = middle + 1
        else:
            top = middle
    band = bottom
    if band > 0 and target - frequency(band - 1, FINE_MID) < frequency(band, FINE_MID) - target:
        band -= 1
    for _ in range(2):
        low, high = frequency(band, 0), frequency(band, FINE_TOP)
        if target < low and band > 0:
            band -= 1
        elif target > high and band < BANDS - 1:
            band += 1
        else:
            break
    low, high = frequency(band, 0), frequency(band, FINE_TOP)
    if not low <= target <= high:
        raise MeasureError(f"no band reaches {target / 1e9:.4f} GHz: band {band} spans {low / 1e9:.4f} to {high / 1e9:.4f} GHz")

    # the fine bank removes capacitance in equal steps, so the period, not the frequency, is
    # close to linear in the code; two secant steps on the period follow the first guess
    points = [(0, 1 / low), (FINE_TOP, 1 / high)]
    fine = _period_guess(points, 1 / target)
    for _ in range(REFINE):
        points.append((fine, 1 / frequency(band, fine)))
        below = max((point for point in points if point[1] >= 1 / target), key=lambda point: point[0])
        above = min((point for point in points if point[1] <= 1 / target), key=lambda point: point[0])
        if below[0] == above[0]:
            break
        fine = _period_guess([below, above], 1 / target)
    return band, fine, low, high


def _period_guess(points, period):
    (code_a, period_a), (code_b, period_b) = points
    code = code_a + (period_a - period) * (code_b - code_a) / (period_a - period_b)
    return min(FINE_TOP, max(0, round(code)))


def code_sources(name, value, width, vdd):
    """DC sources that hold a code bus, bit 0 first."""
    return [f"v{name}{bit} {name}{bit} 0 {vdd if value >> bit & 1 else 0}" for bit in range(width)]


def dco_codes(band, fine, vdd):
    """Sources for the DCO's band and fine codes, with prop at rest."""
    return code_sources("band", band, 5, vdd) + code_sources("fine", fine, 8, vdd) + code_sources("prop", PROP_REST, 5, vdd)


def dco_ports():
    """The DCO's code ports in subcircuit order."""
    return " ".join([f"band{bit}" for bit in range(5)] + [f"fine{bit}" for bit in range(8)] + [f"prop{bit}" for bit in range(5)])
