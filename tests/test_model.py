import math

import numpy as np
import pytest

from measure import model, settling

FIGURES = {
    "loop_a0_db": 86.0, "loop_ugb_mhz": 30.0, "loop_pm_deg": 72.0, "offset_mid_mv": 0.3, "step_mv": 0.55,
    "half_step_mv": -0.27, "tau_mid_us": 0.29, "slew_up_v_per_us": 23.0, "slew_down_v_per_us": 15.0,
    "swing_low_mv": 4.0, "swing_high_mv": 17.0, "offset_comparator_mv": -1.2, "wake_delay_us": 0.1, "leave_v": 0.165,
    "rise_mid_ns": 6.0, "rise_top_ns": 30.0, "rise_bottom_ns": 24.0,
    "vok_rise_v": 2.9, "vok_fall_v": 2.85, "shift_aggressor_uv": -0.6,
    "bias_half_us": 0.01, "bias_overshoot_pct": 900.0, "bias_band_us": 0.31,
    "trim_half_us": 0.33, "trim_overshoot_pct": 0.0, "trim_band_us": 0.55,
}


def test_second_pole_at_45_degrees_sits_on_the_crossover():
    p2, ugb = model.second_pole(20e6, 45.0)
    assert p2 == pytest.approx(20e6, rel=1e-9)
    assert ugb == pytest.approx(20e6 * math.sqrt(2), rel=1e-9)


def test_second_pole_moves_up_with_the_margin():
    low, _ = model.second_pole(20e6, 60.0)
    high, _ = model.second_pole(20e6, 75.0)
    assert low == pytest.approx(20e6 * math.sqrt(3), rel=1e-6)
    assert high > low


def test_second_pole_refuses_a_margin_out_of_range():
    with pytest.raises(model.RunError):
        model.second_pole(20e6, -5.0)
    with pytest.raises(model.RunError):
        model.second_pole(0.0, 60.0)


def test_fit_keeps_units_and_signs():
    parameters = model.fit(FIGURES)
    assert parameters["step"] == pytest.approx(0.55e-3)
    assert parameters["half_step"] == pytest.approx(-0.27e-3)
    assert parameters["offset_comparator"] == pytest.approx(-1.2e-3)
    assert parameters["slew_up"] == pytest.approx(23e6)
    assert parameters["slew_down"] == pytest.approx(15e6)
    assert parameters["tau_mid"] == pytest.approx(0.29e-6)
    assert parameters["tau_wake"] == pytest.approx((0.1e-6 - 0.165 / 23e6) / math.log(2))
    assert parameters["ugb_top_hz"] == pytest.approx(parameters["ugb_hz"] / 5)
    assert parameters["ugb_bottom_hz"] == pytest.approx(parameters["ugb_hz"] / 4)
    assert parameters["shift_aggressor"] == pytest.approx(-0.6e-6)


def test_wake_constant_takes_the_slewing_off_the_delay():
    figures = {"wake_delay_us": 0.2, "leave_v": 0.33, "slew_up_v_per_us": 33.0}
    assert model.wake_constant(figures) == pytest.approx(0.19e-6 / math.log(2))
    figures["wake_delay_us"] = 0.005
    with pytest.raises(model.RunError):
        model.wake_constant(figures)


def test_fit_needs_every_figure():
    partial = dict(FIGURES)
    del partial["step_mv"]
    with pytest.raises(KeyError):
        model.fit(partial)


def test_parse_values_reads_figures_and_fails_on_missing_or_garbled():
    text = "noise\nstep_mv = 0.566\n offset_mid_mv = -0.25\nother = text\n"
    assert model.parse_values(text, ["step_mv", "offset_mid_mv"]) == {"step_mv": 0.566, "offset_mid_mv": -0.25}
    with pytest.raises(model.RunError):
        model.parse_values(text, ["half_step_mv"])
    with pytest.raises(model.RunError):
        model.parse_values("step_mv = nan\n", ["step_mv"])


def test_check_log_catches_errors_and_failed_measures():
    model.check_log("Doing analysis at TEMP = 27\ncpu_s = 3\n", "run")
    for text in ["Error: no such vector v(x)\n", " meas tran t when v(a)=1 failed!\n",
                 "doAnalyses: TRAN:  Timestep too small; cause unrecorded.\n"]:
        with pytest.raises(model.RunError):
            model.check_log(text, "run")


