import numpy as np

from .waveform import MeasurementError


def fit_line(charges, heights):
    charges = np.asarray(charges, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if charges.shape != heights.shape or charges.size < 3:
        raise MeasurementError("a line needs three or more charge and height pairs")
    slope, offset = np.polyfit(charges, heights, 1)
    return float(slope), float(offset)


def errors_pct_fs(charges, heights, full_scale_charge):
    """Residual of each point from the least-squares line, in % of the fitted value at full scale."""
    slope, offset = fit_line(charges, heights)
    fitted_full_scale = offset + slope * full_scale_charge
    if fitted_full_scale <= 0:
        raise MeasurementError("fitted full scale is not positive")
    residuals = np.asarray(heights, dtype=float) - (offset + slope * np.asarray(charges, dtype=float))
    return np.abs(residuals) / fitted_full_scale * 100


def worst_error_pct_fs(charges, heights, full_scale_charge):
    return float(np.max(errors_pct_fs(charges, heights, full_scale_charge)))
