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
    return trisca.Stage(**{"vdd": 1.2, "temperature": 27, "summing_parasitic": 0.0, "adc_capacitance": 0.0,
                           **changes})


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
    # 2 uA into gm / (2 pi 100 MHz) = 1.59 pF slews at 1.257 V/us until the drive is within 2 mV
    # (the output within 4 mV), then settles linearly to 0.4 mV with tau = 3.18 ns
    limited = trisca.HoldLoop(single_pole_ota(current_limit=2e-6), ideal_stage())
    times, output = limited.settle(0.2, duration=400e-9, points=20001)
    slow = trisca.settling_time(times, output, limited.final(0.2))
    tau = 1 / (2 * np.pi * 50e6)
    expected = (0.2 - 4e-3) / (2e-6 / (1e-3 / (2 * np.pi * 100e6))) + tau * np.log(4e-3 / 0.4e-3)
    assert slow == pytest.approx(expected, rel=0.03)


def test_settling_time_of_a_known_exponential():
    times = np.linspace(0, 100e-9, 10001)
    output = 1 - 0.3 * np.exp(-times / 5e-9)
    assert trisca.settling_time(times, output, 1.0) == pytest.approx(5e-9 * np.log(0.3 / 0.4e-3), rel=1e-3)
    assert trisca.settling_time(times, 1 + 0.3 * np.exp(-times / 5e-9), 1.0) == pytest.approx(
        5e-9 * np.log(0.3 / 0.4e-3), rel=1e-3)


def test_settling_time_takes_the_last_exit_from_the_band():
    # a ringing step enters the band early and leaves it again on each overshoot
    times = np.linspace(0, 200e-9, 200001)
    error = 0.3 * np.exp(-times / 20e-9) * np.cos(2 * np.pi * 100e6 * times)
    outside = np.nonzero(np.abs(error) > 0.4e-3)[0]
    assert trisca.settling_time(times, 1 + error, 1.0) == pytest.approx(times[outside[-1]], abs=0.05e-9)
    assert trisca.settling_time(times, 1 + error, 1.0) > 120e-9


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
    assert trisca.hold_settling_time(trisca.HoldLoop(ota, drifting), drifting, target, target) > \
        trisca.hold_settling_time(trisca.HoldLoop(ota, still), still, target, target)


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
    gain = 1e4 / (1 + 1j * FREQUENCY / 1e4) * np.exp(-1j * FREQUENCY * 200e-9)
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


# noise shares

def test_ktc_noise_goes_with_the_feedback_capacitor_squared():
    shares = trisca.output_noise(single_pole_ota(), ideal_stage(temperature=26.85, sampling=2e-12))
    # (Cs + Cf) kT / Cf^2 with Cs = 2 pF and Cf = 1 pF
    assert shares["ktc"] == pytest.approx(np.sqrt(3 * trisca.BOLTZMANN * 300 / 1e-12), rel=1e-6)


def test_white_noise_frozen_by_the_auto_zero():
    ota = single_pole_ota(dc_gain=1e5, unity=100e6)
    ota.noise_density = np.full(FREQUENCY.shape, 10e-9)
    shares = trisca.output_noise(ota, ideal_stage())
    # unity-gain loop of 100 MHz, (pi / 2) 100 MHz of noise bandwidth, carried out by 1 / beta = 2
    assert shares["sample"] == pytest.approx(10e-9 * np.sqrt(np.pi / 2 * 100e6) * 2, rel=0.03)


def test_noise_below_the_auto_zero_floor_is_removed():
    ota = single_pole_ota(dc_gain=1e5, unity=100e6)
    ota.noise_density = np.where(FREQUENCY < 0.9 * trisca.NOISE_FLOOR_FREQUENCY, 1e-3, 0.0)
    shares = trisca.output_noise(ota, ideal_stage())
    assert shares["hold"] == 0 and shares["sample"] == 0


# capacitor draw

def test_capacitor_ratio_spread_follows_the_kit_matching():
    ratios = np.array([np.divide(*trisca.capacitor_draw(seed)) for seed in range(2000)])
    # each unit 1 % / sqrt(area), four units a capacitor, two capacitors in the ratio
    expected = trisca.CAP_MATCHING / np.sqrt(trisca.CAP_UNIT_AREA) / np.sqrt(trisca.CAP_UNITS) * np.sqrt(2)
    assert np.std(ratios) == pytest.approx(expected, rel=0.1)


# sampling

def test_tracking_counts_the_shared_source_resistance_twice():
    stage = ideal_stage(bottom_parasitic=0.0, source_resistance=500.0)
    switch = trisca.Switch(levels=np.array([0.0, 0.6, 1.2]), resistance=np.full(3, 1000.0))
    frequency = 5e6
    instants = np.arange(8) * 37e-9

    def source(time):
        return 0.6 + 0.1 * np.sin(2 * np.pi * frequency * time)

    held = trisca.track(switch, stage, source, instants, span=40e-9)
    phase = np.arctan(2 * np.pi * frequency * 2000 * 1e-12)
    expected = 0.6 + 0.1 * np.cos(phase) * np.sin(2 * np.pi * frequency * instants - phase)
    assert held == pytest.approx(expected, abs=1e-6)


