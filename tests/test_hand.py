import math

import pytest

from alkmirrorkit import description
from alkmirrorkit.characterisation import cell, runner
from alkmirrorkit.characterisation.runner import SizingError
from alkmirrorkit.sizing import checks, hand

from conftest import ROOT


@pytest.fixture(scope="module")
def block():
    return description.load(ROOT / "cells" / "si_memory.yaml")


@pytest.fixture(scope="module")
def compared(block, tmp_path_factory):
    base = tmp_path_factory.mktemp("hand")
    return {name: (value, simulated, ratio) for name, value, simulated, ratio in checks.comparisons(runner.corner("tt"), block, workers=2, base=str(base))}


def within(ratio, factor):
    return 1 / factor <= ratio <= factor


def test_injection_against_a_switch_opening(compared):
    value, simulated, ratio = compared["held gate step at switch opening, dummy held off, mV"]
    assert value < 0 and simulated < 0
    assert within(ratio, 1.5)


def test_time_constant_against_a_step_response(compared):
    assert within(compared["time constant, ns"][2], 1.3)


def test_drain_conductance_against_a_held_gate_step(compared):
    value, simulated, ratio = compared["drain conductance with the gate held, uS"]
    assert value > 0 and simulated > 0
    assert within(ratio, 1.5)


def test_offset_sigma_against_monte_carlo(compared):
    assert within(compared["offset sigma, 30 mismatch samples, nA"][2], 1.5)


def test_dummy_term_against_its_gate_edge_alone(compared):
    value, simulated, ratio = compared["held current step from the dummy's gate edge alone, nA"]
    assert value > 0 and simulated > 0
    assert within(ratio, 1.5)


@pytest.mark.xfail(strict=True, reason="listed in tests/misses.txt: the hand kick on ncg is 1.55 times the simulated one "
                   "at tt")
def test_kick_on_the_memory_cascode_gate_against_a_node_fall(compared):
    value, simulated, ratio = compared["kick on ncg from the full-scale node fall, mV"]
    assert value < 0 and simulated < 0
    assert within(ratio, 1.5)


@pytest.mark.xfail(strict=True, reason="listed in tests/misses.txt: the hand kick on pcg is 3.42 times the simulated one "
                   "at tt")
def test_kick_on_the_bias_cascode_gate_against_a_node_fall(compared):
    value, simulated, ratio = compared["kick on pcg from the full-scale node fall, mV"]
    assert value < 0 and simulated < 0
    assert within(ratio, 1.5)


@pytest.mark.xfail(strict=True, reason="listed in tests/misses.txt: the hand kick on the bias mirror gate is 0.316 of the "
                   "simulated one at tt")
def test_kick_on_the_bias_mirror_gate_against_a_node_fall(compared):
    value, simulated, ratio = compared["kick on the bias mirror gate from the full-scale node fall, uV"]
    assert value < 0 and simulated < 0
    assert within(ratio, 1.5)


@pytest.mark.xfail(strict=True, reason="listed in tests/misses.txt: the hand recovery of ncg is 0.632 of the simulated "
                   "one at tt")
def test_recovery_of_the_memory_cascode_gate_against_a_charge_on_it(compared):
    value, simulated, ratio = compared["recovery of ncg from a charge on it alone, ns"]
    assert value > 0 and simulated > 0
    assert within(ratio, 1.5)


@pytest.mark.xfail(strict=True, reason="listed in tests/misses.txt: the hand recovery of pcg is 0.115 of the simulated "
                   "one at tt")
def test_recovery_of_the_bias_cascode_gate_against_a_charge_on_it(compared):
    value, simulated, ratio = compared["recovery of pcg from a charge on it alone, ns"]
    assert value > 0 and simulated > 0
    assert within(ratio, 1.5)


def test_node_fall_between_the_phases_against_a_handover(compared):
    value, simulated, ratio = compared["node fall between the phases at +8 uA, mV"]
    assert value > 0 and simulated > 0
    assert within(ratio, 1.5)


def test_gain_error_from_the_node_movement_against_a_handover(compared):
    value, simulated, ratio = compared["gain error from the node's movement at +8 uA, %"]
    assert value > 0 and simulated > 0
    assert within(ratio, 1.5)


