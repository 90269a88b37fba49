"""Behavioural model of the Trisca stage, on block simulations of one corner."""
from dataclasses import dataclass, field

import numpy as np
from scipy import integrate, interpolate, signal

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# cap_cmim matching: a unit of area A (um2) scales by 1 + N(0, 0.01) / sqrt(A)
CAP_MATCHING = 0.01
CAP_DENSITY = 1.5e-15
CAP_UNIT_AREA = 12.86 * 12.86
CAP_UNITS = 4

SETTLE_BAND = 0.4e-3
LONG_HOLD = 1e-6
SAMPLE_RATE = 10e6
TONE_CYCLES = 103
TONE_SAMPLES = 1024
TONE_AMPLITUDE = 0.25
NOISE_FLOOR_FREQUENCY = 10e3

# the fitted response is checked up to this multiple of the OTA's unity-gain frequency; the
# boosters' slow doublet leaves a tail of about 10 uV at the adc's sample, and only a fit within
# 0.1 % keeps it
FIT_SPAN = 10
FIT_TOLERANCE = 0.001
FIT_LIMIT = 0.01
MAX_POLES = 12


class ModelError(Exception):
    pass


@dataclass
class Ota:
    frequency: np.ndarray
    hold_gain: np.ndarray
    sampling_gain: np.ndarray
    levels: np.ndarray
    dc_gain: np.ndarray
    drive: np.ndarray
    current: np.ndarray
    swing: tuple
    input_capacitance: float
    noise_density: np.ndarray
    vcmi: float
    # the hold-phase gain at other output levels, one row a level
    hold_levels: np.ndarray = None
    hold_gains: np.ndarray = None

    def __post_init__(self):
        for name in ("frequency", "hold_gain", "sampling_gain", "noise_density"):
            if len(getattr(self, name)) != len(self.frequency) or len(self.frequency) < 20:
                raise ModelError(f"{name}: {len(getattr(self, name))} points against {len(self.frequency)} frequencies")
        if len(self.levels) != len(self.dc_gain) or len(self.levels) < 3:
            raise ModelError("dc gain: levels and gains differ in length or are fewer than three")
        if np.any(np.diff(self.levels) <= 0) or np.any(np.diff(self.drive) <= 0):
            raise ModelError("dc gain levels or drive not rising")
        if np.any(self.dc_gain <= 0):
            raise ModelError("dc gain not positive")
        if self.swing[0] >= self.swing[1]:
            raise ModelError(f"swing {self.swing} is empty")
        if self.hold_levels is not None:
            if np.shape(self.hold_gains) != (len(self.hold_levels), len(self.frequency)):
                raise ModelError("hold gains: not one row of every frequency at each level")
            if np.any(np.diff(self.hold_levels) <= 0):
                raise ModelError("hold gain levels not rising")

    @property
    def balance(self):
        """Drive at which the output current vanishes: the OTA's own offset, which the auto-zero removes."""
        crossing = np.nonzero((self.current[:-1] <= 0) & (self.current[1:] > 0))[0]
        if len(crossing) != 1:
            raise ModelError(f"the output current rises through zero {len(crossing)} times over the drive")
        index = crossing[0]
        share = -self.current[index] / (self.current[index + 1] - self.current[index])
        return float(self.drive[index] + share * (self.drive[index + 1] - self.drive[index]))

    def pair_current(self, drive):
        """Output current for a drive counted from the balance."""
        return np.interp(drive + self.balance, self.drive, self.current)

    @property
    def gm(self):
        """Transconductance of the input pair at its balance, output held."""
        return float(np.interp(self.balance, self.drive, np.gradient(self.current, self.drive)))

    def unity_frequency(self):
        magnitude = np.abs(self.hold_gain)
        falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
        if not len(falling):
            raise ModelError("the open-loop gain never falls through unity")
        index = falling[0]
        share = np.log(magnitude[index]) / np.log(magnitude[index] / magnitude[index + 1])
        return float(self.frequency[index] * (self.frequency[index + 1] / self.frequency[index]) ** share)


