#!/usr/bin/env python3
"""Saturation margins of the OTA's signal path at both ends of the output range.

Runs ota_core in the servo of the ota_dc bench at vdd/2 - 0.25 V and vdd/2 + 0.25 V and prints, for
every device of the signal path, |vds| - |vdsat| in mV of its worst finger, the lowest of them
(margin_min_mv) and the lowest of the boosters' input devices (boost_input_margin_mv). Devices that
work in triode by design are printed as well and judged by neither. The devices are found by the
nets on their terminals, so one bench serves the schematic (hierarchical) and the extracted core
(flat, one device a finger), whose inner nets both read as the schematic path joined by '_'.
"""
import sys
from pathlib import Path

from boost import ENDS, bench_paths, check_present, simulate
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

TOP = "ota_core"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
MOS = (NMOS, PMOS)
LEVEL_TOLERANCE = 1e-3

# device: (model, drain, gate, source); source and drain may stand either way round
SIGNAL = {
    "m0": (NMOS, "xota_tail", "vbn", "vss"),
    "m1": (NMOS, "xota_fold1", "inp", "xota_tail"),
    "m2": (NMOS, "xota_fold2", "inn", "xota_tail"),
    "m3": (PMOS, "xota_mirror", "vbpc", "xota_fold1"),
    "m4": (PMOS, "out", "xota_gate4", "xota_fold2"),
    "m6": (NMOS, "out", "xota_gate6", "xota_casc6"),
    "m7": (NMOS, "xota_casc5", "xota_mirror", "vss"),
    "m8": (NMOS, "xota_casc6", "xota_mirror", "vss"),
    "m9": (PMOS, "xota_fold1", "vbp", "vdd"),
    "m10": (PMOS, "xota_fold2", "vbp", "vdd"),
    "boostn_tail": (PMOS, "xota_xboostn_source", "vbp", "vdd"),
    "boostn_in1": (PMOS, "xota_xboostn_fold1", "xota_casc5", "xota_xboostn_source"),
    "boostn_in2": (PMOS, "xota_xboostn_fold2", "xota_casc6", "xota_xboostn_source"),
    "boostn_load1": (PMOS, "xota_xboostn_load", "xota_xboostn_load", "vdd"),
    "boostn_load2": (PMOS, "xota_gate6", "xota_xboostn_load", "vdd"),
    "boostn_casc1": (NMOS, "xota_xboostn_load", "vbnc", "xota_xboostn_fold1"),
    "boostn_casc2": (NMOS, "xota_gate6", "vbnc", "xota_xboostn_fold2"),
    "boostn_sink1": (NMOS, "xota_xboostn_fold1", "vbnb", "vss"),
    "boostn_sink2": (NMOS, "xota_xboostn_fold2", "vbnb", "vss"),
    "boostp_tail": (NMOS, "xota_xboostp_source", "vbn", "vss"),
    "boostp_in1": (NMOS, "xota_xboostp_fold1", "xota_fold1", "xota_xboostp_source"),
    "boostp_in2": (NMOS, "xota_xboostp_fold2", "xota_fold2", "xota_xboostp_source"),
    "boostp_source1": (PMOS, "xota_xboostp_fold1", "vbp", "vdd"),
    "boostp_source2": (PMOS, "xota_xboostp_fold2", "vbp", "vdd"),
    "boostp_casc1": (PMOS, "xota_xboostp_mirror", "vbpc", "xota_xboostp_fold1"),
    "boostp_casc2": (PMOS, "xota_gate4", "vbpc", "xota_xboostp_fold2"),
    "boostp_mcasc2": (NMOS, "xota_gate4", "vbnc", "xota_xboostp_low2"),
    "boostp_mirror1": (NMOS, "xota_xboostp_low1", "xota_xboostp_mirror", "vss"),
    "boostp_mirror2": (NMOS, "xota_xboostp_low2", "xota_xboostp_mirror", "vss"),
}

# devices in triode by design, with the reason
TRIODE = {
    # the diode-side cascode of a high-swing mirror has only the mirror gate's vgs less its partner's
    # vds across it, under its own vdsat at ff_hot (m5) or at both hot corners (boostp's); only the
    # output side's cascode sets the output resistance
    "m5": ((NMOS, "xota_mirror", "vbnc", "xota_casc5"),
           "diode-side cascode of the high-swing mirror"),
    "boostp_mcasc1": ((NMOS, "xota_xboostp_mirror", "vbnc", "xota_xboostp_low1"),
                      "diode-side cascode of boostp's high-swing mirror"),
    # the vcmi replica's tail works in triode, and the dense replica of the input device above it
    # still sets vcmi high enough for the real tail to keep its margin
    "bias_mcm0": ((NMOS, "xbias_tailr", "vbn", "vss"),
                  "replica of the tail under the vcmi replica of the input device"),
}

DEVICES = {**SIGNAL, **{name: terminals for name, (terminals, _) in TRIODE.items()}}
BOOSTER_INPUTS = ("boostn_in1", "boostn_in2", "boostp_in1", "boostp_in2")


