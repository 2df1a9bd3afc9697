import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
PHASES = (np.arange(512) + 0.5) * 2 * np.pi / 512     # one tone period, midpoint rule


# TIA AND COUPLING
def tia_tone(i_pp, z_t):
    """Differential peak voltage at the TIA output for a tone of i_pp peak to peak."""
    # resistive-feedback TIA: v = |Z_T(f)| i, with a tone's peak half its p-p
    return z_t * i_pp / 2


def highpass_gain(frequency, tau, gain_inf):
    """Magnitude of a one-pole high-pass, the coupling capacitor into its bias resistors."""
    # H(s) = H_inf s tau / (1 + s tau); H_inf is the divider of the coupling and gate capacitance
    wt = 2 * np.pi * frequency * tau
    return gain_inf * wt / np.sqrt(1 + wt ** 2)


def highpass_tau(f_low, gain_low, f_high, gain_high):
    """Time constant of a one-pole high-pass from its magnitude at two frequencies."""
    # |H1|^2 / |H2|^2 = w1^2 (1 + w2^2 tau^2) / (w2^2 (1 + w1^2 tau^2)), solved for tau
    ratio = (gain_low / gain_high) ** 2
    w1, w2 = 2 * np.pi * f_low, 2 * np.pi * f_high
    numerator = w1 ** 2 - ratio * w2 ** 2
    denominator = w1 ** 2 * w2 ** 2 * (ratio - 1)
    if not (0 < gain_low < gain_high) or numerator / denominator <= 0:
        raise ValueError(f"no one-pole high-pass has gains {gain_low:g} at {f_low:g} Hz and {gain_high:g} at {f_high:g} Hz")
    return math.sqrt(numerator / denominator)


# DETECTOR LAW
@dataclass(frozen=True)
class Law:
    limit: float           # preamp output limit X (V, differential)
    scale: float           # preamp input scale V_p (V): x = X tanh(v / V_p)
    tone_gain: float       # preamp response at the tone against DC, h
    width: float           # soft-maximum width U (V)
    follower_gain: float   # detector follower gain k

    @property
    def dc_gain(self):
        return self.limit / self.scale


def preamp(v, law):
    """Differential output of the preamp for a differential input v."""
    # weak-inversion differential pair: I1 - I2 = I_tail tanh(v / (2 n UT)), into the load resistors
    return law.limit * np.tanh(np.asarray(v) / law.scale)


def soft_max(x, law):
    """Rise of the detector pair's common source above its zero-input level for a differential input x."""
    # two followers on one tail in weak inversion: s = U ln(exp(x/2U) + exp(-x/2U)) - U ln 2,
    # scaled by the followers' gain k (body effect)
    y = np.abs(np.asarray(x, dtype=float)) / (2 * law.width)
    return law.follower_gain * law.width * (y + np.log1p(np.exp(-2 * y)) - math.log(2))


def tone_envelope(amplitude, law):
    """Filtered detector output above its zero-signal level for a tone of peak amplitude at the coupled nodes."""
    # the RC filter passes the tone period's mean of s(t)
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    x = law.tone_gain * preamp(np.outer(amplitude, np.sin(PHASES)), law)
    return np.mean(soft_max(x, law), axis=1)


def reference_envelope(v_t, law):
    """Replica detector output above the same zero-signal level for the DC threshold V_T."""
    return float(soft_max(preamp(v_t, law), law))


def tone_fundamental(amplitude, law):
    """Peak of the preamp output's tone component for a tone of peak amplitude at its input."""
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    x = law.tone_gain * preamp(np.outer(amplitude, np.sin(PHASES)), law)
    return 2 * np.mean(x * np.sin(PHASES), axis=1)


def margin(amplitude, law, v_t, chain_offset):
    """env - env_ref for a tone of peak amplitude at the coupled nodes."""
    # signal chain against replica; chain_offset is what the law leaves of the measured no-tone margin
    return tone_envelope(amplitude, law) - reference_envelope(v_t, law) - chain_offset


def threshold_amplitude(law, v_t, chain_offset, comparator_offset):
    """Tone amplitude at the coupled nodes at which env - env_ref reaches the comparator's offset."""
    target = reference_envelope(v_t, law) + chain_offset + comparator_offset
    if target <= 0:
        raise ValueError("the threshold lies at or below zero amplitude")
    low, high = 0.0, 2 * v_t
    while tone_envelope(high, law)[0] < target:
        high *= 2
        if high > 10.0:
            raise ValueError("no tone amplitude reaches the threshold")
    for _ in range(60):
        middle = (low + high) / 2
        if tone_envelope(middle, law)[0] < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def threshold_current(amplitude, z_t, couple_gain):
    """Photocurrent p-p whose tone reaches the coupled nodes with the given peak amplitude."""
    return 2 * amplitude / (z_t * couple_gain)


