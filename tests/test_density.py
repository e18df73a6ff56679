import pytest

from boule import density, model
from boule.linearity import MeasurementError

UNIT = 0.15e-15


def parameters(weights, **changes):
    values = dict(weight_p=list(weights), weight_n=list(weights), ctop_p=250e-15, ctop_n=255e-15, vref=1.5, temperature=27.0,
                  sampling_noise=False)
    values.update(changes)
    return model.Parameters(**values)


BINARY = [UNIT * 2 ** bit for bit in range(10)]


@pytest.fixture
def few_hits(monkeypatch):
    # Twenty hits a code keep the Icarus run short; the bench takes 128.
    monkeypatch.setattr(density, "HITS", 20)


def test_ramp_holds_its_hits_per_code():
    assert len(density.ramp(-1, 1)) == round(1.03 * 1024 * 128)


def test_binary_weights_give_no_dnl(tmp_path, few_hits):
    dnl, inl, missing = density.weight_linearity(tmp_path, parameters(BINARY))
    assert max(abs(dnl)) < 0.07 and max(abs(inl)) < 0.1 and missing == 0


def test_light_unary_units_lose_codes(tmp_path, few_hits):
    light = BINARY[:5] + [weight * 31 / 32 for weight in BINARY[5:]]
    dnl, inl, missing = density.weight_linearity(tmp_path, parameters(light))
    assert max(abs(dnl)) == pytest.approx(1, abs=0.07) and missing >= 16


@pytest.mark.parametrize("changes", [dict(noise_rms=0.2e-3), dict(offset=1e-3), dict(sampling_noise=True)])
def test_noise_or_offset_is_refused(tmp_path, changes):
    with pytest.raises(MeasurementError):
        density.weight_linearity(tmp_path, parameters(BINARY, **changes))
