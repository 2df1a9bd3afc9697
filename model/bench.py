import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import blocks
from model import equations as eq
from model.fit import fit_preamp, fit_soft_max

NOMINAL_CODE = 4
MEAN_STEP_PP = 0.5e-6      # burst whose mean step the settling figure follows
NOISE_METHOD = ("front end from .noise of env - env_ref at the no-light operating point, 1 kHz to 10 GHz, "
                "correlated between strobes by its spectrum; comparator from its input pair's drain noise "
                "integrated over the integration phase, new at each strobe")


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise blocks.BlockRunError(f"not set: {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))


# BLOCK RUNS
def run_frontend(folder, header, netlist):
    spectrum = folder / "frontend_noise.dat"
    log = blocks.simulate("frontend", blocks.frontend_deck(header, netlist, spectrum), folder)
    values = blocks.read_prints(log, ["vt_op", "margin_op", "env_ref_op", "held_error", "zt_100k", "couple_1meg",
                                      "zt_10meg", "couple_10meg", "env_noise", "tia_noise"])
    if abs(values["held_error"]) > 1e-4:
        raise blocks.BlockRunError(f"frontend: cmc_sc off its held level by {values['held_error'] * 1e3:.3f} mV")
    noise = blocks.read_table(spectrum, ["onoise_spectrum"], minimum_rows=20)
    values["frequency"], values["density"] = noise["frequency"], noise["onoise_spectrum"] ** 2
    return values


def run_law(folder, header, netlist):
    data = folder / "law.dat"
    blocks.simulate("law", blocks.law_deck(header, netlist, data), folder)
    names = ["v(outp)", "v(outn)", "v(xrect.cp)", "v(xrect.cn)", "v(xrect.sig_op)", "v(xrect.sig_on)",
             "v(xrect.ref_op)", "v(xrect.ref_on)", "v(xrect.sig_s)", "v(xrect.ref_s)", "v(env)", "v(vthp)", "v(vthn)"]
    return blocks.law_points(blocks.read_table(data, names, minimum_rows=100))


def run_comparator(folder, header, netlist, common_mode, vdda):
    names = ["v(strobe)", "v(q)", "v(xcmp.outp)", "v(xcmp.outn)",
             "@n.xcmp.xm1.nsg13_lv_pmos[gm]", "@n.xcmp.xm2.nsg13_lv_pmos[gm]"]
    coarse = folder / "comparator_coarse.dat"
    blocks.simulate("comparator_coarse", blocks.comparator_deck(header, netlist, coarse, common_mode, blocks.COARSE_RAMP), folder)
    strobes = blocks.comparator_decisions(blocks.read_table(coarse, names, minimum_rows=100), vdda, blocks.COARSE_RAMP)
    _, below, above = blocks.decision_change(strobes)

    step = (blocks.COARSE_RAMP[1] - blocks.COARSE_RAMP[0]) / blocks.COARSE_RAMP[2]
    ramp = (below - step, above + step, blocks.FINE_STROBES)
    fine = folder / "comparator_fine.dat"
    blocks.simulate("comparator_fine", blocks.comparator_deck(header, netlist, fine, common_mode, ramp), folder)
    strobes = blocks.comparator_decisions(blocks.read_table(fine, names, minimum_rows=100), vdda, ramp)
    offset, _, _ = blocks.decision_change(strobes)
    return {
        "offset": offset,
        "gm_time": float(np.mean([strobe["gm_time"] for strobe in strobes])),
        "integration": float(np.mean([strobe["integration"] for strobe in strobes])),
    }


# MODEL
def evaluate(frontend, law_run, comparator, temperature):
    """Figures and parameters of the model from the three block runs' results."""
    z_t = frontend["zt_10meg"]
    couple = float(np.mean(np.array(law_run["coupled"]) / np.array(law_run["pins"])))
    tau_couple = eq.highpass_tau(1e6, frontend["couple_1meg"], 10e6, frontend["couple_10meg"])

    limit, scale, tone_gain = fit_preamp(law_run["coupled"], law_run["preamp"], law_run["vt"], law_run["x_ref"])
    law, law_error = fit_soft_max(law_run["coupled"], law_run["rise"], limit, scale, tone_gain)

    # V_T and the chains' no-tone levels come from the one law run, so that under mismatch they are
    # one draw; chain_offset is what the law leaves of the measured no-tone margin
    v_t = law_run["vt"]
    chain_offset = (law_run["ref_s0"] - law_run["sig_s0"]) - eq.reference_envelope(v_t, law)

    amplitude = eq.threshold_amplitude(law, v_t, chain_offset, comparator["offset"])
    threshold = eq.threshold_current(amplitude, z_t, couple)

    # NO-LIGHT MARGIN AND NOISE
    sigma_comparator = eq.comparator_noise(comparator["gm_time"], temperature)
    sigma_front = frontend["env_noise"]
    correlation = eq.noise_correlation(frontend["frequency"], frontend["density"], blocks.STROBE_S)
    sigma_preamp = law.tone_gain * law.dc_gain * couple * z_t * frontend["tia_noise"]
    rectified = eq.rectified_noise(sigma_preamp, law)
    no_light = float(eq.margin(0.0, law, v_t, chain_offset)[0]) + rectified
    distance = comparator["offset"] - no_light
    per_strobe = eq.detection_probability(distance, math.hypot(sigma_front, sigma_comparator))
    pair = eq.pair_probability(distance, sigma_front, max(0.0, correlation), sigma_comparator)

    # SETTLING
    # a burst of i_pp has a mean of i_pp / 2, which the TIA passes at its low-frequency transimpedance
    couple_inf = frontend["couple_10meg"] / eq.highpass_gain(10e6, tau_couple, 1.0)
    step = eq.tia_tone(MEAN_STEP_PP, frontend["zt_100k"]) * couple_inf
    tone = eq.tia_tone(MEAN_STEP_PP, z_t) * couple
    mean_step = eq.mean_step_envelope(step, tone, tau_couple, law_run["tau_filter"], law)

    return {
        "threshold_ua_pp": threshold * 1e6,
        "false_wakes_ppm": max(0.0, pair * 1e6),
        "threshold_amplitude_mv": amplitude * 1e3,
        "zt_10meg_kohm": z_t / 1e3,
        "zt_100k_kohm": frontend["zt_100k"] / 1e3,
        "couple_gain": couple,
        "tau_couple_ns": tau_couple * 1e9,
        "tau_filter_ns": law_run["tau_filter"] * 1e9,
        "vt_mv": v_t * 1e3,
        "vt_op_mv": frontend["vt_op"] * 1e3,
        "preamp_dc_gain": law.dc_gain,
        "preamp_tone_gain": law.tone_gain,
        "preamp_limit_mv": law.limit * 1e3,
        "preamp_scale_mv": law.scale * 1e3,
        "law_width_mv": law.width * 1e3,
        "law_follower_gain": law.follower_gain,
        "law_error_mv": law_error * 1e3,
        "chain_offset_mv": chain_offset * 1e3,
        "margin_mv": no_light * 1e3,
        "margin_op_mv": frontend["margin_op"] * 1e3,
        "cmp_offset_mv": comparator["offset"] * 1e3,
        "cmp_integration_ps": comparator["integration"] * 1e12,
        "cmp_gm_time_ff": comparator["gm_time"] * 1e15,
        "cmp_noise_mv": sigma_comparator * 1e3,
        "tia_noise_na": frontend["tia_noise"] * 1e9,
        "env_noise_mv": sigma_front * 1e3,
        "env_noise_correlation": correlation,
        "rectified_noise_uv": rectified * 1e6,
        "margin_sigma": distance / math.hypot(sigma_front, sigma_comparator),
        "detections_ppm": per_strobe * 1e6,
        "mean_step_0u5_mv": mean_step * 1e3,
        "code": NOMINAL_CODE,
    }


def run(workdir):
    """Runs the model's block runs in workdir with the SIGNOFF_* environment and returns every figure and parameter."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist, temperature, vdda = environment()
    frontend = run_frontend(workdir, header, netlist)
    with ThreadPoolExecutor(max_workers=2) as pool:
        law_future = pool.submit(run_law, workdir, header, netlist)
        comparator_future = pool.submit(run_comparator, workdir, header, netlist, frontend["env_ref_op"], vdda)
        law_run, comparator = law_future.result(), comparator_future.result()
    return evaluate(frontend, law_run, comparator, temperature)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("model: SIGNOFF_DIR is not set; run it through signoff (make model)")
    try:
        figures = run(Path(os.environ["SIGNOFF_DIR"]))
    except (blocks.BlockRunError, ValueError) as error:
        sys.exit(f"model: {error}")
    print(f"noise method: {NOISE_METHOD}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