@dataclass
class Switch:
    levels: np.ndarray
    resistance: np.ndarray

    def __post_init__(self):
        if len(self.levels) != len(self.resistance) or len(self.levels) < 3:
            raise ModelError("switch: levels and resistances differ in length or are fewer than three")
        if np.any(self.resistance <= 0):
            raise ModelError("switch: resistance not positive")

    def at(self, level):
        return np.interp(level, self.levels, self.resistance)


@dataclass
class Stage:
    vdd: float
    temperature: float
    sampling: float = 1e-12
    feedback: float = 1e-12
    summing_parasitic: float = 5e-15
    bottom_parasitic: float = 15e-15
    source_resistance: float = 100.0
    # output drift in a hold from the summing node's leakage, V/s, by output level
    drift_levels: np.ndarray = field(default_factory=lambda: np.array([0.0, 1.0]))
    drift: np.ndarray = field(default_factory=lambda: np.zeros(2))
    # capacitance that each sampling switch charges, by level; Cs and its bottom plate where not given
    charged_levels: np.ndarray = None
    charged: np.ndarray = None
    # charge that the x switch leaves on x when it opens, by sampled input level
    charge_levels: np.ndarray = field(default_factory=lambda: np.array([0.0, 1.0]))
    x_charge: np.ndarray = field(default_factory=lambda: np.zeros(2))
    # clk's fall to p2's rise, and clk's rise to p2's fall
    hold_delay: float = 0.0
    release_delay: float = 2e-9
    adc_capacitance: float = 1e-12
    adc_delay: float = 5e-9

    @property
    def vcm(self):
        return self.vdd / 2

    def beta(self, ota):
        return self.feedback / (self.sampling + self.feedback + self.summing_parasitic + ota.input_capacitance)

    def drift_at(self, level):
        return np.interp(level, self.drift_levels, self.drift)

    def charge_at(self, level):
        """The x switch's charge, on the polynomial of degree up to two through its levels."""
        fit = np.polyfit(self.charge_levels - self.vcm, self.x_charge, min(2, len(self.x_charge) - 1))
        return np.polyval(fit, np.asarray(level) - self.vcm)

    def charged_at(self, level):
        if self.charged is None:
            return self.sampling + self.bottom_parasitic
        return np.interp(level, self.charged_levels, self.charged)

    @property
    def sample_time(self):
        """Time from p2's rise to the adc's sample at clk's rise, which must fall inside the hold."""
        time = 0.5 / SAMPLE_RATE - self.hold_delay
        if time <= 0 or self.release_delay <= 0:
            raise ModelError(f"the adc samples outside the hold (p2 rises {self.hold_delay * 1e9:.2f} ns after "
                             f"clk falls and falls {self.release_delay * 1e9:.2f} ns after clk rises)")
        return time

    @property
    def adc_close(self):
        """Time from p2's rise to the closing of the adc's switch; at once if it closes first."""
        return max(self.adc_delay - self.hold_delay, 0.0)


# open-loop response

def rational_fit(frequency, gain, zeros=4, poles=5, iterations=30):
    """Zeros, poles (rad/s) and the gain at dc of a rational fit to gain(frequency).

    Sanathanan-Koerner iteration on N(s)/D(s) with D(0) = 1, in s scaled to the unity-gain
    region so that the dominant pole near 10 kHz and the parasitic poles near 1 GHz both stay
    representable.
    """
    scale = 2 * np.pi * 1e8
    s = 2j * np.pi * frequency / scale
    weight = np.ones_like(s)
    for _ in range(iterations):
        columns = [s ** k for k in range(zeros + 1)] + [-gain * s ** k for k in range(1, poles + 1)]
        matrix = np.array(columns).T / (weight * gain)[:, None]
        target = 1 / weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate(([1.0], solution[zeros + 1:]))
        weight = np.polyval(denominator[::-1], s)
    fitted_zeros = np.roots(numerator[::-1]) * scale
    fitted_poles = np.roots(denominator[::-1]) * scale
    return fitted_zeros, fitted_poles, float(numerator[0])


