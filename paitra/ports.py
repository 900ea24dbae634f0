"""Nominal output values of the port table."""

TOUT_SLOPE_V_PER_K = 3.165e-3
KELVIN = 273.15


def nominal_outputs(wide, temperature_c):
    """Every output the converter samples, with the span, for RANGE = wide (1: 0.8 V span, 0: 0.4 V)."""
    refp, refn = (1.30, 0.50) if wide else (1.10, 0.70)
    return {"vref": 1.20, "agnd": 0.90, "refp": refp, "refn": refn, "span": refp - refn,
            "tout": TOUT_SLOPE_V_PER_K * (temperature_c + KELVIN)}
