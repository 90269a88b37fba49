#!/usr/bin/env python3
"""Model bench: the OTA and sampling switch simulated at the corner, the model on them, and one stage transient."""
import os
import re
import sys
from pathlib import Path

import numpy as np

from boost import bench_paths, check_present, simulate
from measure import MeasureError, column, read_table, stage_figures

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import trisca  # noqa: E402
from trisca import ModelError  # noqa: E402

GAIN_LEVELS = np.linspace(-0.3, 0.3, 25)
DRIVE_SPAN = 0.3
SWING_DRIVE = 0.3
LEAK_LEVELS = (-0.2, 0.2)
STAGE_TARGETS = (-0.2, 0.2)
ADC_LOAD = "w=25.8u l=25.8u"


def cap(farads):
    """cap_cmim of about farads, square."""
    side = np.sqrt(farads / trisca.CAP_DENSITY)
    return f"w={side:.2f}u l={side:.2f}u"


# the sampling phase adds Cs + Cf on x to the hold-phase load of the servo deck, less its Cf (1 - beta)
SAMPLING_EXTRA = 1.4e-12


def servo(load):
    """ota_core open loop in the servo of the ota_dc bench, with the load of one phase."""
    extra = f"xsampling out 0 cap_cmim {cap(SAMPLING_EXTRA)}\n" if load == "sampling" else ""
    return f""".param offset=0 input_ac=1
.include {ROOT / "benches" / "ota_servo.spi"}
{extra}"""


def open_loop_deck(header, netlist, load, table, noise_table=None):
    noise = ""
    if noise_table:
        noise = f"""noise v(out) vin dec 40 1 10g
setplot noise1
let density = inoise_spectrum
wrdata {noise_table} density
"""
    return f"""ota open loop with the {load}-phase load
.include {header}
.include {netlist}
{servo(load)}
.control
set wr_singlescale
set wr_vecnames
op
let vcmi_v = v(vcmi)
echo "vcmi_v = $&vcmi_v"
ac dec 40 1 10g
let gain_re = real(v(out) / (v(inp) - v(inn)))
let gain_im = imag(v(out) / (v(inp) - v(inn)))
wrdata {table} gain_re gain_im
{noise}.endc
.end
"""


def gain_deck(header, netlist):
    levels = " ".join(f"{level:.4f}" for level in GAIN_LEVELS)
    return f"""ota open-loop dc gain across the output
.include {header}
.include {netlist}
{servo("hold")}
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


def complex_gain(table):
    return column(table, "gain_re") + 1j * column(table, "gain_im")


def read_gain(log):
    """Output levels and gains; an OTA of low gain falls short of the servo's levels, and its gain
    counts at the level that it reached."""
    levels = points(log, "level", len(GAIN_LEVELS), 2)
    gains = points(log, "gain", len(GAIN_LEVELS), 1)
    if np.any(np.diff(levels[:, 0]) <= 0):
        raise MeasureError("dc gain: the output levels reached do not rise with the servo's")
    return levels[:, 0], gains[:, 0]


# runs

def logged(folder, name, _):
    """The log of a block simulation that an earlier run of this bench left in folder."""
    path = folder / f"{name}.log"
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    return path.read_text()


def block_simulations(header, netlist, folder, run=simulate):
    """The model's parameters at this corner, from its block simulations (run=logged rereads them)."""
    log = run(folder, "open_hold", open_loop_deck(header, netlist, "hold", "open_hold.txt", "noise.txt"))
    vcmi = echoed(log, "vcmi_v")
    hold = read_table(folder / "open_hold.txt")
    noise = read_table(folder / "noise.txt")
    run(folder, "open_sampling", open_loop_deck(header, netlist, "sampling", "open_sampling.txt"))
    sampling = read_table(folder / "open_sampling.txt")
    frequency = column(hold, "frequency")
    for other in (sampling, noise):
        if not np.allclose(column(other, "frequency"), frequency):
            raise MeasureError("the open-loop and noise runs have different frequencies")

    levels, dc_gain = read_gain(run(folder, "gain", gain_deck(header, netlist)))
    log = run(folder, "drive", drive_deck(header, netlist, "drive.txt"))
    drive = read_table(folder / "drive.txt")
    log_leak = run(folder, "leak", leak_deck(header, netlist))
    leak = points(log_leak, "leak", len(LEAK_LEVELS), 2)
    run(folder, "switch", switch_deck(header, netlist, "switch.txt"))
    switch = read_table(folder / "switch.txt")

    ota = trisca.Ota(frequency=frequency, hold_gain=complex_gain(hold), sampling_gain=complex_gain(sampling),
                     levels=levels, dc_gain=dc_gain, drive=column(drive, "v-sweep"),
                     current=column(drive, "current"),
                     swing=(echoed(log, "swing_low_v"), echoed(log, "swing_high_v")),
                     input_capacitance=echoed(log, "cin_f"), noise_density=column(noise, "density"),
                     vcmi=vcmi)
    switch_model = trisca.Switch(levels=column(switch, "level"), resistance=column(switch, "resistance"))
    return ota, switch_model, leak, echoed(log, "gm_s")


def corner_stage(leak):
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    stage = trisca.Stage(vdd=vdd, temperature=temperature)
    # charge leaking into x is taken up by Cf, so the output moves the other way
    stage.drift_levels = leak[:, 0]
    stage.drift = -leak[:, 1] / stage.feedback
    return stage


def model_figures(ota, switch, stage):
    loop = trisca.HoldLoop(ota, stage)
    record = trisca.tone_record(ota, stage, switch, loop)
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
        "slew_up_ua": np.max(ota.current) * 1e6,
        "slew_down_ua": -np.min(ota.current) * 1e6,
        "swing_low_v": ota.swing[0],
        "swing_high_v": ota.swing[1],
        "gain_low_db": 20 * np.log10(np.min(ota.dc_gain)),
        "ron_sample_max_ohm": float(np.max(switch.at(stage.vcm + np.linspace(-0.15, 0.15, 31)))),
        "drift_mv_us": float(max(stage.drift, key=abs)) * 1e-3,
    }
    for name, value in noise.items():
        figures[f"noise_{name}_uvrms"] = value * 1e6
    # an OTA that does not settle within the run leaves model_settle_ns unprinted
    try:
        settling = {target: trisca.hold_settling_time(loop, stage, stage.vcm + target) for target in STAGE_TARGETS}
        figures["model_settle_ns"] = trisca.worst(settling)[1] * 1e9
    except ModelError as error:
        print(f"model: no model_settle_ns: {error}", file=sys.stderr)
    return figures, record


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
        ota, switch, leak, gm = block_simulations(header, netlist, folder)
        figures, record = model_figures(ota, switch, corner_stage(leak))
        np.savetxt(folder / "tone.txt", record, header="hold outputs of the model's tone record (V)")
        figures["gm1_ac_ms"] = gm * 1e3
        simulate(folder, "stage", stage_deck(header, netlist))
        transistors = stage_figures(read_table(folder / "stage.txt"))
    except (MeasureError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # a stage or model that never settles leaves settle_diff_ns unprinted, so that its row fails alone
    if "settle_ns" in transistors and "model_settle_ns" in figures:
        figures["stage_settle_ns"] = transistors["settle_ns"]
        figures["settle_diff_ns"] = abs(figures["model_settle_ns"] - transistors["settle_ns"])
    else:
        print("model: no settle_diff_ns, since the model or the stage did not settle", file=sys.stderr)
    print("note: noise_uvrms is an estimate from the OTA's .noise and kT/C; ngspice has no periodic noise analysis")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