def stable_fit(frequency, gain, zeros, poles, dc):
    """The fit with each right-half-plane pole reflected into the left half plane and the zeros and
    gain refitted to gain on those poles. A fit of high order can place a nearly cancelled pole and
    zero on the wrong side, which a time-domain run would let grow."""
    if np.all(poles.real < 0):
        return zeros, poles, dc
    scale = 2 * np.pi * 1e8
    poles = np.where(poles.real > 0, -poles.conj(), poles)
    s = 2j * np.pi * frequency / scale
    denominator = np.prod([1 - s / (pole / scale) for pole in poles], axis=0)
    columns = np.array([s ** k for k in range(len(zeros) + 1)]).T / (gain * denominator)[:, None]
    solution, *_ = np.linalg.lstsq(np.vstack([columns.real, columns.imag]),
                                   np.concatenate([np.ones(len(s)), np.zeros(len(s))]), rcond=None)
    return np.roots(solution[::-1]) * scale, poles, float(solution[0])


def response(zeros, poles, dc, frequency):
    s = 2j * np.pi * np.asarray(frequency)
    value = np.full(s.shape, dc, dtype=complex)
    for zero in zeros:
        value *= 1 - s / zero
    for pole in poles:
        value /= 1 - s / pole
    return value


def closed_loop_poles(zeros, poles, dc, beta):
    """Roots of 1 + beta A(s), worked in rad/ns so that the polynomials stay well scaled."""
    zeros, poles = zeros * 1e-9, poles * 1e-9
    denominator = np.real(np.poly(poles) / np.prod(-poles))
    numerator = np.real(np.poly(zeros) / np.prod(-zeros))
    return np.roots(np.polyadd(denominator, beta * dc * numerator)) * 1e9


def fitted_open_loop(frequency, gain, unity, beta):
    """The lowest-order fit of gain that stays within FIT_TOLERANCE of the data up to FIT_SPAN times
    the unity-gain frequency with a stable hold-phase loop; where none does, the closest such fit
    of up to MAX_POLES poles, which must stay within FIT_LIMIT."""
    band = frequency <= FIT_SPAN * unity
    closest = None
    for poles in range(1, MAX_POLES + 1):
        zeros, fitted_poles, dc = stable_fit(frequency[band], gain[band],
                                             *rational_fit(frequency[band], gain[band], poles - 1, poles))
        error = np.max(np.abs(response(zeros, fitted_poles, dc, frequency[band]) / gain[band] - 1))
        if not (np.all(fitted_poles.real < 0) and np.all(closed_loop_poles(zeros, fitted_poles, dc, beta).real < 0)):
            continue
        if error <= FIT_TOLERANCE:
            return zeros, fitted_poles, dc
        if closest is None or error < closest[0]:
            closest = (error, zeros, fitted_poles, dc)
    if closest is None or closest[0] > FIT_LIMIT:
        raise ModelError(f"no fit of up to {MAX_POLES} poles follows the open-loop gain within {FIT_LIMIT * 100:g}%")
    return closest[1:]


# hold phase

