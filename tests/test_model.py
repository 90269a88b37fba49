import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import trisca  # noqa: E402
from trisca import ModelError  # noqa: E402

FREQUENCY = np.logspace(0, 10, 401)


def single_pole_ota(dc_gain=1e4, unity=100e6, gm=1e-3, drive_span=0.2, current_limit=None, vcmi=0.6):
    """An OTA of one pole, with a linear input pair unless current_limit clips it."""
    gain = dc_gain / (1 + 1j * FREQUENCY * dc_gain / unity)
    drive = np.linspace(-drive_span, drive_span, 40001)
    current = gm * drive if current_limit is None else np.clip(gm * drive, -current_limit, current_limit)
    levels = np.linspace(0.2, 1.0, 9)
    return trisca.Ota(frequency=FREQUENCY, hold_gain=gain, sampling_gain=gain, levels=levels,
                      dc_gain=np.full(levels.shape, dc_gain), drive=drive, current=current, swing=(0.0, 1.2),
                      input_capacitance=0.0, noise_density=np.zeros(FREQUENCY.shape), vcmi=vcmi)


def ideal_stage(**changes):
    return trisca.Stage(**{"vdd": 1.2, "temperature": 27, "summing_parasitic": 0.0, **changes})


# static output

def test_infinite_gain_gives_exactly_two():
    ota = single_pole_ota()
    ota.dc_gain = np.full(ota.levels.shape, np.inf)
    stage = ideal_stage()
    sampled = stage.vcm + np.array([-0.1, 0.03, 0.12])
    output = trisca.hold_output(ota, stage, sampled, sampled)
    assert np.all(output - stage.vcm == pytest.approx(2 * (sampled - stage.vcm), abs=1e-15))


def test_finite_gain_loses_the_loop_gain_share():
    ota = single_pole_ota(dc_gain=1000)
    stage = ideal_stage()
    sampled = np.array([stage.vcm + 0.1])
    output = trisca.hold_output(ota, stage, sampled, sampled)[0]
    ideal = stage.vcm + 0.2
    # out = ideal - (1 / beta)(out - vcmi) / A, with beta = 1/2
    expected = (ideal + 2 * ota.vcmi / 1000) / (1 + 2 / 1000)
    assert output == pytest.approx(expected, abs=1e-9)


def test_capacitor_ratio_sets_the_gain():
    ota = single_pole_ota()
    ota.dc_gain = np.full(ota.levels.shape, np.inf)
    stage = ideal_stage()
    output = trisca.hold_output(ota, stage, np.array([0.7]), np.array([0.7]), sampling=1.01e-12, feedback=1e-12)
    assert output[0] == pytest.approx(0.7 + 1.01 * 0.1, abs=1e-12)


# settling

def test_single_pole_settles_in_its_known_time():
    ota = single_pole_ota(dc_gain=1e5, unity=100e6)
    stage = ideal_stage()
    loop = trisca.HoldLoop(ota, stage)
    assert len(loop.poles) == 1
    tau = 1 / (2 * np.pi * 100e6 * 0.5)
    step = 0.2
    expected = tau * np.log(step / trisca.SETTLE_BAND)
    times, output = loop.settle(step)
    assert trisca.settling_time(times, output, loop.final(step)) == pytest.approx(expected, rel=0.01)


def test_slewing_lengthens_settling_by_the_slew_time():
    # 2 uA into gm / (2 pi 100 MHz) = 1.6 pF slews at 1.26 V/us, about 155 ns for 0.2 V
    linear = trisca.HoldLoop(single_pole_ota(), ideal_stage())
    limited = trisca.HoldLoop(single_pole_ota(current_limit=2e-6), ideal_stage())
    times, output = linear.settle(0.2, duration=400e-9, points=20001)
    fast = trisca.settling_time(times, output, linear.final(0.2))
    times, output = limited.settle(0.2, duration=400e-9, points=20001)
    slow = trisca.settling_time(times, output, limited.final(0.2))
    assert slow > fast + 100e-9


def test_settling_time_of_a_known_exponential():
    times = np.linspace(0, 100e-9, 10001)
    output = 1 - 0.3 * np.exp(-times / 5e-9)
    assert trisca.settling_time(times, output, 1.0) == pytest.approx(5e-9 * np.log(0.3 / 0.4e-3), rel=1e-3)
    assert trisca.settling_time(times, 1 + 0.3 * np.exp(-times / 5e-9), 1.0) == pytest.approx(
        5e-9 * np.log(0.3 / 0.4e-3), rel=1e-3)


def test_settling_time_fails_when_never_settled():
    times = np.linspace(0, 10e-9, 101)
    with pytest.raises(ModelError):
        trisca.settling_time(times, np.full(times.shape, 0.5), 0.0)


def test_drift_moves_the_final_value():
    ota = single_pole_ota(dc_gain=1e5)
    still = ideal_stage()
    drifting = ideal_stage()
    drifting.drift = np.full(2, -0.3e-3 / 1e-6)
    target = ota.vcmi - 0.2
    # the output falls towards a final value that the drift moves 0.3 mV further down by 1 us
    assert trisca.hold_settling_time(trisca.HoldLoop(ota, drifting), drifting, target) > \
        trisca.hold_settling_time(trisca.HoldLoop(ota, still), still, target)


@pytest.mark.parametrize("values, key", [({"a": 1.0, "b": 2.0}, "b"), ({"a": 2.0, "b": 1.0}, "a")])
def test_worst_picks_the_largest_in_either_order(values, key):
    assert trisca.worst(values) == (key, 2.0)


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        trisca.worst({})


