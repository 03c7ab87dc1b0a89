import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit  # noqa: E402

PHIT = fit.thermal_voltage(27.0)
CASES = Path(__file__).resolve().parent / "cases"


INDUCTANCE = 110.7e-9


def synthetic(model, points, inductance=INDUCTANCE):
    # held points that obey the envelope form exactly, each at the amplitude that its load allows
    made = []
    for level, vstore in points:
        current, amplitude = fit.envelope_current(model, PHIT, level, vstore, inductance)
        conductance = fit.rectifier_conductance(fit.HeldPoint(level, vstore, current, amplitude, 1, 1),
                                                model.divider) + model.loss
        made.append(fit.HeldPoint(level, vstore, current, amplitude, 1 / conductance, model.ck))
    return made


MODEL = fit.Multiplier(ratio=0.89, drop=0.38, slope=1.65, divider=1.11, ck=38.1e-15, loss=1e-7,
                       capacitance=4.3e-15)
SWEEP = [(-25, 0.2), (-25, 0.5), (-25, 0.8), (-25, 1.0), (-25, 1.4)]
RF = [(-27, 1.2), (-23, 1.2)]


def test_rectification_efficiency_at_one_thermal_voltage():
    assert fit.rectification_efficiency(PHIT, PHIT) == pytest.approx(1 - (1 - math.exp(-1)) / (math.e - 1))
    assert fit.rectification_efficiency(0.0, PHIT) == 0.0
    assert fit.rectification_efficiency(0.5, PHIT) == pytest.approx(1.0, abs=1e-6)


def test_series_resistance_of_one_stage():
    assert fit.series_resistance(82e-15, 2.45e9) == pytest.approx(2488.8, rel=1e-3)


def test_delivered_current_falls_with_storage_voltage():
    # with the drawn stage capacitance the series term is small
    model = replace(MODEL, capacitance=fit.STAGE_CAPACITANCE)
    low = fit.delivered_current(0.50, 0.6, model, PHIT)
    high = fit.delivered_current(0.50, 1.2, model, PHIT)
    assert low > high > 0
    # one diode drop per stage: 0.6 V more at the output is 60 mV a stage, about 1.6 decades
    assert math.log10(low / high) == pytest.approx(0.06 / (MODEL.slope * PHIT * math.log(10)), rel=0.05)


def test_output_fit_recovers_known_constants():
    points = synthetic(MODEL, SWEEP + RF)
    ratio, drop, slope, capacitance = fit.fit_output(points, PHIT)
    assert ratio == pytest.approx(MODEL.ratio, rel=1e-3)
    assert drop == pytest.approx(MODEL.drop, abs=2e-3)
    assert slope == pytest.approx(MODEL.slope, rel=1e-2)
    assert capacitance == pytest.approx(MODEL.capacitance, rel=2e-2)


def test_output_fit_needs_forward_points():
    points = synthetic(MODEL, SWEEP[:3])
    with pytest.raises(ValueError):
        fit.fit_output(points, PHIT)


def test_input_fit_recovers_divider_capacitance_and_loss():
    points = synthetic(MODEL, RF)
    divider, loss, ck = fit.fit_input(points)
    assert divider == pytest.approx(MODEL.divider, rel=1e-6)
    assert loss == pytest.approx(MODEL.loss, rel=1e-4)
    assert ck == pytest.approx(MODEL.ck, rel=1e-9)


def test_input_fit_needs_two_distinct_levels():
    points = synthetic(MODEL, RF)
    with pytest.raises(ValueError):
        fit.fit_input(points[:1])
    with pytest.raises(ValueError):
        fit.fit_input([points[0], points[0]])


def test_inductor_is_read_from_the_bench_netlist(tmp_path):
    inductance, quality = fit.bench_inductor(Path(__file__).resolve().parent.parent / "circuits" / "inductor.spice")
    assert inductance == pytest.approx(110.7e-9)
    assert quality == pytest.approx(40.0, rel=0.01)
    broken = tmp_path / "inductor.spice"
    broken.write_text(".subckt inductor a b\nR1 a b 42.6 \n.ends\n")
    with pytest.raises(ValueError):
        fit.bench_inductor(broken)