class HoldLoop:
    """The hold-phase loop: v_out = Z(s) i(v_d), v_d = -beta (v_out - step), Z(s) = A(s) / gm.

    Times are in ns inside. The state starts at rest, the OTA having held the output at vcmi with
    its input auto-zeroed, so every voltage is counted from the sampling-phase output.
    """

    def __init__(self, ota, stage, gain=None):
        self.ota, self.beta = ota, stage.beta(ota)
        self.gm = ota.gm
        if self.gm <= 0:
            raise ModelError("input pair transconductance not positive")
        gain = ota.hold_gain if gain is None else gain
        zeros, poles, dc = fitted_open_loop(ota.frequency, gain, ota.unity_frequency(), self.beta)
        self.zeros, self.poles, self.dc_gain = zeros, poles, dc
        # Z(s) = A(s) / gm in rad/ns
        numerator = dc / self.gm * np.real(np.poly(zeros * 1e-9) / np.prod(-zeros * 1e-9))
        denominator = np.real(np.poly(poles * 1e-9) / np.prod(-poles * 1e-9))
        self.a, self.b, self.c, self.d = signal.tf2ss(numerator, denominator)

    def settle(self, step, duration=60e-9, points=3001, linear=False, share=None):
        """Output against time for a hold that starts at rest, step away from its target.

        linear=True takes the pair's small-signal transconductance at every drive, so the
        output never slews. share = (time, capacitance, voltage) connects a capacitor charged to
        voltage (from the start) to the output at time: its charge enters the output at once.
        """
        b, c = self.b[:, 0], self.c[0]

        def slope(_, state):
            drive = -self.beta * (c @ state - step)
            return self.a @ state + b * (self.gm * drive if linear else self.ota.pair_current(drive))

        def run(start, end, state, times):
            if end <= start:
                return state, np.empty((len(state), 0))
            solution = integrate.solve_ivp(slope, (start, end), state, method="LSODA", t_eval=times,
                                           rtol=1e-8, atol=1e-12, max_step=0.02)
            if not solution.success:
                raise ModelError(f"hold-phase settling did not integrate: {solution.message}")
            return solution.y[:, -1] if solution.y.shape[1] else state, solution.y

        times = np.linspace(0, duration * 1e9, points)
        state = np.zeros(len(b))
        if share is None:
            _, states = run(0, times[-1], state, times)
            return times * 1e-9, c @ states
        instant = min(share[0] * 1e9, times[-1])
        before = times[times < instant]
        end, early = run(0, instant, state, np.append(before, instant))
        # Z(s) is worked in ns, so a charge enters the state scaled by 1e9
        charge = share[1] * (share[2] - c @ end)
        _, late = run(instant, times[-1], end + b * charge * 1e9, times[times >= instant])
        return times * 1e-9, np.concatenate((c @ early[:, :len(before)], c @ late))

    def final(self, step):
        """Output that the linear loop settles to for step."""
        loop = self.beta * self.dc_gain
        return step * loop / (1 + loop)


def level_loops(ota, stage):
    """Hold loops at the output levels of ota.hold_levels, or the one of ota.hold_gain at vcmi."""
    if ota.hold_levels is None:
        return [(ota.vcmi, HoldLoop(ota, stage))]
    return [(float(level), HoldLoop(ota, stage, gain)) for level, gain in zip(ota.hold_levels, ota.hold_gains)]


def nearest(loops, level):
    """The loop of loops (level, loop) nearest level."""
    return min(loops, key=lambda entry: abs(entry[0] - level))[1]


def settling_time(times, output, final, band=SETTLE_BAND):
    """Time after which output stays within band of final."""
    outside = np.nonzero(np.abs(output - final) > band)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 >= len(times):
        raise ModelError("the output is not within the band at the end of the run")
    e0, e1 = abs(output[last] - final) - band, abs(output[last + 1] - final) - band
    return float(times[last] + (times[last + 1] - times[last]) * e0 / (e0 - e1))


def adc_share(stage, previous, start):
    """The adc's charge sharing for a hold that starts at start and follows a sample at previous."""
    return stage.adc_close, stage.adc_capacitance, previous - start


def hold_settling_time(loop, stage, target, previous, band=SETTLE_BAND):
    """Time for the hold that ends at target after an adc sample at previous, drift included,
    against the output that a long hold reaches."""
    step = target - loop.ota.vcmi
    times, output = loop.settle(step, share=adc_share(stage, previous, loop.ota.vcmi))
    drift = stage.drift_at(target)
    return settling_time(times, output + drift * times, loop.final(step) + drift * LONG_HOLD, band)


