#!/usr/bin/env python3
"""Model bench: the stage's blocks simulated at the corner, the model on them, and one stage transient."""
import os
import re
import sys
from pathlib import Path

import numpy as np

from boost import bench_paths, check_present, simulate
from measure import MeasureError, column, crossings, read_table, stage_figures

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import trisca  # noqa: E402
from trisca import ModelError  # noqa: E402

GAIN_POINTS = 25
# the servo cannot hold the output at the limits themselves, where the gain has fallen to nothing;
# inside the stage's range it must hold every level within LEVEL_TOLERANCE
GAIN_MARGIN = 0.05
HELD_RANGE = 0.3
LEVEL_TOLERANCE = 1e-3
# the output range in which the open-loop gain stays above the dc_gain row
GAIN_FLOOR = 1000
DRIVE_SPAN = 0.3
SWING_DRIVE = 0.3
# output levels (from vdd/2) of the hold-phase open loop besides vdd/2, for the boosters' doublets
LOOP_LEVELS = (-0.25, 0.25)
LEAK_LEVELS = (-0.25, 0.25)
# the stage bench's long holds, as output levels from vcm, and its fast holds after the first, each
# with the level of the sample that the adc holds when its switch closes
STAGE_TARGETS = (-0.25, -0.2, 0.2, 0.25)
STAGE_HOLDS = ((-0.2, 0.2), (0.25, -0.2), (-0.25, 0.25), (0.25, -0.25), (-0.2, 0.25), (0.2, -0.2), (-0.25, 0.2))
ADC_LOAD = "w=25.8u l=25.8u"
# the stage bench closes the adc's switch this long after clk falls
ADC_DELAY = 5e-9
LOAD_FREQUENCY = 1e6
SWITCH_LEVELS = (-0.15, -0.075, 0.0, 0.075, 0.15)
SOURCE_RESISTANCE = 100.0
CLOCK_PERIOD = 100e-9
# the x switch's charge is read this long into the hold, once x is back near vcmi
CHARGE_SPAN = 30e-9
CHARGE_INPUTS = (-0.125, 0.0, 0.125)
PHASES = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b")
ON_IN = {"hold": ("p2",), "sampling": ("p1", "p1e")}


def phase_sources(state, prefix=""):
    """DC sources for the six clock phases of one state, on nets prefix + phase."""
    on = ON_IN[state]
    lines = []
    for phase in PHASES:
        active = phase.rstrip("b") in on
        high = active != phase.endswith("b")
        lines.append(f"v{prefix}{phase} {prefix}{phase} 0 {{vdd}}" if high else f"v{prefix}{phase} {prefix}{phase} 0 0")
    return "\n".join(lines)


def network(state):
    """The stage around its OTA in one phase: switches, capacitors and, in the hold phase, the
    adc's load on out.

    x carries the input of a second ota_core whose output is held, so that it sees the OTA's
    own input capacitance, and a 1 Gohm tie to that core's vcmi for its operating point. The adc's
    switch is open in the sampling phase, and its floating capacitor there left the operating
    point without a solution at ss_cold, so the sampling phase goes without it.
    """
    adc = ("xadc load track trackb vdd 0 adc_load\nvtrack track 0 {vdd}\nvtrackb trackb 0 0\n"
           if state == "hold" else "")
    return f"""* the stage's network in its {state} phase, on out
.include {ROOT / "spice" / "trisca.spice"}
.include {ROOT / "benches" / "adc.spi"}
vsource in_ideal 0 {{vdd/2}}
rsource in_ideal in {SOURCE_RESISTANCE:g}
vload out load 0
xnetwork vdd 0 in vcm load x a b p1 p1b p1e p1eb p2 p2b trisca_switches
xcapacitors x a b 0 caps
{adc}irefx vdd irefx 10u
xinput vdd 0 vcmix x outx irefx vcmix ota_core
voutx outx 0 {{vdd/2}}
rtie x vcmix 1g
.nodeset v(out)={{vdd/2+offset}}
{phase_sources(state)}
"""