def test_charge_result_gives_time_or_stall():
    charge, stall, reached = fit.charge_result("reach_200mv_s = 1.5\ncharge_s = 61.1\nvstore_end_v = 2.0\n")
    assert (charge, stall, reached) == (61.1, None, {"reach_200mv_s": 1.5})
    charge, stall, reached = fit.charge_result("stall_v = 0.83\n")
    assert (charge, stall) == (None, 0.83)
    with pytest.raises(fit.SimulationError):
        fit.charge_result("vstore_end_v = 2.0\n")
    with pytest.raises(fit.SimulationError):
        fit.charge_result("charge_s = 61.1\nstall_v = 0.83\n")
    with pytest.raises(fit.SimulationError):
        fit.charge_result("charge_s = 6l.1\n")


def test_whole_fit_predicts_the_judged_point():
    # a Ck read 0.3 fF high from the fundamental, as the transistors give it, is corrected by the match fit
    sweep = synthetic(MODEL, SWEEP)
    rf = [fit.HeldPoint(point.level, point.vstore, point.current, point.amplitude, point.resistance,
                        point.capacitance + 0.3e-15) for point in synthetic(MODEL, RF)]
    model = fit.fit_multiplier(sweep, rf, PHIT, INDUCTANCE, 40.0)
    assert model.ck == pytest.approx(MODEL.ck, abs=0.02e-15)
    judged = fit.envelope_current(MODEL, PHIT, -25, 1.2, INDUCTANCE)[0]
    assert fit.envelope_current(model, PHIT, -25, 1.2, INDUCTANCE)[0] == pytest.approx(judged, rel=0.01)


def test_error_is_relative_to_the_transistors_in_both_orders():
    assert fit.error_pct(165e-9, 150e-9) == pytest.approx(10.0)
    assert fit.error_pct(150e-9, 165e-9) == pytest.approx(100 * 15 / 165)
    assert fit.error_pct(75e-9, 150e-9) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        fit.error_pct(10e-9, 0.0)
    with pytest.raises(ValueError):
        fit.error_pct(10e-9, -1e-9)


def test_held_point_reads_the_bench_output():
    point = fit.held_point(-25, 1.2, (CASES / "held_tt.log").read_text())
    assert point.current == pytest.approx(155.528e-9, rel=1e-5)
    assert point.amplitude == pytest.approx(0.566063, rel=1e-5)
    assert point.resistance == pytest.approx(199.284e3, rel=1e-5)
    assert point.capacitance == pytest.approx(38.289e-15, rel=1e-4)


def test_held_point_reads_the_last_two_changes():
    point = fit.held_point(-25, 1.2, (CASES / "held_tt.log").read_text())
    assert point.drift_before == pytest.approx(-0.151414e-9, rel=1e-5)
    assert point.drift == pytest.approx(-0.026973e-9, rel=1e-5)
    assert fit.settled(point)


def test_settling_tail_of_a_geometric_fall():
    # changes of 0.4 then 0.2 nA leave 0.2 nA more, each way
    assert fit.settling_tail(-0.4, -0.2) == pytest.approx(0.2)
    assert fit.settling_tail(0.4, 0.2) == pytest.approx(0.2)
    # a ratio of 0.9 leaves nine times the last change
    assert fit.settling_tail(0.01, 0.009) == pytest.approx(0.081)
    # a change of the other sign is noise, and a change that does not fall has no end
    assert fit.settling_tail(-0.3, 0.1) == pytest.approx(0.1)
    assert fit.settling_tail(0.1, 0.1) == math.inf
    assert fit.settling_tail(0.1, 0.2) == math.inf


def held(current, before, last):
    return fit.HeldPoint(-25, 1.2, current, 0.57, 2e5, 38e-15, last, before)


def test_settled_takes_a_share_of_the_current_in_either_direction():
    # 0.1 % and 0.3 % of 155.56 nA, each way, after a change of the other sign
    for sign in (1, -1):
        assert fit.settled(held(155.56e-9, -sign * 0.05e-9, sign * 0.156e-9))
        assert not fit.settled(held(155.56e-9, -sign * 0.05e-9, sign * 0.467e-9))
        assert not fit.settled(held(155.56e-9, -sign * 0.467e-9, sign * 0.05e-9))