def test_model_card_lists_every_parameter():
    card = model.model_card({"a0_db": 86.0, "step": 5.5e-4}, name="amp")
    assert card == ".model amp lonvet_amp a0_db=86 step=0.00055\n"


def step_record(hz, damping, start=1e-6, stop=None, initial=0.0, final=1.0, points=20001):
    """A sampled second-order step from initial to final that begins at start."""
    omega = 2 * math.pi * hz
    stop = stop or start + 40 / omega * max(damping, 1 / damping)
    time = np.linspace(0.0, stop, points)
    return time, initial + (final - initial) * model.unit_response(omega * (time - start), damping)


def test_unit_response_matches_the_closed_forms():
    t = np.array([0.0, 1.0, 3.0])
    assert model.unit_response(t, 1.0) == pytest.approx([0.0, 1 - 2 / math.e, 1 - 4 * math.exp(-3)], abs=1e-12)
    # poles at 0.5 and 2
    expected = 1 - 4 / 3 * np.exp(-t / 2) + 1 / 3 * np.exp(-2 * t)
    assert model.unit_response(t, 1.25) == pytest.approx(expected, abs=1e-12)
    peak = math.pi / math.sqrt(0.75)
    assert model.unit_response(peak, 0.5) == pytest.approx(1 + math.exp(-math.pi * 0.5 / math.sqrt(0.75)))
    assert model.unit_response(-1.0, 0.5) == 0.0
    with pytest.raises(model.RunError):
        model.unit_response(t, 0.0)


def test_unit_features_of_critical_damping():
    half, overshoot, settled = model.unit_features(1.0)
    assert 1 - math.exp(-half) * (1 + half) == pytest.approx(0.5, abs=1e-4)
    assert 1 - math.exp(-settled) * (1 + settled) == pytest.approx(0.95, abs=1e-4)
    assert overshoot == 0.0


@pytest.mark.parametrize("final", [14e-6, -14e-6])
def test_step_features_scale_with_frequency_and_ignore_the_sign(final):
    unit_half, unit_overshoot, unit_settled = model.unit_features(0.6)
    time, value = step_record(2e6, 0.6, initial=0.2e-6, final=final)
    half, overshoot, settled = model.step_features(time, value, 1e-6)
    omega = 2 * math.pi * 2e6
    assert half == pytest.approx(unit_half / omega, rel=2e-3)
    assert settled == pytest.approx(unit_settled / omega, rel=2e-3)
    assert overshoot == pytest.approx(unit_overshoot, rel=1e-3)
    assert overshoot == pytest.approx(math.exp(-math.pi * 0.6 / 0.8), rel=1e-3)


def test_step_features_refuse_a_flat_an_unsettled_or_an_uncovered_record():
    time = np.linspace(0.0, 5e-6, 1001)
    with pytest.raises(model.RunError):
        model.step_features(time, np.full_like(time, 3e-6), 1e-6)
    time, value = step_record(1e6, 1.0, stop=1.5e-6)
    with pytest.raises(model.RunError):
        model.step_features(time, value, 1e-6)
    time, value = step_record(1e6, 1.0)
    with pytest.raises(model.RunError):
        model.step_features(time, value, time[-1] + 1e-6)
    with pytest.raises(model.RunError):
        model.step_features(time[time > 1.2e-6], value[time > 1.2e-6], 1e-6)


@pytest.mark.parametrize("hz, damping", [(3e6, 0.4), (1e6, 0.8), (2e6, 1.0), (5e6, 2.5)])
def test_second_order_recovers_frequency_and_damping(hz, damping):
    time, value = step_record(hz, damping, points=40001)
    fitted_hz, fitted_damping = model.second_order(*model.step_features(time, value, 1e-6))
    assert fitted_hz == pytest.approx(hz, rel=0.01)
    assert fitted_damping == pytest.approx(damping, rel=0.01)


def test_second_order_without_overshoot_is_critically_damped_or_overdamped():
    # a late, steep rise (dead time then fast) is faster than critical damping allows
    unit_half, _, unit_settled = model.unit_features(1.0)
    hz, damping = model.second_order(0.33e-6, 0.0, 0.55e-6)
    assert damping == 1.0
    assert hz == pytest.approx(unit_settled / 0.55e-6 / (2 * math.pi), rel=1e-3)
    # a first-order step: band over half is ln 20 / ln 2
    hz, damping = model.second_order(0.1e-6 * math.log(2), 0.0, 0.1e-6 * math.log(20))
    assert damping > 10
    # a small ripple under a tenth of the band is no overshoot
    assert model.second_order(0.2e-6, 0.004, 0.6e-6)[1] >= 1.0