def servo(state, offset=0.0):
    """ota_core open loop in the servo of the ota_dc bench, loaded by the stage's network in one
    phase instead of the bench's typed capacitors, or unloaded for state None."""
    lines = (ROOT / "benches" / "ota_servo.spi").read_text().splitlines()
    kept = [line for line in lines if not (line.split() and line.split()[0].lower().startswith("x")
                                           and "cap_cmim" in line.split() and "out" in line.split()[1:3])]
    if len(kept) == len(lines):
        raise MeasureError("no typed load on out in ota_servo.spi")
    return f".param offset={offset:g} input_ac=1\n" + "\n".join(kept) + "\n" + (network(state) if state else "")


def open_loop_deck(header, netlist, load, table, noise_table=None, offset=0.0):
    noise = ""
    if noise_table:
        noise = f"""noise v(out) vin dec 40 1 10g
setplot noise1
let density = inoise_spectrum
wrdata {noise_table} density
"""
    return f"""ota open loop with the {load}-phase load, output at vdd/2 {offset:+g} V
.include {header}
.include {netlist}
{servo(load, offset)}
.control
set wr_singlescale
set wr_vecnames
op
let vcmi_v = v(vcmi)
echo "vcmi_v = $&vcmi_v"
ac dec 40 1 10g
let gain_re = real(v(out) / (v(inp) - v(inn)))
let gain_im = imag(v(out) / (v(inp) - v(inn)))
let x_re = real(v(x) / (v(inp) - v(inn)))
let x_im = imag(v(x) / (v(inp) - v(inn)))
let load_re = real(i(vload) / v(out))
let load_im = imag(i(vload) / v(out))
wrdata {table} gain_re gain_im x_re x_im load_re load_im
{noise}.endc
.end
"""


def gain_levels(swing, vdd):
    """Servo levels (from vdd/2) across the OTA's output limits, GAIN_MARGIN inside them."""
    return np.linspace(swing[0] + GAIN_MARGIN, swing[1] - GAIN_MARGIN, GAIN_POINTS) - vdd / 2


def gain_deck(header, netlist, shifts):
    levels = " ".join(f"{level:.4f}" for level in shifts)
    # the load is capacitive, so the gain at 2 Hz is the unloaded OTA's
    return f"""ota open-loop dc gain across the output
.include {header}
.include {netlist}
{servo(None)}
.control
foreach shift {levels}
  alterparam offset = $shift
  reset
  op
  let level_error = abs(v(out) - v(level))
  let level = v(out)
  echo "level $&level $&level_error"
  ac lin 1 2 2
  let gain = abs(v(out) / (v(inp) - v(inn)))
  echo "gain $&gain"
  destroy all
end
.endc
.end
"""


def drive_deck(header, netlist, table):
    return f"""ota output current against input, output held at vdd/2
.include {header}
.include {netlist}
vsup vdd 0 {{vdd}}
iref vdd iref 10u
xdut vdd 0 inp inn out iref vcmi ota_core
vpos inp vcmi 0
vdrive inp inn dc 0 ac 1
vforce out 0 {{vdd/2}}

* the same core driven hard both ways into the adc load, for the swing
irefhigh vdd irefhigh 10u
xhigh vdd 0 vcmihigh innhigh outhigh irefhigh vcmihigh ota_core
vhigh vcmihigh innhigh {SWING_DRIVE}
xhighload outhigh 0 cap_cmim {ADC_LOAD}
ireflow vdd ireflow 10u
xlow vdd 0 vcmilow innlow outlow ireflow vcmilow ota_core
vlow vcmilow innlow {-SWING_DRIVE}
xlowload outlow 0 cap_cmim {ADC_LOAD}

.control
set wr_singlescale
set wr_vecnames
op
let swing_high_v = v(outhigh)
let swing_low_v = v(outlow)
echo "swing_high_v = $&swing_high_v"
echo "swing_low_v = $&swing_low_v"
ac lin 1 1meg 1meg
let gm_s = real(i(vforce))
let cin_f = abs(imag(i(vdrive))) / (2 * pi * 1e6)
echo "gm_s = $&gm_s"
echo "cin_f = $&cin_f"
dc vdrive {-DRIVE_SPAN} {DRIVE_SPAN} 2m
let current = i(vforce)
wrdata {table} current
.endc
.end
"""


