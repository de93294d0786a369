"""Builds the sizing tables in sizing/tables from ngspice sweeps of the kit's sg13_lv devices.

Run from the project root: python3 sizing/sweep.py [build folder]. The CSV files it writes are
generated and committed small; rerun this script rather than editing them.
"""

import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "sizing" / "tables"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# the locked corners: process, supply, temperature
CORNERS = {
    "tt": ("tt", 1.20, 27),
    "ss_cold": ("ss", 1.14, 0),
    "ss_hot": ("ss", 1.14, 85),
    "ff_cold": ("ff", 1.26, 0),
}
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0)
DRAIN_VOLTS = (0.3, 0.6, 0.9)
GATE_VOLTS = (0.2, 1.2, 0.05)
WIDTH_UM = 5.0
COMPARATOR_OVERDRIVES_MV = (2, 5, 20)
# The reference pair is sized for this static trip; the plates' kickback lifts it to 125 mV in
# the stage. Overdrive is counted from it, so that a row is the delay of a marginal decision.
COMPARATOR_TRIP = 0.113
OP = ("ids", "gm", "gds", "cgg", "cgd", "cgdol", "cgsol")


def run(folder, name, deck):
    """Run one deck in folder and return the columns of out.txt."""
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=600)
    if done.returncode or "error" in done.stdout.lower():
        raise RuntimeError(f"ngspice failed on {name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    text = (folder / f"{name}.txt").read_text().split("\n")
    names = text[0].split()
    rows = np.array([[float(word) for word in line.split()] for line in text[1:] if line.strip()])
    return {column: rows[:, index] for index, column in enumerate(names)}


def header(corner):
    process, vdd, temp = CORNERS[corner]
    return (f"* {corner}\n.lib cornerMOSlv.lib mos_{process}\n.temp {temp}\n"
            f".option reltol=1e-4\n.param vdd={vdd}\n")


def device_table(folder, device, corner):
    """gm/ID, gm/gds, current density, Cgg, Cgd and fT on a grid of L, VGS and VDS."""
    sign = 1 if device == "nmos" else -1
    lines, saves = [header(corner), f"vg g 0 {sign * GATE_VOLTS[0]}"], []
    for i, length in enumerate(LENGTHS_UM):
        for j, vds in enumerate(DRAIN_VOLTS):
            tag = f"{i}{j}"
            lines.append(f"vd{tag} d{tag} 0 {sign * vds}")
            lines.append(f"xm{tag} d{tag} g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u ng=1")
            saves += [f"@n.xm{tag}.nsg13_lv_{device}[{op}]" for op in OP]
    start, stop, step = GATE_VOLTS
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(saves)}", f"dc vg {sign * start} {sign * stop} {sign * step}",
              f"wrdata {device}.txt {' '.join(saves)}", ".endc", ".end"]
    data = run(folder, device, "\n".join(lines))
    rows = []
    for i, length in enumerate(LENGTHS_UM):
        for j, vds in enumerate(DRAIN_VOLTS):
            tag = f"{i}{j}"
            get = {op: np.abs(data[f"@n.xm{tag}.nsg13_lv_{device}[{op}]"]) for op in OP}
            vgs = np.abs(data[next(iter(data))])
            for k, gate in enumerate(vgs):
                # the model's cgg and cgd are intrinsic: the overlaps are added here
                current, gm, gds = get["ids"][k], get["gm"][k], get["gds"][k]
                cgg = get["cgg"][k] + get["cgdol"][k] + get["cgsol"][k]
                cgd = get["cgd"][k] + get["cgdol"][k]
                rows.append([length, vds, round(gate, 4), current / WIDTH_UM, gm / current, gm / gds,
                             cgg / WIDTH_UM * 1e15, cgd / WIDTH_UM * 1e15, gm / (2 * math.pi * cgg) / 1e9])
    return ["l_um", "vds", "vgs", "id_per_um", "gm_id", "gm_gds", "cgg_ff_per_um", "cgd_ff_per_um", "ft_ghz"], rows


def switch_table(folder, corner):
    """On-resistance times width of NMOS, PMOS (twice as wide) and the TG against the signal level."""
    vdd = CORNERS[corner][1]
    deck = "\n".join([
        header(corner), f"vdd vdd 0 {vdd}", "vs s 0 0", "vtn dn s 1m", "vtp dp s 1m",
        "xmn dn vdd s 0 sg13_lv_nmos w=1u l=0.13u ng=1",
        "xmp dp 0 s vdd sg13_lv_pmos w=2u l=0.13u ng=1",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"dc vs 0 {vdd} 0.02",
        "let rn = 1m / abs(i(vtn))", "let rp = 1m / abs(i(vtp))",
        "wrdata switch.txt rn rp", ".endc", ".end"])
    data = run(folder, "switch", deck)
    level, rn, rp = data[next(iter(data))], data["rn"], data["rp"]
    rows = [[round(v, 3), a * 1e-3, b * 1e-3 * 2, 1e-3 / (1 / a + 1 / b)] for v, a, b in zip(level, rn, rp)]
    # kohm um: NMOS and PMOS each per um of its own width, the TG per um of NMOS width (PMOS twice as wide)
    return ["level_v", "ron_n_kohm_um", "ron_p_kohm_um", "ron_tg_kohm_um"], rows


