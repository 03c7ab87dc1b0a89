import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from analysis import rectenna

ROOT = Path(__file__).resolve().parents[1]


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def instances(path, prefix):
    found = []
    for line in path.read_text().splitlines():
        body = line.split(";")[0].split()
        if body and body[0].upper().startswith(prefix):
            parameters = dict(item.split("=") for item in body if "=" in item)
            found.append((body, parameters))
    return found


@pytest.fixture(scope="module")
def design_point():
    va = rectenna.antenna_voltage(50, rectenna.power_from_dbm(-25))
    return rectenna.choose(va)


# antenna voltage (11)

def test_antenna_voltage_at_minus_34_dbm():
    # -34 dBm is 398 nW, 8 x 50 x 398e-9 = 159e-6, root 12.6 mV
    pa = rectenna.power_from_dbm(-34)
    assert pa == pytest.approx(398.1e-9, rel=1e-3)
    assert rectenna.antenna_voltage(50, pa) == pytest.approx(12.62e-3, rel=1e-3)


def test_antenna_voltage_at_minus_25_dbm():
    # -25 dBm is 3.162 uW, 8 x 50 x 3.162e-6 = 1.265e-3, root 35.6 mV
    va = rectenna.antenna_voltage(50, rectenna.power_from_dbm(-25))
    assert va == pytest.approx(35.57e-3, rel=1e-3)


# match (4) to (10)

def test_matching_impedance_by_hand():
    # Rm 10, Rin 1k, Ck 1p, Lm 1n, omega 1e9, so omega Rin Ck = 1.
    # Numerator 10 + 1000 - 1 + j 1e9 (1e-9 + 1e-8) = 1009 + 11j, over 1 + j, is 510 - 499j.
    z = rectenna.matching_impedance(10, 1e3, 1e-12, 1e-9, omega=1e9)
    assert z.real == pytest.approx(510, rel=1e-9)
    assert z.imag == pytest.approx(-499, rel=1e-9)
    assert rectenna.matching_resistance(10, 1e3, 1e-12, omega=1e9) == pytest.approx(510, rel=1e-9)
    assert rectenna.matching_reactance(1e3, 1e-12, 1e-9, omega=1e9) == pytest.approx(-499, rel=1e-9)


def test_matching_inductance_by_hand():
    # (10): 1e6 x 1e-12 / (1 + 1) = 0.5 uH
    assert rectenna.matching_inductance(1e3, 1e-12, omega=1e9) == pytest.approx(0.5e-6, rel=1e-9)
    # (9) with Xa = 100: (1000 + 100 x 2) / (1e9 + 1e9) = 0.6 uH, and with Xa = 0 it is (10)
    assert rectenna.matching_inductance_reactive(1e3, 1e-12, 100, omega=1e9) == pytest.approx(0.6e-6, rel=1e-9)
    assert rectenna.matching_inductance_reactive(1e3, 1e-12, 0, omega=1e9) == pytest.approx(0.5e-6, rel=1e-9)


def test_inductance_cancels_reactance():
    # at the inductance of (10) the reactance of (6) is zero
    lm = rectenna.matching_inductance(2e5, 40e-15)
    assert abs(rectenna.matching_reactance(2e5, 40e-15, lm)) < 1e-6 * rectenna.OMEGA * lm


# loaded Q and boost (12) to (15)

def test_loaded_q_by_hand():
    # (12): rho = sqrt(1e-7 / 1e-13) = 1000, over 50 + 50, is 10
    assert rectenna.loaded_q(1e-7, 1e-13, 50, 50) == pytest.approx(10, rel=1e-9)


def test_resonant_inductance_by_hand():
    # (13): 1 / (1e-13 x 1e18) = 10 uH
    assert rectenna.resonant_inductance(1e-13, omega=1e9) == pytest.approx(1e-5, rel=1e-9)


def test_loaded_q_resonant_by_hand():
    # (14): sqrt(1e-5 / 1e-13) = 1e4, 1 / (1e6 x 1e-26 x 1e18) = 100, so 1e4 / (50 + 25 + 100) = 57.14
    q = rectenna.loaded_q_resonant(1e-5, 1e-13, 50, 25, 1e6, omega=1e9)
    assert q == pytest.approx(57.143, rel=1e-4)