def leak_deck(header, netlist):
    levels = " ".join(f"{level:.3f}" for level in LEAK_LEVELS)
    return f"""summing-node leakage in the hold phase, x held at vcmi
.include {header}
.include {netlist}
.include {ROOT / "spice" / "trisca.spice"}
vsup vdd 0 {{vdd}}
iref vdd iref 10u
vcm vcm 0 {{vdd/2}}
vin in 0 {{vdd/2}}
.param level=0
vforce out 0 {{vdd/2+level}}
xcore vdd 0 vcmi x out iref vcmi ota_core
vx x vcmi 0
xcaps x a b 0 caps
xswitches vdd 0 in vcm out x a b p1 p1b p1e p1eb p2 p2b trisca_switches
vp1 p1 0 0
vp1b p1b 0 {{vdd}}
vp1e p1e 0 0
vp1eb p1eb 0 {{vdd}}
vp2 p2 0 {{vdd}}
vp2b p2b 0 0
.control
foreach shift {levels}
  alterparam level = $shift
  reset
  op
  let level = v(out)
  let leak = i(vx)
  echo "leak $&level $&leak"
  destroy all
end
.endc
.end
"""


def switch_deck(header, netlist, table):
    return f"""sampling switch on-resistance against level
.include {header}
.include {netlist}
.include {ROOT / "spice" / "trisca.spice"}
vsup vdd 0 {{vdd}}
von on 0 {{vdd}}
vonb onb 0 0
vlevel middle 0 0.6
vupper top middle 5m
vlower middle bottom 5m
ra top a 100
rb b bottom 100
xswitch a b on onb vdd 0 trisca_sample
.control
set wr_singlescale
set wr_vecnames
dc vlevel 0.2 1.0 5m
let level = (v(a) + v(b)) / 2
let resistance = (v(a) - v(b)) / abs(i(vupper))
wrdata {table} level resistance
.endc
.end
"""


def capacitor_deck(header, netlist, vcmi):
    omega = f"(2 * pi * {LOAD_FREQUENCY:g})"
    levels = " ".join(f"{level:.4f}" for level in SWITCH_LEVELS)
    return f"""capacitors of the stage and the capacitance on its nodes, at {LOAD_FREQUENCY:g} Hz
.include {header}
.include {netlist}
.include {ROOT / "spice" / "trisca.spice"}
.include {ROOT / "benches" / "adc.spi"}
vsup vdd 0 {{vdd}}
.param level=0

* Cs and Cf, each bottom plate driven in turn with x held
xfirst first_x first_a first_b 0 caps
vfirst_x first_x 0 {vcmi:.6f}
vfirst_a first_a 0 dc {{vdd/2}} ac 1
vfirst_b first_b 0 {{vdd/2}}
xsecond second_x second_a second_b 0 caps
vsecond_x second_x 0 {vcmi:.6f}
vsecond_a second_a 0 {{vdd/2}}
vsecond_b second_b 0 dc {{vdd/2}} ac 1

* x in the hold phase, out held
xhold_switches vdd 0 hold_in vcm hold_out hold_x hold_a hold_b hp1 hp1b hp1e hp1eb hp2 hp2b trisca_switches
xhold_caps hold_x hold_a hold_b 0 caps
vhold_x hold_x 0 dc {vcmi:.6f} ac 1
vhold_out hold_out 0 {vcmi:.6f}
vhold_in hold_in 0 {{vdd/2}}
{phase_sources("hold", "h")}

* a in the sampling phase with in held at the same level: what each sampling switch charges
xtrack_switches vdd 0 track_in vcm track_out track_x track_a track_b tp1 tp1b tp1e tp1eb tp2 tp2b trisca_switches
xtrack_caps track_x track_a track_b 0 caps
vtrack_a track_a 0 dc {{vdd/2+level}} ac 1
vtrack_in track_in 0 {{vdd/2+level}}
vtrack_x track_x 0 {vcmi:.6f}
vtrack_out track_out 0 {vcmi:.6f}
{phase_sources("sampling", "t")}

.control
foreach shift {levels}
  alterparam level = $shift
  reset
  ac lin 1 {LOAD_FREQUENCY:g} {LOAD_FREQUENCY:g}
  let charged = -imag(i(vtrack_a)) / {omega}
  echo "charged $shift $&charged"
  let sampling_f = imag(i(vfirst_x)) / {omega}
  let bottom_f = -imag(i(vfirst_a)) / {omega} - sampling_f
  let feedback_f = imag(i(vsecond_x)) / {omega}
  let summing_f = -imag(i(vhold_x)) / {omega}
  echo "sampling_f = $&sampling_f"
  echo "feedback_f = $&feedback_f"
  echo "bottom_f = $&bottom_f"
  echo "summing_f = $&summing_f"
  destroy all
end
.endc
.end
"""