def delay_row(folder, corner):
    """Fanout-of-four delay of a minimum-length inverter (Wn 1 um, Wp 2 um), rising and falling."""
    vdd = CORNERS[corner][1]
    stage = "xn{o} {o} {i} 0 0 sg13_lv_nmos w={w}u l=0.13u\nxp{o} {o} {i} vdd vdd sg13_lv_pmos w={p}u l=0.13u"
    chain = [stage.format(i="a", o="b", w=1, p=2), stage.format(i="b", o="c", w=4, p=8),
             stage.format(i="c", o="d", w=16, p=32), stage.format(i="d", o="e", w=64, p=128)]
    deck = "\n".join([
        header(corner), f"vdd vdd 0 {vdd}", f"vin in 0 pulse(0 {vdd} 0.2n 50p 50p 2n 4n)", "rin in a 50",
        *chain, ".control", "set num_threads=1", "tran 1p 4.2n",
        f"meas tran fall trig v(b) val={vdd / 2} rise=1 targ v(c) val={vdd / 2} fall=1",
        f"meas tran rise trig v(b) val={vdd / 2} fall=1 targ v(c) val={vdd / 2} rise=1",
        "let both = vector(2)", "let both[0] = fall", "let both[1] = rise",
        "set wr_vecnames", "wrdata delay.txt both", ".endc", ".end"])
    (folder / "delay.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=600)
    found = {}
    for line in done.stdout.split("\n"):
        words = line.split()
        if len(words) >= 3 and words[0] in ("fall", "rise") and words[1] == "=":
            found[words[0]] = float(words[2])
    if done.returncode or set(found) != {"fall", "rise"}:
        raise RuntimeError(f"the delay deck failed at {corner}:\n{done.stdout[-2000:]}")
    return [corner, round(found["fall"] * 1e12, 2), round(found["rise"] * 1e12, 2)]


def comparator_rows(folder, corner):
    """Clock-to-output delay of the project's StrongARM comparator against the overdrive."""
    vdd = CORNERS[corner][1]
    rows = []
    for overdrive_mv in COMPARATOR_OVERDRIVES_MV:
        half = (COMPARATOR_TRIP + overdrive_mv * 1e-3) / 2
        deck = "\n".join([
            header(corner), f".include {ROOT / 'spice' / 'strongarm.spice'}", f"vdd vdd 0 {vdd}",
            f"vinp inp 0 {vdd / 2 + half}", f"vinn inn 0 {vdd / 2 - half}",
            f"vrefp refp 0 {vdd / 2 + 0.125}", f"vrefn refn 0 {vdd / 2 - 0.125}",
            f"vclk clk 0 pulse(0 {vdd} 1n 50p 50p 4n 10n)",
            "xdut inp inn refp refn clk outp outn vdd 0 strongarm", "cp outp 0 20f", "cn outn 0 20f",
            f".ic v(outp)=0 v(outn)={vdd}",  # the SR latch starts from the opposite decision
            ".control", "set num_threads=1", "tran 2p 3n",
            f"meas tran delay trig v(clk) val={vdd / 2} rise=1 targ v(outp) val={vdd / 2} rise=1",
            ".endc", ".end"])
        (folder / "comparator.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "comparator.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=600)
        found = [line.split()[2] for line in done.stdout.split("\n") if line.startswith("delay ") and "=" in line]
        if done.returncode or not found or "failed" in done.stdout:
            raise RuntimeError(f"the comparator deck failed at {corner}, {overdrive_mv} mV:\n{done.stdout[-2000:]}")
        rows.append([corner, overdrive_mv, round(float(found[0]) * 1e12, 1)])
    return rows


def write(path, names, rows):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle, lineterminator="\n")
        out.writerow(names)
        for row in rows:
            out.writerow([f"{value:.5g}" if isinstance(value, float) else value for value in row])


def main():
    build = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "sizing")
    TABLES.mkdir(parents=True, exist_ok=True)
    delays, comparator = [], []
    for corner in CORNERS:
        folder = build / corner
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
        for device in ("nmos", "pmos"):
            write(TABLES / f"{device}_{corner}.csv", *device_table(folder, device, corner))
        write(TABLES / f"switch_{corner}.csv", *switch_table(folder, corner))
        delays.append(delay_row(folder, corner))
        comparator += comparator_rows(folder, corner)
    write(TABLES / "inverter_fo4_delay.csv", ["corner", "fall_ps", "rise_ps"], delays)
    write(TABLES / "comparator_delay.csv", ["corner", "overdrive_mv", "clock_to_output_ps"], comparator)


if __name__ == "__main__":
    main()
