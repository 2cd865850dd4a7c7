"""Dynamic-range estimate"""

import pytest

from putsinc.noisebudget import NoiseInputs, dynamic_range, fir_energy_seconds, window_variances
from putsinc.reference import Sampler


def test_fir_energy_is_the_window_length():
    # 32 taps of unit weight and 5 ns each
    energy = fir_energy_seconds(Sampler(), points=400001)
    assert energy == pytest.approx(160e-9, rel=0.005)


def test_budget_figures():
    # 30 nV/sqrt(Hz) transconductor noise gives the planned 72.5 dB
    _, shares = dynamic_range(NoiseInputs(30e-9, 34e-9, 10e3, 85))
    print("shares:", shares)
    assert shares["gm"] == pytest.approx(72.5, abs=0.1)
    assert shares["opamp"] == pytest.approx(72.9, abs=0.2)
    assert shares["ktc"] == pytest.approx(85.8, abs=0.2)


def test_doubling_noise_costs_six_db():
    _, base = dynamic_range(NoiseInputs(30e-9, 34e-9, 10e3, 85))
    _, double = dynamic_range(NoiseInputs(60e-9, 34e-9, 10e3, 85))
    assert base["gm"] - double["gm"] == pytest.approx(6.02, abs=0.01)
    assert base["opamp"] == pytest.approx(double["opamp"])


def test_low_dump_path_dominates():
    # 2.6 kohm to the dump brings the opamp to the front
    total, shares = dynamic_range(NoiseInputs(20e-9, 34e-9, 2.6e3, 85))
    assert min(shares, key=shares.get) == "opamp"
    assert total < 66


def test_every_source_counts():
    variances = window_variances(NoiseInputs(30e-9, 34e-9, 10e3, 85))
    assert set(variances) == {"gm", "opamp", "ktc"}
    assert all(value > 0 for value in variances.values())


@pytest.mark.parametrize("field", ["gm_input_density", "opamp_input_density", "dump_path_ohm"])
def test_missing_density_fails(field):
    values = {"gm_input_density": 30e-9, "opamp_input_density": 34e-9, "dump_path_ohm": 10e3}
    values[field] = float("nan")
    with pytest.raises(ValueError):
        NoiseInputs(temperature_c=85, **values)
    values[field] = 0.0
    with pytest.raises(ValueError):
        NoiseInputs(temperature_c=85, **values)


def deck_log(**overrides):
    values = {"vctl_v": "0.69", "opamp_out_v": "0.40", "dump_current": "6.8E-08",
              "rppd_current": "-1.66E-05", "gm_density": "2.9E-08", "opamp_density": "2.7E-08",
              "rppd_density": "1.09E-08"}
    values.update(overrides)
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None)


def test_noise_bench_estimate():
    from putsinc import noisebench
    result = noisebench.estimate(noisebench.parse(deck_log()), 85)
    print("noise bench figures:", result)
    assert result["dump_path_kohm"] == pytest.approx(14.7, abs=0.1)
    assert result["gm_noise_nv"] == pytest.approx(29.0)
    assert result["rppd_noise_ratio"] == pytest.approx(1.0, abs=0.02)
    assert 70 < result["dr_db"] < 73


def test_silent_resistor_shows():
    # an rppd that made no noise would read far below 4kTR
    from putsinc import noisebench
    result = noisebench.estimate(noisebench.parse(deck_log(rppd_density="1E-12")), 85)
    assert result["rppd_noise_ratio"] < 0.01


@pytest.mark.parametrize("name", ["gm_density", "dump_current", "opamp_density"])
def test_noise_deck_output_missing_or_garbled(name):
    from putsinc import noisebench
    with pytest.raises(ValueError):
        noisebench.parse(deck_log(**{name: None}))
    with pytest.raises(ValueError):
        noisebench.parse(deck_log(**{name: ""}))
