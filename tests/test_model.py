import math

import pytest

from measure import model

FIGURES = {
    "loop_a0_db": 86.0, "loop_ugb_mhz": 30.0, "loop_pm_deg": 72.0, "offset_mid_mv": 0.3, "step_mv": 0.55,
    "half_step_mv": -0.27, "tau_mid_us": 0.29, "slew_up_v_per_us": 23.0, "slew_down_v_per_us": 15.0,
    "swing_low_mv": 4.0, "swing_high_mv": 17.0, "offset_comparator_mv": -1.2, "wake_delay_us": 0.1, "leave_v": 0.165,
    "rise_mid_ns": 6.0, "rise_top_ns": 30.0, "rise_bottom_ns": 24.0,
    "vok_rise_v": 2.9, "vok_fall_v": 2.85, "shift_aggressor_uv": -0.6,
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
