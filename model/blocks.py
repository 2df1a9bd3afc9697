import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ngspice_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TONE_HZ = 10e6
STROBE_S = 20e-9

# LAW RUN TIMING
# The run starts from its operating point. Each tone segment lasts three tone periods and the
# last two are measured; amplitudes change at zero crossings of the tone.
FIRST_TONE_S = 100e-9
SEGMENT_S = 300e-9
WINDOW_S = 200e-9
SOURCE_AMPLITUDES = [15e-3, 30e-3, 40e-3, 50e-3, 60e-3, 80e-3, 110e-3]   # differential peak behind 2 kohm a side

# COMPARATOR RUN TIMING
# A coarse ramp over 32 strobes finds the decision change, and a fine ramp over 16 strobes
# across that bracket resolves it to a quarter of a millivolt.
RAMP_START_S = 10e-9
FIRST_EDGE_S = 13.5e-9     # strobe source falls here, so its inverter's output rises
COARSE_RAMP = (-32e-3, 32e-3, 32)
FINE_STROBES = 16


class BlockRunError(RuntimeError):
    pass


# DECKS
def frontend_circuit(title, header, netlist):
    """The core with the rectifier, threshold, comparator and bias as its load, no light, SC path held."""
    return f"""* {title}
.include {header}
.include {netlist}
.include {ROOT}/netlist/tia_core.spice
.include {ROOT}/benches/photodiode.spice
.include {ROOT}/benches/vref.spice
.include {ROOT}/benches/clocks.spice
.options rshunt=1e10

* SUPPLIES AND CONTROLS
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
xref vref 0 vref_source
xclk phi1 phi1b phi2 phi2b clk vddd 0 bench_clocks
vlow low 0 0
xbpd pd low vddd 0 sg13g2_buf_1
xbrst cmrst low vddd 0 sg13g2_buf_1
xbset settle low vddd 0 sg13g2_buf_1
xbstr strobe low vddd 0 sg13g2_buf_1
xthr0 thr0 vddd 0 sg13g2_tielo
xthr1 thr1 vddd 0 sg13g2_tielo
xthr2 thr2 vddd 0 sg13g2_tiehi

* HELD NODE
* The clock sources start low, so .op, .ac and .noise see the SC path in hold. A 1 MH choke ties
* cmc_sc at DC to the level that the running SC path settles to and leaves it floating above.
bhold hold 0 v = v(vbn) + (v(outp) + v(outn)) / 2 - v(vref)
lhold xcore.cmc_sc hold 1meg

* RECEIVER BLOCKS
xbias vdda 0 pd ib_ota ib_cm ib_rect ib_thr bias
xpd inp inn 0 photodiode amp=0
iin inp 0 dc 0 ac 1
xcore vdda 0 pd inp inn outp outn vref vbn phi1 phi1b phi2 phi2b cmrst ib_ota ib_cm tia_core
xrect vdda 0 pd outp outn vthp vthn settle env env_ref ib_rect rectifier
xthr vdda 0 pd thr0 thr1 thr2 vthp vthn ib_thr threshold
xcmp vdda 0 pd env env_ref strobe q comparator

"""


def frontend_deck(header, netlist, spectrum):
    return frontend_circuit("model front end: core, rectifier, threshold, comparator and bias with no light", header, netlist) + f""".control
set num_threads=1
op
let vt_op = v(vthp) - v(vthn)
let margin_op = v(env) - v(env_ref)
let env_ref_op = v(env_ref)
let held_error = v(xcore.cmc_sc) - v(vbn) - (v(outp) + v(outn)) / 2 + v(vref)
print vt_op margin_op env_ref_op held_error

* TRANSIMPEDANCE AND COUPLING
ac lin 1 100k 100k
let zt_100k = mag(v(outp) - v(outn))
print zt_100k
ac lin 1 1meg 1meg
let couple_1meg = mag(v(xrect.cp) - v(xrect.cn)) / mag(v(outp) - v(outn))
print couple_1meg
ac lin 1 10meg 10meg
let zt_10meg = mag(v(outp) - v(outn))
let couple_10meg = mag(v(xrect.cp) - v(xrect.cn)) / mag(v(outp) - v(outn))
print zt_10meg couple_10meg

* NOISE
* .noise stores nothing under a node save list, so the list is cleared first
save all
noise v(env, env_ref) iin dec 10 1k 10g
let env_noise = onoise_total
print env_noise
setplot previous
set wr_singlescale
set wr_vecnames
wrdata {spectrum} onoise_spectrum
noise v(outp, outn) iin dec 20 1meg 20meg
let tia_noise = inoise_total
print tia_noise
.endc
.end
"""


