"""Choice of the DCO codes nearest a target frequency from a few measured settings."""

from gista.measure import MeasureError

BANDS = 32
FINE_TOP = 255
FINE_MID = 128


def preset_code(frequency, target):
    """Band and fine code nearest `target`, with the band's frequencies at fine 0 and 255.

    `frequency(band, fine)` simulates one setting. The band comes from a binary search at mid
    fine, moved to a neighbour when its fine range misses the target, and the fine code is
    interpolated between the band's ends.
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
    fine = round(FINE_TOP * (target - low) / (high - low))
    return band, fine, low, high