def clock_deck(header, netlist, vcmi, table, level):
    """The stage's own phases from the bench clock with its input held at vdd/2 + level: the edges
    of the phases, and the plates' voltages from which the x switch's charge is found."""
    return f"""stage phases from the clock generator with the input at vdd/2 {level:+g} V, for the x switch's charge
.include {header}
.include {netlist}
.include {ROOT / "spice" / "trisca.spice"}
.include {ROOT / "benches" / "adc.spi"}
vsup vdd 0 {{vdd}}
* the clock starts high, so that the operating point has the ota in its unity-gain loop
vclock clock_source 0 pulse({{vdd}} 0 60n 0.5n 0.5n 49.5n {CLOCK_PERIOD * 1e9:g}n)
rclock clock_source clk 50
vsource in_ideal 0 {{vdd/2{level:+g}}}
rsource in_ideal in {SOURCE_RESISTANCE:g}
xgen vdd 0 clk p1 p1b p1e p1eb p2 p2b clkgen
xswitches vdd 0 in vcm out x a b p1 p1b p1e p1eb p2 p2b trisca_switches
xcapacitors x a b 0 caps
iref vdd iref 10u
xcore vdd 0 vcmi x out iref vcmi ota_core
* without the plates at the input level the operating point failed at ss_cold with the input high
.nodeset v(out)={vcmi:.4f} v(x)={vcmi:.4f} v(in)={{vdd/2{level:+g}}} v(a)={{vdd/2{level:+g}}} v(b)={{vdd/2{level:+g}}}
.control
set wr_singlescale
set wr_vecnames
tran 10p 118n 0 20p
let vclk = v(clk)
let vp1e = v(p1e)
let vp2 = v(p2)
let vsup = v(vdd)
let vx = v(x)
let va = v(a)
let vb = v(b)
wrdata {table} vclk vp1e vp2 vsup vx va vb
.endc
.end
"""


def stage_deck(header, netlist):
    """benches/stage.sp on this corner's header and netlist."""
    lines = (ROOT / "benches" / "stage.sp").read_text().splitlines()
    body = "\n".join(lines[1:])
    body = body.replace(".include spice/trisca.spice",
                        f".include {header}\n.include {netlist}\n.include {ROOT / 'spice' / 'trisca.spice'}")
    return f"{lines[0]}, for the model's comparison\n{body}\n"


# reading

def echoed(log, name):
    match = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if not match:
        raise MeasureError(f"no {name} in the ngspice log")
    try:
        return float(match[-1])
    except ValueError:
        raise MeasureError(f"{name}: '{match[-1]}' is not a number") from None