def test_boosted_voltage_by_hand():
    # (15): sqrt(8 x 50 x 1e-6 x 1e-5 / 1e-13) = 200, over 175, is 1.1429 V, which is Va Q = 0.02 x 57.14
    vin = rectenna.boosted_voltage(50, 1e-6, 1e-5, 1e-13, 25, 1e6, omega=1e9)
    assert vin == pytest.approx(1.14286, rel=1e-4)
    assert vin == pytest.approx(0.02 * 57.143, rel=1e-4)


def test_detuned_boost_is_resonant_boost_at_resonance():
    ck = 40e-15
    lm = rectenna.resonant_inductance(ck)
    rm = rectenna.OMEGA * lm / 40
    va = rectenna.antenna_voltage(50, 3.162e-6)
    resonant = rectenna.boosted_voltage(50, 3.162e-6, lm, ck, rm, 3e5)
    assert rectenna.boosted_voltage_detuned(va, 50, lm, rm, 3e5, ck) == pytest.approx(resonant, rel=2e-3)


def test_detuned_boost_falls_off_resonance():
    ck = 40e-15
    lm = rectenna.resonant_inductance(ck)
    rm = rectenna.OMEGA * lm / 40
    centre = rectenna.boosted_voltage_detuned(0.0356, 50, lm, rm, 3e5, ck)
    assert rectenna.boosted_voltage_detuned(0.0356, 50, lm, rm, 3e5, 1.05 * ck) < 0.8 * centre
    assert rectenna.boosted_voltage_detuned(0.0356, 50, lm, rm, 3e5, 0.95 * ck) < 0.8 * centre


# multiplier (16) to (21)

def test_multiplier_output_by_hand():
    # (16): Cs = 0, Kr = 1: (0.5 - 0.2) x 4 - 4 x 1e-7 / (2 x 1e-13 x 1e9) = 1.2 - 0.002 = 1.198 V
    vout = rectenna.multiplier_output(4, 1e-13, 0, 1.0, 0.5, 0.2, 1e-7, frequency=1e9)
    assert vout == pytest.approx(1.198, rel=1e-9)
    # a larger drop and a larger current both lower the output
    assert rectenna.multiplier_output(4, 1e-13, 0, 1.0, 0.5, 0.25, 1e-7, frequency=1e9) == pytest.approx(0.998)
    assert rectenna.multiplier_output(4, 1e-13, 0, 1.0, 0.5, 0.2, 2e-7, frequency=1e9) == pytest.approx(1.196)


def test_multiplier_output_coupling_ratio():
    # Cs = Cc halves the coupled amplitude: (0.5 x 0.6 - 0.1) x 2 = 0.4 V, less 2e-9 / (2 x 2e-13 x 1e9) = 5 uV
    vout = rectenna.multiplier_output(2, 1e-13, 1e-13, 1.0, 0.6, 0.1, 1e-9, frequency=1e9)
    assert vout == pytest.approx(0.4 - 5e-6, rel=1e-9)


def test_rectification_efficiency_by_hand():
    # exp(Vin / phiT) = 2 gives 1 - (1 - 1/2) / (2 - 1) = 0.5
    phit = 0.025
    assert rectenna.rectification_efficiency(phit * math.log(2), phit) == pytest.approx(0.5, rel=1e-9)
    assert rectenna.rectification_efficiency(20 * phit, phit) == pytest.approx(1.0, abs=1e-8)
    assert rectenna.rectification_efficiency(0.0, phit) == 0.0


def test_diode_drop_by_hand():
    # Vth / n = 0.3 / 1.5 = 0.2, and one phiT more at e times I0
    assert rectenna.diode_drop(0.3, 1.5, math.e * 1e-6, 1e-6, 0.025) == pytest.approx(0.225, rel=1e-9)


def test_characteristic_current_by_hand():
    # 2 x 0.01 x 3.9 x 8.854e-12 x 10 / 1e-9 x 1 x 0.025^2 = 4.316 uA for W/L = 10
    i0 = rectenna.characteristic_current(0.01, 3.9, 1e-6, 1e-9, 0.1e-6, 1.0, 0.025)
    assert i0 == pytest.approx(4.316e-6, rel=1e-3)


