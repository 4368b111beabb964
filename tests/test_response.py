import numpy as np
import pytest

from lq import measure, response


def test_coefficients_multiply_the_two_sections():
    numerator, denominator = response.coefficients()
    assert np.allclose(numerator, np.convolve([0.25, 0.5, 0.25], [0.25, 0.5, 0.25]))
    assert np.allclose(denominator, np.convolve([5.75, -7.0, 2.25], [4.75, -7.0, 3.25]))


def test_dc_gain_is_exactly_one():
    assert abs(response.frequency_response(0.0)) == 1.0
    assert response.step_response(400)[-1] == pytest.approx(1.0, abs=1e-12)


def test_cutoff_and_tone_gains():
    assert response.fs_over_fo() == pytest.approx(12.374, abs=5e-4)
    assert response.gain_db(1 / 12.5) == pytest.approx(-2.826, abs=5e-4)
    assert response.gain_db(1 / 6.25) == pytest.approx(-26.181, abs=5e-4)
    assert 20 * np.log10(abs(response.frequency_response(1 / response.fs_over_fo()))) == pytest.approx(-3.0103, abs=1e-4)


def test_step_figures():
    figures = response.ideal_figures()
    assert figures["settle_cycles"] == 21
    assert figures["overshoot"] == pytest.approx(0.12, abs=1e-3)
    assert figures["tail_pp"] == pytest.approx(0.47e-9, abs=0.01e-9)
    assert figures["gain_fs12p5_db"] == pytest.approx(-2.826, abs=5e-4)


def test_impulse_response_of_the_step_gives_the_cutoff():
    step = response.step_response(80)
    assert measure.fs_over_fo(step, 0.0) == pytest.approx(12.374, abs=0.01)
