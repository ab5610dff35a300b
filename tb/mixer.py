# Mixer model
import numpy as np

import benchlib
import measure

# Noise tones from f0/2 to 3 f0/2, far wider than the filter's passband (f0/Q, about 1 MHz),
# at a spacing whose 80 us period outlasts every run (56 us at most).
NOISE_SPAN = 0.5
NOISE_SPACING = 12.5e3

# held-sample interval, ten samples a cycle at f0
HELD_STEP = 5e-9

# .noise and .ac sweep: points, lowest and highest frequency
SWEEP = (401, 10e6, 30e6)


def noise_and_gain(run, f_code, q_code, tag="noise", sweep=SWEEP):
    """Output noise density of the filter slice and its differential gain, from .noise and .ac."""
    points, f_low, f_high = sweep
    control = "\n".join([
        f"noise v(outp,outn) Vsp lin {points} {f_low:g} {f_high:g}",
        "setplot noise1",
        f"wrdata {tag}_out.txt onoise_spectrum",
        "setplot const",
        f"ac lin {points} {f_low:g} {f_high:g}",
        "let h = v(outp) - v(outn)",
        f"wrdata {tag}_gain.txt h"])
    run.ngspice(tag, benchlib.slice_deck(run, f_code, q_code, benchlib.AC_STIMULUS, control))
    noise = np.loadtxt(run.folder / f"{tag}_out.txt")
    gain = np.loadtxt(run.folder / f"{tag}_gain.txt")
    if noise.ndim != 2 or gain.ndim != 2 or noise.shape[0] != gain.shape[0]:
        raise benchlib.BenchError("noise or gain record is garbled")
    density = noise[:, 1]
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise benchlib.BenchError("output noise density holds nan, zero or negative values")
    return noise[:, 0], density, np.hypot(gain[:, 1], gain[:, 2])


def input_noise(run, f_code, q_code, f0, q, sweep=SWEEP):
    """Differential source noise that gives the slice's own output noise at f0."""
    freq, density, gain = noise_and_gain(run, f_code, q_code, sweep=sweep)
    k = int(np.argmin(np.abs(freq - f0)))
    referred = density[k] / gain[k]
    output_rms = measure.integrated_noise(freq, density, f0 - f0 / q, f0 + f0 / q)
    benchlib.progress(f"noise: output {output_rms * 1e3:.3f} mV rms across f0 +/- f0/Q, "
                      f"input-referred {referred * 1e9:.1f} nV/rtHz (estimate from .noise)")
    return dict(density=referred, output_rms=output_rms, gain=gain[k], f0=f0, seed=run.seed)


def noise_gate(since=None, until=None):
    """B-source factor that passes the noise from since until until (either may be open)."""
    if since is None and until is None:
        return "1"
    if since is None:
        return f"(time < {until:g} ? 1 : 0)"
    if until is None:
        return f"(time >= {since:g} ? 1 : 0)"
    if until <= since:
        raise ValueError(f"noise gate closes at {until:g} s, before it opens at {since:g} s")
    return f"(time >= {since:g} && time < {until:g} ? 1 : 0)"


def noise_sources(noise, until=None, since=None):
    """Gaussian noise on each side, half the differential power each, seeded by the run."""
    # Each side is a sum of equal tones with random phases, driven as current sources into
    # 1 ohm. Held samples (trrandom) are avoided because every sample is a breakpoint, and
    # ngspice cuts its step at each. The density is the .noise estimate at f0, held flat
    # across the span, so the transient noise is an estimate as well.
    f0 = noise["f0"]
    half = int(round(NOISE_SPAN * f0 / NOISE_SPACING))
    frequencies = f0 + NOISE_SPACING * np.arange(-half, half + 1)

    # tone power a side, density^2 / 2 over one spacing
    amplitude = noise["density"] * np.sqrt(NOISE_SPACING)
    generator = np.random.default_rng(noise.get("seed", 1))
    gate = noise_gate(since, until)
    lines = []
    for side in ("p", "n"):
        lines.append(f"Rraw{side} raw{side} 0 1")
        phases = generator.uniform(0, 360, frequencies.size)
        for index, (frequency, phase) in enumerate(zip(frequencies, phases)):
            lines.append(f"Iraw{side}{index} 0 raw{side} "
                         f"sin(0 {amplitude:.6g} {frequency:.10g} 0 0 {phase:.4f})")
    lines.append(f"Bnp srcp noisep v = v(rawp) * {gate}")
    lines.append(f"Bnn srcn noisen v = v(rawn) * {gate}")
    return "\n".join(lines)


def held_noise_sources(noise):
    """Seeded held samples on each side, for decks of a few nodes such as the channel model."""
    # In a transistor deck every held sample is a breakpoint that costs a cut step, but a deck
    # of a few nodes spends far less on those steps than on a thousand tone sources. The held
    # samples' density, sigma^2 2 Ts sinc^2(f Ts), is set to the .noise estimate at f0.
    sigma = (noise["density"] / np.sqrt(2) / np.sqrt(2 * HELD_STEP)
             / np.sinc(noise["f0"] * HELD_STEP))
    return "\n".join([
        f"Vrawp rawp 0 trrandom(2 {HELD_STEP:g} 0 {sigma:g} 0)",
        f"Vrawn rawn 0 trrandom(2 {HELD_STEP:g} 0 {sigma:g} 0)",
        "Bnp srcp noisep v = v(rawp)",
        "Bnn srcn noisen v = v(rawn)"])


def step_sources(at, differential, noise, noise_until=None, noise_since=None):
    """A differential step into the mixer impedance, with the noise in series."""
    half = differential / 2
    return "\n".join([
        noise_sources(noise, noise_until, noise_since),
        f"Vsp noisep 0 pwl(0 0 {at:g} 0 {at + 1e-9:g} {half:g})",
        f"Vsn noisen 0 pwl(0 0 {at:g} 0 {at + 1e-9:g} {-half:g})"])


def ook_sources(pattern, start, bit_time, amplitude, frequency, noise):
    """On-off keyed carrier with 20 ns ramps, differential amplitude given peak."""
    points = [(0.0, 0.0)]
    for index, bit in enumerate(pattern):
        begin = start + index * bit_time
        level = float(bit)
        if points[-1][1] != level:
            points.append((begin, points[-1][1]))
            points.append((begin + 20e-9, level))
    end = start + len(pattern) * bit_time
    points.append((end + 1e-6, points[-1][1]))
    pwl = " ".join(f"{t:g} {v:g}" for t, v in points)
    half = amplitude / 2
    return "\n".join([
        noise_sources(noise),
        f"Bsp noisep 0 v = {half:g} * v(envelope) * sin(6.283185307 * {frequency:g} * time)",
        f"Bsn noisen 0 v = {-half:g} * v(envelope) * sin(6.283185307 * {frequency:g} * time)",
        f"Venv envelope 0 pwl({pwl})"])