def test_diode_resistance_by_hand():
    # (17): 0.025 / 1e-7 = 250 kohm
    assert rectenna.diode_resistance(1e-7, 0.025) == pytest.approx(250e3, rel=1e-9)


def test_small_signal_input_resistance_by_hand():
    # (18): 0.025 / (8 x 1e-7) x ((Cc + Cs) / Cc)^2 with Cs = Cc gives 31.25k x 4 = 125 kohm
    assert rectenna.input_resistance_small_signal(8, 1e-7, 1e-13, 1e-13, 0.025) == pytest.approx(125e3, rel=1e-9)


def test_large_signal_input_resistance_near_230_kohm():
    # 0.55 / (2 x 8 x 150e-9) = 229.2 kohm, times (1 + 2/200)^2 = 1.0201, is 233.8 kohm
    rin = rectenna.input_resistance(0.55, 8, 150e-9, 200e-15, 2e-15)
    assert rin == pytest.approx(233.8e3, rel=1e-3)
    assert rin == pytest.approx(230e3, rel=0.03)


def test_input_capacitance_by_hand():
    # (19): 4 / 2 x (10f x 10f / 20f + 1f) = 12 fF
    assert rectenna.input_capacitance(4, 10e-15, 10e-15, 1e-15) == pytest.approx(12e-15, rel=1e-9)


def test_output_resistance_by_hand():
    # (20): (1 / (2 x 1e-13 x 1e9) + 0.025 / 1e-7) x 4 = (5k + 250k) x 4 = 1.02 Mohm
    r = rectenna.output_resistance(4, 0.5e-13, 0.5e-13, 1e-7, 0.025, frequency=1e9)
    assert r == pytest.approx(1.02e6, rel=1e-9)


def test_optimal_source_resistance_by_hand():
    # (21): 25 + 1 / (1e6 x 1e-26 x 1e18) = 125 ohm
    assert rectenna.optimal_source_resistance(25, 1e6, 1e-13, omega=1e9) == pytest.approx(125, rel=1e-9)


def test_crest_current():
    # with no drive the crest is the average, and at 20 n phiT it is near sqrt(2 pi 20) = 11.2 times it
    assert rectenna.crest_current(1e-7, 0.0, 1.0, 0.025) == pytest.approx(1e-7, rel=1e-12)
    assert rectenna.crest_current(1e-7, 0.5, 1.0, 0.025) == pytest.approx(1e-7 * math.sqrt(2 * math.pi * 20), rel=0.01)


def test_mim_capacitance_by_hand():
    # 10 um square: 1.5 fF/um2 x 100 + 40 aF/um x 40 = 151.6 fF, and the side comes back
    assert rectenna.mim_capacitance(10e-6, 10e-6) == pytest.approx(151.6e-15, rel=1e-9)
    assert rectenna.mim_side(151.6e-15) == pytest.approx(10e-6, abs=5e-9)
    assert rectenna.mim_side(0) == rectenna.MIM_MIN_WIDTH


def test_bottom_plate_by_hand():
    # 10 um MIM in an 11.2 um Metal5 plate: 7.136 aF x 125.44 + 27.527 aF x 44.8 = 2.128 fF
    assert rectenna.bottom_plate(10e-6) == pytest.approx(2.128e-15, rel=1e-3)


# held current and the worst corner

def test_held_current_meets_its_own_output(design_point):
    typical = rectenna.CORNERS[0]
    va = rectenna.antenna_voltage(50, rectenna.power_from_dbm(-25))
    point = design_point.points["tt"]
    vout, vin = rectenna.output_voltage(design_point.design, typical, design_point.inductance, point.current, va, 50, 40)
    assert vout == pytest.approx(1.2, abs=1e-6)
    assert vin == pytest.approx(point.vin, rel=1e-6)


def shifted(corner, name, fraction, design):
    ck = rectenna.network(design, corner).ck
    return replace(corner, name=name, extra_load=fraction * ck)