def test_kit_mismatch_coefficient(monkeypatch, tmp_path):
    assert hand.mismatch_coefficient() == pytest.approx(5.456e-3)
    with pytest.raises(SizingError, match="no threshold mismatch coefficient for nokit_fet"):
        hand.mismatch_coefficient("nokit_fet")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SizingError, match="model file not found"):
        hand.mismatch_coefficient()


def point(**values):
    base = {
        "memory_gm": 4e-4,
        "memory_cgg": 90e-15,
        "memory_cgso": 10e-15,
        "memory_cgdo": 10e-15,
        "hold_c": 150e-15,
        "gate_switch_gds": 2.5e-4,
        "input_switch_gds": 6e-4,
    }
    base.update(values)
    return hand.Point(runner.corner("tt"), 20e-6, 1.584, base)


def test_missing_figure_is_an_error():
    with pytest.raises(SizingError, match="no figure memory_cgg"):
        hand.held_capacitance(hand.Point(runner.corner("tt"), 20e-6, 1.584, {"hold_c": 1e-13}))


def test_noise_by_hand():
    current, range_db = hand.noise(point())
    voltage = math.sqrt(1.380649e-23 * 300.15 / 260e-15)
    assert current == pytest.approx(4e-4 * voltage)
    assert range_db == pytest.approx(20 * math.log10(8e-6 / math.sqrt(2) / current))


def test_held_gate_counts_the_memory_overlaps():
    assert hand.held_capacitance(point()) == pytest.approx(260e-15)


def test_channel_charge_is_the_intrinsic_gate_capacitance_times_the_overdrive():
    values = {"gate_switch_cgg": 2.4e-15, "gate_switch_cgso": 0.25e-15, "gate_switch_cgdo": 0.25e-15,
              "gate_switch_vgs": 1.07, "gate_switch_vth": 0.64}
    assert hand.channel_charge(point(**values), "gate_switch") == pytest.approx(2.4e-15 * 0.43)


def test_kit_cgg_leaves_out_the_overlaps(tmp_path):
    # the hand formulas add the overlaps to cgg, so the simulator's own total gate capacitance must be their sum
    deck = """xm d g s 0 sky130_fd_pr__nfet_01v8_lvt w=1.03 l=0.35 ad=0.1442 as=0.1442 pd=0.28 ps=0.28 m=1
vg g 0 dc 1.584 ac 1
vd d 0 0.511
vs s 0 0.511
.control
op
let cgg = @m.xm.msky130_fd_pr__nfet_01v8_lvt[cgg]
let overlaps = @m.xm.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xm.msky130_fd_pr__nfet_01v8_lvt[cgdo]
print cgg overlaps
ac lin 1 1e6 1e6
let total = imag(-i(vg)) / (2 * pi * 1e6)
print total
.endc
.end
"""
    run = runner.Run("gate", deck, runner.corner("tt"), expect=("cgg", "overlaps", "total"))
    result = runner.run_all([run], workers=1, base=tmp_path)[0]
    assert result.figure("overlaps") > 0.15 * result.figure("cgg")
    assert result.figure("total") == pytest.approx(result.figure("cgg") + result.figure("overlaps"), rel=0.01)


def test_node_swing_counts_the_output_switch_and_the_next_input_switch():
    assert hand.node_swing(point()) == pytest.approx(8e-6 * (2 / 4e-4 + 2 / 6e-4))


def test_ncg_stack_resistance_with_the_tail_driven_from_ncg():
    values = {"ncg_diode_cgg": 10e-15, "ncg_tail_cgg": 5e-15, "pcg_source_cgg": 9e-15, "memory_cascode_cgdo": 10e-15,
              "ncg_diode_gm": 50e-6, "ncg_diode_gds": 1e-6, "ncg_tail_gm": 12e-6, "ncg_tail_gds": 3e-6,
              "pcg_diode_cgg": 5e-15, "bias_cascode_cgdo": 0.6e-15, "pcg_diode_gm": 5.6e-6}
    resistance = (1 + 3e-6 / 51e-6) / 15e-6
    assert hand.recovery(point(**values))["ncg"] == pytest.approx(34e-15 * resistance)


