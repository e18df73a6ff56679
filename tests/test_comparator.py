from pathlib import Path

import pytest

from boule import comparator
from boule.converter import RunError
from boule.linearity import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PLATES = CASES / "cdac_top_plates.spice"
ESTIMATE = ROOT / "design" / "boule_cdac_estimate.spice"
HEADER = ".param MC_MM_SWITCH={switch}\n.param MC_PR_SWITCH=0\n.option seed=3\n"


def write(load, runs, lsb=None, netlist=PLATES):
    return comparator.deck(load, runs, "header.spice", netlist, "kit.spice", lsb)


def position(text, start):
    found = [index for index, line in enumerate(text.splitlines()) if line.startswith(start)]
    assert len(found) == 1, start
    return found[0]


# LUMPED LOAD
def test_lumped_loads_known_answer():
    loads, between = comparator.lumped_loads(PLATES)
    assert loads["p"] == pytest.approx(120e-15)
    assert loads["n"] == pytest.approx(230e-15)
    assert between == pytest.approx(2e-15)


def test_estimate_top_plates_and_weights():
    loads, between = comparator.lumped_loads(ESTIMATE, "boule_cdac_estimate")
    weights = comparator.weight_sums(ESTIMATE, "boule_cdac_estimate")
    for half in "pn":
        assert loads[half] == pytest.approx(237.60e-15, rel=1e-4)
        assert weights[half] == pytest.approx(166.49e-15, rel=1e-4)
    assert between == 0


def test_garbled_netlist_fails():
    with pytest.raises(MeasurementError, match="0.44q"):
        comparator.lumped_loads(CASES / "cdac_garbled.spice")


def test_missing_netlist_fails():
    with pytest.raises(OSError):
        comparator.lumped_loads(CASES / "no_such_file.spice")


def test_netlist_without_the_array_fails():
    with pytest.raises(MeasurementError):
        comparator.lumped_loads(ESTIMATE)


def test_array_without_fingers_gives_no_weights():
    with pytest.raises(MeasurementError):
        comparator.weight_sums(PLATES)


# DECKS
def test_sample_deck_lumps_the_load_and_searches_alone():
    text = write("lumped", comparator.OFFSET_ONLY)
    assert "boule_cdac" not in text
    assert "cloadp inp 0 1.200000e-13" in text
    assert "cloadn inn 0 2.300000e-13" in text
    assert "cbetween inp inn 2.000000e-15" in text
    assert text.count("tran 5p 9n 0 25p") == 1
    assert "tran 5p 32n" not in text and "tran 5p 20n" not in text and "noise v(noiseout)" not in text


def test_comparator_and_switches_before_the_load():
    for text in (write("lumped", comparator.OFFSET_ONLY), write("array", comparator.SIGN_OFF, 1.868e-3)):
        lines = text.splitlines()
        load = min(index for index, line in enumerate(lines) if line.startswith(("xcdac", "cloadp")))
        instances = [index for index, line in enumerate(lines) if line[:1] == "x" and index < load]
        assert instances[0] == position(text, "xcomp ")
        assert position(text, "xswitchp ") < load and position(text, "xswitchn ") < load
        assert all(not line.startswith("x") for line in lines[load + 1:])


def test_nominal_deck_keeps_the_array_and_takes_the_lsb():
    text = write("array", comparator.SIGN_OFF, 1.868e-3)
    assert "let lsb = 1.868000e-03" in text and "let lsb = 0\n" not in text
    assert position(text, "xcdac inp inn vref vref") > 0
    assert "tran 5p 32n 0 25p" in text and "tran 5p 20n 0 25p" in text and "noise v(noiseout)" in text
    assert "INTEGRATION TIME" not in text


def test_model_deck_runs_the_integration_time_instead_of_the_loop():
    text = write("lumped", comparator.OFFSET_AND_NOISE, 1.868e-3)
    assert "* INTEGRATION TIME" in text and "noise v(noiseout)" in text
    assert "tran 5p 32n" not in text and "tran 5p 20n" not in text


def test_runs_that_need_an_lsb_refuse_to_go_without():
    with pytest.raises(ValueError, match="LSB"):
        write("array", comparator.SIGN_OFF)


def test_array_code_step():
    text = comparator.step_deck("array", "header.spice", PLATES, "kit.spice")
    assert len([line for line in text.splitlines() if line.startswith("vdac")]) == 20
    assert "vrequest requestsrc 0 0" in text
    assert "vdac9 dac9 0 pwl(0 {vdd} 2e-09 {vdd} 2.1e-09 0 1.2e-08 0 1.21e-08 {vdd})" in text


def test_lumped_code_step_needs_the_weights():
    with pytest.raises(MeasurementError):
        comparator.step_deck("lumped", "header.spice", PLATES, "kit.spice")


def test_template_without_a_run_fails():
    text = comparator.TEMPLATE.read_text().replace("* RESIDUE\n", "* RESIDUES\n")
    with pytest.raises(RunError, match="RESIDUE"):
        comparator.template_parts(text)


# RUN FIGURES
def test_mismatch_sample_from_seed_and_header():
    assert comparator.mismatch_sample(HEADER.format(switch=1), "3")
    assert not comparator.mismatch_sample(HEADER.format(switch=0), "")
    assert not comparator.mismatch_sample(HEADER.format(switch=0), None)


@pytest.mark.parametrize("switch, seed", [(1, ""), (0, "3")])
def test_seed_and_header_that_disagree_fail(switch, seed):
    with pytest.raises(RunError):
        comparator.mismatch_sample(HEADER.format(switch=switch), seed)


def test_header_without_the_switch_fails():
    with pytest.raises(RunError):
        comparator.mismatch_sample(".option seed=3\n", "3")


def test_printed_figures():
    log = "offset_mv = -4.882812500e-03\nnoise_uv = 2.0131336055e+02\n"
    assert comparator.printed(log, ["offset_mv", "noise_uv"]) == {"offset_mv": pytest.approx(-4.8828125e-3), "noise_uv": pytest.approx(201.31336)}


@pytest.mark.parametrize("log", ["noise_uv = 201\n", "offset_mv = 1\noffset_mv = 2\n", "offset_mv = nope\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(RunError):
        comparator.printed(log, ["offset_mv"])
