import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

import sespa_model as bench
import sespa_model_fit as fit
from sespa_measure import read_wave
from waves import write_wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
TOOL = os.path.join(ROOT, "tools", "sespa_model.py")

NS = 1e-9
VDD = 1.8
STEP = 0.05 * NS
TAU = 4 * NS


def one_phase(path, output, length=97 * NS, gain4=True, input_level=0.0):
    """A record of one phi2 phase from 1 ns on, with output(t) given from its 50 % point."""
    start = 2 * NS
    time = np.arange(0, start + length + 3 * NS, STEP / 2)
    phi2 = np.interp(time, [0, start - 0.25 * NS, start + 0.25 * NS, start + length - 0.25 * NS,
                            start + length + 0.25 * NS], [0, 0, VDD, VDD, 0])
    after = np.clip(time - start, 0, None)
    columns = {"ind": np.full_like(time, input_level), "outd": output(after), "phi2p": phi2,
               "g4": np.full_like(time, VDD if gain4 else 0.0), "supply": np.full_like(time, VDD)}
    return fit.amplifying_phases(read_wave(write_wave(path, time, columns)))[0]


def settling(final, start, tau=TAU, delay=0.0):
    def output(time):
        return np.where(time < delay, start, final - (final - start) * np.exp(-(time - delay) / tau))
    return output


# gain polynomial and feedback factor

LEVELS = [round(-0.8 + 0.1 * index, 1) for index in range(17)]


def test_gain_polynomial_known_bowl():
    levels = {level: 90.0 - 4.0 * level ** 2 + 0.5 * level for level in LEVELS}
    coefficients, low, high = fit.gain_polynomial(levels)
    assert coefficients[:3] == pytest.approx([90.0, 0.5, -4.0], abs=1e-6)
    assert (low, high) == (-0.8, 0.8)


def test_gain_polynomial_refuses_a_kink():
    levels = {level: 90.0 - 4.0 * level ** 2 for level in LEVELS}
    levels[0.8] -= 3.0
    with pytest.raises(fit.FitError, match="misses"):
        fit.gain_polynomial(levels)


def test_gain_polynomial_needs_enough_levels():
    with pytest.raises(fit.FitError, match="at least"):
        fit.gain_polynomial({-0.8: 89.0, 0.0: 91.0, 0.8: 89.0})


def test_feedback_factor_known():
    assert fit.feedback_factor(complex(0.2 * 10 ** (80 / 20), -50), 80.0) == \
        pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("loop_gain", [complex(-2000, 0), complex(0, 0), complex(math.nan, 0)])
def test_feedback_factor_refuses_wrong_loops(loop_gain):
    with pytest.raises(fit.FitError):
        fit.feedback_factor(loop_gain, 80.0)


def test_feedback_factor_refuses_gain_above_open_loop():
    with pytest.raises(fit.FitError, match="feedback factor"):
        fit.feedback_factor(complex(2e4, 0), 80.0)


# settling of one phase

def test_time_constant_known(tmp_path):
    phase = one_phase(tmp_path / "w.txt", settling(0.1, -0.05))
    tau, start_error = fit.time_constant(phase)
    assert tau == pytest.approx(TAU, rel=2e-3)
    assert start_error == pytest.approx(-0.15, rel=1e-2)


def test_time_constant_of_a_falling_step(tmp_path):
    phase = one_phase(tmp_path / "w.txt", settling(-0.1, 0.05))
    tau, start_error = fit.time_constant(phase)
    assert tau == pytest.approx(TAU, rel=2e-3)
    assert start_error == pytest.approx(0.15, rel=1e-2)


def test_time_constant_needs_a_settled_phase(tmp_path):
    phase = one_phase(tmp_path / "w.txt", settling(0.1, -0.05, tau=30 * NS))
    with pytest.raises(fit.FitError, match="does not settle"):
        fit.time_constant(phase)


