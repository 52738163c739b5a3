import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from measure.records import deck_parameters

ROOT = pathlib.Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"

sys.path.insert(0, str(BENCHES))

import gen_adc_dc_inputs as layout  # noqa: E402


def included_levels():
    return deck_parameters(BENCHES / "adc_dc_inputs.inc", [f"in{index}" for index in range(len(layout.levels()))])


def test_dc_set_leads_unchanged():
    dc_set = deck_parameters(BENCHES / "dc_inputs.inc", [f"in{index}" for index in range(8)])
    assert included_levels()[:8] == dc_set


def test_include_matches_its_generator():
    assert included_levels() == pytest.approx(layout.levels(), abs=1e-9)


def test_staircases_rise_in_steps():
    stairs = layout.staircases()
    for start in range(0, len(stairs), layout.STEPS):
        steps = [high - low for low, high in zip(stairs[start:start + layout.STEPS], stairs[start + 1:start + layout.STEPS])]
        assert steps == pytest.approx([layout.STEP_V] * (layout.STEPS - 1))


def figures(record, tmp_path):
    shutil.copy(CASES / record, tmp_path / "codes.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    done = subprocess.run([sys.executable, BENCHES / "adc_dc_post.py"], env=environment, capture_output=True, text=True, check=True)
    return dict((name.strip(), float(value)) for name, value in (line.split("=") for line in done.stdout.splitlines()))


def test_figures_of_a_quantizer_with_the_schematics_gain(tmp_path):
    found = figures("record_adc_dc.txt", tmp_path)
    assert found["code_error_lsb"] < 1
    assert found["full_scale_error_lsb"] < 1
    assert found["transition_error_lsb"] < 0.25
    assert found["code_8_at_p780_000mv"] == 986


def test_clipped_full_scale_input_shows_in_its_row_alone(tmp_path):
    clean, clipped = figures("record_adc_dc.txt", tmp_path), figures("record_adc_dc_clipped.txt", tmp_path)
    assert clean["full_scale_error_lsb"] < 1
    assert clipped["full_scale_error_lsb"] == pytest.approx(10, abs=1)
    for name in ("code_error_lsb", "transition_error_lsb"):
        assert clipped[name] == clean[name]


def test_record_of_the_dc_set_alone_is_refused(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        figures("record_dc_set.txt", tmp_path)
