"""Tests of the random-jitter estimate on kicks, ISFs and densities with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from model import noise                                # noqa: E402
from model.noise import NoiseError                     # noqa: E402

PS = 1e-12
FC = 1e-15
T = 2.5e-9
F_REF = 400e6


def sinusoid(h0, h1, count=36):
    """An Isf h(tau) = h0 + h1 cos(2 pi tau / T) on uneven phases."""
    phase = np.sort(np.concatenate([np.linspace(0, T, count // 2, endpoint=False),
                                    np.linspace(0.1 * T, 0.3 * T, count // 2, endpoint=False) + 1e-13]))
    h = h0 + h1 * np.cos(2 * np.pi * phase / T)
    return noise.Isf(phase, h, T)


# ISF extraction from edges

def test_kick_shifts_read_each_kick_against_a_drifting_reference():
    edges = 1e-9 + np.arange(20) * T + 0.2 * PS * np.arange(20)
    kicks, moved = [], edges.copy()
    for n, shift in ((2, 3 * PS), (3, -1.5 * PS), (4, 0.0), (6, 0.7 * PS), (7, -4 * PS)):
        kicks.append(edges[n] - 300e-12)
        moved[n] += shift
    shifts, expected = noise.kick_shifts(kicks, moved, T)
    assert shifts == pytest.approx([3 * PS, -1.5 * PS, 0.0, 0.7 * PS, -4 * PS], abs=0.02 * PS)
    assert expected == pytest.approx(edges[[2, 3, 4, 6, 7]], abs=0.02 * PS)


def test_kick_shifts_pair_a_kick_with_the_next_edge_not_the_last():
    edges = 1e-9 + np.arange(10) * T
    moved = edges.copy()
    moved[5] += 2 * PS
    shifts, _ = noise.kick_shifts([edges[4] + 10e-12], moved, T)
    assert shifts == pytest.approx([2 * PS], abs=1e-16)


def test_isf_from_kicks_has_the_sign_and_scale_of_the_shifts():
    reference = 0.0
    offsets = np.linspace(0.05 * T, 0.95 * T, 12)
    kicks = reference + 5 * T + offsets[::-1]
    shifts = -2 * PS * np.sin(np.pi * offsets[::-1] / T)
    isf = noise.isf(kicks, shifts, 2 * FC, T, reference)
    assert isf.phase == pytest.approx(offsets, abs=1e-16)
    assert isf.h == pytest.approx(-1e3 * np.sin(np.pi * offsets / T), rel=1e-9)


@pytest.mark.parametrize("kicks, edges, message", [
    ([1e-9 + 2.2 * T], [1e-9, 1e-9 + T, 1e-9 + 3 * T, 1e-9 + 4 * T], "not one period"),
    ([1e-9 + 1.5 * T, 1e-9 + 1.7 * T], 1e-9 + np.arange(6) * T, "same edge"),
    ([1e-9 + 9 * T], 1e-9 + np.arange(6) * T, "none after"),
    ([1e-9 + 1.5 * T], [1e-9, np.nan, 1e-9 + 2 * T], "NaN"),
    ([1e-9 + 1.5 * T], [1e-9 + 2 * T, 1e-9 + T, 1e-9], "time order"),
    ([1e-9 + 0.5 * T, 1e-9 + 1.5 * T, 1e-9 + 2.5 * T], 1e-9 + np.arange(4) * T, "clean edges"),
])
def test_kick_shifts_refuse_garbled_edges(kicks, edges, message):
    with pytest.raises(NoiseError, match=message):
        noise.kick_shifts(kicks, edges, T)


def test_isf_refuses_a_zero_charge_and_too_few_kicks():
    with pytest.raises(NoiseError, match="charge"):
        noise.isf(np.arange(10) * 1e-10, np.zeros(10), 0.0, T, 0.0)
    with pytest.raises(NoiseError, match="at least 8"):
        noise.isf(np.arange(5) * 1e-10, np.zeros(5), FC, T, 0.0)


# integrals over the cycle

def test_sinusoidal_isf_integrals():
    isf = sinusoid(0.3e3, 1.2e3, count=400)
    assert isf.integral() == pytest.approx(0.3e3 * T, rel=1e-3)
    assert isf.integral_squared() == pytest.approx(T * (0.3e3 ** 2 + 1.2e3 ** 2 / 2), rel=1e-3)


def test_white_and_flicker_of_one_cell():
    isf = sinusoid(0.3e3, 1.2e3, count=400)
    white, flicker = 4e-24, 9e-20
    cell = noise.cell_noise(isf, np.full(400, white), np.full(400, flicker))
    assert cell.white_variance == pytest.approx(0.5 * white * T * (0.3e3 ** 2 + 0.72e6), rel=1e-3)
    # flicker sees the ISF's mean only: a pure cosine ISF gathers none
    assert cell.flicker == pytest.approx((0.3e3 * T) ** 2 * flicker, rel=1e-3)
    assert noise.cell_noise(sinusoid(0.0, 1.2e3, count=400), np.zeros(400),
                            np.full(400, flicker)).flicker < 1e-6 * cell.flicker


def test_densities_follow_the_bias_through_the_cycle():
    isf = sinusoid(0.0, 1e3, count=400)
    # noise only in the half of the cycle where cos > 0 gives half the variance
    white = np.where(np.cos(2 * np.pi * isf.phase / T) > 0, 2e-24, 0.0)
    cell = noise.cell_noise(isf, white, np.zeros(400))
    assert cell.white_variance == pytest.approx(0.5 * 2e-24 * T * 0.5e6 / 2, rel=0.02)


def test_source_reads_by_the_size_of_the_input_difference():
    source = noise.Source("pair", np.array([0.0, 0.1, 0.4]), np.array([1.0, 3.0, 3.0]),
                          np.array([5.0, 2.0, 1.0]))
    white, flicker = source.at([-0.05, 0.05, 0.25])
    assert white == pytest.approx([2.0, 2.0, 3.0])
    assert flicker == pytest.approx([3.5, 3.5, 1.5])


def test_line_scale_adds_shared_sources_coherently():
    assert noise.line_scale(5, False) == 5
    assert noise.line_scale(5, True) == 25
    with pytest.raises(NoiseError):
        noise.line_scale(0, False)


def test_flicker_coefficient_and_exponent():
    k, a = noise.flicker_coefficient(1e5, 3e-20 / 1e5, 1e6, 3e-20 / 1e6)
    assert k == pytest.approx(3e-20)
    assert a == pytest.approx(1.0)
    _, a = noise.flicker_coefficient(1e5, 1e-24, 1e6, 1e-24 / 10 ** 1.2)
    assert a == pytest.approx(1.2)


# the loop and the band

def test_open_loop_integrals_of_white_and_flicker():
    f = noise.frequency_grid(10e3, 200e6, 20000)
    white = noise.CellNoise(white_variance=(0.5 * PS) ** 2, flicker=0.0)
    flicker = noise.CellNoise(white_variance=0.0, flicker=1e-28)
    rms_white = noise.rms_jitter(f, noise.delay_density(f, white, F_REF), F_REF, 0.0, 1)
    rms_flicker = noise.rms_jitter(f, noise.delay_density(f, flicker, F_REF), F_REF, 0.0, 1)
    assert rms_white == pytest.approx(0.5 * PS * math.sqrt(2 * (200e6 - 10e3) / F_REF), rel=1e-6)
    assert rms_flicker == pytest.approx(math.sqrt(1e-28 * math.log(200e6 / 10e3)), rel=1e-4)


def test_loop_high_passes_the_line_noise():
    beta = 0.05
    low = np.array([1e3, 10e3])
    h = noise.loop_transfer(low, F_REF, beta, 1)
    # below the bandwidth |H| = 2 pi f / (beta f_ref)
    assert np.sqrt(h) == pytest.approx(2 * np.pi * low / (beta * F_REF), rel=1e-3)
    assert noise.loop_transfer([F_REF / 2], F_REF, beta, 0) == pytest.approx([1 / (1 - beta / 2) ** 2])
    assert noise.loop_transfer([F_REF / 2], F_REF, beta, 1) == pytest.approx([1 / (1 + beta / 2) ** 2])


def test_loop_cuts_flicker_more_than_white():
    f = noise.frequency_grid(10e3, 200e6)
    flicker = noise.delay_density(f, noise.CellNoise(0.0, 1e-28), F_REF)
    open_loop = noise.rms_jitter(f, flicker, F_REF, 0.0, 1)
    closed = noise.rms_jitter(f, flicker, F_REF, 0.1, 1)
    # the 6.4 MHz bandwidth leaves about ln(200/6.4) / ln(2e4) of the log band
    assert 0.5 * open_loop < closed < 0.7 * open_loop


def test_phase_noise_of_a_white_delay():
    # 1e-30 s^2/Hz at 400 MHz: (2 pi 4e8)^2 1e-30 / 2 = 3.16e-12, -115 dBc/Hz
    assert noise.phase_noise_dbc(F_REF, 1e-30) == pytest.approx(-115.0, abs=0.05)


@pytest.mark.parametrize("f, density", [
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([3.0, 2.0, 1.0], [1.0, 1.0, 1.0]),
    ([1.0, 2.0, 3.0], [1.0, float("nan"), 1.0]),
])
def test_integrate_refuses_garbled_input(f, density):
    with pytest.raises(NoiseError):
        noise.integrate(f, density)


def test_negative_density_is_refused():
    with pytest.raises(NoiseError, match="negative"):
        noise.cell_noise(sinusoid(0.0, 1.0), -np.ones(36), np.zeros(36))


def test_slow_noise_sees_the_isf_mean():
    isf = sinusoid(0.3e3, 1.2e3, count=400)
    assert noise.slow_density(isf, np.full(400, 4e-24)) == pytest.approx((0.3e3 * T) ** 2 * 4e-24, rel=1e-3)
    with pytest.raises(NoiseError, match="negative"):
        noise.slow_density(isf, -np.ones(400))


def test_log_interpolation_of_a_rolling_off_density():
    points = np.array([1e5, 1e6, 1e7, 1e8])
    values = np.array([1.0, 1.0, 1.0, 1e-2])
    f = np.array([1e3, 1e6, np.sqrt(1e7 * 1e8), 1e9])
    assert noise.log_interpolate(f, points, values) == pytest.approx([1.0, 1.0, 0.1, 1e-2])
    with pytest.raises(NoiseError):
        noise.log_interpolate(f, points[::-1], values)