def test_second_order_keeps_the_time_to_half_of_a_kick():
    unit_half = model.unit_features(1.0)[0]
    hz, damping = model.second_order(0.01e-6, 9.0, 0.31e-6)
    assert damping == 1.0
    assert hz == pytest.approx(unit_half / 0.01e-6 / (2 * math.pi), rel=1e-3)


def test_second_order_refuses_garbled_features():
    for half, overshoot, settled in [(0.0, 0.0, 1e-6), (1e-6, 0.0, 0.5e-6), (math.nan, 0.1, 1e-6),
                                     (0.2e-6, -0.1, 1e-6), (0.2e-6, 0.1, math.inf)]:
        with pytest.raises(model.RunError):
            model.second_order(half, overshoot, settled)


def write_record(path, time, *columns):
    rows = [" ".join(f"{t:.9e} {value:.9e}" for value in values) for t, *values in zip(time, *columns)]
    path.write_text("\n".join(rows) + "\n")


def test_start_figures_read_both_records(tmp_path):
    time, bias = step_record(20e6, 1.0, start=2e-6, stop=6e-6)
    enable = np.where(time > 2e-6, 3.3, 0.0)
    write_record(tmp_path / "bias_start.txt", time, bias, enable)
    time, trim = step_record(1e6, 1.0, start=2e-6, stop=8e-6, final=-12e-6)
    enable = np.where(time > 2e-6, 3.3, 0.0)
    write_record(tmp_path / "dac_start.txt", time, trim, enable)
    figures = model.start_figures(tmp_path)
    unit_half, _, unit_settled = model.unit_features(1.0)
    assert figures["bias_half_us"] == pytest.approx(unit_half / (2 * math.pi * 20) , rel=0.02)
    assert figures["trim_band_us"] == pytest.approx(unit_settled / (2 * math.pi * 1), rel=0.01)
    assert figures["trim_overshoot_pct"] == pytest.approx(0.0, abs=0.01)
    parameters = model.fit(FIGURES | figures)
    assert parameters["bias_hz"] == pytest.approx(20e6, rel=0.03)
    assert parameters["trim_hz"] == pytest.approx(1e6, rel=0.01)


def test_start_figures_fail_on_a_missing_or_garbled_record(tmp_path):
    time, trim = step_record(1e6, 1.0, start=2e-6, stop=8e-6)
    write_record(tmp_path / "dac_start.txt", time, trim, np.where(time > 2e-6, 3.3, 0.0))
    with pytest.raises(settling.RecordError):
        model.start_figures(tmp_path)
    (tmp_path / "bias_start.txt").write_text("0 1 0\n1e-9 2 1e-9\n2e-9 3\n")
    with pytest.raises(settling.RecordError):
        model.start_figures(tmp_path)


def test_fit_takes_the_starts_from_their_features():
    parameters = model.fit(FIGURES)
    unit_half, _, unit_settled = model.unit_features(1.0)
    # the bias overshoots 900% in the kick, so its time to half is kept
    assert parameters["bias_damping"] == 1.0
    assert parameters["bias_hz"] == pytest.approx(unit_half / 0.01e-6 / (2 * math.pi), rel=1e-3)
    assert parameters["trim_damping"] == 1.0
    assert parameters["trim_hz"] == pytest.approx(unit_settled / 0.55e-6 / (2 * math.pi), rel=1e-3)
    partial = dict(FIGURES)
    del partial["trim_band_us"]
    with pytest.raises(KeyError):
        model.fit(partial)


def test_wake_errors_at_each_code_and_the_worst_of_the_far_codes():
    times = {(0, "transistors"): 0.5e-6, (0, "model"): 0.55e-6, (32, "transistors"): 0.2e-6,
             (32, "model"): 0.19e-6, (63, "transistors"): 0.5e-6, (63, "model"): 0.4e-6}
    errors = model.wake_errors(times)
    assert errors == pytest.approx({0: 10.0, 32: 5.0, 63: 20.0})
    assert model.worst_error(errors, (0, 63)) == pytest.approx(20.0)
    assert model.worst_error({0: 20.0, 63: 10.0}, (0, 63)) == pytest.approx(20.0)
    times[63, "transistors"] = 0.0
    with pytest.raises(model.RunError):
        model.wake_errors(times)
    del times[63, "transistors"]
    with pytest.raises(KeyError):
        model.wake_errors(times)
