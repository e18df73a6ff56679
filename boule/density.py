"""The model's code-density test: its ramp, and the test on the bit weights alone."""

import numpy

from . import linearity, model

HITS = 128  # per LSB, so the counting error stays near 0.1 LSB of DNL with 0.15 LSB of noise
OVERDRIVE = 1.03  # of the model's full scale
BITS = 10


def ramp(low, high):
    """Evenly spaced inputs from low to high, as many as HITS per code of a ramp over OVERDRIVE of full scale."""
    return numpy.linspace(low, high, round(OVERDRIVE * 2 ** BITS * HITS))


def weight_linearity(folder, parameters, name="weights"):
    """(DNL, INL, missing codes) of the model on a straight ramp, with the sampling taken as exact.

    The parameters must carry no noise and no offset, so that the DAC's weights alone set the codes.
    """
    if parameters.noise_rms or parameters.offset or parameters.sampling_noise:
        raise linearity.MeasurementError("the weight test takes a model without noise and offset")
    half = OVERDRIVE * parameters.full_scale() / 2
    codes = model.convert(folder, parameters, ramp(-half, half), name)
    return linearity.code_density(codes)