def test_held_current_falls_with_ck_moved_five_percent(design_point):
    typical = rectenna.CORNERS[0]
    design = design_point.design
    va = rectenna.antenna_voltage(50, rectenna.power_from_dbm(-25))
    centre = rectenna.held_current(design, typical, design_point.inductance, va).current
    for fraction in (0.05, -0.05):
        moved = shifted(typical, "moved", fraction, design)
        assert rectenna.network(design, moved).ck == pytest.approx((1 + fraction) * rectenna.network(design, typical).ck)
        assert rectenna.held_current(design, moved, design_point.inductance, va).current < 0.5 * centre


def test_worst_corner_of_ck_moved_either_way_in_both_orders(design_point):
    typical = rectenna.CORNERS[0]
    design = design_point.design
    va = rectenna.antenna_voltage(50, rectenna.power_from_dbm(-25))
    plus = shifted(typical, "plus", 0.05, design)
    minus = shifted(typical, "minus", -0.05, design)
    currents = {corner.name: rectenna.held_current(design, corner, design_point.inductance, va).current
                for corner in (plus, minus)}
    assert currents["plus"] != pytest.approx(currents["minus"], rel=0.01)
    lowest = min(currents, key=currents.get)
    for order in ((plus, minus), (minus, plus)):
        result = rectenna.evaluate(design, va, corners=(typical,) + order)
        assert result.worst[0] == lowest
        assert result.worst[1] == pytest.approx(currents[lowest], rel=1e-6)


def test_worst_corner_in_both_orders():
    assert rectenna.worst_corner({"a": 3.0, "b": 1.0, "c": 2.0}) == ("b", 1.0)
    assert rectenna.worst_corner({"c": 2.0, "b": 1.0, "a": 3.0}) == ("b", 1.0)
    assert rectenna.worst_corner({"b": 1.0, "a": 3.0}) == ("b", 1.0)
    assert rectenna.worst_corner({"a": 3.0, "b": 1.0}) == ("b", 1.0)
    with pytest.raises(ValueError):
        rectenna.worst_corner({})


def test_required_power_gives_the_required_current(design_point):
    typical = rectenna.CORNERS[0]
    dbm = design_point.powers["tt"]
    va = rectenna.antenna_voltage(50, rectenna.power_from_dbm(dbm))
    current = rectenna.held_current(design_point.design, typical, design_point.inductance, va).current
    assert current == pytest.approx(150e-9, rel=0.01)


def test_weakest_corner_needs_the_most_power(design_point):
    name, dbm = design_point.weakest
    assert dbm == max(design_point.powers.values())
    assert design_point.powers[name] == dbm


# ceiling sweep

def minus_25_dbm():
    return rectenna.antenna_voltage(50, rectenna.power_from_dbm(-25))


def test_wider_diode_drops_less_by_n_phit_ln_width():
    # weak inversion: twice the width is the current density halved, the mean slope 1.455 times phiT ln 2 less
    typical = rectenna.CORNERS[0]
    phit = rectenna.thermal_voltage(typical.temperature)
    narrow = rectenna.stage_drop(150e-9, 0.3, typical)
    wide = rectenna.stage_drop(150e-9, 0.3, typical, width=2e-6)
    assert wide - narrow == pytest.approx(-1.455 * phit * math.log(2), rel=1e-6)
    assert wide - narrow == pytest.approx(-0.0261, abs=0.0005)


def test_well_tie_on_gate_lowers_the_coupled_diode_drop():
    # At 150 nA with no drive both diodes sit at their characterised drops: (0.294 + 0.347) / 2 on the
    # source tie and 0.294 on the gate tie, each with the excess drop of 12.1 mV.
    typical, cold = rectenna.CORNERS[0], rectenna.CORNERS[1]
    assert rectenna.stage_drop(150e-9, 0.0, typical) == pytest.approx(0.3326, abs=1e-6)
    assert rectenna.stage_drop(150e-9, 0.0, typical, tie="gate") == pytest.approx(0.3061, abs=1e-6)
    assert rectenna.stage_drop(150e-9, 0.0, cold, tie="gate") == pytest.approx(0.3961, abs=1e-6)


