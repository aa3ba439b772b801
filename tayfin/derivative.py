"""First and third derivatives by a local cubic fit."""

import numpy as np

# half width of the fit window, in volts
HALF_WINDOW = 0.020


def local_cubic(x, y, centres, half_window: float = HALF_WINDOW):
    """dy/dx and d3y/dx3 at each centre, with the standard error of the third derivative.

    Each centre takes a least-squares cubic over the samples within half_window of it.
    Near either end of the data the window is shifted inwards so that it keeps its width.
    The error comes from the residuals of the fit, so it holds the solver's noise and the
    part of the curve a cubic cannot follow.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    centres = np.atleast_1d(np.asarray(centres, dtype=float))
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"x and y must be one-dimensional and equal in length, not {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("x and y must be finite")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x must rise monotonically")
    if x[-1] - x[0] < 2 * half_window:
        raise ValueError(f"the data span {x[-1] - x[0]:g} is shorter than the fit window {2 * half_window:g}")

    first = np.empty(centres.shape)
    third = np.empty(centres.shape)
    error = np.empty(centres.shape)
    for index, centre in enumerate(centres):
        if not x[0] - 1e-12 <= centre <= x[-1] + 1e-12:
            raise ValueError(f"centre {centre:g} lies outside the data, {x[0]:g} to {x[-1]:g}")

        # keep the window inside the data
        low = min(max(centre - half_window, x[0]), x[-1] - 2 * half_window)
        inside = (x >= low - 1e-12) & (x <= low + 2 * half_window + 1e-12)
        offset = x[inside] - centre
        if offset.size < 6:
            raise ValueError(f"only {offset.size} samples within the window at {centre:g}; at least 6 are needed")

        # scale the abscissa to keep the normal matrix well conditioned
        basis = np.vander(offset / half_window, 4, increasing=True)
        coefficients, _, rank, _ = np.linalg.lstsq(basis, y[inside], rcond=None)
        if rank < 4:
            raise ValueError(f"the cubic fit at {centre:g} is singular")
        residual = y[inside] - basis @ coefficients
        variance = residual @ residual / (offset.size - 4)
        covariance = variance * np.linalg.inv(basis.T @ basis)
        first[index] = coefficients[1] / half_window
        third[index] = 6 * coefficients[3] / half_window**3
        error[index] = 6 * np.sqrt(covariance[3, 3]) / half_window**3
    return first, third, error


def third_derivative(x, y, centres, half_window: float = HALF_WINDOW):
    """d3y/dx3 at each centre and its standard error."""
    _, third, error = local_cubic(x, y, centres, half_window)
    return third, error
