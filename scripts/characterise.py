#!/usr/bin/env python3
"""Device characterisation of sg13_lv_nmos and sg13_lv_pmos for sizing the OTA."""
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
MODELS = os.path.join(KIT, "models")
OSDI = os.path.join(KIT, "osdi")
CORNERS = {
    "tt": ("tt", "typ", 1.20, 27),
    "tt_hot": ("tt", "typ", 1.20, 85),
    "ss_hot": ("ss", "wcs", 1.14, 85),
    "ss_cold": ("ss", "wcs", 1.14, -40),
    "ff_cold": ("ff", "bcs", 1.26, -40),
    "ff_hot": ("ff", "bcs", 1.26, 85),
}
SATURATION_CORNERS = ["tt_hot", "ss_hot", "ss_cold"]
TYPES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
VT_LENGTHS = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0, 4.0, 10.0]
GMID_LENGTHS = [0.13, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 10.0]
SATURATION_LENGTHS = [0.35, 0.5, 1.0, 2.0]
SATURATION_LEVELS = [0.25, 0.5, 1.0, 2.0, 4.0]
WIDTH = 10.0
BOLTZMANN_OVER_Q = 8.617333e-5
SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
] + [f"osdi {OSDI}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]


def header(corner):
    process, passive, vdd, temp = CORNERS[corner]
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}"]
    lines += [f".lib {MODELS}/corner{kind}.lib {kind.lower()}_{passive}" for kind in ("RES", "CAP")]
    lines += [f".temp {temp}", f".param vdd={vdd}", ".option method=gear reltol=1e-4"]
    return lines


def device(kind, index):
    return f"@n.x{kind[0]}{index}.n{TYPES[kind]}"


