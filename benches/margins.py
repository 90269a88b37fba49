#!/usr/bin/env python3
"""Saturation margins of the OTA's output-stack devices and of the boosters' input devices.

Runs ota_core in the servo of the ota_dc bench at both ends of the output range and prints, for
each device role, |vds| - |vdsat| in mV of its worst finger, and the lowest of the boosters' input
devices (boost_input_margin_mv). The roles are found by the nets on their terminals, so one bench
serves the schematic (hierarchical) and the extracted core (flat, one device a finger), whose
inner nets both read as the schematic path joined by '_'.
"""
import sys
from pathlib import Path

from boost import ENDS, bench_paths, check_present, simulate
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

TOP = "ota_core"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
# role: (model, drain, gate, source); source and drain may stand either way round
ROLES = {
    "m4": ("sg13_lv_pmos", "out", "xota_gate4", "xota_fold2"),
    "m6": ("sg13_lv_nmos", "out", "xota_gate6", "xota_casc6"),
    "m8": ("sg13_lv_nmos", "xota_casc6", "xota_mirror", "vss"),
    "m10": ("sg13_lv_pmos", "xota_fold2", "vbp", "vdd"),
    "boostn_in1": ("sg13_lv_pmos", "xota_xboostn_fold1", "xota_casc5", "xota_xboostn_source"),
    "boostn_in2": ("sg13_lv_pmos", "xota_xboostn_fold2", "xota_casc6", "xota_xboostn_source"),
    "boostp_in1": ("sg13_lv_nmos", "xota_xboostp_fold1", "xota_fold1", "xota_xboostp_source"),
    "boostp_in2": ("sg13_lv_nmos", "xota_xboostp_fold2", "xota_fold2", "xota_xboostp_source"),
}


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
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            found[current][1].append(words)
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
            instance, nets, model = named[0].lower(), named[1:-1], named[-1].lower()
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


def role_devices(flat):
    """{role: [instance paths]}; a role that no device plays is an error."""
    found = {}
    for role, (model, drain, gate, source) in ROLES.items():
        paths = [path for path, kind, nets in flat
                 if kind == model and len(nets) == 4 and nets[1] == gate
                 and {nets[0], nets[2]} == {drain, source}]
        if not paths:
            raise MeasureError(f"no device plays {role}")
        found[role] = paths
    return found


def deck(header, netlist, offset, roles):
    probes = []
    for role, paths in roles.items():
        model = ROLES[role][0]
        terms = [f"(abs(@n.xdut.{path}.n{model}[vds]) - abs(@n.xdut.{path}.n{model}[vdss]))"
                 for path in paths]
        probes.append(f"let {role} = 1000*{terms[0]}")
        for term in terms[1:]:
            probes.append(f"let {role} = min({role}, 1000*{term})")
    prints = "\n".join(f'echo "margin_{role} = $&{role}"' for role in roles)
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


def worst_booster_input(printed):
    """The lowest margin of the boosters' input devices over both range ends."""
    values = [value for name, value in printed.items() if name.startswith(("margin_boostn_in", "margin_boostp_in"))]
    if not values:
        raise MeasureError("no margin of a booster's input device")
    return min(values)


def main():
    try:
        header, netlist, folder = bench_paths()
    except KeyError as missing:
        print(f"margins: {missing} is not set", file=sys.stderr)
        return 2
    try:
        check_present(header, netlist)
        roles = role_devices(devices(netlist.read_text()))
        printed = {}
        for end, offset in ENDS.items():
            log = simulate(folder, f"margins_{end}", deck(header.resolve(), netlist.resolve(), offset, roles))
            figures = read_figures(log)
            if figures.get("level_error", 1.0) > 1e-3:
                raise MeasureError(f"{end}: the output is not at its level")
            for role in roles:
                if f"margin_{role}" not in figures:
                    raise MeasureError(f"{end}: no margin printed for {role}")
                printed[f"margin_{role}_{end}_mv"] = figures[f"margin_{role}"]
        printed["boost_input_margin_mv"] = worst_booster_input(printed)
    except MeasureError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
