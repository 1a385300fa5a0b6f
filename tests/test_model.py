"""Tests of the behavioural model, its block-run readers and the model bench's comparison."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from botbuf import blocks, model, model_bench, wave
from conftest import CASES, ROOT

GM1 = 0.4e-3
CC = 3e-12
BETA = 0.5
FAST = 3e9


def integrator(gm1=GM1, cc=CC, sink=1.0, cl=10e-12):
    """A buffer whose second stage is so strong that the first stage and Cc make one pole, Cc / (gm1 beta).

    The first stage is linear up to +-sink, and every other time constant is under 0.2 ns.
    """
    mirror_gm = 1e-3
    rest = (0.0, 0.0, 0.5, 0.0, 1.0)
    return model.Parameters(
        rest=rest,
        first_stage=model.Curve.clipped(gm1, sink, sink),
        tail_pole_hz=FAST,
        tail_capacitance=0.0,
        mirror=model.Curve(np.array([-4.0, 4.0]) * sink / mirror_gm, np.array([-4.0, 4.0]) * sink),
        mirror_capacitance=mirror_gm / (2 * math.pi * FAST),
        second_stage=model.Surface.linear(gm=0.1, g=1e-9, v0=0.5, out0=0.0, sink0=0.0),
        g1=1e-12, bias_gm_o1=0.0, bias_gm_out=0.0, tail_share=0.0,
        capacitance=np.diag([1e-14, 1e-14, 1e-13, 1e-13, 1e-13]),
        rz=1e-3, cc=cc, c_bank_o1=0.0, c_bank_out=0.0,
        rf=20e3, rg=20e3, cf=1e-16, c_divider_out=0.0, c_divider_inn=0.0,
        g_bias=1e-3, c_bias=1e-13, cl=cl, source_ohms=1e3,
    )


def settle_ns(parameters, start, end):
    time, output = model.step(parameters, start, end, delay=20e-9, duration=1.2e-6)
    return model.settling_time(time, output, 20.5e-9) * 1e9


# Settling of the model
def test_single_pole_settles_in_tau_ln_1000():
    # The parasitic time constants, all under 0.2 ns, move the answer by about 2%
    tau = CC / (GM1 * BETA)
    assert settle_ns(integrator(), 0.0, 0.25) == pytest.approx(tau * math.log(1000) * 1e9, rel=0.03)


def test_slewing_then_linear_settling_has_its_known_time():
    sink, step, band = 20e-6, 0.25, 1e-3
    tau = CC / (GM1 * BETA)
    rate = sink / CC
    final = step / BETA
    edge = sink / (GM1 * BETA)
    expected = (final - edge) / rate + tau * math.log(edge / (band * final))
    assert settle_ns(integrator(sink=sink), 0.0, step) == pytest.approx(expected * 1e9, rel=0.02)


def test_twice_the_compensation_capacitor_doubles_the_time():
    single = settle_ns(integrator(), 0.0, 0.25)
    double = settle_ns(integrator(cc=2 * CC), 0.0, 0.25)
    assert double / single == pytest.approx(2.0, rel=0.02)


def test_falling_step_settles_as_the_rising_one():
    # Both steps move the output by 0.5 V and end 0.5 V from ground, so their bands are equal
    assert settle_ns(integrator(), 0.5, 0.25) == pytest.approx(settle_ns(integrator(), 0.0, 0.25), rel=0.02)


def test_unsettled_run_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(model.ModelError):
        model.settling_time(time, 1 + time / 1e-6, 0.0)


# Loop gain, DC accuracy and noise
def test_integrator_crosses_over_at_gm_beta_over_cc():
    hertz, margin = model.crossover(integrator())
    assert hertz == pytest.approx(GM1 * BETA / (2 * math.pi * CC), rel=0.02)
    assert margin == pytest.approx(90, abs=2)


def test_gain_and_offset_known_answer():
    levels = np.array([0.3, 0.425, 0.55])
    gain, offset = model.gain_and_offset(levels, 1.99 * (levels + 0.002))
    assert gain == pytest.approx(-0.5)
    assert offset == pytest.approx(2.0)


def test_gain_and_offset_need_three_levels():
    with pytest.raises(model.ModelError):
        model.gain_and_offset([0.3, 0.55], [0.6, 1.1])


def test_noise_adds_groups_in_power():
    groups = {"pair": model.NoiseGroup(white=9e-18, flicker=0.0), "mirror": model.NoiseGroup(white=0.0, flicker=16e-18 * 1e5)}
    assert model.noise_density(groups, 1e5) == pytest.approx(5e-9)
    assert model.noise_density(groups, 1e4) == pytest.approx(math.sqrt(9e-18 + 16e-17))


def test_bad_parameter_is_refused():
    with pytest.raises(model.ModelError):
        model.Parameters(**{**integrator().__dict__, "cc": -1e-12})


# Fits of the block runs
def test_pair_poles_found_from_their_transfer():
    frequency = np.logspace(3, 9, 121)
    s = 1j * frequency
    transfer = 0.3e-3 * (0.5 / (1 + s / 20e6) + 0.5) / (1 + s / 120e6)
    tail, mirror = blocks.pair_poles(frequency, transfer)
    assert tail == pytest.approx(120e6, rel=0.01)
    assert mirror == pytest.approx(20e6, rel=0.01)


def test_tail_capacitance_found_beside_the_pair_imbalance():
    frequency = np.logspace(3, 9, 121)
    mirror = 1 / (1 + 1j * frequency / 20e6)
    tail = 1 / (1 + 1j * frequency / 120e6)
    change = -(9e-6 + 2j * math.pi * frequency * 0.35e-12)
    common = 2e-6 + change * (mirror - 1) * tail / 2
    assert blocks.tail_capacitance(frequency, common, 120e6, 20e6) == pytest.approx(0.35e-12, rel=0.01, abs=0)


def test_tail_charge_slows_the_pair_that_it_feeds():
    parameters = model.Parameters(**{**integrator(sink=20e-6).__dict__, "tail_capacitance": 1e-12})
    circuit = model.Circuit(parameters)
    still = circuit.pair(0.0, 0.0, 1.0)
    rising = circuit.pair(0.0, 0.0, 1.0, rising_inp=1e6, rising_inn=1e6)
    assert sum(still) - sum(rising) == pytest.approx(1e-6)


def test_tail_share_scales_the_pair():
    parameters = model.Parameters(**{**integrator(sink=20e-6).__dict__, "tail_share": -5.0})
    circuit = model.Circuit(parameters)
    rest = sum(circuit.pair(0.0, 0.0, 1.0))
    assert sum(circuit.pair(0.0, 0.0, 1.01)) / rest == pytest.approx(0.95)


def bias_drive(frequency, change, low_value=3e-6):
    mirror = 1 / (1 + 1j * frequency / 20e6)
    tail = 1 / (1 + 1j * frequency / 120e6)
    return low_value + change * (mirror - 1) * tail / 2


def test_tail_share_found_from_the_bias_drive_of_o1():
    frequency = np.logspace(3, 9, 121)
    share = blocks.tail_share(frequency, bias_drive(frequency, -0.5e-3), 120e6, 20e6, 60e-6)
    assert share == pytest.approx(-0.5e-3 / 60e-6, rel=0.01)


def test_tail_current_that_rises_with_vbp_fails():
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(blocks.BlockError, match="rose"):
        blocks.tail_share(frequency, bias_drive(frequency, 0.5e-3), 120e6, 20e6, 60e-6)


def test_tail_share_without_its_band_fails():
    frequency = np.logspace(3, 4.5, 31)
    with pytest.raises(blocks.BlockError):
        blocks.tail_share(frequency, bias_drive(frequency, -0.5e-3), 120e6, 20e6, 60e-6)


def five_port(frequency, couplings, transfers):
    """Y of a five-port: capacitances {(drawn, driven): F} and real transfers {(drawn, driven): S}."""
    matrix = np.zeros((len(frequency), 5, 5), complex)
    for (drawn, driven), farads in couplings.items():
        matrix[:, drawn, driven] += 2j * math.pi * frequency * farads
    for (drawn, driven), siemens in transfers.items():
        matrix[:, drawn, driven] += siemens
    return matrix


def test_ota_capacitance_keeps_the_bias_under_the_gates():
    frequency = np.logspace(3, 9, 121)
    inp, inn, o1, out, vbp = range(5)
    couplings = {(inn, inn): 0.7e-12, (inn, vbp): 0.37e-12, (inp, vbp): 0.36e-12, (o1, inn): 2e-12, (o1, vbp): 2.6e-12, (vbp, out): -13e-15}
    matrix = blocks.ota_capacitance(frequency, five_port(frequency, couplings, {(o1, inn): -0.4e-3}))
    assert matrix[inn, vbp] == pytest.approx(0.37e-12, rel=1e-6, abs=0)
    assert matrix[inp, vbp] == pytest.approx(0.36e-12, rel=1e-6, abs=0)
    assert matrix[vbp, out] == pytest.approx(-13e-15, rel=1e-6, abs=0)
    assert matrix[inn, inn] == pytest.approx(0.7e-12, rel=1e-6, abs=0)
    assert matrix[o1, inn] == 0.0 and matrix[o1, vbp] == 0.0


def test_ota_capacitance_without_one_megahertz_fails():
    frequency = np.logspace(3, 5, 41)
    with pytest.raises(blocks.BlockError):
        blocks.ota_capacitance(frequency, five_port(frequency, {(1, 4): 0.37e-12}, {}))


def test_bias_under_the_gates_moves_inn_against_vbp():
    # A current into vbp alone moves inn against it by the coupling over inn's own capacitance
    capacitance = np.diag([1e-14, 1e-14, 1e-13, 1e-13, 1e-13])
    capacitance[model.INN, model.VBP] = 0.4e-12
    circuit = model.Circuit(model.Parameters(**{**integrator().__dict__, "capacitance": capacitance}))
    rising = circuit.inverse @ np.array([0.0, 0.0, 0.0, 0.0, 1e-6])
    total = model.node_capacitance(circuit.p)
    assert rising[model.INN] / rising[model.VBP] == pytest.approx(-0.4e-12 / total[model.INN, model.INN], rel=1e-3)


def test_capacitance_read_at_one_megahertz():
    frequency = np.logspace(3, 9, 121)
    assert blocks.capacitance(frequency, 1e-6 + 2j * math.pi * frequency * 3e-12) == pytest.approx(3e-12, rel=1e-6, abs=0)


# The bench's comparison
def test_agreement_takes_the_worse_edge_in_either_order():
    measured = {"rise": 100.0, "fall": 100.0}
    assert model_bench.agreement({"rise": 110.0, "fall": 95.0}, measured)[1] == pytest.approx(10.0)
    assert model_bench.agreement({"rise": 95.0, "fall": 110.0}, measured)[1] == pytest.approx(10.0)


def test_agreement_is_relative_to_the_transistors():
    errors, worst = model_bench.agreement({"rise": 200.0, "fall": 50.0}, {"rise": 100.0, "fall": 100.0})
    assert errors == {"rise": pytest.approx(100.0), "fall": pytest.approx(50.0)}


def test_agreement_needs_both_edges():
    with pytest.raises(model.ModelError):
        model_bench.agreement({"rise": 100.0}, {"rise": 100.0, "fall": 100.0})


# Block-run tables that are missing or garbled
def test_missing_sweep_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.surface(tmp_path / "second_stage.txt", 3)


def test_garbled_sweep_fails():
    with pytest.raises(blocks.BlockError):
        blocks.surface(CASES / "model_surface_garbled.txt", 3)


def test_uneven_sweep_fails():
    with pytest.raises(blocks.BlockError):
        blocks.surface(CASES / "model_surface_uneven.txt", 3)


def test_sweep_read_in_order():
    volts, amps = blocks.surface(CASES / "model_surface.txt", 2)
    assert list(volts) == [0.0, 0.5, 1.0]
    assert amps.shape == (3, 2)
    assert amps[2, 1] == pytest.approx(3e-4)


def test_truncated_raw_file_fails():
    with pytest.raises(blocks.BlockError):
        blocks.raw_vectors(CASES / "model_noise_truncated.raw", 2)


def test_raw_file_read():
    vectors = blocks.raw_vectors(CASES / "model_noise.raw", 2)
    assert vectors["inoise_spectrum"] == pytest.approx([2e-8, 1e-8])


def test_continued_instance_kept_whole():
    lines = blocks.subcircuit_body("model_amp", CASES / "model_top.spice")
    assert lines[0] == "xctrl mode1 trim1 trim0 quiet dac1 dac0 vdd 0 model_ctrl"
    assert [line.split()[0] for line in lines] == ["xctrl", "xota", "cw_out"]


def test_capacitance_is_summed_on_both_ends():
    total = blocks.net_capacitance(["C1 a b 10f", "c2 a 0 2.5p", "R1 a b 1k", "C3 b 0 1e-15"])
    assert total["a"] == pytest.approx(2.51e-12, rel=1e-6, abs=0)
    assert total["b"] == pytest.approx(11e-15, rel=1e-6, abs=0)


def wiring_setting(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return blocks.Setting(header, netlist, tmp_path, 1.8)


def test_wiring_is_the_amplifier_less_its_blocks(tmp_path):
    wires = blocks.wiring(wiring_setting(tmp_path, CASES / "model_wiring.spice"))
    assert wires["o1"] == pytest.approx(5e-15, rel=1e-6, abs=0)
    assert wires["out"] == pytest.approx(40e-15, rel=1e-6, abs=0)
    assert wires["vbp"] == pytest.approx(5e-15, rel=1e-6, abs=0)
    assert wires["inn"] == pytest.approx(8e-15, rel=1e-6, abs=0)
    assert "tap" not in wires


def test_schematic_amplifier_has_no_wiring(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "spice/botbuf_amp.spice").read_text())
    assert blocks.wiring(wiring_setting(tmp_path, netlist)) == {}


def test_wiring_without_a_block_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    text = (CASES / "model_wiring.spice").read_text()
    start, end = text.index(".subckt botbuf_trim"), text.index(".ends botbuf_trim") + len(".ends botbuf_trim")
    netlist.write_text(text[:start] + text[end:])
    with pytest.raises(blocks.BlockError, match="botbuf_trim"):
        blocks.wiring(wiring_setting(tmp_path, netlist))


def test_divider_is_loaded_by_the_trim_dac(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "model_wiring.spice").read_text().replace("C4 inn vss 8f", "C4 inn vss 8f\nC5 tap vss 10f"))
    lines = blocks.divider_elements(wiring_setting(tmp_path, netlist), {"vbp_v": 1.3418, "out_v": 0.6, "inn_v": 0.3})
    names = [line.split()[0].lower() for line in lines]
    assert names[:3] == ["xfb", "xctrl", "xtrim"]
    assert "vhold vbp 0 dc 1.3418" in lines
    assert "cwire_tap tap 0 7e-15" in lines
    assert "cwire_inn inn 0 8e-15" in lines


def test_divider_without_the_bias_point_fails(tmp_path):
    with pytest.raises(KeyError):
        blocks.divider_elements(wiring_setting(tmp_path, CASES / "model_wiring.spice"), {"out_v": 0.6, "inn_v": 0.3})


def test_missing_subcircuit_fails():
    with pytest.raises(blocks.BlockError):
        blocks.subcircuit_body("model_ctrl", CASES / "model_top.spice")


def test_missing_printed_value_fails():
    with pytest.raises(blocks.BlockError):
        blocks.printed("inp_v = 0.425\n", ["inp_v", "o1_v"])


def test_garbled_printed_value_fails():
    with pytest.raises(blocks.BlockError):
        blocks.printed("inp_v = 0.4x5\n", ["inp_v"])


def test_ac_table_without_its_column_fails():
    with pytest.raises(wave.WaveError):
        blocks.table(blocks.Setting(CASES, CASES, CASES, 1.8), "model_surface", ["re_y11"], "frequency")


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "botbuf.model_bench"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stdout