# open-loop fit

def test_fit_finds_two_known_poles():
    poles = np.array([-2 * np.pi * 1e4, -2 * np.pi * 300e6])
    gain = trisca.response(np.array([]), poles, 1e4, FREQUENCY)
    zeros, fitted, dc = trisca.fitted_open_loop(FREQUENCY, gain, 1e8, 0.5)
    assert sorted(fitted.real) == pytest.approx(sorted(poles), rel=1e-3)
    assert dc == pytest.approx(1e4, rel=1e-6)


def test_fit_fails_on_a_response_it_cannot_follow():
    gain = 1e4 / (1 + 1j * FREQUENCY / 1e4) * np.exp(-1j * FREQUENCY * 20e-9)
    with pytest.raises(ModelError):
        trisca.fitted_open_loop(FREQUENCY, gain, 1e8, 0.5)


# sampling

def test_tracking_of_a_sine_through_a_fixed_resistance():
    stage = ideal_stage(bottom_parasitic=0.0, source_resistance=0.0)
    switch = trisca.Switch(levels=np.array([0.0, 0.6, 1.2]), resistance=np.full(3, 1000.0))
    frequency = 5e6
    instants = np.arange(8) * 37e-9

    def source(time):
        return 0.6 + 0.1 * np.sin(2 * np.pi * frequency * time)

    held = trisca.track(switch, stage, source, instants)
    tau = 1000 * 1e-12
    phase = np.arctan(2 * np.pi * frequency * tau)
    expected = 0.6 + 0.1 * np.cos(phase) * np.sin(2 * np.pi * frequency * instants - phase)
    assert held == pytest.approx(expected, abs=1e-6)


def test_capacitor_draw_is_fixed_by_its_seed():
    assert trisca.capacitor_draw(1) == trisca.capacitor_draw(1)
    assert trisca.capacitor_draw(1) != trisca.capacitor_draw(2)
    sampling, feedback = trisca.capacitor_draw(3)
    assert sampling == pytest.approx(1e-12, rel=0.01) and feedback == pytest.approx(1e-12, rel=0.01)


# spectrum

def tone(harmonics=()):
    phase = 2 * np.pi * trisca.TONE_CYCLES * np.arange(trisca.TONE_SAMPLES) / trisca.TONE_SAMPLES
    record = 0.6 + 0.25 * np.sin(phase)
    for order, dbc in harmonics:
        record += 0.25 * 10 ** (dbc / 20) * np.sin(order * phase + 0.3)
    return record


def test_ideal_sine_has_no_spur():
    assert trisca.sfdr_db(tone()) >= 100


def test_third_harmonic_sets_the_sfdr():
    assert trisca.sfdr_db(tone([(3, -70)])) == pytest.approx(70, abs=1)


@pytest.mark.parametrize("harmonics", [[(2, -75), (3, -70)], [(2, -70), (3, -75)]])
def test_larger_harmonic_wins_in_either_order(harmonics):
    assert trisca.sfdr_db(tone(harmonics)) == pytest.approx(70, abs=1)


def test_empty_record_fails():
    with pytest.raises(ModelError):
        trisca.sfdr_db(np.full(trisca.TONE_SAMPLES, 0.6))


# noise

def test_ktc_noise_of_two_picofarads():
    ota = single_pole_ota()
    shares = trisca.output_noise(ota, ideal_stage(temperature=26.85))
    # 2 kT / C with C = 1 pF at 300 K
    assert shares["ktc"] == pytest.approx(np.sqrt(2 * trisca.BOLTZMANN * 300 / 1e-12), rel=1e-6)
    assert shares["hold"] == 0 and shares["sample"] == 0


def test_white_noise_through_the_hold_loop():
    ota = single_pole_ota(dc_gain=1e5, unity=100e6)
    ota.noise_density = np.full(FREQUENCY.shape, 10e-9)
    shares = trisca.output_noise(ota, ideal_stage())
    # noise gain 1 / beta = 2 over a closed-loop bandwidth of 50 MHz: (pi / 2) 50 MHz
    expected = 10e-9 * 2 * np.sqrt(np.pi / 2 * 50e6)
    assert shares["hold"] == pytest.approx(expected, rel=0.03)


# garbled block outputs

def test_ota_with_short_columns_fails():
    ota = single_pole_ota()
    with pytest.raises(ModelError):
        trisca.Ota(**{**ota.__dict__, "hold_gain": ota.hold_gain[:-1]})


def test_ota_with_falling_levels_fails():
    ota = single_pole_ota()
    with pytest.raises(ModelError):
        trisca.Ota(**{**ota.__dict__, "levels": ota.levels[::-1]})


def test_switch_with_negative_resistance_fails():
    with pytest.raises(ModelError):
        trisca.Switch(levels=np.array([0.4, 0.6, 0.8]), resistance=np.array([100.0, -1.0, 100.0]))


def test_pair_offset_is_auto_zeroed():
    ota = single_pole_ota(dc_gain=1e5)
    ota.drive = ota.drive + 5e-3
    assert ota.balance == pytest.approx(5e-3, abs=1e-7)
    loop = trisca.HoldLoop(ota, ideal_stage())
    times, output = loop.settle(0.2, duration=200e-9, points=2001)
    assert output[-1] == pytest.approx(loop.final(0.2), abs=1e-6)


def test_current_that_never_changes_sign_fails():
    ota = single_pole_ota()
    ota.current = ota.current + 1.0
    with pytest.raises(ModelError):
        ota.balance
