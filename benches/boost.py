#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
import measure
from measure import MeasureError

BOOSTERS = ("xboostn", "xboostp")
ENDS = {"lo": -0.25, "hi": 0.25}
LEVEL_TOLERANCE = 1e-3
HOST = "ota"
PROBE = "xdut.xota"
# the extracted core is one flat subcircuit whose inner nets carry their schematic path
FLAT_HOST = "ota_core"
FLAT_PROBE = "xdut"
FLAT_NETS = {"xboostn": ("xota_casc5", "xota_casc6", "xota_gate6"),
             "xboostp": ("xota_fold1", "xota_fold2", "xota_gate4")}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


# netlist

def subckt_span(lines, name):
    """Indices of the .subckt line of name and of its .ends."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if start is None and head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            start = index
        elif start is not None and head == ".ends":
            return start, index
    raise MeasureError(f"no subcircuit {name} in the netlist")


def break_loop(text, instance, host=HOST):
    """The netlist with the output of one booster led through a series source and a shunt source.

    The booster's own output becomes NET_driven; vbreak (positive on the cascode gate) and
    ibreak (into NET_driven) carry the parameters break_v and break_i as their AC magnitudes.
    Returns the text and the booster's (inp, inn, out) nets.
    """
    lines = text.splitlines()
    start, end = subckt_span(lines, host)
    found = None
    for index in range(start + 1, end):
        words = lines[index].split()
        if words and words[0].lower() == instance:
            if found is not None:
                raise MeasureError(f"{instance} stands twice in {host}")
            found = index
    if found is None:
        raise MeasureError(f"no instance {instance} in {host}")
    words = lines[found].split()
    if len(words) < 7 or "=" in words[5]:
        raise MeasureError(f"{instance}: fewer nets than vdd vss inp inn out")
    inp, inn, out = words[3], words[4], words[5]
    words[5] = f"{out}_driven"
    lines[found] = " ".join(words)
    lines[end:end] = [f"vbreak {out} {out}_driven dc 0 ac {{break_v}}",
                      f"ibreak 0 {out}_driven dc 0 ac {{break_i}}"]
    return "\n".join(lines) + "\n", (inp, inn, out)


def break_flat(text, instance, host=FLAT_HOST):
    """break_loop for the extracted core, where no booster instance is left.

    The booster's output net keeps the cascode's gates (MOS whose gate alone is on it) and the
    wiring capacitances; every other device terminal on it (the booster's drains and its
    compensation capacitor) moves to NET_driven.
    """
    if instance not in FLAT_NETS:
        raise MeasureError(f"no booster {instance}")
    inp, inn, out = FLAT_NETS[instance]
    lines = text.splitlines()
    start, end = subckt_span(lines, host)
    gates = moved = 0
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or words[0][0].lower() != "x":
            continue
        named = [position for position, word in enumerate(words) if "=" not in word]
        model = words[named[-1]].lower()
        terminals = named[1:-1]
        on_net = [position for position in terminals if words[position] == out]
        if not on_net:
            continue
        if model in MOS and len(terminals) == 4 and on_net == [terminals[1]]:
            gates += 1
            continue
        for position in on_net:
            words[position] = f"{out}_driven"
        lines[index] = " ".join(words)
        moved += 1
    if not gates or not moved:
        raise MeasureError(f"{out}: {gates} cascode gates and {moved} booster terminals found in {host}")
    lines[end:end] = [f"vbreak {out} {out}_driven dc 0 ac {{break_v}}",
                      f"ibreak 0 {out}_driven dc 0 ac {{break_i}}"]
    return "\n".join(lines) + "\n", (inp, inn, out)


def break_any(text, instance):
    """break_loop on the schematic, break_flat on an extracted core; also the probe prefix."""
    if re.search(rf"^\.subckt\s+{HOST}\s", text, re.IGNORECASE | re.MULTILINE):
        return (*break_loop(text, instance), PROBE)
    return (*break_flat(text, instance), FLAT_PROBE)


def deck(header, netlist, offset, voltage_run, nets, table, probe=PROBE):
    inp, inn, out = (f"{probe}.{net}" for net in nets)
    driven = f"{probe}.{nets[2]}_driven"
    return f"""booster loop broken at its output
.include {header}
.include {netlist}
.param offset={offset} input_ac=0 break_v={int(voltage_run)} break_i={int(not voltage_run)}
.include {ROOT / "benches" / "ota_servo.spi"}