def deck_text(title, header, netlist, body, probes, tran, data, linearize=False):
    """A block deck: corner header and cells, supplies and pd low, the block's own lines, and a wrdata of the probes."""
    resample = "linearize\n" if linearize else ""
    return f"""* {title}
.include {header}
.include {netlist}
.options method=gear reltol=1e-4

* SUPPLIES AND CONTROLS
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vlow low 0 0
xbpd pd low vddd 0 sg13g2_buf_1
{body}
.control
set num_threads=1
save {" ".join(probes)}
{tran}
{resample}set wr_singlescale
set wr_vecnames
wrdata {data} {" ".join(probes)}
.endc
.end
"""


def law_deck(header, netlist, data):
    steps = ["0 0"]
    for k, amplitude in enumerate(SOURCE_AMPLITUDES):
        start = FIRST_TONE_S + k * SEGMENT_S
        previous = SOURCE_AMPLITUDES[k - 1] if k else 0.0
        steps.append(f"{start * 1e9:g}n {previous:g} {start * 1e9 + 0.01:g}n {amplitude:g}")
    stop = FIRST_TONE_S + len(SOURCE_AMPLITUDES) * SEGMENT_S
    probes = ["v(outp)", "v(outn)", "v(xrect.cp)", "v(xrect.cn)", "v(xrect.sig_op)", "v(xrect.sig_on)",
              "v(xrect.ref_op)", "v(xrect.ref_on)", "v(xrect.sig_s)", "v(xrect.ref_s)", "v(env)", "v(vthp)", "v(vthn)"]
    body = f"""xbset settle low vddd 0 sg13g2_buf_1
xthr0 thr0 vddd 0 sg13g2_tielo
xthr1 thr1 vddd 0 sg13g2_tielo
xthr2 thr2 vddd 0 sg13g2_tiehi

* TONE
* the TIA output stand-in: 0.45 V common mode, differential peak from the amplitude source
vamp amp 0 pwl({" ".join(steps)})
bp srcp 0 v = 0.45 + 0.5 * v(amp) * sin({2 * np.pi * TONE_HZ:.10g} * time)
bn srcn 0 v = 0.45 - 0.5 * v(amp) * sin({2 * np.pi * TONE_HZ:.10g} * time)
rsp srcp outp 2k
rsn srcn outn 2k

* BLOCKS
xbias vdda 0 pd ib_ota ib_cm ib_rect ib_thr bias
xlota ib_ota ib_ota vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlcm ib_cm ib_cm vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrect vdda 0 pd outp outn vthp vthn settle env env_ref ib_rect rectifier
xthr vdda 0 pd thr0 thr1 thr2 vthp vthn ib_thr threshold
"""
    return deck_text("model detector law: rectifier on its threshold block and bias, tone steps through 2 kohm a side",
                     header, netlist, body, probes, f"tran 0.25n {stop * 1e9:g}n 0 0.5n", data, linearize=True)


