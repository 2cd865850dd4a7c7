import math
import os
import shutil

import pytest

from putsinc import imbalance, modelbench
from putsinc.reference import Sampler, pole_centre_and_bandwidth

PARAMS = os.path.join(os.path.dirname(__file__), "cases", "model_params.txt")
GARBLED = os.path.join(os.path.dirname(__file__), "cases", "model_params_garbled.txt")
SAMPLER = Sampler(fixed_farad=28.1e-12, rotating_farad=2.48e-12)

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")


def test_iverilog_is_there():
    # the skip above must never hide a missing simulator on a machine that runs the benches
    assert shutil.which("iverilog") and shutil.which("vvp")


def test_iir_centre_and_bandwidth(tmp_path):
    print("model free response, typed-in capacitors 28.1 and 2.48 pF")
    window_map = modelbench.model_free_map(str(tmp_path), PARAMS, 50.0875e6, 0.1)
    centre, bandwidth = window_map.centre_and_bandwidth(SAMPLER.window_seconds)
    expected_centre, expected_bandwidth = pole_centre_and_bandwidth(SAMPLER.pole, SAMPLER.window_seconds)
    print(f"centre {centre / 1e3:.2f} kHz, bandwidth {bandwidth / 1e3:.2f} kHz")
    assert centre == pytest.approx(expected_centre, rel=0.01)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.01)


def test_image_rejection_of_q_gain_error(tmp_path):
    print("model held windows with q_gain_error 1 %")
    windows = modelbench.model_held_windows(str(tmp_path), PARAMS, 50e6, 0.1, imbalance.PHASES_DEG,
                                            extra=["+q_gain_error=0.01"])
    ratio, error = imbalance.imbalance(windows)
    rejection = imbalance.image_rejection_db(ratio, error)
    print(f"Q/I {ratio:.5f}, phase {math.degrees(error):+.4f} deg, image rejection {rejection:.2f} dB")
    assert ratio == pytest.approx(1.01, abs=5e-4)
    assert abs(math.degrees(error)) < 0.02
    assert rejection == pytest.approx(46.06, abs=0.3)


def test_q_skew_and_trim(tmp_path):
    print("model held windows with Q 28 ps late and trim code 10")
    windows = modelbench.model_held_windows(str(tmp_path), PARAMS, 50e6, 0.1, imbalance.PHASES_DEG,
                                            extra=["+q_skew_ps=28", "+trim=10"])
    gain_i, gain_q = imbalance.channel_gains(windows)
    gain_error, skew_ps = modelbench.imbalance_parameters([gain_i, gain_q], 50e6)
    print(f"Q gain {gain_error:+.4%}, skew {skew_ps:+.2f} ps")
    # the step's mid-point value over a skewed edge costs about 0.07 % of Q gain
    assert gain_error == pytest.approx(0.01, abs=1e-3)
    assert skew_ps == pytest.approx(28, abs=1)


def test_garbled_parameters_fail(tmp_path):
    with pytest.raises(RuntimeError):
        modelbench.run_model(str(tmp_path), GARBLED, 50e6, 0.1, 3, "garbled")


def test_missing_parameter_fails(tmp_path):
    partial = tmp_path / "partial.txt"
    partial.write_text("".join(line for line in open(PARAMS) if not line.startswith("q_skew_ps")))
    with pytest.raises(RuntimeError):
        modelbench.run_model(str(tmp_path), str(partial), 50e6, 0.1, 3, "partial")