def points(log, tag, count, width):
    """Rows of numbers echoed after tag; exactly count of them, width numbers each."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise MeasureError(f"unreadable {tag} line: {line}") from None
            if len(rows[-1]) != width:
                raise MeasureError(f"{tag} line with {len(rows[-1])} numbers: {line}")
    if len(rows) != count:
        raise MeasureError(f"{len(rows)} {tag} lines, {count} expected")
    return np.array(rows)


def complex_gain(table, name="gain"):
    """Open-loop gain from a table; a gain under GAIN_FLOOR at its lowest frequency means that the
    run fell back to a false operating point."""
    gain = column(table, f"{name}_re") + 1j * column(table, f"{name}_im")
    if abs(gain[0]) < GAIN_FLOOR:
        raise MeasureError(f"open-loop gain {abs(gain[0]):.3g} at the lowest frequency: no valid operating point")
    return gain


def read_gain(log, centre, count=GAIN_POINTS):
    """Output levels and gains. Near the output limits the servo falls short of its level and the
    gain counts at the level reached; within HELD_RANGE of centre it must reach every level."""
    levels = points(log, "level", count, 2)
    gains = points(log, "gain", count, 1)
    if np.any(np.diff(levels[:, 0]) <= 0):
        raise MeasureError("dc gain: the output levels reached do not rise with the servo's")
    held = np.abs(levels[:, 0] - centre) <= HELD_RANGE
    if not np.any(held):
        raise MeasureError("dc gain: no level within the stage's range")
    if np.any(levels[held, 1] > LEVEL_TOLERANCE):
        worst = float(np.max(levels[held, 1]))
        raise MeasureError(f"dc gain: the servo missed a level in the stage's range by {worst * 1e3:.2f} mV")
    return levels[:, 0], gains[:, 0]


def gain_range(levels, gains, floor=GAIN_FLOOR):
    """Lowest and highest output level of the run of levels around the middle whose gain is above floor."""
    middle = len(levels) // 2
    if gains[middle] < floor:
        raise MeasureError("the open-loop gain at mid-range is below the floor")
    low = middle
    while low > 0 and gains[low - 1] >= floor:
        low -= 1
    high = middle
    while high < len(levels) - 1 and gains[high + 1] >= floor:
        high += 1
    return float(levels[low]), float(levels[high])


# runs

def logged(folder, name, _):
    """The log of a block simulation that an earlier run of this bench left in folder."""
    path = folder / f"{name}.log"
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    return path.read_text()


def capacitances(log):
    """Capacitors and node capacitances that the capacitor deck echoed."""
    found = {name: echoed(log, f"{name}_f") for name in ("sampling", "feedback", "bottom", "summing")}
    if min(found.values()) <= 0:
        raise MeasureError(f"capacitance not positive: {found}")
    charged = points(log, "charged", len(SWITCH_LEVELS), 2)
    if np.any(charged[:, 1] <= 0):
        raise MeasureError("charged capacitance not positive")
    found["charged"] = charged
    return found


def clock_figures(tables, capacitors, input_capacitance):
    """Delays of p2 from the clock's edges, and the x switch's charge at each input level, from the
    clock decks' tables (one a level, in the order of CHARGE_INPUTS).

    The charge is what x holds, CHARGE_SPAN into the hold, beyond what it held at the end of the
    sampling phase, counted from the plates' voltages with the capacitances at the corner. The
    edges are those of the first table.
    """
    delays, charges = [], []
    island = capacitors["summing"] + input_capacitance
    for table in tables:
        time = column(table, "time")
        half = column(table, "vsup") / 2
        falls = crossings(time, column(table, "vclk"), half, rising=False)
        rises = crossings(time, column(table, "vclk"), half, rising=True)
        holds = crossings(time, column(table, "vp2"), half, rising=True)
        releases = crossings(time, column(table, "vp2"), half, rising=False)
        opens = crossings(time, column(table, "vp1e"), half, rising=False)
        if not len(falls):
            raise MeasureError("the clock deck has no falling clock edge")
        fall = falls[0]

        def after(edges, edge):
            later = edges[edges > edge]
            if not len(later):
                raise MeasureError("the clock deck has no whole hold phase after the clock falls")
            return later[0]

        hold, rise, opened = after(holds, fall), after(rises, fall), after(opens, fall)
        delays.append((hold - fall, after(releases, rise) - rise))
        before, settled = opened - 1e-9, hold + CHARGE_SPAN
        if before < time[0] or settled > rise:
            raise MeasureError("the clock deck's hold is too short to find the x switch's charge")
        change = {node: float(np.interp(settled, time, column(table, f"v{node}"))
                              - np.interp(before, time, column(table, f"v{node}"))) for node in "xab"}
        charges.append(island * change["x"] - capacitors["sampling"] * change["a"]
                       - capacitors["feedback"] * change["b"])
    if not charges:
        raise MeasureError("no clock deck to read")
    return {"hold_delay": delays[0][0], "release_delay": delays[0][1], "x_charge": np.array(charges)}


def block_simulations(header, netlist, folder, run=simulate):
    """The model's OTA, switch and stage parameters at this corner, from its block simulations
    (run=logged rereads them)."""
    log = run(folder, "open_hold", open_loop_deck(header, netlist, "hold", "open_hold.txt", "noise.txt"))
    vcmi = echoed(log, "vcmi_v")
    hold = read_table(folder / "open_hold.txt")
    noise = read_table(folder / "noise.txt")
    # the sampling phase holds out at vcmi
    run(folder, "open_sampling", open_loop_deck(header, netlist, "sampling", "open_sampling.txt",
                                                offset=vcmi - float(os.environ["SIGNOFF_VDD"]) / 2))
    sampling = read_table(folder / "open_sampling.txt")
    frequency = column(hold, "frequency")
    for other in (sampling, noise):
        if not np.allclose(column(other, "frequency"), frequency):
            raise MeasureError("the open-loop and noise runs have different frequencies")

    drive_log = run(folder, "drive", drive_deck(header, netlist, "drive.txt"))
    drive = read_table(folder / "drive.txt")
    swing = (echoed(drive_log, "swing_low_v"), echoed(drive_log, "swing_high_v"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels, dc_gain = read_gain(run(folder, "gain", gain_deck(header, netlist, gain_levels(swing, vdd))), vdd / 2)
    leak = points(run(folder, "leak", leak_deck(header, netlist)), "leak", len(LEAK_LEVELS), 2)
    run(folder, "switch", switch_deck(header, netlist, "switch.txt"))
    switch = read_table(folder / "switch.txt")

    # hold-phase open loop at the other levels
    gains = []
    for index, offset in enumerate(LOOP_LEVELS):
        run(folder, f"open_level{index}", open_loop_deck(header, netlist, "hold", f"open_level{index}.txt",
                                                         offset=offset))
        table = read_table(folder / f"open_level{index}.txt")
        if not np.allclose(column(table, "frequency"), frequency):
            raise MeasureError("the open-loop runs have different frequencies")
        gains.append(complex_gain(table))
    order = np.argsort(list(LOOP_LEVELS) + [0.0])
    hold_levels = vdd / 2 + np.array(list(LOOP_LEVELS) + [0.0])[order]
    hold_gains = np.array(gains + [complex_gain(hold)])[order]

    # the sampling loop closes on x, behind the x switch, and the noise that it freezes is x's
    ota = trisca.Ota(frequency=frequency, hold_gain=complex_gain(hold), sampling_gain=complex_gain(sampling, "x"),
                     levels=levels, dc_gain=dc_gain, drive=column(drive, "v-sweep"),
                     current=column(drive, "current"), swing=swing,
                     input_capacitance=echoed(drive_log, "cin_f"), noise_density=column(noise, "density"),
                     vcmi=vcmi, hold_levels=hold_levels, hold_gains=hold_gains)
    switch_model = trisca.Switch(levels=column(switch, "level"), resistance=column(switch, "resistance"))

    capacitors = capacitances(run(folder, "capacitors", capacitor_deck(header, netlist, vcmi)))
    tables = []
    for index, level in enumerate(CHARGE_INPUTS):
        run(folder, f"clock{index}", clock_deck(header, netlist, vcmi, f"clock{index}.txt", level))
        tables.append(read_table(folder / f"clock{index}.txt"))
    clock = clock_figures(tables, capacitors, ota.input_capacitance)
    parameters = {"leak": leak, "capacitors": capacitors, "clock": clock, "gm_ac": echoed(drive_log, "gm_s"),
                  "hold_load": load_capacitance(hold), "sampling_load": load_capacitance(sampling)}
    return ota, switch_model, parameters


def load_capacitance(table, frequency=10e6):
    """Capacitance of the load on out at frequency, from the open-loop deck's admittance columns."""
    admittance = column(table, "load_re") + 1j * column(table, "load_im")
    return float(np.interp(frequency, column(table, "frequency"), admittance.imag) / (2 * np.pi * frequency))