.control
set wr_singlescale
set wr_vecnames
op
let level_error = abs(v(out) - v(level))
echo "level_error = $&level_error"
ac dec 40 1 10g
let vx_v_re = real(v({driven}))
let vx_v_im = imag(v({driven}))
let vinn_v_re = real(v({out}))
let vinn_v_im = imag(v({out}))
let ivinj_i_re = real(i(v.{probe}.vbreak))
let ivinj_i_im = imag(i(v.{probe}.vbreak))
let sense_re = real(v({inp}) - v({inn}))
let sense_im = imag(v({inp}) - v({inn}))
wrdata {table} vx_v_re vx_v_im vinn_v_re vinn_v_im ivinj_i_re ivinj_i_im sense_re sense_im
.endc
.end
"""


# figures

def complex_column(table, name):
    return measure.column(table, name + "_re") + 1j * measure.column(table, name + "_im")


def unity_frequency(frequency, magnitude):
    """First frequency at which a magnitude falls through one, interpolated on log scales."""
    falling = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if not len(falling):
        raise MeasureError("the booster's own gain never falls through unity")
    index = falling[0]
    m0, m1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
    share = m0 / (m0 - m1)
    return float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))


def booster_figures(voltage_table, current_table):
    """Loop phase margin and crossover, the booster's own gain at the lowest frequency and its unity-gain frequency."""
    frequency = measure.column(voltage_table, "frequency")
    if len(frequency) != len(measure.column(current_table, "frequency")):
        raise MeasureError("the voltage and current runs have different frequencies")
    driven = complex_column(voltage_table, "vx_v")
    gate = complex_column(voltage_table, "vinn_v")
    through = complex_column(current_table, "ivinj_i")
    # current run: 1 A enters the driven node and i(vbreak) runs from the gate into it
    i_forward = -through
    i_return = -1 - through
    gain = measure.tian_loop_gain(driven, gate, i_return, i_forward)
    # the loop gain is small at dc, where the open ota's output node takes up what the cascode
    # gate does, and rises through unity once the output capacitance holds that node: only
    # the falling crossing above the peak bears on stability
    peak = int(np.argmax(np.abs(gain)))
    margin, crossover = measure.phase_margin(frequency[peak:], gain[peak:])
    sense = complex_column(voltage_table, "sense")
    if abs(sense[0]) == 0:
        raise MeasureError("the booster's inputs do not move")
    own = np.abs(driven / sense)
    return margin, crossover, 20 * np.log10(own[0]), unity_frequency(frequency, own)


def summary(results):
    """Printed figures from {(booster, end): (margin, crossover, gain, unity)}; the worst over all cases."""
    figures = {}
    for (booster, end), (margin, crossover, gain, unity) in sorted(results.items()):
        name = booster.removeprefix("x")
        figures[f"{name}_{end}_pm_deg"] = margin
        figures[f"{name}_{end}_crossover_mhz"] = crossover / 1e6
        figures[f"{name}_{end}_gain_db"] = gain
        figures[f"{name}_{end}_unity_mhz"] = unity / 1e6
    figures["boost_pm_deg"] = min(result[0] for result in results.values())
    figures["boost_gain_db"] = min(result[2] for result in results.values())
    return figures


def level_error(log):
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "level_error" and words[1] == "=":
            return float(words[2])
    raise MeasureError("no level_error in the ngspice log")


# runs

def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    # ngspice exits 0 after an error in a control block, so its log is read as well
    if result.returncode != 0 or re.search(r"\berror\b", log, re.IGNORECASE):
        raise MeasureError(f"ngspice failed on {name}")
    return log


def bench_paths():
    """The corner header, the netlist and the run folder that signoff hands a command bench.

    KeyError when signoff has not set them.
    """
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ.get("SIGNOFF_DIR", ".")))


def check_present(*paths):
    for path in paths:
        if not path.is_file():
            raise MeasureError(f"{path}: missing")


def main():
    try:
        header, netlist, folder = bench_paths()
    except KeyError as missing:
        print(f"boost: {missing} is not set", file=sys.stderr)
        return 2
    try:
        check_present(header, netlist)
        results = {}
        for booster in BOOSTERS:
            broken, nets, probe = break_any(netlist.read_text(), booster)
            broken_path = folder / f"{booster}_broken.spice"
            broken_path.write_text(broken)
            for end, offset in ENDS.items():
                tables = []
                for voltage_run in (True, False):
                    name = f"{booster}_{end}_{'v' if voltage_run else 'i'}"
                    table = f"{name}.txt"
                    log = simulate(folder, name, deck(header.resolve(), broken_path.resolve(), offset,
                                                      voltage_run, nets, table, probe))
                    if level_error(log) > LEVEL_TOLERANCE:
                        raise MeasureError(f"{name}: output {level_error(log) * 1e3:.1f} mV off its level")
                    tables.append(measure.read_table(folder / table))
                results[(booster, end)] = booster_figures(*tables)
    except MeasureError as error:
        print(f"boost: {error}", file=sys.stderr)
        return 1
    for name, value in summary(results).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