def subcircuits(text):
    """{name: (ports, [element words])} of a netlist; '+' lines are joined to the line before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            found[current][1].append([word.lower() for word in words])
    return found


def devices(text, top=TOP):
    """Flat [(instance path, model, [nets])] of the MOS under top; inner nets as path_net."""
    circuits = subcircuits(text)
    if top not in circuits:
        raise MeasureError(f"no subcircuit {top} in the netlist")
    flat = []

    def walk(name, path, netmap, depth):
        if depth > 10:
            raise MeasureError(f"{name} nests too deep")
        for words in circuits[name][1]:
            named = [word for word in words if "=" not in word]
            instance, nets, model = named[0], named[1:-1], named[-1]
            mapped = [netmap.get(net, "_".join(path + [net])) for net in nets]
            if model in MOS:
                flat.append((".".join(path + [instance]), model, mapped))
            elif model in circuits:
                ports = circuits[model][0]
                if len(ports) != len(nets):
                    raise MeasureError(f"{instance}: {len(nets)} nets for the {len(ports)} ports of {model}")
                walk(model, path + [instance], dict(zip(ports, mapped)), depth + 1)

    walk(top, [], {port: port for port in circuits[top][0]}, 0)
    return flat


def find_devices(flat, table=None):
    """{device: [instance paths]}; a device that no instance plays is an error."""
    table = DEVICES if table is None else table
    found = {}
    for name, (model, drain, gate, source) in table.items():
        paths = [path for path, kind, nets in flat
                 if kind == model and len(nets) == 4 and nets[1] == gate
                 and {nets[0], nets[2]} == {drain, source}]
        if not paths:
            raise MeasureError(f"no device plays {name}")
        found[name] = paths
    return found


def unknown_devices(flat, found):
    """Instances with a drain or source on an inner net of the ota that no device of the tables plays.

    A dummy finger with drain, gate and source on one net carries no current, and is left out."""
    known = {path for paths in found.values() for path in paths}
    return [path for path, _, nets in flat
            if path not in known and not nets[0] == nets[1] == nets[2]
            and any(net.startswith("xota_") for net in (nets[0], nets[2]))]


def deck(header, netlist, offset, found):
    probes = []
    for name, paths in found.items():
        model = DEVICES[name][0]
        terms = [f"(abs(@n.xdut.{path}.n{model}[vds]) - abs(@n.xdut.{path}.n{model}[vdss]))"
                 for path in paths]
        probes.append(f"let {name} = 1000*{terms[0]}")
        for term in terms[1:]:
            probes.append(f"let {name} = min({name}, 1000*{term})")
    prints = "\n".join(f'echo "margin_{name} = $&{name}"' for name in found)
    return f"""ota_core saturation margins
.include {header}
.include {netlist}
.param offset={offset} input_ac=0
.include {ROOT / "benches" / "ota_servo.spi"}

.control
op
let level_error = abs(v(out) - v(level))
echo "level_error = $&level_error"
{chr(10).join(probes)}
{prints}
.endc
.end
"""


def read_figures(log):
    figures = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                raise MeasureError(f"unreadable figure: {line.strip()}") from None
    return figures


def end_margins(log, end, names):
    """{device: margin in mV} of one range end, from its ngspice log."""
    figures = read_figures(log)
    if "level_error" not in figures:
        raise MeasureError(f"{end}: no output level printed")
    if not figures["level_error"] <= LEVEL_TOLERANCE:
        raise MeasureError(f"{end}: the output is {figures['level_error']:.3g} V off its level")
    margins = {}
    for name in names:
        value = figures.get(f"margin_{name}")
        if value is None or value != value:
            raise MeasureError(f"{end}: no margin for {name}")
        margins[name] = value
    return margins


def worst(margins, names):
    """(value, device, end) of the lowest margin of the named devices over both ends."""
    entries = [(value, name, end) for end, table in margins.items()
               for name, value in table.items() if name in names]
    if not entries:
        raise MeasureError("no margin of the devices asked for")
    return min(entries)


def main():
    try:
        header, netlist, folder = bench_paths()
    except KeyError as missing:
        print(f"margins: {missing} is not set", file=sys.stderr)
        return 2
    try:
        check_present(header, netlist)
        flat = devices(netlist.read_text())
        found = find_devices(flat)
        unknown = unknown_devices(flat, found)
        if unknown:
            raise MeasureError(f"devices of the signal path missing from the tables: {', '.join(unknown)}")
        margins = {}
        for end, offset in ENDS.items():
            log = simulate(folder, f"margins_{end}", deck(header.resolve(), netlist.resolve(), offset, found))
            margins[end] = end_margins(log, end, found)
        lowest = worst(margins, SIGNAL)
        booster_input = worst(margins, BOOSTER_INPUTS)
    except MeasureError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    for end, table in margins.items():
        for name, value in table.items():
            print(f"margin_{name}_{end}_mv = {value:.4g}")
    print(f"margin_min_mv = {lowest[0]:.4g}")
    print(f"boost_input_margin_mv = {booster_input[0]:.4g}")
    print(f"lowest margin: {lowest[1]} at the {lowest[2]} end")
    for name, (_, reason) in TRIODE.items():
        print(f"in triode by design: {name} ({reason})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