def test_settled_refuses_a_pause_and_a_slow_tail():
    # a window that pauses on the way down after a large change
    assert not fit.settled(held(5.0e-9, -0.25e-9, -0.0085e-9))
    # 0.17 % a window falling by a tenth each window leaves 1.5 %
    assert not fit.settled(held(1.16e-9, 0.0021e-9, 0.0019e-9))
    # the same tail a few windows on leaves 0.02 %
    assert fit.settled(held(1.17e-9, 0.0004e-9, 0.0002e-9))


def test_settled_takes_a_tail_of_one_percent():
    # 0.15 % a window at a ratio of 0.8 leaves 0.6 %, and at a ratio of 0.9 1.35 %
    assert fit.settled(held(100e-9, -0.1875e-9, -0.15e-9))
    assert not fit.settled(held(100e-9, -0.1667e-9, -0.15e-9))


def test_settled_reads_a_leaking_multiplier_to_two_picoamps():
    # under 1 nA a slow tail is not followed, but each change must stay within 2 pA
    assert fit.settled(held(0.06e-9, -0.8e-12, -1.7e-12))
    assert fit.settled(held(-0.2e-12, 0.4e-12, -0.3e-12))
    assert not fit.settled(held(0.06e-9, -0.8e-12, -4e-12))
    assert not fit.settled(held(0.06e-9, 4e-12, 1e-12))
    # from 1 nA up the share and the tail hold again
    assert not fit.settled(held(1.16e-9, 0.0021e-9, 0.0019e-9))


def test_missing_or_garbled_output_fails():
    text = (CASES / "held_tt.log").read_text()
    with pytest.raises(fit.SimulationError):
        fit.held_point(-25, 1.2, text.replace("iout_na", "iout_xx"))
    with pytest.raises(fit.SimulationError):
        fit.held_point(-25, 1.2, text.replace("ck_ff = 38.289", "ck_ff = 38..289"))
    with pytest.raises(fit.SimulationError):
        fit.held_point(-25, 1.2, text.replace("drift_na = -0.026973", "drift_na = -0..026973"))
    with pytest.raises(fit.SimulationError):
        fit.held_point(-25, 1.2, text.replace("drift_before_na", "drift_xx"))
    with pytest.raises(fit.SimulationError):
        fit.read_figures("iout_na = nan\n", ("iout_na",))
    with pytest.raises(fit.SimulationError):
        fit.held_point(-25, 1.2, "")


def test_detector_fit_reads_draws_and_thresholds():
    detector = fit.detector_fit((CASES / "detector_tt.log").read_text())
    assert detector.rise > detector.fall
    assert detector.draws[0] == 0.0
    assert len(detector.draws) == 9
    assert detector.draws[6] == pytest.approx(43.8e-9, rel=0.2)


def test_detector_fit_refuses_failed_measures_and_swapped_thresholds():
    text = (CASES / "detector_tt.log").read_text()
    lines = text.splitlines()
    failed = "\n".join("draw3_na = -1000000000" if line.startswith("draw3_na") else line for line in lines)
    with pytest.raises(fit.SimulationError):
        fit.detector_fit(failed)
    rise = next(line for line in lines if line.startswith("rise_v")).split("=")[1]
    fall = next(line for line in lines if line.startswith("fall_v")).split("=")[1]
    swapped = text.replace(f"rise_v ={rise}", "rise_v = 0").replace(f"fall_v ={fall}", f"fall_v ={rise}")
    swapped = swapped.replace("rise_v = 0", f"rise_v ={fall}")
    with pytest.raises(fit.SimulationError):
        fit.detector_fit(swapped)


def test_prepare_sets_parameters_in_place(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include ../circuits/multiplier.spice\n.param level=-25 vhold=1.2\n"
                        ".param pa={1e-3*pwr(10, level/10)}\nV1 a 0 {vhold}\n.end\n")
    deck = fit.prepare(template, {"level": -24.0, "vhold": 0.6}, "header.spice", "cells.spice")
    assert ".param level=-24.0 vhold=0.6" in deck
    assert "multiplier.spice" not in deck
    assert deck.splitlines()[1] == ".include header.spice"
    with pytest.raises(ValueError):
        fit.prepare(template, {"unknown": 1.0})