@pytest.mark.parametrize("wobble", [
    lambda time: np.cos(2 * math.pi * time / (40 * NS)),
    lambda time: 1 + 0.3 * np.sin(2 * math.pi * time / (8 * NS)),
])
def test_time_constant_refuses_more_than_one_pole(tmp_path, wobble):
    def output(time):
        return 0.1 - 0.15 * np.exp(-time / TAU) * wobble(time)
    with pytest.raises(fit.FitError, match="one pole|changes sign|samples between"):
        fit.time_constant(one_phase(tmp_path / "w.txt", output))


def share_case(tmp_path, share, delay):
    """Small steps from 0 V, from +0.1 V and from +0.1 V to -0.1 V held."""
    cases = [(0.0, 0.1), (0.1, 0.1), (0.1, -0.1)]
    steps = []
    tau = None
    for number, (held, final) in enumerate(cases):
        phase = one_phase(tmp_path / f"w{number}.txt", settling(final, share * held, delay=delay))
        if tau is None:
            tau, start_error = fit.time_constant(phase)
        else:
            start_error = fit.amplitude(phase, tau)
        steps.append((start_error, phase.final, held))
    return tau, steps


def test_share_and_delay_known(tmp_path):
    tau, steps = share_case(tmp_path, 0.5, 0.5 * NS)
    share, delay = fit.share_and_delay(tau, steps)
    assert share == pytest.approx(0.5, abs=5e-3)
    assert delay == pytest.approx(0.5 * NS, abs=0.03 * NS)


def test_share_and_delay_in_either_order(tmp_path):
    tau, steps = share_case(tmp_path, 0.3, 0.2 * NS)
    found = fit.share_and_delay(tau, steps)
    assert fit.share_and_delay(tau, steps[::-1]) == pytest.approx(found)
    assert fit.share_and_delay(tau, steps[1:]) == pytest.approx(found, rel=1e-3)
    assert found[0] == pytest.approx(0.3, abs=5e-3)


def test_share_and_delay_need_two_kinds_of_step(tmp_path):
    tau, steps = share_case(tmp_path, 0.5, 0.5 * NS)
    with pytest.raises(fit.FitError, match="at least 2"):
        fit.share_and_delay(tau, steps[:1])
    with pytest.raises(fit.FitError, match="apart"):
        fit.share_and_delay(tau, [steps[1], steps[1]])


def test_share_and_delay_known_lead(tmp_path):
    tau, steps = share_case(tmp_path, 0.5, -0.5 * NS)
    share, delay = fit.share_and_delay(tau, steps)
    assert share == pytest.approx(0.5, abs=5e-3)
    assert delay == pytest.approx(-0.5 * NS, abs=0.03 * NS)


def test_share_and_delay_refuse_a_step_away_from_the_target(tmp_path):
    tau, steps = share_case(tmp_path, 0.5, 0.0)
    backward = [(-error, final, held) for error, final, held in steps]
    with pytest.raises(fit.FitError, match="extrapolation factor|load share"):
        fit.share_and_delay(tau, backward)


def slewing(target, slew, tau, delay=0.5 * NS, limit=None):
    """The model's own equation, integrated finely, from 0 V."""
    def output(time):
        grid = np.arange(0, time[-1] + STEP, STEP / 20)
        values = np.zeros_like(grid)
        for index in range(1, grid.size):
            level = values[index - 1]
            if grid[index] > delay:
                level += STEP / 20 * slew * math.tanh((target - level) / (slew * tau))
            values[index] = level if limit is None else max(-limit, min(limit, level))
        return np.interp(time, grid, values)
    return output


@pytest.mark.parametrize("target", [2.0, -2.0])
def test_slew_rate_known(tmp_path, target):
    slew = 0.2 / NS
    phase = one_phase(tmp_path / "w.txt", slewing(target, slew, TAU, limit=1.7),
                      input_level=target / 4)
    assert fit.slew_rate(phase, TAU, 0.5 * NS, target) == pytest.approx(slew, rel=0.01)