# SETTLING
def lowpass(signal, time, tau, start):
    """First-order RC filter of a sampled signal from the output level start (exact for piecewise-linear input)."""
    out = np.empty_like(signal)
    out[0] = start
    for k in range(1, len(signal)):
        decay = math.exp(-(time[k] - time[k - 1]) / tau)
        out[k] = signal[k] + (out[k - 1] - signal[k - 1]) * decay + (signal[k] - signal[k - 1]) * tau / (time[k] - time[k - 1]) * (decay - 1)
    return out


def mean_step_envelope(step, amplitude, tau_couple, tau_filter, law, duration=1.5e-6, points=1500):
    """Peak rise of env above its settled level with a tone, when the tone's mean step reaches the coupled nodes."""
    # the step leaves the coupling as step exp(-t / tau_c) under the tone, the pair rectifies the sum
    # and the filter averages it; the preamp's tone response is applied to the sum
    time = np.linspace(0, duration, points)
    coupled = step * np.exp(-time / tau_couple)
    tone = amplitude * np.sin(PHASES)
    x = law.tone_gain * preamp(coupled[:, None] + tone[None, :], law)
    rectified = np.mean(soft_max(x, law), axis=1)
    settled = float(tone_envelope(amplitude, law)[0])
    return float(np.max(lowpass(rectified, time, tau_filter, settled))) - settled


# NOISE
def comparator_noise(gm_time, temperature_c, gamma=2 / 3):
    """Input-referred rms noise of a StrongARM latch from its input pair's gm integrated over the integration phase."""
    # white drain noise 4kT gamma gm of each device integrated on the output nodes against the
    # signal charge v (gm1 + gm2) / 2 dt: sigma^2 = 8 kT gamma / integral (gm1 + gm2) dt
    kt = BOLTZMANN * (temperature_c + 273.15)
    return math.sqrt(8 * kt * gamma / gm_time)


def rectified_noise(sigma_x, law):
    """Mean rise of env from Gaussian noise of rms sigma_x at the preamp output with no tone."""
    # the pair's square law near zero input turns differential noise into a DC rise, x^2 k / (8 U) for small x
    nodes, weights = np.polynomial.hermite_e.hermegauss(40)
    return float(np.sum(weights * soft_max(sigma_x * nodes, law)) / math.sqrt(2 * math.pi))


def noise_correlation(frequency, density, lag):
    """Correlation of a noise at two instants lag apart, from its one-sided spectral density (V^2/Hz)."""
    # Wiener-Khinchin: R(lag) = integral S(f) cos(2 pi f lag) df
    frequency, density = np.asarray(frequency), np.asarray(density)
    total = np.trapezoid(density, frequency)
    if not total > 0:
        raise ValueError("the noise spectrum has no power")
    return float(np.trapezoid(density * np.cos(2 * np.pi * frequency * lag), frequency) / total)


def detection_probability(distance, sigma):
    """Probability that one strobe detects when env - env_ref lies distance below the comparator's offset."""
    if sigma == 0:
        return float(distance < 0)
    return 0.5 * math.erfc(distance / (sigma * math.sqrt(2)))


def pair_probability(distance, sigma_front, correlation, sigma_comparator, points=4001):
    """Probability that two consecutive strobes both detect with no light."""
    # front-end noise shared with correlation rho, comparator noise new at each strobe:
    # P = integral phi(z) Q((d - sigma_f sqrt(rho) z) / s)^2 dz, s^2 = sigma_f^2 (1 - rho) + sigma_c^2
    if not 0 <= correlation <= 1:
        raise ValueError(f"correlation {correlation:g} lies outside 0 to 1")
    shared = sigma_front * math.sqrt(correlation)
    own = math.sqrt(sigma_front ** 2 * (1 - correlation) + sigma_comparator ** 2)
    # the grid is refined where the strobe probability turns over, which is a step when s is zero
    z = np.linspace(-40, 40, points)
    if shared > 0:
        turn = distance / shared
        z = np.union1d(z, turn + np.linspace(-1, 1, points) * max(10 * own / shared, 1e-9))
    density = np.exp(-z ** 2 / 2) / math.sqrt(2 * math.pi)
    single = np.array([detection_probability(distance - shared * value, own) for value in z])
    return float(np.trapezoid(density * single ** 2, z))