def direction(loop, target):
    """rise or fall: where the hold's target lies against its start at vcmi."""
    return "rise" if target > loop.ota.vcmi else "fall"


def worst(values):
    """Largest of values, with its key: values is {key: number}."""
    if not values:
        raise ModelError("nothing to pick a worst from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


# static output

def input_for_output(ota, level):
    """Differential input that holds the OTA's output at level: the integral of dv / A(v) from vcmi."""
    grid = np.linspace(ota.levels[0], ota.levels[-1], 401)
    inverse = 1 / np.interp(grid, ota.levels, ota.dc_gain)
    integral = integrate.cumulative_trapezoid(inverse, grid, initial=0)
    return np.interp(level, grid, integral) - np.interp(ota.vcmi, grid, integral)


def hold_output(ota, stage, sampled_a, sampled_b, sampling=None, feedback=None):
    """Output of a hold from the voltages sampled on a (Cs) and b (Cf).

    Charge balance at x: out = v_b + (Cs / Cf)(v_a - vcm) - q / Cf - (1 / beta)(u(out) - u(vcmi)),
    with q the x switch's charge and u the OTA input of the previous function. Solved by
    iteration, since 1 / (beta A) is small.
    """
    sampling = stage.sampling if sampling is None else sampling
    feedback = stage.feedback if feedback is None else feedback
    ideal = sampled_b + sampling / feedback * (sampled_a - stage.vcm) - stage.charge_at(sampled_a) / feedback
    total = sampling + feedback + stage.summing_parasitic + ota.input_capacitance
    output = np.array(ideal, dtype=float)
    for _ in range(20):
        output = ideal - total / feedback * input_for_output(ota, output)
    return output


# sampling

def track(switch, stage, source, instants, span=15e-9, step=5e-12):
    """Voltage on one sampling capacitor at each instant, tracking source(t) through the switch.

    Both switches share the source resistance, so each sees twice it; the capacitor starts span
    before the instant at the source's value, and span is many time constants.
    """
    count = int(round(span / step))
    times = np.asarray(instants) - span
    voltage = source(times)

    def slope(time, held):
        driving = source(time)
        resistance = switch.at((driving + held) / 2) + 2 * stage.source_resistance
        return (driving - held) / (resistance * stage.charged_at(held))

    for _ in range(count):
        k1 = slope(times, voltage)
        k2 = slope(times + step / 2, voltage + step / 2 * k1)
        k3 = slope(times + step / 2, voltage + step / 2 * k2)
        k4 = slope(times + step, voltage + step * k3)
        voltage = voltage + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        times = times + step
    return voltage


def capacitor_draw(seed):
    """Cs and Cf from CAP_UNITS unit cells each, with the kit's matching at a fixed seed."""
    rng = np.random.default_rng(seed)
    unit = CAP_DENSITY * CAP_UNIT_AREA
    spread = CAP_MATCHING / np.sqrt(CAP_UNIT_AREA)
    units = unit * (1 + spread * rng.standard_normal(2 * CAP_UNITS))
    return float(units[:CAP_UNITS].sum()), float(units[CAP_UNITS:].sum())


def residual_table(loops, stage, targets, previous):
    """What a hold has not settled at the adc's sample, by target (rows) and previous sample (columns).

    loops is a list of (level, loop); each target takes the residuals of the loops either side of
    it, weighted by distance, since the boosters' doublets move with the output level.
    """
    levels = np.array([level for level, _ in loops])
    tables = np.empty((len(loops), len(targets), len(previous)))
    for index, (_, loop) in enumerate(loops):
        for row, target in enumerate(targets):
            step = target - loop.ota.vcmi
            for column, before in enumerate(previous):
                _, settling = loop.settle(step, duration=stage.sample_time, points=2,
                                          share=adc_share(stage, before, loop.ota.vcmi))
                tables[index, row, column] = settling[-1] - loop.final(step)
    if len(loops) == 1:
        return tables[0]
    table = np.empty((len(targets), len(previous)))
    for row, target in enumerate(targets):
        for column in range(len(previous)):
            table[row, column] = np.interp(target, levels, tables[:, row, column])
    return table


def tone_record(ota, stage, switch, loops, seed=1, samples=TONE_SAMPLES, cycles=TONE_CYCLES,
                amplitude=TONE_AMPLITUDE, grid=(17, 5), settling=True):
    """Hold outputs at the adc's sample for an output sine of amplitude around vcm, cycles in samples.

    loops is a HoldLoop or a list of (level, HoldLoop); settling=False leaves out what the holds
    have not settled at the sample."""
    if isinstance(loops, HoldLoop):
        loops = [(ota.vcmi, loops)]
    frequency = cycles / samples * SAMPLE_RATE
    instants = np.arange(samples) / SAMPLE_RATE

    def source(time):
        return stage.vcm + amplitude / 2 * np.sin(2 * np.pi * frequency * time)

    sampled = track(switch, stage, source, instants)
    sampling, feedback = capacitor_draw(seed)
    output = hold_output(ota, stage, sampled, sampled, sampling, feedback)

    if not settling:
        return np.clip(output, *ota.swing)

    # the settling residual at the sample, with the adc holding the previous sample, and the drift
    span = stage.vcm + 1.1 * amplitude * np.array([-1, 1])
    targets = np.linspace(*span, grid[0])
    previous = np.linspace(*span, grid[1])
    residual = interpolate.RegularGridInterpolator((targets, previous), residual_table(loops, stage, targets, previous))
    before = np.roll(output, 1)
    output = output + residual(np.column_stack((output, before))) + stage.drift_at(output) * stage.sample_time
    return np.clip(output, *ota.swing)


def sfdr_db(record, cycles=TONE_CYCLES):
    """Carrier over the largest other bin, dc left out; the record holds whole cycles."""
    spectrum = np.abs(np.fft.rfft(record - np.mean(record)))
    if len(record) < 8 or not 0 < cycles < len(spectrum) - 1:
        raise ModelError("tone record too short for its cycles")
    carrier = spectrum[cycles]
    spurs = np.delete(spectrum[1:], cycles - 1)
    if carrier <= 0:
        raise ModelError("no carrier in the tone record")
    return float(20 * np.log10(carrier / max(np.max(spurs), carrier * 1e-15)))


# noise

def output_noise(ota, stage):
    """Output noise (V rms) of a hold sample, by source.

    kT/C: the input switches' noise frozen on Cs and Cf. hold: the OTA's input noise through the
    hold-phase loop. sample: the OTA's noise on x in the unity-gain sampling loop, frozen when x is
    released and carried to the output by 1 / beta. The auto-zero removes the OTA's noise below
    NOISE_FLOOR_FREQUENCY, and the two OTA shares are added as if uncorrelated.
    """
    kelvin = stage.temperature + CELSIUS
    beta = stage.beta(ota)
    band = ota.frequency >= NOISE_FLOOR_FREQUENCY
    frequency, density = ota.frequency[band], ota.noise_density[band] ** 2
    hold_transfer = np.abs(ota.hold_gain[band] / (1 + beta * ota.hold_gain[band])) ** 2
    sample_transfer = np.abs(ota.sampling_gain[band] / (1 + ota.sampling_gain[band])) ** 2
    shares = {
        "ktc": BOLTZMANN * kelvin * (stage.sampling + stage.feedback) / stage.feedback ** 2,
        "hold": integrate.trapezoid(density * hold_transfer, frequency),
        "sample": integrate.trapezoid(density * sample_transfer, frequency) / beta ** 2,
    }
    return {name: float(np.sqrt(variance)) for name, variance in shares.items()}


def total_noise(shares):
    return float(np.sqrt(sum(value ** 2 for value in shares.values())))