def test_slew_rate_needs_a_large_step(tmp_path):
    phase = one_phase(tmp_path / "w.txt", settling(0.1, 0.0, delay=0.5 * NS))
    with pytest.raises(fit.FitError, match="too near"):
        fit.slew_rate(phase, TAU, 0.5 * NS, 0.1)


def test_slew_rate_needs_movement_toward_the_target(tmp_path):
    phase = one_phase(tmp_path / "w.txt", settling(0.5, 0.0, delay=0.5 * NS))
    with pytest.raises(fit.FitError, match="does not move toward"):
        fit.slew_rate(phase, TAU, 0.5 * NS, -2.0)


@pytest.mark.parametrize("weight", [2e-5, -2e-5])
def test_doublet_known(tmp_path, weight):
    slow = 30 * NS
    step = 0.15

    def output(time):
        fast = 0.1 - step * np.exp(-time / TAU)
        return fast - weight * step * slow / (slow - TAU) * np.exp(-time / slow)
    phase = one_phase(tmp_path / "w.txt", output, length=1097 * NS)
    found_slow, found_weight = fit.doublet(phase, TAU, step)
    assert found_slow == pytest.approx(slow, rel=0.02)
    assert found_weight == pytest.approx(weight, rel=0.05)


def test_large_step_time_constant_known(tmp_path):
    phase = one_phase(tmp_path / "w.txt", settling(0.6, -0.6, tau=4.4 * NS))
    assert fit.large_step_time_constant(phase) == pytest.approx(4.4 * NS, rel=2e-3)
    falling = one_phase(tmp_path / "f.txt", settling(-0.6, 0.6, tau=4.4 * NS))
    assert fit.large_step_time_constant(falling) == pytest.approx(4.4 * NS, rel=2e-3)


def test_large_step_time_constant_refuses_a_sign_change(tmp_path):
    def ringing(time):
        return 0.6 - 1.2 * np.exp(-time / TAU) * np.cos(time / (3 * NS))
    with pytest.raises(fit.FitError, match="changes sign"):
        fit.large_step_time_constant(one_phase(tmp_path / "w.txt", ringing))


def test_level_term_known():
    # 4.4 ns at 0.6 V against 4 ns: 1 + K 0.36 = 1.1
    assert fit.level_term(4.4 * NS, 4 * NS, 0.6, 0.8) == pytest.approx(0.1 / 0.36)
    assert fit.level_term(4.4 * NS, 4 * NS, -0.6, 0.8) == pytest.approx(0.1 / 0.36)
    assert fit.level_term(3.8 * NS, 4 * NS, 0.6, 0.8) < 0


@pytest.mark.parametrize("tau_large, level", [(4.4 * NS, 0.05), (1 * NS, 0.6)])
def test_level_term_refuses(tau_large, level):
    with pytest.raises(fit.FitError):
        fit.level_term(tau_large, 4 * NS, level, 0.8)


def test_doublet_needs_a_long_phase(tmp_path):
    phase = one_phase(tmp_path / "w.txt", settling(0.1, -0.05), length=97 * NS)
    with pytest.raises(fit.FitError, match="too short"):
        fit.doublet(phase, TAU, 0.15)


@pytest.mark.parametrize("limit", [1.7, -1.6])
def test_swing_known(tmp_path, limit):
    phase = one_phase(tmp_path / "w.txt", settling(limit, 0.0))
    assert fit.swing(phase, 2.0 if limit > 0 else -2.0) == pytest.approx(limit, abs=1e-9)


def test_swing_needs_an_overrange_that_stops_short(tmp_path):
    phase = one_phase(tmp_path / "w.txt", settling(1.99, 0.0))
    with pytest.raises(fit.FitError, match="beyond the test"):
        fit.swing(phase, 2.0)


def test_errors_at_known(tmp_path):
    phase = one_phase(tmp_path / "w.txt", settling(0.8, -0.4))
    errors = fit.errors_at(phase, {"20ns": 20 * NS, "45ns": 45 * NS})
    assert errors["20ns"] == pytest.approx(1.2 * math.exp(-5), rel=1e-3)
    assert errors["45ns"] == pytest.approx(1.2 * math.exp(-45 / 4), rel=1e-2)