def test_node_capacitance_scales_with_width_and_tie():
    # 1 um on the source tie: 1.856 + 1.5 fF. 2 um on the gate tie: 3.712 + 1.5 + 2 x 2.9 fF of n-well.
    typical = rectenna.CORNERS[0]
    narrow = rectenna.Design(10, 80e-15, 2.1e-15)
    wide = rectenna.Design(10, 80e-15, 2.1e-15, 2e-6, "gate")
    assert rectenna.network(narrow, typical).cs == pytest.approx(3.356e-15, rel=1e-9)
    assert rectenna.network(wide, typical).cs == pytest.approx(11.012e-15, rel=1e-9)
    assert rectenna.network(wide, typical).ck > rectenna.network(narrow, typical).ck


@pytest.mark.parametrize("tie,width", [("gat", 1e-6), ("Gate", 1e-6), ("", 1e-6), ("source", 0.0),
                                       ("gate", -1e-6), ("source", float("nan"))])
def test_garbled_design_fails(tie, width):
    with pytest.raises(ValueError):
        rectenna.Design(10, 80e-15, 2.1e-15, width, tie)


@pytest.fixture(scope="module")
def present_retuned():
    return rectenna.retuned(rectenna.PRESENT, minus_25_dbm())


def test_retuned_inductors_follow_ck(present_retuned):
    # tt comes back at the built 112.7 nH, ss_cold (Ck 7.7 % up) lower and ff_hot (Ck 7.7 % down) higher
    assert present_retuned["tt"].inductance == pytest.approx(112.7e-9, abs=0.5e-9)
    assert present_retuned["ss_cold"].inductance == pytest.approx(104.6e-9, abs=0.5e-9)
    assert present_retuned["ff_hot"].inductance == pytest.approx(121.8e-9, abs=0.5e-9)


def test_retuned_currents_of_the_present_design(present_retuned):
    # The held bench with the inductor retuned to the ss_cold Ck read 45.5 nA (attempt records).
    assert present_retuned["tt"].currents["tt"] == pytest.approx(164.4e-9, rel=0.02)
    assert present_retuned["ss_cold"].currents["ss_cold"] == pytest.approx(46.1e-9, rel=0.05)
    assert present_retuned["ss_cold"].currents["ss_cold"] == pytest.approx(45.5e-9, rel=0.1)
    assert present_retuned["ff_hot"].currents["ff_hot"] == pytest.approx(304.8e-9, rel=0.05)


def test_one_inductor_lies_between_the_corner_peaks_in_both_orders(present_retuned):
    typical, cold, hot = rectenna.CORNERS
    va = minus_25_dbm()
    forward = rectenna.one_inductor(rectenna.PRESENT, va, corners=(typical, cold, hot))
    backward = rectenna.one_inductor(rectenna.PRESENT, va, corners=(typical, hot, cold))
    assert forward.inductance == backward.inductance
    assert present_retuned["ss_cold"].inductance < forward.inductance < present_retuned["ff_hot"].inductance
    assert forward.inductance == pytest.approx(108.2e-9, abs=0.5e-9)
    assert forward.currents["ss_cold"] == pytest.approx(5.61e-9, rel=0.05)
    assert forward.currents["ff_hot"] == pytest.approx(5.03e-9, rel=0.05)
    assert rectenna.worst_corner(forward.currents) == rectenna.worst_corner(backward.currents) == (
        "ff_hot", forward.currents["ff_hot"])


def test_one_inductor_keeps_the_typical_floor():
    va = minus_25_dbm()
    free = rectenna.one_inductor(rectenna.PRESENT, va)
    kept = rectenna.one_inductor(rectenna.PRESENT, va, typical_floor=150e-9)
    assert kept.currents["tt"] >= 150e-9
    assert free.currents["tt"] < 150e-9
    assert rectenna.worst_corner(kept.currents)[1] < rectenna.worst_corner(free.currents)[1]
    assert rectenna.one_inductor(rectenna.PRESENT, va, typical_floor=1e-6) is None


def test_one_inductor_with_the_floor_ranks_by_the_weakest_power():
    # The built design with tt kept at 150 nA needs -20.7 dBm at ss_cold, 1 dB less than at 112.7 nH.
    kept = rectenna.one_inductor(rectenna.PRESENT, minus_25_dbm(), typical_floor=150e-9)
    assert kept.key == pytest.approx(-rectenna.weakest_power(rectenna.PRESENT, kept.inductance), abs=1e-9)
    assert kept.key == pytest.approx(20.66, abs=0.05)
    assert kept.inductance == pytest.approx(111.3e-9, abs=0.3e-9)
    assert rectenna.weakest_power(rectenna.PRESENT, 112.7e-9) == pytest.approx(-19.7, abs=0.05)