def run(folder, name, lines):
    """Runs one ngspice deck in batch mode and returns its log."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"{name}"] + lines + [".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise RuntimeError(f"ngspice failed on {deck}")
    return result.stdout


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        values = np.loadtxt(handle, ndmin=2)
    return {name: values[:, i] for i, name in enumerate(names)}


def echoed(log):
    values = {}
    for line in log.splitlines():
        name, sign, value = line.partition(" = ")
        if sign:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                pass
    return values


def vt_deck(corner):
    lines = header(corner) + ["vdn dn 0 0.05", "vgn gn 0 0.6", "vsp sp 0 1.2",
                              "vdp dp 0 1.15", "vgp gp 0 0.6"]
    for i, length in enumerate(VT_LENGTHS):
        lines.append(f"xn{i} dn gn 0 0 sg13_lv_nmos w={WIDTH}u l={length}u")
        lines.append(f"xp{i} dp gp sp sp sg13_lv_pmos w={WIDTH}u l={length}u")
    lines += [".control", "op"]
    for i in range(len(VT_LENGTHS)):
        for kind in TYPES:
            lines.append(f'echo "vth_{kind}_{i} = $&{device(kind, i)}[vth]"')
    lines += [".endc"]
    return lines


def sweep_deck(corner, lengths, vds, table):
    """Gate sweep of every length at a fixed |vds|; the PMOS gate mirrors the NMOS one."""
    lines = header(corner) + ["vgn gn 0 0", f"vdn dn 0 {vds}", "vsp sp 0 1.2",
                              "egp gp sp gn 0 -1", f"vdp dp 0 {1.2 - vds}"]
    saves = []
    for i, length in enumerate(lengths):
        lines.append(f"xn{i} dn gn 0 0 sg13_lv_nmos w={WIDTH}u l={length}u")
        lines.append(f"xp{i} dp gp sp sp sg13_lv_pmos w={WIDTH}u l={length}u")
        for kind in TYPES:
            saves += [f"{device(kind, i)}[{q}]" for q in ("ids", "gm", "gds", "vth", "vdss")]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves),
              "dc vgn 0 1.2 0.005", f"wrdata {table} " + " ".join(saves), ".endc"]
    return lines


def columns(data, kind, index):
    prefix = f"{device(kind, index)}"
    return {q: np.abs(data[f"{prefix}[{q}]"]) for q in ("ids", "gm", "gds", "vth", "vdss")}


def ekv(current_density, slope, specific):
    level = current_density / specific
    return 2.0 / (slope * (1.0 + np.sqrt(1.0 + 4.0 * level)))


def fit_specific(density, gm_over_id, thermal):
    """Fits n and the specific current per square from gm/Id against Id/(W/L)."""
    peak = gm_over_id.max()
    keep = (gm_over_id > 0.2 * peak) & (gm_over_id < 0.97 * peak) & (density > 0)
    guess = (1.0 / (peak * thermal), np.median(density[keep]))
    popt, _ = curve_fit(lambda x, n, log_i: ekv(x, n * thermal, np.exp(log_i)),
                        density[keep], gm_over_id[keep],
                        p0=(guess[0], np.log(guess[1])), maxfev=20000)
    return popt[0], float(np.exp(popt[1]))


def characterise_gmid(folder, corner, vds):
    name = f"gmid_{corner}_{int(vds * 1000)}"
    run(folder, name, sweep_deck(corner, GMID_LENGTHS, vds, f"{name}.txt"))
    data = read_table(folder / f"{name}.txt")
    thermal = BOLTZMANN_OVER_Q * (CORNERS[corner][3] + 273.15)
    rows, fits = [], {}
    for kind in TYPES:
        for i, length in enumerate(GMID_LENGTHS):
            c = columns(data, kind, i)
            vgs = data[next(iter(data))]
            on = c["ids"] > 1e-12
            density = c["ids"] * length / WIDTH
            gm_over_id = np.where(on, c["gm"] / np.maximum(c["ids"], 1e-30), 0.0)
            slope, specific = fit_specific(density[on], gm_over_id[on], thermal)
            fits[(kind, length)] = (slope, specific)
            for k in np.flatnonzero(on):
                rows.append((kind, length, vgs[k], c["ids"][k], density[k], density[k] / specific,
                             gm_over_id[k], c["gm"][k] / max(c["gds"][k], 1e-30), c["vth"][k]))
    return rows, fits


def saturation_deck(corner, gate_voltages):
    lines = header(corner) + ["vdn dn 0 0", "vsp sp 0 1.2", "edp dp sp dn 0 -1"]
    saves = []
    for index, (kind, length, level, vgs) in enumerate(gate_voltages):
        if kind == "nmos":
            lines.append(f"vg{index} g{index} 0 {vgs:.6f}")
            lines.append(f"xn{index} dn g{index} 0 0 sg13_lv_nmos w={WIDTH}u l={length}u")
        else:
            lines.append(f"vg{index} g{index} sp {-vgs:.6f}")
            lines.append(f"xp{index} dp g{index} sp sp sg13_lv_pmos w={WIDTH}u l={length}u")
        saves += [f"{device(kind, index)}[{q}]" for q in ("ids", "vdss")]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves),
              "dc vdn 0 0.6 0.002", "wrdata saturation_" + corner + ".txt " + " ".join(saves),
              ".endc"]
    return lines


def saturation_voltage(vds, ids):
    """Lowest vds at which Id reaches 98% of the saturation line fitted over 0.45 to 0.6 V."""
    flat = vds >= 0.45
    slope, offset = np.polyfit(vds[flat], ids[flat], 1)
    ratio = ids / (slope * vds + offset)
    above = np.flatnonzero(ratio >= 0.98)
    if not above.size:
        return float("nan")
    k = above[0]
    if k == 0:
        return float(vds[0])
    return float(np.interp(0.98, ratio[k - 1:k + 1], vds[k - 1:k + 1]))


def characterise_saturation(folder, corner):
    rows_600, fits = characterise_gmid(folder, corner, 0.6)
    targets = []
    for kind in TYPES:
        for length in SATURATION_LENGTHS:
            slope, specific = fits[(kind, length)]
            curve = [(r[3], r[2]) for r in rows_600 if r[0] == kind and r[1] == length]
            ids, vgs = map(np.array, zip(*curve))
            for level in SATURATION_LEVELS:
                current = level * specific * WIDTH / length
                targets.append((kind, length, level, float(np.interp(np.log(current), np.log(ids), vgs))))
    run(folder, f"saturation_{corner}", saturation_deck(corner, targets))
    data = read_table(folder / f"saturation_{corner}.txt")
    vds = data[next(iter(data))]
    thermal = BOLTZMANN_OVER_Q * (CORNERS[corner][3] + 273.15)
    rows = []
    for index, (kind, length, level, vgs) in enumerate(targets):
        ids = np.abs(data[f"{device(kind, index)}[ids]"])
        vdss = np.abs(data[f"{device(kind, index)}[vdss]"])
        estimate = 2 * thermal * np.sqrt(level + 0.25) + 3 * thermal
        rows.append((corner, kind, length, level, vgs, ids[-1], saturation_voltage(vds, ids),
                     float(vdss[-1]), estimate))
    return rows, fits


def write_csv(path, head, rows):
    with open(path, "w") as out:
        out.write(",".join(head) + "\n")
        for row in rows:
            out.write(",".join(f"{v:.6g}" if isinstance(v, float) else str(v) for v in row) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/characterise")
    args = parser.parse_args()
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    # threshold against length
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = dict(zip(CORNERS, pool.map(lambda c: run(folder, f"vt_{c}", vt_deck(c)), CORNERS)))
    vt_rows = []
    for corner, log in logs.items():
        values = echoed(log)
        for i, length in enumerate(VT_LENGTHS):
            vt_rows.append((corner, length, values[f"vth_nmos_{i}"], values[f"vth_pmos_{i}"]))
    write_csv(folder / "vt_vs_length.csv", ["corner", "l_um", "vtn", "vtp"], vt_rows)

    # gm/Id and gm/gds against inversion level
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda v: characterise_gmid(folder, "tt", v), (0.3, 0.6)))
    gmid_rows, fit_rows = [], []
    for vds, (rows, fits) in zip((0.3, 0.6), results):
        gmid_rows += [(vds,) + r for r in rows]
        fit_rows += [("tt", vds, kind, length, slope, specific * 1e6)
                     for (kind, length), (slope, specific) in fits.items()]

    # saturation voltage in moderate inversion
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda c: characterise_saturation(folder, c), SATURATION_CORNERS))
    saturation_rows = []
    for corner, (rows, fits) in zip(SATURATION_CORNERS, results):
        saturation_rows += rows
        fit_rows += [(corner, 0.6, kind, length, slope, specific * 1e6)
                     for (kind, length), (slope, specific) in fits.items()]
    write_csv(folder / "gmid.csv", ["vds", "type", "l_um", "vgs", "ids", "id_per_square",
                                    "inversion", "gm_over_id", "gm_over_gds", "vth"], gmid_rows)
    write_csv(folder / "specific_current.csv",
              ["corner", "vds", "type", "l_um", "slope_n", "ispec_ua_per_square"], fit_rows)
    write_csv(folder / "saturation.csv",
              ["corner", "type", "l_um", "inversion", "vgs", "ids", "vdsat_98pct", "vdss_model",
               "vdsat_estimate"], saturation_rows)

    # summary
    lines = ["threshold at |vds| = 50 mV, W = 10 um (V)", "corner  l_um  vtn  vtp"]
    lines += [f"{c:8s} {l:5.2f} {n:.3f} {p:.3f}" for c, l, n, p in vt_rows]
    lines += ["", "specific current per square and slope factor",
              "corner  vds  type  l_um  n  ispec_ua"]
    lines += [f"{c:8s} {v:.1f} {k} {l:5.2f} {n:.3f} {i:.3f}" for c, v, k, l, n, i in fit_rows]
    lines += ["", "gm/Id and gm/gds at |vds| = 0.3 V, tt", "type  l_um  ic  gm_over_id  gm_over_gds  vgs"]
    for kind in TYPES:
        for length in GMID_LENGTHS:
            picked = [r for r in gmid_rows if r[0] == 0.3 and r[1] == kind and r[2] == length]
            levels = np.array([r[6] for r in picked])
            for level in (0.1, 0.3, 1.0, 3.0, 10.0):
                k = int(np.argmin(np.abs(np.log(levels / level))))
                r = picked[k]
                lines.append(f"{kind} {length:5.2f} {r[6]:6.2f} {r[7]:6.2f} {r[8]:7.1f} {r[3]:.3f}")
    lines += ["", "saturation voltage (V): 98% of the saturation line, model vdss, 2UT sqrt(IC + 1/4) + 3UT",
              "corner  type  l_um  ic  vgs  vdsat_98  vdss  estimate"]
    lines += [f"{c:8s} {k} {l:4.2f} {ic:5.2f} {g:.3f} {s:.3f} {v:.3f} {e:.3f}"
              for c, k, l, ic, g, _, s, v, e in saturation_rows]
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