def test_errors_at_outside_the_phase(tmp_path):
    phase = one_phase(tmp_path / "w.txt", settling(0.8, -0.4))
    with pytest.raises(fit.FitError, match="into a phase"):
        fit.errors_at(phase, {"late": 120 * NS})


# spectrum

def tone(count, cycles, harmonics):
    index = np.arange(count)
    record = 0.8 * np.sin(2 * math.pi * cycles * index / count)
    for order, amplitude in harmonics.items():
        record += amplitude * np.sin(2 * math.pi * order * cycles * index / count + 0.3)
    return record


def test_relative_agreement_known():
    model = {"30ns": 0.8e-3, "45ns": 25e-6}
    transistors = {"30ns": 1.0e-3, "45ns": 20e-6}
    found = fit.relative_agreement(model, transistors, ("30ns", "45ns"))
    assert found["30ns"] == pytest.approx(20.0)
    assert found["45ns"] == pytest.approx(25.0)


def test_relative_agreement_is_taken_on_the_transistors():
    found = fit.relative_agreement({"30ns": 2e-3}, {"30ns": 1e-3}, ("30ns",))
    swapped = fit.relative_agreement({"30ns": 1e-3}, {"30ns": 2e-3}, ("30ns",))
    assert (found["30ns"], swapped["30ns"]) == (pytest.approx(100.0), pytest.approx(50.0))


@pytest.mark.parametrize("transistors", [{"30ns": 0.0}, {}])
def test_relative_agreement_needs_a_transistor_error(transistors):
    with pytest.raises(fit.FitError):
        fit.relative_agreement({"30ns": 1e-3}, transistors, ("30ns",))


def test_sfdr_known_third_harmonic():
    value, spur = fit.sfdr(tone(1024, 101, {3: 0.8e-3}), 101)
    assert value == pytest.approx(60.0, abs=1e-6)
    assert spur == 303


@pytest.mark.parametrize("harmonics, worst", [({2: 0.8e-4, 3: 0.8e-3}, 303),
                                              ({2: 0.8e-3, 3: 0.8e-4}, 202)])
def test_sfdr_takes_the_larger_spur_in_either_order(harmonics, worst):
    value, spur = fit.sfdr(tone(1024, 101, harmonics), 101)
    assert value == pytest.approx(60.0, abs=1e-6)
    assert spur == worst


def test_sfdr_folds_high_harmonics():
    # the fifth harmonic of bin 211 lands in bin 1024 - 1055 mod 1024 = 31 after folding
    value, spur = fit.sfdr(tone(1024, 211, {5: 0.8e-2}), 211)
    assert value == pytest.approx(40.0, abs=1e-6)
    assert spur == 31


@pytest.mark.parametrize("cycles", [128, 600, 0])
def test_sfdr_refuses_incoherent_records(cycles):
    with pytest.raises(fit.FitError):
        fit.sfdr(tone(1024, 101, {}), cycles)


def test_sfdr_refuses_a_value_that_is_not_a_number():
    record = tone(1024, 101, {3: 1e-3})
    record[7] = math.nan
    with pytest.raises(fit.FitError, match="not a number"):
        fit.sfdr(record, 101)


def test_step_errors_need_a_held_phase(tmp_path):
    one_phase(tmp_path / "w.txt", settling(0.8, -0.4))
    with pytest.raises(bench.BenchError, match="final value"):
        bench.step_errors(read_wave(str(tmp_path / "w.txt")), 1)


def test_step_errors_refuse_the_x1_range(tmp_path):
    one_phase(tmp_path / "w.txt", settling(0.8, -0.4), length=1097 * NS, gain4=False)
    with pytest.raises(bench.BenchError, match="x1 range"):
        bench.step_errors(read_wave(str(tmp_path / "w.txt")), 1)


# decks and logs of the bench