def test_sweep_picks_the_best_worst_corner_in_both_orders():
    va = minus_25_dbm()
    eight = rectenna.Design(8, rectenna.drawn(80e-15), rectenna.drawn(0.0))
    worsts = {design: rectenna.worst_corner(rectenna.one_inductor(design, va).currents)[1]
              for design in (rectenna.PRESENT, eight)}
    assert worsts[rectenna.PRESENT] > 1.5 * worsts[eight]
    for order in ((rectenna.PRESENT, eight), (eight, rectenna.PRESENT)):
        result = rectenna.sweep(va, rectenna.PRESENT, candidates=order)
        assert result.single.design == rectenna.PRESENT
        assert result.single.worst[1] == pytest.approx(worsts[rectenna.PRESENT], rel=1e-9)
        assert set(result.by_width) == {("source", 1e-6)}


def test_designs_cover_the_grid():
    grid = list(rectenna.designs(stages=(8, 10), couplings=(60e-15, 80e-15), widths=(1e-6,), ties=("source", "gate")))
    assert len(grid) == 8
    assert len(set(grid)) == 8
    assert len(list(rectenna.designs())) == 7 * 15 * 5 * 2


@pytest.fixture(scope="module")
def present_ceiling():
    return rectenna.ceiling(minus_25_dbm(), rectenna.PRESENT, candidates=(rectenna.PRESENT,))


def test_ceiling_is_above_one_inductor(present_ceiling):
    for name, current in present_ceiling.single.currents.items():
        if name != "tt":
            assert present_ceiling.ceiling.currents[name] > current
    assert present_ceiling.ceiling.worst[1] > 5 * present_ceiling.single.worst[1]


def test_ceiling_powers(present_ceiling):
    # the present design needs -19.7 dBm at ss_cold with the tt inductor and about -24 dBm retuned
    assert present_ceiling.present.powers["tt"] == pytest.approx(-25.2, abs=0.2)
    assert present_ceiling.present.powers["ss_cold"] == pytest.approx(-19.7, abs=0.2)
    assert present_ceiling.ceiling.powers["ss_cold"] == pytest.approx(-23.9, abs=0.3)
    for name, dbm in present_ceiling.ceiling.powers.items():
        fixed = rectenna.required_power(rectenna.PRESENT, dict((c.name, c) for c in rectenna.CORNERS)[name],
                                        present_ceiling.ceiling.inductances[name])
        assert dbm <= fixed + 1e-9


def test_ceiling_report_prints_every_case(present_ceiling):
    text = rectenna.ceiling_report(present_ceiling, -25.0)
    for title in ("present design, built inductor", "one inductor, best worst corner",
                  "one inductor with tt met, least power at the weakest corner", "inductor retuned at each corner"):
        assert title in text
    assert re.search(r"ss_cold\s+112\.7\s+0\.05\d\s+-19\.7", text)
    assert re.search(r"ss_cold\s+-20\.0\s+112\.7\s+104\.8\d\d\s+0\.639", text)
    assert re.search(r"ff_hot\s+-25\.0\s+121\.8\s+304\.8\d\d\s+0\.486", text)


def test_built_inductance_resonates_the_extracted_ck():
    inductance = spice_value(instances(ROOT / "circuits" / "inductor.spice", "L")[0][0][3])
    assert inductance == pytest.approx(rectenna.resonant_inductance(rectenna.EXTRACTED_CK), abs=0.1e-9)
    assert inductance < rectenna.SCHEMATIC_INDUCTANCE


def test_sizing_reads_the_built_inductor():
    assert rectenna.built_inductance() == pytest.approx(rectenna.resonant_inductance(rectenna.EXTRACTED_CK), abs=0.1e-9)
    assert rectenna.spice_number("110.7n") == pytest.approx(110.7e-9, rel=1e-12)
    assert rectenna.spice_number("2.5E-9") == pytest.approx(2.5e-9, rel=1e-12)


