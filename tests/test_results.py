import pytest

from measure import results


def test_stretch_unmet_at_mean_110_sigma_18():
    figure, met = results.stretch_entry(110, 18)
    assert figure == pytest.approx(38)
    assert not met
    assert "unmet" in results.line(110, 18)


def test_stretch_met_at_mean_200_sigma_25():
    figure, met = results.stretch_entry(200, 25)
    assert figure == pytest.approx(100)
    assert met
    assert "| met |" in results.line(200, 25)


def test_negative_sigma_fails():
    with pytest.raises(ValueError):
        results.stretch_entry(100, -1)