def comparator_deck(header, netlist, data, common_mode, ramp):
    low, high, strobes = ramp
    ramp_time = strobes * STROBE_S
    stop = RAMP_START_S + ramp_time + STROBE_S
    gm = [f"@n.xcmp.xm{k}.nsg13_lv_pmos[gm]" for k in (1, 2)]
    probes = ["v(strobe)", "v(q)", "v(xcmp.outp)", "v(xcmp.outn)", *gm]
    ramp_text = f"({low:.6g} + {high - low:.6g} * max(0, min(1, (time - {RAMP_START_S:g}) / {ramp_time:g})))"
    body = f"""vsb sbn 0 pulse({{vddd}} 0 {FIRST_EDGE_S * 1e9:g}n 0.1n 0.1n 9.9n 20n)
xisb strobe sbn vddd 0 sg13g2_inv_1

* INPUTS AT THE ENVELOPE LEVEL
bp inp 0 v = {common_mode:.6g} + 0.5 * {ramp_text}
bn inn 0 v = {common_mode:.6g} - 0.5 * {ramp_text}
xcmp vdda 0 pd inp inn strobe q comparator
"""
    return deck_text(f"model comparator: offset from a slow differential ramp over {strobes} strobes",
                     header, netlist, body, probes, f"tran 0.02n {stop * 1e9:g}n 0 0.2n", data)


def ramp_input(time, ramp):
    """Differential comparator input of a ramp deck at the given times."""
    low, high, strobes = ramp
    return low + (high - low) * np.clip((np.asarray(time) - RAMP_START_S) / (strobes * STROBE_S), 0, 1)


# RUNS
def behind_title(name, body, lines):
    """A deck body with lines put behind its title line, which the body must start with."""
    body_lines = body.splitlines()
    if not body_lines or not body_lines[0].startswith("*"):
        raise ValueError(f"the {name} body must start with its title line")
    return "\n".join([body_lines[0], *lines, *body_lines[1:], ""])