@pytest.mark.parametrize("lines", ["L1 a middle 110.7x", "L1 a middle n", "L1 a middle", "R1 a b 42.6",
                                   "L1 a middle 110.7n\nL2 middle b 1n", "L1 a middle -110.7n"])
def test_garbled_inductor_netlist_fails(tmp_path, lines):
    path = tmp_path / "inductor.spice"
    path.write_text(f".subckt inductor a b\n{lines}\n.ends inductor\n")
    with pytest.raises(ValueError):
        rectenna.built_inductance(path)
    with pytest.raises(ValueError, match="missing"):
        rectenna.built_inductance(tmp_path / "absent.spice")


# netlists against the script

def test_multiplier_netlist_matches_the_script(design_point):
    path = ROOT / "circuits" / "multiplier.spice"
    design = design_point.design
    diodes = instances(path, "XD")
    coupling = instances(path, "XCC")
    hold = instances(path, "XCL")
    shunt = instances(path, "XCM")
    assert len(diodes) == design.stages
    assert len(coupling) == design.stages // 2
    assert len(hold) == design.stages // 2
    assert len(shunt) == 1
    for body, parameters in coupling:
        assert body[2] == "rf"
        value = rectenna.mim_capacitance(spice_value(parameters["w"]), spice_value(parameters["l"]))
        assert value == pytest.approx(design.coupling, rel=1e-3)
    body, parameters = shunt[0]
    value = rectenna.mim_capacitance(spice_value(parameters["w"]), spice_value(parameters["l"]))
    assert value == pytest.approx(design.shunt, rel=1e-3)


def test_multiplier_diodes_are_diode_connected():
    for body, parameters in instances(ROOT / "circuits" / "multiplier.spice", "XD"):
        assert body[1] == body[2]
        assert body[5] == "sg13_lv_pmos"
        assert spice_value(parameters["w"]) == pytest.approx(rectenna.DIODE_WIDTH)
        assert spice_value(parameters["l"]) == pytest.approx(rectenna.DIODE_LENGTH)


def test_inductor_netlist_matches_the_script(design_point):
    path = ROOT / "circuits" / "inductor.spice"
    inductance = spice_value(instances(path, "L")[0][0][3])
    resistance = spice_value(instances(path, "R")[0][0][3])
    assert design_point.inductance == pytest.approx(rectenna.SCHEMATIC_INDUCTANCE, abs=0.1e-9)
    assert resistance == pytest.approx(rectenna.OMEGA * inductance / 40, abs=0.1)


def test_spice_value_rejects_garbled_numbers():
    with pytest.raises(ValueError):
        spice_value("12x")


# command line

def run(*options):
    return subprocess.run([sys.executable, "-m", "analysis.rectenna", *options], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("option,value", [("--ra", "-50"), ("--q", "-40"), ("--ra", "0")])
def test_negative_input_fails(option, value):
    result = run(option, value)
    assert result.returncode != 0
    assert option in result.stderr


@pytest.mark.parametrize("option", ["--prf-dbm", "--ra", "--q"])
def test_missing_value_fails(option):
    result = run(option)
    assert result.returncode != 0
    assert option in result.stderr


@pytest.mark.parametrize("option,value", [("--prf-dbm", "abc"), ("--ra", "5O"), ("--q", "nan"), ("--prf-dbm", "inf")])
def test_garbled_input_fails(option, value):
    result = run(option, value)
    assert result.returncode != 0
    assert option in result.stderr


@pytest.mark.parametrize("options,name", [(("--ceiling", "--prf-dbm", "abc"), "--prf-dbm"),
                                          (("--ceiling=1",), "--ceiling"), (("--ceiling", "--q", "0"), "--q")])
def test_garbled_ceiling_input_fails(options, name):
    result = run(*options)
    assert result.returncode != 0
    assert name in result.stderr


def test_design_table_prints():
    result = run("--prf-dbm", "-25")
    assert result.returncode == 0
    assert "stages N" in result.stdout
    assert "held current ss_cold" in result.stdout
    assert re.search(r"inductance L, schematic +112\.7 nH", result.stdout)
    assert re.search(r"inductance L, built +110\.7 nH in circuits/inductor\.spice", result.stdout)