def test_tracking_takes_the_resistance_at_the_mean_of_the_terminals():
    # R = k v at the mean of source v1 and capacitor v: dv/dt = 2 (v1 - v) / (k C (v1 + v)), whose
    # solution keeps 2 v1 ln(u) - u + 2 t / (k C) constant, u = v1 - v
    k, capacitance, v0, v1 = 2000.0, 1e-12, 0.2, 1.0
    stage = ideal_stage(bottom_parasitic=0.0, source_resistance=0.0, sampling=capacitance)
    levels = np.linspace(0.0, 1.2, 121)
    switch = trisca.Switch(levels=levels, resistance=k * np.maximum(levels, 0.01))

    def source(time):
        return np.where(time <= 0, v0, v1)

    held = trisca.track(switch, stage, source, np.array([2e-9]), span=2e-9, step=1e-12)[0]
    u0, u = v1 - v0, v1 - held
    assert 2 * v1 * np.log(u) - u + 2 * 2e-9 / (k * capacitance) == pytest.approx(
        2 * v1 * np.log(u0) - u0, abs=2e-3)


def test_tracking_charges_the_capacitance_at_its_level():
    stage = ideal_stage(bottom_parasitic=0.0, source_resistance=0.0,
                        charged_levels=np.array([0.0, 1.2]), charged=np.array([2e-12, 2e-12]))
    switch = trisca.Switch(levels=np.array([0.0, 0.6, 1.2]), resistance=np.full(3, 500.0))

    def source(time):
        return np.where(time <= 0, 0.5, 0.7)

    held = trisca.track(switch, stage, source, np.array([1e-9]), span=1e-9, step=1e-12)[0]
    assert held == pytest.approx(0.7 - 0.2 * np.exp(-1), abs=1e-4)


# tone record

def tone_stage(**changes):
    return ideal_stage(**{"hold_delay": 0.0, **changes})


def ideal_switch():
    return trisca.Switch(levels=np.array([0.0, 0.6, 1.2]), resistance=np.full(3, 20.0))


def tone_input(stage, samples=64, cycles=7):
    """Output that an ideal stage holds for the tone, with the 20 ohm switch's lag."""
    omega = 2 * np.pi * cycles / samples * trisca.SAMPLE_RATE
    lag = np.arctan(omega * 20 * (stage.sampling + stage.bottom_parasitic))
    return stage.vcm + trisca.TONE_AMPLITUDE * np.cos(lag) * np.sin(omega * np.arange(samples) / trisca.SAMPLE_RATE - lag)


def fundamental(record, cycles=7):
    spectrum = np.fft.rfft(record - np.mean(record)) * 2 / len(record)
    return np.abs(spectrum[cycles]), int(np.argmax(np.abs(spectrum)))


def test_tone_of_an_ideal_stage_has_its_amplitude_and_frequency():
    ota = single_pole_ota(dc_gain=1e6, unity=1e9)
    stage = tone_stage(source_resistance=0.0)
    record = trisca.tone_record(ota, stage, ideal_switch(), trisca.HoldLoop(ota, stage), samples=64, cycles=7,
                                grid=(3, 2))
    amplitude, peak = fundamental(record)
    assert amplitude == pytest.approx(trisca.TONE_AMPLITUDE, rel=1e-3)
    assert peak == 7


def test_tone_is_clipped_at_the_output_limits():
    ota = single_pole_ota(dc_gain=1e6, unity=1e9)
    ota.swing = (0.45, 0.75)
    stage = tone_stage(source_resistance=0.0)
    record = trisca.tone_record(ota, stage, ideal_switch(), trisca.HoldLoop(ota, stage), samples=64, cycles=7,
                                grid=(3, 2))
    assert np.max(record) == pytest.approx(0.75, abs=1e-12)
    assert np.min(record) == pytest.approx(0.45, abs=1e-12)


def test_tone_keeps_the_residual_of_a_slow_hold():
    # one pole at 10 MHz with beta = 1/2: tau = 31.8 ns, and the adc samples 50 ns into the hold
    ota = single_pole_ota(dc_gain=1e6, unity=10e6, drive_span=0.5)
    stage = tone_stage(source_resistance=0.0)
    loop = trisca.HoldLoop(ota, stage)
    record = trisca.tone_record(ota, stage, ideal_switch(), loop, samples=64, cycles=7, grid=(3, 2))
    static = tone_input(stage)
    expected = static - (static - ota.vcmi) * np.exp(-50e-9 * 2 * np.pi * 5e6)
    assert record == pytest.approx(expected, abs=1e-4)