def corner_stage(parameters):
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    capacitors, clock, leak = parameters["capacitors"], parameters["clock"], parameters["leak"]
    stage = trisca.Stage(vdd=vdd, temperature=temperature, sampling=capacitors["sampling"],
                         feedback=capacitors["feedback"],
                         summing_parasitic=capacitors["summing"] - capacitors["sampling"] - capacitors["feedback"],
                         bottom_parasitic=capacitors["bottom"], source_resistance=SOURCE_RESISTANCE,
                         charged_levels=vdd / 2 + capacitors["charged"][:, 0], charged=capacitors["charged"][:, 1],
                         charge_levels=vdd / 2 + np.array(CHARGE_INPUTS), x_charge=clock["x_charge"],
                         hold_delay=clock["hold_delay"],
                         release_delay=clock["release_delay"], adc_delay=ADC_DELAY)
    # charge leaking into x is taken up by Cf, so the output moves the other way
    stage.drift_levels = leak[:, 0]
    stage.drift = -leak[:, 1] / stage.feedback
    return stage


def stage_offset(ota, stage, targets=STAGE_TARGETS):
    """Input-referred offset (V) of the stage at the end of the stage bench's long holds, the
    value of largest size with its sign."""
    inputs = stage.vcm + np.array(targets) / 2
    held = trisca.hold_output(ota, stage, inputs, inputs) + stage.drift_at(stage.vcm + np.array(targets)) * trisca.LONG_HOLD
    offsets = (held - (2 * inputs - stage.vcm)) / 2
    return float(max(offsets, key=abs))