def test_envelope_current_meets_the_rf_load_it_assumes():
    inductance = 1 / ((2 * math.pi * fit.FREQUENCY) ** 2 * MODEL.ck)
    current, vin = fit.envelope_current(MODEL, PHIT, -25, 1.2, inductance)
    assert current == pytest.approx(fit.delivered_current(vin, 1.2, MODEL, PHIT))
    # more power, more current
    assert fit.envelope_current(MODEL, PHIT, -24, 1.2, inductance)[0] > current > 0


def test_envelope_current_is_steep_in_ck_off_resonance():
    # Off resonance a fifth of a femtofarad of Ck moves the current by tens of percent, so Ck is
    # fitted from the rf current and not taken from (19).
    tuned = 1 / ((2 * math.pi * fit.FREQUENCY) ** 2 * MODEL.ck)
    detuned = tuned * 0.93
    base = fit.envelope_current(MODEL, PHIT, -25, 1.2, detuned)[0]
    shifted = fit.Multiplier(MODEL.ratio, MODEL.drop, MODEL.slope, MODEL.divider, MODEL.ck + 0.2e-15, MODEL.loss)
    moved = fit.envelope_current(shifted, PHIT, -25, 1.2, detuned)[0]
    assert abs(moved / base - 1) > 0.2
    at_resonance = fit.envelope_current(shifted, PHIT, -25, 1.2, tuned)[0]
    assert abs(at_resonance / fit.envelope_current(MODEL, PHIT, -25, 1.2, tuned)[0] - 1) < 0.05


def test_a_multiplier_that_only_leaks_is_fitted_as_one():
    # A coupling capacitor on gnd leaves the storage node with reverse current alone. The points
    # are those of the extracted multiplier with that slip, at tt.
    points = [fit.HeldPoint(level, vstore, current * 1e-9, amplitude, resistance * 1e3, 33.23e-15)
              for level, vstore, current, amplitude, resistance in (
                  (-25, 0.6, -0.004922, 0.2512, 1.407e4), (-25, 0.9, -0.01926, 0.2511, 1.702e4),
                  (-25, 1.4, -0.02705, 0.2512, 1.974e4), (-25, 1.6, -0.02991, 0.2514, 2.037e4),
                  (-24, 1.2, -0.02183, 0.2821, 1.773e4), (-26, 1.2, -0.02532, 0.2236, 1.953e4))]
    model = fit.fit_multiplier(points[:4], points[4:], PHIT, INDUCTANCE, 40.0)
    assert model.ck == pytest.approx(33.23e-15)
    assert model.divider == pytest.approx(1 / model.ratio ** 2)
    assert fit.envelope_current(model, PHIT, -25, 1.2, INDUCTANCE)[0] < 1e-9


def test_range_error_is_percent_above_the_floor_and_nanoamps_below():
    assert fit.range_error(110e-9, 100e-9) == (pytest.approx(10.0), None)
    assert fit.range_error(90e-9, 100e-9) == (pytest.approx(-10.0), None)
    assert fit.range_error(0.6e-9, 0.2e-9) == (None, pytest.approx(0.4))
    assert fit.range_error(-0.1e-9, 0.2e-9) == (None, pytest.approx(-0.3))


def test_worst_range_takes_the_largest_size_in_either_order():
    errors = [(5.0, None), (-12.0, None), (None, 0.3), (None, -0.05)]
    assert fit.worst_range(errors) == (-12.0, 0.3)
    assert fit.worst_range(list(reversed(errors))) == (-12.0, 0.3)
    assert fit.worst_range([(None, 2.0)]) == (None, 2.0)


def test_range_points_keep_off_the_fit_and_the_judged_point():
    fitted = {(fit.HELD_LEVEL, vstore) for vstore in fit.SWEEP_VOLTAGES}
    fitted |= {(level, fit.HELD_VOLTAGE) for level in fit.RF_LEVELS}
    fitted.add((fit.HELD_LEVEL, fit.HELD_VOLTAGE))
    assert len(fit.RANGE_POINTS) >= 12
    assert not fitted & set(fit.RANGE_POINTS)
