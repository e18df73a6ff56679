"""The real-number model in Icarus: its parameters, its runs, and the top-plate fit that feeds it."""

import dataclasses
import math
import subprocess
from pathlib import Path

import numpy

from .linearity import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "boule_sar_ctrl.sv", ROOT / "model" / "boule_adc_model.sv", ROOT / "model" / "model_run.sv"]
BITS = 10
TRACKING_CODE = 512


class ModelError(RuntimeError):
    """Icarus failed, or the model's output is not what was asked for."""


@dataclasses.dataclass
class Parameters:
    """Everything the model takes from the block runs at one corner, in SI units."""

    weight_p: list  # Ca - Cb of each bit, P half
    weight_n: list
    ctop_p: float  # whole top-plate capacitance of each half
    ctop_n: float
    vref: float
    temperature: float
    offset: float = 0.0  # comparator, input-referred
    noise_rms: float = 0.0  # comparator, .noise estimate
    sampling_noise: bool = True  # kT/C on each top plate
    seed: int = 1

    def __post_init__(self):
        for name in ("weight_p", "weight_n"):
            values = getattr(self, name)
            if len(values) != BITS:
                raise MeasurementError(f"{name} holds {len(values)} weights, not {BITS}")
            for value in values:
                _finite(value, name)
        for name in ("ctop_p", "ctop_n", "vref"):
            if not _finite(getattr(self, name), name) > 0:
                raise MeasurementError(f"{name} must be positive, not {getattr(self, name)!r}")
        for name in ("temperature", "offset", "noise_rms"):
            _finite(getattr(self, name), name)
        if self.noise_rms < 0:
            raise MeasurementError(f"noise_rms must not be negative, not {self.noise_rms!r}")

    def lines(self):
        lines = [f"weight_p{bit} {value:.9e}" for bit, value in enumerate(self.weight_p)]
        lines += [f"weight_n{bit} {value:.9e}" for bit, value in enumerate(self.weight_n)]
        lines += [f"{name} {getattr(self, name):.9e}" for name in ("ctop_p", "ctop_n", "vref", "temperature", "offset", "noise_rms")]
        lines += [f"sampling_noise {int(self.sampling_noise)}", f"seed {int(self.seed)}"]
        return lines

    def lsb(self):
        """Differential input step of one code, from the binary weights' mean LSB over both halves."""
        return self.vref * (sum(self.weight_p) / self.ctop_p + sum(self.weight_n) / self.ctop_n) / (2 ** BITS - 1)

    def full_scale(self):
        return self.lsb() * 2 ** BITS


def _finite(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise MeasurementError(f"{what} is not a finite number: {value!r}")
    return float(value)


def compile_model(folder):
    """Compile the model, its control and its runner into the folder."""
    binary = Path(folder) / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0 or not binary.exists():
        raise ModelError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-2000:]}")
    return binary


def convert(folder, parameters, inputs, name="model"):
    """Codes of the model for each held differential input, in one Icarus run in the folder."""
    folder = Path(folder)
    inputs = [_finite(value, "a held input") for value in inputs]
    if not inputs:
        raise MeasurementError("no inputs for the model")
    binary = folder / "model.vvp"
    if not binary.exists():
        compile_model(folder)
    (folder / f"{name}_parameters.txt").write_text("\n".join(parameters.lines()) + "\n")
    (folder / f"{name}_inputs.txt").write_text("\n".join(f"{value:.12g}" for value in inputs) + "\n")
    codes_path = folder / f"{name}_codes.txt"
    codes_path.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+parameters={name}_parameters.txt", f"+inputs={name}_inputs.txt",
                           f"+codes={codes_path.name}"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"the model run {name} failed: {(done.stdout + done.stderr).strip()[-1000:]}")
    if f"conversions = {len(inputs)}" not in done.stdout:
        raise ModelError(f"the model run {name} did not report {len(inputs)} conversions")
    words = codes_path.read_text().split()
    if len(words) != len(inputs):
        raise ModelError(f"the model run {name} wrote {len(words)} codes for {len(inputs)} inputs")
    codes = []
    for word in words:
        if not word.isdigit() or int(word) >= 2 ** BITS:
            raise ModelError(f"the model run {name} wrote the code {word!r}")
        codes.append(int(word))
    return codes


# TOP-PLATE CAPACITANCE FROM CODE STEPS
def bottom_sum(code, weights, half):
    """Sum of the weights whose bottom plates sit at VREF for the code (P: bit low, N: bit high)."""
    if not 0 <= code < 2 ** BITS:
        raise MeasurementError(f"code {code} is out of range")
    return sum(weight for bit, weight in enumerate(weights) if (code >> bit & 1) == (half == "n"))


def fit_top_capacitance(steps, weights, half, vref):
    """The top-plate capacitance that best explains [(code, top-plate step, VREF then)].

    Each step is the top plate's voltage less its value at the tracking code, when the bottom
    plates at VREF sat at vref. A top plate moves by the change of its bottom-plate charge over its
    capacitance, so the fit is a line through the origin.
    """
    steps = list(steps)
    if not steps:
        raise MeasurementError("no code steps to fit")
    reference = vref * bottom_sum(TRACKING_CODE, weights, half)
    moved = numpy.array([_finite(now, "VREF at a step") * bottom_sum(code, weights, half) - reference for code, _, now in steps])
    seen = numpy.array([_finite(value, "a top-plate step") for _, value, _ in steps])
    if not numpy.any(moved):
        raise MeasurementError("the code steps move no charge")
    slope = float(moved @ seen / (moved @ moved))
    if not slope > 0:
        raise MeasurementError(f"the top plate moves against its weights (slope {slope:.3g} per coulomb)")
    return 1 / slope


def trial_codes(code):
    """The DAC code at each of the ten decisions of a search that ended in the code, MSB first."""
    if not 0 <= code < 2 ** BITS:
        raise MeasurementError(f"code {code} is out of range")
    return [(code >> (BITS - step) << (BITS - step)) | 1 << (BITS - 1 - step) for step in range(BITS)]
