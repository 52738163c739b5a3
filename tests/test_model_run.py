import pathlib
import subprocess

import pytest

from measure.model_run import ROOT, SOURCES, SimulationError, read_parameters, run_model

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TYPICAL = read_parameters(CASES / "model_params_typical.txt")


def test_dc_codes_follow_the_tracking_units(tmp_path):
    # With the 40 tracking units stepped to vref at hold the gain is (Ct + Cp - 40 units)/Ct,
    # so at 30 fF of parasitic the codes at 0.72 V sit near 74 and 949, not near 39 and 985.
    without_kick = dict(TYPICAL, kick_mv_per_unit=0.0)
    low, middle, high = run_model(without_kick, "dc", tmp_path, inputs=[-0.72, 0.0, 0.72])
    assert abs(low - 74) <= 2
    assert abs(middle - 512) <= 1
    assert abs(high - 949) <= 2


def test_kick_against_the_pulled_side_compresses_the_codes(tmp_path):
    plain = run_model(dict(TYPICAL, kick_mv_per_unit=0.0), "dc", tmp_path / "plain", inputs=[-0.72, 0.72])
    kicked = run_model(dict(TYPICAL, kick_mv_per_unit=-0.02), "dc", tmp_path / "kicked", inputs=[-0.72, 0.72])
    assert kicked[0] > plain[0]
    assert kicked[1] < plain[1]


def test_offset_is_the_input_at_which_the_decision_turns(tmp_path):
    # The comparator bench's offset is the input above which outp wins, so a -5 mV offset
    # puts the 511/512 transition at -5 mV and reads about 3 codes high at 0 V.
    plain, offset_low, offset_high = (
        run_model(dict(TYPICAL, kick_mv_per_unit=0.0, **{f"offset_mv_{point}": offset for point in range(5)}), "dc", tmp_path / name, inputs=[0.0])[0]
        for name, offset in (("plain", 0.0), ("low", -5.0), ("high", 5.0))
    )
    assert offset_low - plain == pytest.approx(3, abs=1)
    assert plain - offset_high == pytest.approx(3, abs=1)


def test_larger_parasitic_raises_the_gain(tmp_path):
    parameters = dict(TYPICAL, parasitic_ff=TYPICAL["parasitic_ff"] + 2.13 * 20)
    high = run_model(parameters, "dc", tmp_path, inputs=[0.72])[0]
    assert high > 949 + 10


def test_missing_parameter_is_refused(tmp_path):
    parameters = dict(TYPICAL)
    del parameters["delay_tau_ns"]
    with pytest.raises(ValueError, match="delay_tau_ns"):
        run_model(parameters, "dc", tmp_path, inputs=[0.0])


def test_model_stops_on_an_unknown_name(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text((CASES / "model_params_typical.txt").read_text() + "nokit_ff 1\n")
    image = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES], check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={path}", "+mode=sine", f"+codes={tmp_path / 'codes.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown parameter nokit_ff" in result.stdout + result.stderr


def test_unknown_mode_is_refused(tmp_path):
    with pytest.raises(ValueError, match="mode"):
        run_model(TYPICAL, "square", tmp_path)


def test_simulator_stop_raises(tmp_path):
    with pytest.raises(SimulationError, match="must be positive"):
        run_model(dict(TYPICAL, ref_cap_pf=0), "dc", tmp_path, inputs=[0.0])