def test_switch_that_does_not_conduct():
    assert hand.switch_resistance(point(gate_switch_gds=0.0), "gate_switch") == math.inf


def test_settling_thd_comes_from_signal_dependent_settling():
    # with gm fixed the settling is linear and leaves no harmonics; with gm following the current it does
    constant = hand.settling_thd(lambda current: 1e-4, 250e-15, 4e3, 10e-6)
    slow = hand.settling_thd(lambda current: 2e-5 * current / 10e-6, 250e-15, 4e3, 10e-6)
    fast = hand.settling_thd(lambda current: 2e-4 * current / 10e-6, 250e-15, 4e3, 10e-6)
    assert constant < -200
    assert fast < slow < -20


def test_area_lines(block):
    lines = {line: (gate, estimate, budget) for line, gate, estimate, budget in hand.area_lines(block)}
    assert lines["memory and cascode"][0] == pytest.approx(8 * 4.54 * 0.52 + 8 * 5.0 * 0.5)
    assert lines["switches and dummy"][0] == pytest.approx(2 * 4.005 * 0.35 + (1.03 + 0.645) * 0.35)
    assert lines["bias source, cascode and reference"][0] == pytest.approx(20 * 2 * 0.935 * 1.0 + 16 * 1.975 * 1.0)
    assert all(estimate == pytest.approx(3 * gate) for gate, estimate, _ in lines.values())


def test_supply_sum_by_hand(block):
    assert hand.supply_sum(point(pcg_diode_id=-0.4e-6), block) == pytest.approx(cell.reference() * 10 + 0.4e-6)


def test_compare_refuses_nonsense():
    with pytest.raises(SizingError):
        checks.compare(1.0, 0.0)
    with pytest.raises(SizingError):
        checks.compare(float("nan"), 1.0)


def result(error=None, **figures):
    return runner.Result(runner.Run("probe", "", runner.corner("tt")), None, "run.log", figures, error)


def test_dummy_deck_closes_the_dummy_alone_after_the_switch():
    text = checks.dummy_deck(1.584, 0.511)
    assert "vgsw gsw 0 PULSE({vh} 0 5n 0.2n 0.2n 1 2)" in text
    assert "vgdum gdum 0 PULSE(0 {vh} 10n 0.2n 0.2n 1 2)" in text
    assert "vgdum gdum 0 0\n" in checks.dummy_deck(1.584, 0.511, dummy_on=False)


def test_dummy_term_takes_out_the_drift():
    assert checks.dummy_term(result(current_step=1.8e-6), result(current_step=-1e-8)) == pytest.approx(1.81e-6)


@pytest.mark.parametrize("on, off", [
    (result(), result(current_step=0.0)),
    (result(current_step=1.8e-6), result(error="ngspice: singular matrix")),
])
def test_dummy_term_refuses_a_missing_figure_or_a_failed_run(on, off):
    with pytest.raises(SizingError):
        checks.dummy_term(on, off)


def test_kick_deck_steps_the_node_after_the_gate_edges_have_settled():
    text = checks.kick_deck(1.584, 0.511, -0.05)
    assert "vin iin 0 PWL(0 0.511 40n 0.511 40.02n 0.461)" in text
    assert "meas tran pcg_low min v(xdut.pcg) from=40n to=42n" in text
    assert all(f"meas tran {name} " in text for name in checks.kick_figures())


@pytest.mark.parametrize("high, low, expected", [(0.805, 0.79, -0.01), (0.81, 0.795, 0.01)])
def test_kick_is_the_larger_excursion_with_its_sign(high, low, expected):
    assert checks.kick(result(ncg_before=0.8, ncg_high=high, ncg_low=low), "ncg") == pytest.approx(expected)


def test_kick_refuses_a_missing_figure_or_a_failed_run():
    with pytest.raises(SizingError, match="printed no figure ncg_low"):
        checks.kick(result(ncg_before=0.8, ncg_high=0.81), "ncg")
    with pytest.raises(SizingError, match="failed"):
        checks.kick(result(error="ngspice: timestep too small"), "ncg")


