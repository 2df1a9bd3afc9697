#!/usr/bin/env python3
"""Sweep sg13_lv devices and the kit inverter in ngspice and write the design tables."""

import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# CORNERS
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.2, "temp": 27},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.08, "temp": -40},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.32, "temp": 85},
}

LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 5.0
VDS = 0.4
VGS_STEPS = [round(0.1 + 0.02 * i, 3) for i in range(41)]
LOADS_FF = [2, 5, 10, 20, 50]
RES_LENGTHS_UM = [2.0, 5.0, 10.0, 20.0, 50.0]
RES_WIDTH_UM = 0.5
SPICEINIT = """set num_threads=1
osdi '{osdi}/psp103.osdi'
osdi '{osdi}/r3_cmc.osdi'
"""


def header(corner):
    c = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {c['mos']}",
        f".lib {MODELS}/cornerRES.lib {c['res']}",
        f".lib {MODELS}/cornerCAP.lib {c['cap']}",
        f".temp {c['temp']}",
    ])


def run_deck(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = MODELS.parent / "osdi"
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("ROW ")]
    if result.returncode != 0 or not rows or "error" in result.stdout.lower() and "Error" in result.stdout:
        sys.exit(f"tables: ngspice failed in {folder}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return rows


def mos_deck(corner, device):
    sign = 1 if device == "nmos" else -1
    dev = f"n.xm1.nsg13_lv_{device}"
    lengths = " ".join(f"{l}u" for l in LENGTHS_UM)
    vgs = " ".join(str(v) for v in VGS_STEPS)
    return f"""* {device} gm/ID sweep at {corner}
{header(corner)}
.param lval=1u
vd d 0 {sign * VDS}
vg g 0 0
xm1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={{lval}} as=0 ad=0 ps=0 pd=0
.control
foreach l {lengths}
  alterparam lval=$l
  reset
  foreach v {vgs}
    alter vg dc={sign}*$v
    op
    let ids = abs(@{dev}[ids])
    let gm = @{dev}[gm]
    let gds = @{dev}[gds]
    let cgg = @{dev}[cgg]
    let vdss = abs(@{dev}[vdss])
    let vth = abs(@{dev}[vth])
    echo ROW $l $v $&ids $&gm $&gds $&cgg $&vdss $&vth
  end
end
.endc
.end
"""


def inverter_deck(corner):
    vdd = CORNERS[corner]["vdd"]
    loads = " ".join(f"{c}f" for c in LOADS_FF)
    return f"""* sg13g2_inv_1 delay at {corner}
{header(corner)}
.include {STDCELL}
.param cl=2f
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)
x0 mid in vdd 0 sg13g2_inv_1
x1 out mid vdd 0 sg13g2_inv_1
cl out 0 {{cl}}
.control
foreach c {loads}
  alterparam cl=$c
  reset
  tran 5p 12n
  meas tran tr trig v(in) val={vdd / 2} rise=1 targ v(out) val={vdd / 2} rise=1
  meas tran tf trig v(in) val={vdd / 2} fall=1 targ v(out) val={vdd / 2} fall=1
  meas tran sr trig v(out) val={0.2 * vdd} rise=1 targ v(out) val={0.8 * vdd} rise=1
  meas tran sf trig v(out) val={0.8 * vdd} fall=1 targ v(out) val={0.2 * vdd} fall=1
  echo ROW $c $&tr $&tf $&sr $&sf
end
.endc
.end
"""


def resistor_deck(corner):
    lengths = " ".join(f"{l}u" for l in RES_LENGTHS_UM)
    return f"""* rppd and rhigh resistance at {corner}
{header(corner)}
.param lval=1u
v1 a 0 0.1
vr1 a r1 0
vr2 a r2 0
xr1 r1 0 0 rppd w={RES_WIDTH_UM}u l={{lval}}
xr2 r2 0 0 rhigh w={RES_WIDTH_UM}u l={{lval}}
.control
foreach l {lengths}
  alterparam lval=$l
  reset
  op
  let r1 = 0.1 / i(vr1)
  let r2 = 0.1 / i(vr2)
  echo ROW $l $&r1 $&r2
end
.endc
.end
"""


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable number {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="tables")
    parser.add_argument("--work", default="build/tables")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args()
    out = Path(args.out)
    work = Path(args.work)
    out.mkdir(parents=True, exist_ok=True)

    jobs = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for corner in CORNERS:
            for device in ("nmos", "pmos"):
                jobs[("mos", corner, device)] = pool.submit(run_deck, mos_deck(corner, device), work / f"{device}_{corner}")
            jobs[("inv", corner)] = pool.submit(run_deck, inverter_deck(corner), work / f"inv_{corner}")
            jobs[("res", corner)] = pool.submit(run_deck, resistor_deck(corner), work / f"res_{corner}")

    note = "# generated by make tables (scripts/tables.py); do not edit\n"

    with open(out / "mos.csv", "w", newline="") as handle:
        handle.write(note)
        writer = csv.writer(handle)
        writer.writerow(["corner", "device", "l_um", "vgs", "id_per_w_a_um", "gm_id", "gm_gds", "ft_ghz", "vdsat", "vth"])
        for corner in CORNERS:
            for device in ("nmos", "pmos"):
                for l, vgs, ids, gm, gds, cgg, vdss, vth in jobs[("mos", corner, device)].result():
                    ids, gm, gds, cgg = float(ids), float(gm), float(gds), float(cgg)
                    writer.writerow([corner, device, f"{value(l) * 1e6:g}", vgs, f"{ids / WIDTH_UM:.5g}", f"{gm / ids:.4g}",
                                     f"{gm / gds:.4g}", f"{gm / (2 * 3.141592653589793 * cgg) / 1e9:.4g}",
                                     f"{float(vdss):.4g}", f"{float(vth):.4g}"])

    with open(out / "inverter.csv", "w", newline="") as handle:
        handle.write(note)
        writer = csv.writer(handle)
        writer.writerow(["corner", "cell", "load_ff", "tpd_rise_ps", "tpd_fall_ps", "slew_rise_ps", "slew_fall_ps"])
        for corner in CORNERS:
            for c, tr, tf, sr, sf in jobs[("inv", corner)].result():
                writer.writerow([corner, "sg13g2_inv_1 pair", f"{value(c) * 1e15:g}"] + [f"{float(x) * 1e12:.4g}" for x in (tr, tf, sr, sf)])

    with open(out / "resistor.csv", "w", newline="") as handle:
        handle.write(note)
        writer = csv.writer(handle)
        writer.writerow(["corner", "w_um", "l_um", "rppd_ohm", "rhigh_ohm"])
        for corner in CORNERS:
            for l, r1, r2 in jobs[("res", corner)].result():
                writer.writerow([corner, RES_WIDTH_UM, f"{value(l) * 1e6:g}", f"{float(r1):.6g}", f"{float(r2):.6g}"])


if __name__ == "__main__":
    main()