def test_assembly_takes_the_signoff_cells(tmp_path):
    netlist = os.path.join(CASES, "netlist.spice")
    text = bench.assemble("tests/cases/model/deck.sp", os.path.join(CASES, "header.spice"), netlist)
    lines = text.splitlines()
    assert lines[0] == "assembly check deck"
    assert lines[1:3] == [f".include {os.path.join(CASES, 'header.spice')}", f".include {netlist}"]
    assert "rschematic" not in text and ".subckt upper vdd vss" in text
    assert not [line for line in lines[3:] if line.lower().startswith(".include")]

    # the extracted leaf has 20 Ohm, the schematic 10 Ohm
    deck = tmp_path / "run.sp"
    deck.write_text(text.replace(f".include {os.path.join(CASES, 'header.spice')}\n", ""))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    found = re.search(r"v\(xtop\.mid\)\s*=\s*(\S+)", done.stdout)
    assert found, done.stdout + done.stderr
    assert float(found.group(1)) == pytest.approx(1.8 * 1000 / 1020, rel=1e-6)


def test_assembly_of_a_missing_part_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include tests/cases/model/no_such_part.spice\n.end\n")
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.assemble(str(deck), "header.spice", os.path.join(CASES, "netlist.spice"))


def test_failed_measure_in_a_log():
    with open(os.path.join(CASES, "ngspice_failed_measure.log")) as handle:
        assert "failed!" in bench.log_failure(handle.read())


@pytest.mark.parametrize("line, failed", [
    ("Error: measure  op_time  when(WHEN) : out of interval", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 2.1e-06", True),
    ("level -0.8 V: reached -0.8 V, common-mode error -0.003 V", False),
    ("Warning: Dynamic gmin stepping failed", False),
])
def test_log_lines(line, failed):
    assert (bench.log_failure(f"Circuit: x\n{line}\nNo. of Data Rows : 3\n") is not None) == failed


def test_garbled_sine_record_fails():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.read_sine(os.path.join(CASES, "sine_garbled.txt"), 2)


def test_short_sine_record_fails(tmp_path):
    path = tmp_path / "sine.txt"
    path.write_text("sample input output\n0 0.0 0.0\n1 0.1 0.4\n")
    with pytest.raises(bench.BenchError, match="expected"):
        bench.read_sine(str(path), 1024)


def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, TOOL], capture_output=True, text=True,
                          env=environment, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert not re.search(r"^\w+ = ", done.stdout, re.MULTILINE)


# the model in Icarus, on terms whose answers are known

PLAIN_TERMS = {
    "GAIN_SPAN": 0.8, "GAIN_DB_0": 200.0, "GAIN_DB_1": 0.0, "GAIN_DB_2": 0.0, "GAIN_DB_3": 0.0,
    "GAIN_DB_4": 0.0, "GAIN_DB_5": 0.0, "GAIN_DB_6": 0.0, "BETA_X4": 0.2, "BETA_X1": 0.5,
    "TAU_X4": TAU, "SHARE_X4": 0.0, "DELAY_X4": 0.0, "TAU_X1": 2 * NS, "SHARE_X1": 0.0,
    "DELAY_X1": 0.0, "SWING_LOW": -1.7, "SWING_HIGH": 1.7, "SLEW_X4": 1e3 / NS,
    "SLEW_X1": 1e3 / NS, "DOUBLET_TAU": 30 * NS, "DOUBLET_WEIGHT": 0.0, "LEVEL_SLOWING_X4": 0.0,
}


def model_step(tmp_path, **changes):
    terms = dict(PLAIN_TERMS, **changes)
    program = bench.build_model(tmp_path, terms, "test")
    return fit.amplifying_phases(read_wave(bench.run_step(program, tmp_path)), 0.5)[0]


def test_model_single_pole(tmp_path):
    phase = model_step(tmp_path)
    assert phase.final == pytest.approx(0.8, abs=1e-9)
    errors = fit.errors_at(phase, {"20ns": 20 * NS, "40ns": 40 * NS})
    assert errors["20ns"] == pytest.approx(0.8 * math.exp(-5), rel=2e-3)
    assert errors["40ns"] == pytest.approx(0.8 * math.exp(-10), rel=2e-3)