def test_charge_deck_puts_the_charge_on_the_named_gate_alone():
    text = checks.charge_deck(1.584, 0.511, "pcg")
    assert "icharge 0 xdut.pcg PULSE(0 1e-06 40n 10p 10p 0.49n 1)" in text
    assert "meas tran pcg_first find v(xdut.pcg) at=42n" in text
    assert "meas tran pcg_second find v(xdut.pcg) at=46n" in text
    with pytest.raises(SizingError, match="no bias gate 'ng'"):
        checks.charge_deck(1.584, 0.511, "ng")


def test_recovery_time_of_an_exponential_return():
    values = {"ncg_final": 0.8, "ncg_first": 0.8 + 5e-3, "ncg_second": 0.8 + 5e-3 * math.exp(-1)}
    assert checks.recovery_time(result(**values), "ncg") == pytest.approx(4e-9)


@pytest.mark.parametrize("first, second", [(5e-3, 5e-3), (3e-3, 5e-3), (-5e-3, -2e-3), (5e-3, -1e-3), (math.nan, 1e-3)])
def test_recovery_time_refuses_a_gate_that_does_not_return(first, second):
    with pytest.raises(SizingError, match="did not return"):
        checks.recovery_time(result(ncg_final=0.8, ncg_first=0.8 + first, ncg_second=0.8 + second), "ncg")


def test_recovery_time_refuses_a_missing_figure():
    with pytest.raises(SizingError, match="printed no figure pcg_second"):
        checks.recovery_time(result(pcg_final=0.28, pcg_first=0.285), "pcg")


def test_handover_deck_into_a_load_cell_or_a_source():
    loaded = checks.handover_deck(1.584, 8e-6)
    assert "vmeas iout liin 0" in loaded and "xload liin lout ibiasl lgin lgsw lgdum lgout vddl vss si_memory" in loaded
    assert "vout iout" not in loaded
    assert "vgout gout 0 PULSE(0 {vh} 6n 0.2n 0.2n 1 2)" in loaded
    held = checks.handover_deck(1.584, 8e-6, held=0.5285)
    assert "vheld held 0 0.5285" in held and "xload" not in held


def handover_runs(apart):
    loaded = result(node_sample=0.5285, node_output=0.4711, output=-8.3712e-6)
    held = result(node_sample=0.5285, node_output=0.4711 + apart, output=-8.3712e-6 - 0.7e-6 * apart)
    return loaded, held


def test_handover_fall_and_gain_error():
    fall, gain = checks.handover(*handover_runs(0.0508), 8e-6)
    assert fall == pytest.approx(0.0574)
    assert gain == pytest.approx(0.7e-6 * 0.0574 / 8e-6)


@pytest.mark.parametrize("apart, refused", [(1.01e-3, False), (0.99e-3, True), (-0.99e-3, True), (math.nan, True)])
def test_handover_refuses_runs_too_close_for_a_slope(apart, refused):
    if refused:
        with pytest.raises(SizingError, match="too close"):
            checks.handover(*handover_runs(apart), 8e-6)
    else:
        checks.handover(*handover_runs(apart), 8e-6)


def test_handover_refuses_a_missing_figure():
    loaded, _ = handover_runs(0.05)
    with pytest.raises(SizingError, match="printed no figure node_output"):
        checks.handover(loaded, result(node_sample=0.5285, output=-8.4e-6), 8e-6)


def test_offset_deck_holds_zero_input_for_150_ns():
    text = checks.offset_deck(1.5)
    assert "vlevel level 0 0\n" in text
    assert "tran 0.05n 150n 0 0.25n" in text
    assert "meas tran held find i(vmeas) at=148.8n" in text


def test_offset_deck_fails_when_the_transfer_bench_changes(monkeypatch):
    monkeypatch.setattr(checks.cells, "deck", lambda *arguments, **keywords: "tran 0.05n 999n 0 0.25n\n.endc\n")
    with pytest.raises(SizingError, match="no line"):
        checks.offset_deck(1.5)
