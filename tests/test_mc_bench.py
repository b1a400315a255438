import numpy as np
import pytest

from beacon_weights import spec as specs
from beacon_weights.benches import mc
from beacon_weights.checks.models import CheckError

LSB = 2e-3


@pytest.fixture(scope="module")
def proof():
    return specs.load("specs/dac8_sky130.py")


def ideal(codes=256):
    return LSB * (np.arange(codes) - (codes - 1) / 2)


def test_cubic_bow_gives_the_third_harmonic_known_by_hand():
    # x^3 of a full-scale sine holds 3/4 of its amplitude at the tone and 1/4 at three times it
    bow = 0.01
    x = np.linspace(-1, 1, 256)
    curve = ideal() + bow * x ** 3 * ideal()[-1]
    expected = 20 * np.log10((1 + 3 * bow / 4) / (bow / 4))
    assert mc.static_sfdr(curve) == pytest.approx(expected, abs=0.3)


def test_ideal_staircase_is_far_above_the_row():
    assert mc.static_sfdr(ideal()) > 60


@pytest.mark.parametrize("tone_bin", [512, 2048, 0])
def test_record_that_is_not_coherent_fails(tone_bin):
    with pytest.raises(CheckError, match="not coherent"):
        mc.static_sfdr(ideal(), tone_bin=tone_bin)


@pytest.mark.parametrize("step, linear", [(1.499, 1), (1.501, 0)])
def test_linear_ok_just_past_the_dnl_limit(proof, tmp_path, step, linear):
    curve = ideal()
    # a step of (step - 1) LSB more at code 129, counted against the end points that it moves too
    curve[129:] += (step - 1) * LSB * 255 / (255 - step)
    scale = (curve[-1] - curve[0]) / 255
    lines = ["Title: mc", "Date: x", "Plotname: DC transfer characteristic", "Flags: real", "No. Variables: 3",
             "No. Points: 256", "Variables:", "\t0\tv(code)\tvoltage", "\t1\tv(outp)\tvoltage", "\t2\tv(outn)\tvoltage",
             "Values:"]
    for code in range(256):
        lines += [f"{code}\t{code:.6e}", f"\t{1.6:.9e}", f"\t{1.6 + curve[code]:.9e}"]
    (tmp_path / mc.RAW).write_text("\n".join(lines) + "\n")
    found, dnl, inl, _ = mc.measure(proof, tmp_path)
    assert found == linear and dnl == pytest.approx(np.diff(curve).max() / scale - 1)


def test_missing_raw_fails(proof, tmp_path):
    with pytest.raises(CheckError):
        mc.measure(proof, tmp_path)


def test_deck_drives_every_gate_from_the_code(proof):
    text = mc.deck(proof, {"bias": {"iref": 4e-7}})
    assert sum(line.startswith("Bq") for line in text.splitlines()) == 38
    assert "Bqt15 qt15 0 V={vddd}*u(floor((v(code)+0.5)/16) - 14.5)" in text
    assert "Bqnt15 qnt15 0 V={vddd}*(1 - u(floor((v(code)+0.5)/16) - 14.5))" in text
    assert sum(line.startswith("Xcore ") for line in text.splitlines()) == 1


def test_skewed_deck_lowers_the_gates_high_level(proof):
    text = mc.deck(proof, {"bias": {"iref": 4e-7}}, 0.36)
    assert "drop=0.36" in text and ".param vddd={vdd - drop}" in text
    assert mc.deck(proof, {"bias": {"iref": 4e-7}}).splitlines()[1].endswith("drop=0")