def test_model_time_constant_grows_with_the_level(tmp_path):
    # the step ends at 0.8 V: 4 ns (1 + 0.25 * 0.64) = 4.64 ns
    phase = model_step(tmp_path, LEVEL_SLOWING_X4=0.25)
    errors = fit.errors_at(phase, {"20ns": 20 * NS, "40ns": 40 * NS})
    assert errors["20ns"] == pytest.approx(0.8 * math.exp(-20 / 4.64), rel=2e-3)
    assert errors["40ns"] == pytest.approx(0.8 * math.exp(-40 / 4.64), rel=2e-3)


def test_model_share_and_delay(tmp_path):
    phase = model_step(tmp_path, SHARE_X4=0.5, DELAY_X4=1 * NS)
    assert np.interp(0.5 * NS, phase.time, phase.output) == pytest.approx(-0.4, abs=1e-9)
    errors = fit.errors_at(phase, {"20ns": 20 * NS})
    assert errors["20ns"] == pytest.approx(1.2 * math.exp(-19 / 4), rel=2e-3)


def test_model_lead(tmp_path):
    phase = model_step(tmp_path, SHARE_X4=0.5, DELAY_X4=-1 * NS)
    errors = fit.errors_at(phase, {"20ns": 20 * NS})
    assert errors["20ns"] == pytest.approx(1.2 * math.exp(-21 / 4), rel=2e-3)


def test_model_finite_gain(tmp_path):
    phase = model_step(tmp_path, GAIN_DB_0=60.0)
    assert phase.final == pytest.approx(0.8 / (1 + 1 / (1000 * 0.2)), rel=1e-6)


def test_model_slews(tmp_path):
    # 10 mV/ns against 4 ns: far from the target the output ramps at the slew rate
    phase = model_step(tmp_path, SLEW_X4=0.01 / NS)
    slope = (np.interp(40 * NS, phase.time, phase.output)
             - np.interp(20 * NS, phase.time, phase.output)) / (20 * NS)
    assert slope == pytest.approx(0.01 / NS, rel=1e-3)


def test_model_swing_limit(tmp_path):
    phase = model_step(tmp_path, SWING_HIGH=0.5)
    assert phase.final == pytest.approx(0.5, abs=1e-9)


def test_model_doublet(tmp_path):
    weight = 1e-3
    phase = model_step(tmp_path, DOUBLET_WEIGHT=weight)
    slow = 30 * NS
    expected = 0.8 * weight * slow / (slow - TAU) * math.exp(-60 / 30)
    assert fit.errors_at(phase, {"60ns": 60 * NS})["60ns"] == pytest.approx(expected, rel=0.02)


def static_sfdr(terms, amplitude, cycles, count):
    """SFDR of the static transfer v = t / (1 + 1 / (A(v) beta)), solved here by iteration."""
    index = np.arange(count)
    target = amplitude * np.sin(2 * math.pi * cycles * index / count)
    level = target.copy()
    for _ in range(50):
        gain_db = terms["GAIN_DB_0"] + terms["GAIN_DB_2"] * np.clip(level, -0.8, 0.8) ** 2
        level = target / (1 + 1 / (10 ** (gain_db / 20) * terms["BETA_X4"]))
    return fit.sfdr(level, cycles)[0]


def test_model_sine_against_its_static_transfer(tmp_path):
    terms = dict(PLAIN_TERMS, GAIN_DB_0=60.0, GAIN_DB_2=-10.0)
    program = bench.build_model(tmp_path, terms, "test")
    record = bench.read_sine(bench.run_sine(program, tmp_path, 0.8, 101), 1024)
    value, spur = fit.sfdr(record, 101)
    assert spur == 303
    assert value == pytest.approx(static_sfdr(terms, 0.8, 101, 1024), abs=0.05)