def model_settling(loops, stage, holds=STAGE_HOLDS):
    """The model's worst settling time (s) for each direction over the stage bench's fast holds,
    on the loop nearest each level."""
    worst = {}
    for target, previous in holds:
        level = stage.vcm + target
        loop = trisca.nearest(loops, level)
        settled = trisca.hold_settling_time(loop, stage, level, stage.vcm + previous)
        name = trisca.direction(loop, level)
        worst[name] = max(worst.get(name, 0.0), settled)
    return worst


def agreement(model, transistors):
    """Difference (s or ns) of model and transistors in each direction, and the larger."""
    differences = {}
    for name in ("rise", "fall"):
        if name in model and f"settle_{name}_ns" in transistors:
            differences[name] = abs(model[name] - transistors[f"settle_{name}_ns"])
    if not differences:
        raise MeasureError("the model and the stage share no settling direction")
    return differences


def model_figures(ota, switch, stage, parameters=None):
    loops = trisca.level_loops(ota, stage)
    record = trisca.tone_record(ota, stage, switch, loops)
    spectrum = np.abs(np.fft.rfft(record - np.mean(record)))
    carrier = spectrum[trisca.TONE_CYCLES]
    noise = trisca.output_noise(ota, stage)
    figures = {
        "sfdr_db": trisca.sfdr_db(record),
        "hd2_dbc": 20 * np.log10(spectrum[2 * trisca.TONE_CYCLES] / carrier),
        "hd3_dbc": 20 * np.log10(spectrum[3 * trisca.TONE_CYCLES] / carrier),
        "noise_uvrms": trisca.total_noise(noise) * 1e6,
        "gm1_ms": ota.gm * 1e3,
        "unity_mhz": ota.unity_frequency() / 1e6,
        "beta": stage.beta(ota),
        "cin_ff": ota.input_capacitance * 1e15,
        "cs_pf": stage.sampling * 1e12,
        "cf_pf": stage.feedback * 1e12,
        "summing_parasitic_ff": stage.summing_parasitic * 1e15,
        "charged_max_pf": float(np.max(stage.charged_at(stage.vcm + np.array(SWITCH_LEVELS)))) * 1e12,
        "slew_up_ua": np.max(ota.current) * 1e6,
        "slew_down_ua": -np.min(ota.current) * 1e6,
        "swing_low_v": ota.swing[0],
        "swing_high_v": ota.swing[1],
        "gain_low_db": 20 * np.log10(np.min(np.interp(stage.vcm + np.linspace(-0.25, 0.25, 51), ota.levels,
                                                      ota.dc_gain))),
        "ron_sample_max_ohm": float(np.max(switch.at(stage.vcm + np.linspace(-0.15, 0.15, 31)))),
        "drift_mv_us": float(max(stage.drift, key=abs)) * 1e-3,
        "x_charge_fc": float(np.mean(stage.x_charge)) * 1e15,
        "x_charge_spread_fc": float(np.ptp(stage.x_charge)) * 1e15,
        "hold_delay_ns": stage.hold_delay * 1e9,
        "release_delay_ns": stage.release_delay * 1e9,
        "sample_time_ns": stage.sample_time * 1e9,
        "model_offset_mv": stage_offset(ota, stage) * 1e3,
    }
    figures["gain_range_low_v"], figures["gain_range_high_v"] = gain_range(ota.levels, ota.dc_gain)
    if parameters:
        figures["hold_load_pf"] = parameters["hold_load"] * 1e12
        figures["sampling_load_pf"] = parameters["sampling_load"] * 1e12
    for name, value in noise.items():
        figures[f"noise_{name}_uvrms"] = value * 1e6
    # an OTA that does not settle within the run leaves model_settle_ns unprinted
    try:
        settling = model_settling(loops, stage)
        figures["model_settle_ns"] = max(settling.values()) * 1e9
        for name, value in settling.items():
            figures[f"model_settle_{name}_ns"] = value * 1e9
    except ModelError as error:
        print(f"model: no model_settle_ns: {error}", file=sys.stderr)
    return figures, record


