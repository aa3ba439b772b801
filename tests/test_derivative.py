"""Local cubic fit tests."""

import numpy as np
import pytest

from tayfin.characterise import intercept
from tayfin.derivative import HALF_WINDOW, local_cubic, third_derivative

STEP = 0.002


def grid(stop=1.2):
    return np.round(np.arange(0, stop + STEP / 2, STEP), 9)


def test_analytic_third_derivative():
    # y = exp(2x) + sin(3x): y''' = 8 exp(2x) - 27 cos(3x)
    x = grid()
    y = np.exp(2 * x) + np.sin(3 * x)
    centres = np.array([0.1, 0.4, 0.7, 1.0])
    value, error = third_derivative(x, y, centres)
    exact = 8 * np.exp(2 * centres) - 27 * np.cos(3 * centres)
    for centre, got, want in zip(centres, value, exact):
        print(f"  x={centre:.2f}: fit {got:.6g}, exact {want:.6g}")
    assert np.allclose(value, exact, rtol=1e-3, atol=1e-3)


def test_first_derivative_of_the_fit():
    x = grid()
    first, _, _ = local_cubic(x, np.sin(3 * x), [0.3, 0.9])
    assert np.allclose(first, 3 * np.cos(3 * np.array([0.3, 0.9])), rtol=1e-5)


def test_end_windows_are_shifted_inwards():
    x = grid()
    y = x**3
    value, _ = third_derivative(x, y, [0.0, x[-1]])
    assert np.allclose(value, 6.0, rtol=1e-9)


def test_synthetic_drain_current_with_known_gm3_zero():
    # ID = g V - c (V - Vz)^4 / 24, so gm3 = -c (V - Vz): positive below Vz, negative above
    g, c, zero = 1e-3, 0.05, 0.6
    x = grid()
    current = g * x - c * (x - zero) ** 4 / 24
    centres = np.round(np.arange(0.1, 1.1001, 0.025), 6)
    gm, gm3, noise = local_cubic(x, current, centres)
    exact = -c * (centres - zero)
    assert np.allclose(gm3, exact, atol=1e-9)

    # solver-sized noise on ID, from a fixed seed
    noisy = current + np.random.default_rng(7).normal(0, 1e-12, x.size)
    gm, gm3, noise = local_cubic(x, noisy, centres)
    vip3, unresolved = intercept(gm, gm3, noise)
    print("  VGS   gm3         noise      VIP3     unresolved")
    for row in zip(centres, gm3, noise, vip3, unresolved):
        print("  {:.3f} {: .3e} {:.2e} {: .3f} {}".format(*row))
    # the quartic term a cubic cannot follow makes the stated noise err on the safe side
    scatter = np.sqrt(np.mean((gm3 - exact) ** 2))
    print(f"  scatter {scatter:.3g}, mean stated noise {noise.mean():.3g}")
    assert noise.mean() > scatter

    at_zero = int(np.argmin(np.abs(centres - zero)))
    assert unresolved[at_zero]
    assert np.all(vip3[centres < zero - 0.05] > 0)
    assert np.all(vip3[centres > zero + 0.05] < 0)
    assert not np.any(unresolved[np.abs(centres - zero) > 0.05])


def test_stated_noise_matches_the_scatter():
    # a cubic with noise: the fit follows the curve, so only the noise is left
    x = grid()
    centres = np.round(np.arange(0.1, 1.1001, 0.01), 6)
    values = []
    for seed in range(5):
        noisy = 2e-3 * x**3 + np.random.default_rng(seed).normal(0, 1e-9, x.size)
        gm3, noise = third_derivative(x, noisy, centres)
        values.append((gm3 - 12e-3, noise))
    errors = np.concatenate([error for error, _ in values])
    stated = np.concatenate([noise for _, noise in values])
    ratio = np.sqrt(np.mean(errors**2)) / np.sqrt(np.mean(stated**2))
    print(f"  scatter over stated noise {ratio:.3f}")
    assert 0.7 < ratio < 1.4


def test_window_too_short_fails():
    x = np.arange(0, 0.03, STEP)
    with pytest.raises(ValueError, match="shorter than the fit window"):
        third_derivative(x, x**3, [0.01])


def test_too_few_samples_fails():
    # five samples in a 40 mV window fail, six pass
    x = np.array([0.0, 0.01, 0.02, 0.03, 0.04, 0.05])
    with pytest.raises(ValueError, match="only 5 samples"):
        third_derivative(x, x**3, [0.02])
    x = np.array([0.0, 0.008, 0.016, 0.024, 0.032, 0.040, 0.05])
    assert third_derivative(x, x**3, [0.02])[0][0] == pytest.approx(6)


def test_non_finite_input_fails():
    x = grid()
    y = x**3
    y[100] = np.nan
    with pytest.raises(ValueError, match="finite"):
        third_derivative(x, y, [0.5])


def test_falling_abscissa_fails():
    x = grid()[::-1]
    with pytest.raises(ValueError, match="monotonically"):
        third_derivative(x, x**3, [0.5])


def test_centre_outside_the_data_fails():
    x = grid()
    with pytest.raises(ValueError, match="outside the data"):
        third_derivative(x, x**3, [1.5])


def test_window_is_stated():
    assert HALF_WINDOW == pytest.approx(0.020)