def command_paths(bench):
    """Header, netlist and run folder that signoff hands a command bench; exits when it did not start the bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    if missing := [name for name in names if not os.environ.get(name)]:
        sys.exit(f"{bench}: not set: {', '.join(missing)}; run it through signoff")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def simulate(name, text, folder):
    """Writes a deck into folder and runs ngspice on it from the project root; fails on any error."""
    try:
        return ngspice_run.run_deck(name, text, folder, errors=ngspice_run.BLOCK_ERRORS)
    except ngspice_run.SpiceError as error:
        raise BlockRunError(str(error)) from None


# PARSERS
def read_prints(text, names):
    """Values of ngspice print lines 'name = value' for each name; every name must appear once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise BlockRunError(f"{name}: expected one printed value, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BlockRunError(f"{name}: '{found[0]}' is not a number") from None
        if not np.isfinite(values[name]):
            raise BlockRunError(f"{name}: {found[0]} is not finite")
    return values


def read_table(path, names, minimum_rows=2):
    """Columns of a wrdata file with one scale column and a header row, as arrays by name."""
    path = Path(path)
    if not path.exists():
        raise BlockRunError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BlockRunError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise BlockRunError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise BlockRunError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BlockRunError(f"{path}:{number}: not a number") from None
    if len(rows) < minimum_rows:
        raise BlockRunError(f"{path}: {len(rows)} rows, expected at least {minimum_rows}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BlockRunError(f"{path}: a value is not finite")
    return {name: table[:, header.index(name)] for name in [header[0], *names]}


# MEASUREMENTS
def window(time, start, stop):
    selected = (time >= start) & (time < stop)
    if np.count_nonzero(selected) < 10:
        raise BlockRunError(f"fewer than 10 samples from {start:g} to {stop:g} s")
    return selected


def fundamental(time, values, selected):
    """Peak amplitude of the tone component over a window of whole periods on a uniform grid."""
    return float(2 * abs(np.mean(values[selected] * np.exp(-2j * np.pi * TONE_HZ * time[selected]))))


def law_points(columns):
    """Per tone segment: coupled and preamp amplitudes and the detector's mean rise, with the no-tone levels."""
    time = columns["time"]
    pins = columns["v(outp)"] - columns["v(outn)"]
    coupled = columns["v(xrect.cp)"] - columns["v(xrect.cn)"]
    preamp = columns["v(xrect.sig_op)"] - columns["v(xrect.sig_on)"]
    replica = columns["v(xrect.ref_op)"] - columns["v(xrect.ref_on)"]
    string = columns["v(vthp)"] - columns["v(vthn)"]
    if time[-1] < FIRST_TONE_S + len(SOURCE_AMPLITUDES) * SEGMENT_S * (1 - 1e-6):
        raise BlockRunError(f"law run stops at {time[-1]:g} s, before its last segment ends")

    quiet = window(time, 0.0, FIRST_TONE_S)
    points = {
        "vt": float(np.mean(string[quiet])),
        "x_ref": float(np.mean(replica[quiet])),
        "sig_s0": float(np.mean(columns["v(xrect.sig_s)"][quiet])),
        "ref_s0": float(np.mean(columns["v(xrect.ref_s)"][quiet])),
        "pins": [], "coupled": [], "preamp": [], "rise": [],
    }
    for k in range(len(SOURCE_AMPLITUDES)):
        stop = FIRST_TONE_S + (k + 1) * SEGMENT_S
        selected = window(time, stop - WINDOW_S, stop)
        points["pins"].append(fundamental(time, pins, selected))
        points["coupled"].append(fundamental(time, coupled, selected))
        points["preamp"].append(fundamental(time, preamp, selected))
        points["rise"].append(float(np.mean(columns["v(xrect.sig_s)"][selected])) - points["sig_s0"])

    # the filter's RC current: (sig_s - env) / R = C d env / dt, so tau is their regression
    after = time > FIRST_TONE_S
    slope = np.gradient(columns["v(env)"], time)
    difference = columns["v(xrect.sig_s)"] - columns["v(env)"]
    points["tau_filter"] = float(np.sum(difference[after] * slope[after]) / np.sum(slope[after] ** 2))
    return points


def comparator_decisions(columns, vdda, ramp):
    """Input, decision and the input pair's gm integral over the integration phase, for each strobe of a ramp."""
    time = columns["time"]
    strobe, q = columns["v(strobe)"], columns["v(q)"]
    outp, outn = columns["v(xcmp.outp)"], columns["v(xcmp.outn)"]
    gm = columns["@n.xcmp.xm1.nsg13_lv_pmos[gm]"] + columns["@n.xcmp.xm2.nsg13_lv_pmos[gm]"]
    low, high, count = ramp

    rising = np.where((strobe[:-1] < vdda / 2) & (strobe[1:] >= vdda / 2))[0]
    strobes = []
    for index in rising:
        start = time[index] + (vdda / 2 - strobe[index]) * (time[index + 1] - time[index]) / (strobe[index + 1] - strobe[index])
        if not RAMP_START_S <= start <= RAMP_START_S + count * STROBE_S:
            continue
        # the integration phase ends when the outputs' mean reaches vdda / 3, near the latch NMOS threshold
        after = np.where((time > start) & ((outp + outn) / 2 >= vdda / 3))[0]
        if len(after) == 0 or time[after[0]] > start + STROBE_S / 2:
            raise BlockRunError(f"the strobe at {start:g} s never leaves its integration phase")
        span = (time >= start) & (time <= time[after[0]])
        # q is read just before the strobe falls, 10 ns after it rose
        settled = np.searchsorted(time, start + 0.45 * STROBE_S)
        strobes.append({
            "input": float(ramp_input(start, ramp)),
            "decision": bool(q[settled] > vdda / 2),
            "gm_time": float(np.trapezoid(gm[span], time[span])),
            "integration": float(time[after[0]] - start),
        })
    if len(strobes) < count - 2:
        raise BlockRunError(f"{len(strobes)} strobes found in a ramp of {count}")
    return strobes


def decision_change(strobes):
    """Input at which the decisions turn from 0 to 1, placed by the number of 0 decisions so that a lone flip
    near the offset moves it by at most one step."""
    inputs = sorted(strobe["input"] for strobe in strobes)
    zeros = sum(not strobe["decision"] for strobe in strobes)
    if zeros == 0 or zeros == len(strobes):
        raise BlockRunError(f"every decision is {int(zeros == 0)} from {inputs[0] * 1e3:.2f} to {inputs[-1] * 1e3:.2f} mV")
    return (inputs[zeros - 1] + inputs[zeros]) / 2, inputs[zeros - 1], inputs[zeros]