def comparison(figures, transistors):
    """The stage bench's figures beside the model's, and settle_diff_ns, the larger difference of
    the two directions; a stage or model that never settles leaves it unprinted."""
    compared = {}
    if "offset_mv" in transistors:
        compared["stage_offset_mv"] = transistors["offset_mv"]
    model = {name: figures[f"model_settle_{name}_ns"] for name in ("rise", "fall")
             if f"model_settle_{name}_ns" in figures}
    if "settle_ns" not in transistors or not model:
        print("model: no settle_diff_ns, since the model or the stage did not settle", file=sys.stderr)
        return compared
    compared["stage_settle_ns"] = transistors["settle_ns"]
    differences = agreement(model, transistors)
    for name, difference in differences.items():
        compared[f"stage_settle_{name}_ns"] = transistors[f"settle_{name}_ns"]
        compared[f"settle_diff_{name}_ns"] = difference
    compared["settle_diff_ns"] = max(differences.values())
    return compared


def main():
    try:
        header, netlist, folder = bench_paths()
        os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"]
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2
    try:
        check_present(header, netlist)
        header, netlist = header.resolve(), netlist.resolve()
        ota, switch, parameters = block_simulations(header, netlist, folder)
        figures, record = model_figures(ota, switch, corner_stage(parameters), parameters)
        np.savetxt(folder / "tone.txt", record, header="hold outputs of the model's tone record (V)")
        figures["gm1_ac_ms"] = parameters["gm_ac"] * 1e3
        simulate(folder, "stage", stage_deck(header, netlist))
        figures.update(comparison(figures, stage_figures(read_table(folder / "stage.txt"))))
    except (MeasureError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("note: noise_uvrms is an estimate from the OTA's .noise and kT/C; ngspice has no periodic noise analysis")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