def test_tone_adds_the_drift_until_the_sample():
    ota = single_pole_ota(dc_gain=1e6, unity=1e9)
    still = tone_stage(source_resistance=0.0)
    drifting = tone_stage(source_resistance=0.0, drift=np.full(2, 1e3))
    records = [trisca.tone_record(ota, stage, ideal_switch(), trisca.HoldLoop(ota, stage), samples=64, cycles=7,
                                  grid=(3, 2)) for stage in (still, drifting)]
    assert records[1] - records[0] == pytest.approx(np.full(64, 1e3 * 50e-9), abs=1e-9)


def test_x_charge_lowers_the_output():
    ota = single_pole_ota()
    ota.dc_gain = np.full(ota.levels.shape, np.inf)
    stage = ideal_stage(charge_levels=np.array([0.5, 0.7]), x_charge=np.array([1e-15, 3e-15]))
    output = trisca.hold_output(ota, stage, np.array([0.7, 0.6]), np.array([0.7, 0.6]))
    assert output == pytest.approx([0.8 - 3e-3, 0.6 - 2e-3], abs=1e-12)


# sample instant and the adc's charge

def test_sample_falls_at_the_clock_rise():
    assert ideal_stage(hold_delay=4.6e-9).sample_time == pytest.approx(45.4e-9)


@pytest.mark.parametrize("hold_delay, release_delay", [(51e-9, 2e-9), (4e-9, -0.1e-9)])
def test_sample_outside_the_hold_fails(hold_delay, release_delay):
    with pytest.raises(ModelError):
        ideal_stage(hold_delay=hold_delay, release_delay=release_delay).sample_time


def test_adc_closes_its_delay_after_the_clock_falls():
    assert ideal_stage(hold_delay=1.5e-9, adc_delay=5e-9).adc_close == pytest.approx(3.5e-9)
    assert ideal_stage(hold_delay=6e-9, adc_delay=5e-9).adc_close == 0


def test_adc_charge_shares_with_the_load():
    # 1 pF at 0.3 V shared at once with the 1.59 pF that the one-pole OTA drives at high frequency
    ota = single_pole_ota(dc_gain=1e5, unity=100e6)
    loop = trisca.HoldLoop(ota, ideal_stage())
    load = ota.gm / (2 * np.pi * 100e6)
    times, output = loop.settle(0.0, duration=2e-9, points=2001, share=(1e-9, 1e-12, 0.3))
    jump = np.interp(1.0e-9, times, output) - np.interp(0.999e-9, times, output)
    assert jump == pytest.approx(0.3 * 1e-12 / load, rel=0.02)
    assert np.max(np.abs(output[times < 0.999e-9])) < 1e-12


@pytest.mark.parametrize("target, name", [(0.8, "rise"), (0.4, "fall")])
def test_direction_against_the_start_at_vcmi(target, name):
    loop = trisca.HoldLoop(single_pole_ota(vcmi=0.6), ideal_stage())
    assert trisca.direction(loop, target) == name


# hold loops at several output levels

def test_residual_of_each_level_is_weighted_by_distance():
    stage = ideal_stage(hold_delay=0.0)
    slow = trisca.HoldLoop(single_pole_ota(dc_gain=1e6, unity=10e6, drive_span=0.5), stage)
    fast = trisca.HoldLoop(single_pole_ota(dc_gain=1e6, unity=1e9, drive_span=0.5), stage)
    targets, previous = np.array([0.4, 0.5, 0.8]), np.array([0.6, 0.7])
    alone = trisca.residual_table([(0.6, slow)], stage, targets, previous)
    mixed = trisca.residual_table([(0.4, slow), (0.8, fast)], stage, targets, previous)
    # the fast loop has settled; the slow one leaves (target - vcmi) exp(-50 ns / 31.8 ns)
    assert alone[:, 0] == pytest.approx(-(targets - 0.6) * np.exp(-50e-9 * 2 * np.pi * 5e6), rel=1e-3)
    assert mixed[:, 1] == pytest.approx(alone[:, 1] * np.array([1.0, 0.75, 0.0]), abs=1e-9)


def test_nearest_loop_is_taken():
    assert trisca.nearest([(0.35, "low"), (0.6, "middle"), (0.85, "high")], 0.8) == "high"
    assert trisca.nearest([(0.35, "low"), (0.6, "middle"), (0.85, "high")], 0.4) == "low"


def test_ota_with_gains_of_other_levels_that_do_not_fit_fails():
    ota = single_pole_ota()
    with pytest.raises(ModelError):
        trisca.Ota(**{**ota.__dict__, "hold_levels": np.array([0.35, 0.85]), "hold_gains": ota.hold_gain[None, :]})


def test_right_half_plane_pole_of_a_fit_is_reflected():
    poles = np.array([-2 * np.pi * 1e4, -2 * np.pi * 300e6])
    gain = trisca.response(np.array([]), poles, 1e4, FREQUENCY)
    zeros, fitted, dc = trisca.stable_fit(FREQUENCY, gain, np.array([]), poles * np.array([1, -1]), 1e4)
    assert sorted(fitted.real) == pytest.approx(sorted(poles), rel=1e-9)
    assert trisca.response(zeros, fitted, dc, FREQUENCY) == pytest.approx(gain, rel=1e-6)
