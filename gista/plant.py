"""Synthetic model parameters for the logic bench and the model's own tests.

They describe a plant like the one of tests/rtl/tb_ctrl.sv (band steps rising from 4 to 7 %, a fine
span of 1.45 band steps, a prop unit near 2e-5) scaled as a whole by `scale`. They are no corner's
fit: the model bench measures those.
"""

T_DCO_BENCH = 200e-12
FINE_BITS = 8
PROP_BITS = 6


def band_frequency(band, scale=1.0, bottom=2.5e9, step_low=1.04, step_high=1.07):
    frequency = bottom
    for index in range(band):
        frequency *= step_low + (step_high - step_low) * index / 30
    return frequency * scale


def parameters(scale=1.0, fine_span=1.45, prop_unit=2.0e-5, bound_errors=(0,) * 6, detector_offset=0.0,
               step_low=1.04, step_high=1.07):
    """Every model parameter for a plant scaled by `scale`; `fine_span` in band steps (0 kills the bank)."""
    values = {}
    for band in range(32):
        low = 1 / band_frequency(band, scale, step_low=step_low, step_high=step_high)
        next_low = 1 / band_frequency(band + 1, scale, step_low=step_low, step_high=step_high)
        for code in (0, 255):
            period = low - code / 255 * fine_span * (low - next_low)
            values[f"dco_hz_b{band:02d}_f{code:03d}"] = 1 / period
    values.update({f"dco_fine_weight{bit}": 2 ** bit / 255 for bit in range(FINE_BITS)}, dco_fine_bow=0.0,
                  dco_fine_anchor=128, dco_fine_anchor_offset=0.0)
    values.update({f"dco_prop_weight{bit}": prop_unit * 2 ** bit for bit in range(PROP_BITS)})
    values.update({
        "dco_prop_unit": prop_unit,
        "dco_prop_band": 15,
        "dco_start_s": 30e-12,
        "presc_delay_s": 25e-12,
        "mmd_delay_s": 30e-12,
        "fbc_delay_s": 15e-12,
        "detector_offset_s": detector_offset,
        "refrx_delay_s": 52e-12,
        "resolution_s": 0.1e-12,
        "window_period_s": T_DCO_BENCH,
    })
    for k, error in enumerate(bound_errors):
        values[f"window_bound{k}_s"] = (k - 2.5) * T_DCO_BENCH + error
    return values


def write(path, values):
    lines = [f"{name} {value:.12g}" for name, value in values.items()]
    with open(path, "w") as file:
        file.write("\n".join(lines) + "\n")
