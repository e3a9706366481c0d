"""Behavioural model of the chain: block fits at this corner, then the model's two-tone and gain against the transistors."""

import math
import os
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

from anise import linearity, ngspice, rf, waves
from anise.errors import MeasurementError
from anise.report import emit

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
OSDI = ROOT / "build" / "model" / "frontend.osdi"
SOURCE = 100.0
FOUR_OVER_PI = 4 / math.pi

# windows: whole periods of every tone and product in each
LNA_TONES = (2.46e9, 2.48e9)
LNA_START, LNA_WINDOW = 15e-9, 50e-9
MIXER_TONES = (2.480e9, 2.490e9)
LO = 2.45e9
MIXER_START, MIXER_WINDOW = 50e-9, 100e-9
MODEL_START, MODEL_WINDOW = 50e-9, 1e-6
GAIN_START = 150e-9

LNA_LEVELS = ("-44", "-38")
MIXER_LEVELS = ("4m", "8m", "-8m")
MODEL_LEVELS = ("-50", "-44")


def prepare(factor=1):
    # decks as written, or with their tolerances divided by factor
    for deck in (ROOT / "benches" / "model").glob("*.sp"):
        text = deck.read_text()
        try:
            ngspice.tolerances(text)
        except MeasurementError as error:
            raise MeasurementError(f"{deck.name}: {error}") from None
        (RUN / deck.name).write_text(ngspice.tighten(text, factor) if factor != 1 else text)
    for name in ("spice/coil.spice", "spice/frontend.spice", "benches/ports.spice"):
        shutil.copy(ROOT / name, RUN / Path(name).name)
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        text = Path(os.environ[variable]).read_text()
        if not text.strip():
            raise MeasurementError(f"{variable} names an empty file")
        (RUN / name).write_text(text)
    ngspice.write_spiceinit(RUN, OSDI)


def read_ac(name, frequency):
    table = waves.read_table(RUN / name)
    return table, waves.point_at(table, frequency, 1e-3)


def phasors(table, signal, frequencies, start, window):
    time = table["time"]
    return [waves.phasor(time, signal, f, start, round(f * window)) for f in frequencies]


def two_tone_fit(files, drive, output, frequencies, start, window):
    """Signed input amplitude a tone and the output's cubic over the levels.

    frequencies holds the input tone, then the output's tones and products. A
    level whose tones are inverted reads as a negative amplitude.
    """
    amplitudes, lower, upper, low, high, reference = [], [], [], [], [], None
    for name in files:
        table = waves.read_table(RUN / name)
        (tone,) = phasors(table, drive(table), frequencies[:1], start, window)
        outputs = phasors(table, output(table), frequencies[1:], start, window)
        reference = tone if reference is None else reference
        amplitudes.append(math.copysign(abs(tone), (tone / reference).real))
        for collected, value in zip((lower, upper, low, high), outputs):
            collected.append(value)
    gain, a3, cosine = linearity.cubic_from_two_tone(amplitudes, lower, upper, low, high)
    return np.array(amplitudes), gain, a3, cosine


def least_product(amplitudes, a3):
    """Third-order product of y = a1 x + a3 x^3 at the fit's smallest tone amplitude."""
    return 0.75 * abs(a3) * float(np.min(np.abs(amplitudes))) ** 3


def difference(table, positive, negative):
    return table[positive] - table[negative]


def fit_lna():
    files = [f"lna_tones_{level}" for level in LNA_LEVELS]
    f1, f2 = LNA_TONES
    amplitudes, gain, a3, cosine = two_tone_fit(
        files,
        lambda table: difference(table, "v(rf_p)", "v(rf_n)"),
        lambda table: difference(table, "v(lna_p)", "v(lna_n)"),
        [f1, f1, f2, 2 * f1 - f2, 2 * f2 - f1], LNA_START, LNA_WINDOW)

    # source to pins at the lowest level sets the model's input resistance
    table = waves.read_table(RUN / files[0])
    (pins,) = phasors(table, difference(table, "v(rf_p)", "v(rf_n)"), [f1], LNA_START, LNA_WINDOW)
    (source,) = phasors(table, difference(table, "v(rf_src_p)", "v(rf_src_n)"), [f1], LNA_START, LNA_WINDOW)
    ratio = abs(pins / source)

    # the current probe pulls out of out_p, so the impedance is -V
    table, index = read_ac("lna_zout.txt", f1)
    impedance = -complex(table["zr"][index], table["zi"][index])
    resistance, _, pole = linearity.pole_from_impedance(f1, impedance)
    return dict(gain=gain, a3=a3, cosine=cosine, ratio=ratio, resistance=resistance, pole=pole,
                product=least_product(amplitudes, a3))


def fit_mixer():
    files = [f"mixer_tones_{level}" for level in MIXER_LEVELS]
    f1, f2 = MIXER_TONES
    intermediate = [abs(f - LO) for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1)]
    amplitudes, gain, a3, cosine = two_tone_fit(
        files,
        lambda table: difference(table, "v(in_p)", "v(in_n)"),
        lambda table: difference(table, "v(mix_p)", "v(mix_n)"),
        [f1] + intermediate, MIXER_START, MIXER_WINDOW)

    # RF pair current a side from its coils, switch current as coil less bleeder
    switch = []
    for name in files:
        table = waves.read_table(RUN / name)
        time = table["time"]
        for side, probe in (("1", "i(vblp)"), ("2", "i(vbln)")):
            coil = waves.average(time, table[f"l.xlm{side}.l1#branch"], MIXER_START, MIXER_START + MIXER_WINDOW)
            bleeder = -waves.average(time, table[probe], MIXER_START, MIXER_START + MIXER_WINDOW)
            switch.append(coil - bleeder)
    table = waves.read_table(RUN / files[0])
    current = (table["l.xlm1.l1#branch"] - table["l.xlm2.l1#branch"]) / 2
    drive = difference(table, "v(in_p)", "v(in_n)")
    (current,) = phasors(table, current, [f1], MIXER_START, MIXER_WINDOW)
    (drive,) = phasors(table, drive, [f1], MIXER_START, MIXER_WINDOW)
    transconductance = abs(current) / abs(drive)

    # output impedance and the follower's gain at the IF; the loads carry the
    # fitted tone's current at 30 MHz, so the gain at 10 MHz follows their impedance
    table, index = read_ac("mixer_ac.txt", 10e6)
    impedance = -complex(table["zr"][index], table["zi"][index])
    resistance, _, pole = linearity.pole_from_impedance(10e6, impedance)
    follower = abs(complex(table["fr"][index], table["fi"][index]))
    table, tone = read_ac("mixer_ac.txt", intermediate[0])
    scale = abs(impedance) / abs(complex(table["zr"][tone], table["zi"][tone]))
    return dict(gain=gain * scale, a3=a3 * scale, cosine=cosine, transconductance=transconductance, switch=min(switch),
                resistance=resistance, impedance=abs(impedance), pole=pole, follower=follower,
                top=float(np.max(abs(amplitudes))), product=least_product(amplitudes, a3))


def write_parameters(lna, mixer):
    # the model's cubic sits ahead of its pole, so both are scaled up by it
    lift = abs(1 + 1j * LNA_TONES[0] / lna["pole"])
    rin = SOURCE * lna["ratio"] / (1 - lna["ratio"])
    eta = mixer["gain"] / (FOUR_OVER_PI * mixer["transconductance"] * mixer["impedance"] / 2)
    gm3 = mixer["transconductance"] * mixer["a3"] / mixer["gain"]
    lines = [
        f"* model parameters at {os.environ['SIGNOFF_CORNER']}, written by benches/model.py",
        ".model lna_model anise_lna",
        ".model mixer_model anise_mixer",
        ".model follower_model anise_follower",
        f".param lna_rin={rin:.6g} lna_a1={lna['gain'] * lift:.6g} lna_a3={lna['a3'] * lift:.6g}"
        f" lna_rout={lna['resistance'] / 2:.6g} lna_pole={lna['pole']:.6g}",
        f".param mixer_gm1={mixer['transconductance']:.6g} mixer_gm3={gm3:.6g} mixer_isw={mixer['switch']:.6g}"
        f" mixer_eta={eta:.6g} mixer_rload={mixer['resistance'] / 2:.6g} mixer_pole={mixer['pole']:.6g}",
        f".param follower_gain={mixer['follower']:.6g}",
    ]
    (RUN / "parameters.spice").write_text("\n".join(lines) + "\n")
    return rin, eta


def chain_gain(name):
    table = waves.read_table(RUN / name)
    time = table["time"]
    pins = waves.phasor(time, difference(table, "v(rf_p)", "v(rf_n)"), 2.46e9, GAIN_START, 246)
    output = waves.phasor(time, difference(table, "v(if_p)", "v(if_n)"), 10e6, GAIN_START, 1)
    return rf.db20(abs(output) / abs(pins))


def model_intercept():
    """The least intercept of both products at both levels, the IM3 slope between the levels and the least product."""
    intercepts, slopes, products, previous = [], [], [], None
    for level in MODEL_LEVELS:
        tones = linearity.chain_tones(waves.read_table(RUN / f"model_tones_{level}"), MODEL_START, MODEL_WINDOW)
        p_in = tones["p_in_dbm"]
        fundamental = rf.db20((abs(tones["lower"]) + abs(tones["upper"])) / 2)
        product = rf.db20(math.sqrt(abs(tones["low"]) * abs(tones["high"])))
        intercepts += [rf.iip3_dbm(p_in, fundamental, rf.db20(abs(tones[side]))) for side in ("low", "high")]
        products += [abs(tones[side]) for side in ("low", "high")]
        if previous is not None:
            slopes.append((product - previous[1]) / (p_in - previous[0]))
        previous = (p_in, product)
    # IM3 grows faster than 3 dB per dB once the peaks near the switch current
    return rf.worst(intercepts, "min")[0], slopes[0], min(products)


def main(factor=1):
    prepare(factor)
    ngspice.run(RUN, "lna.sp", ["lna_zout.txt"] + [f"lna_tones_{level}" for level in LNA_LEVELS])
    ngspice.run(RUN, "mixer.sp", ["mixer_ac.txt"] + [f"mixer_tones_{level}" for level in MIXER_LEVELS])
    lna = fit_lna()
    mixer = fit_mixer()

    # the fit must stay 6 dB under the one-tone cutoff with both tones at their peak
    cutoff = mixer["switch"] / mixer["transconductance"]
    if 2 * mixer["top"] > cutoff / 2:
        raise MeasurementError(f"the mixer's fit reaches {2 * mixer['top'] * 1e3:.1f} mV against a cutoff of {cutoff * 1e3:.1f} mV")

    rin, eta = write_parameters(lna, mixer)
    ngspice.run(RUN, "gain.sp", ["model_gain.txt"])
    ngspice.run(RUN, "twotone.sp", [f"model_tones_{level}" for level in MODEL_LEVELS])
    ngspice.run(RUN, "chain.sp", ["chain_gain.txt"])

    # blocks referred to the pins, as if matched to 100 ohm
    lna_iip3 = linearity.matched_dbm(linearity.intercept_amplitude(lna["gain"], lna["a3"]))
    mixer_iip3 = linearity.matched_dbm(linearity.intercept_amplitude(mixer["gain"], mixer["a3"]) / lna["gain"])
    cascade = rf.cascade_iip3_dbm([lna_iip3, mixer_iip3])
    mismatch = rf.db20(2 * lna["ratio"])
    emit("lna_gain_db", rf.db20(lna["gain"]))
    emit("lna_iip3_pins_dbm", lna_iip3)
    emit("lna_im3_cosine", lna["cosine"])
    emit("mixer_gain_db", rf.db20(mixer["gain"]))
    emit("mixer_im3_cosine", mixer["cosine"])
    emit("mixer_iip3_pins_dbm", mixer_iip3)
    emit("cascade_iip3_pins_dbm", cascade)
    emit("cascade_iip3_dbm", cascade - mismatch)
    emit("switch_current_min_ma", mixer["switch"] * 1e3)
    emit("cutoff_pins_dbm", linearity.matched_dbm(cutoff / lna["gain"]))
    emit("rf_pair_gm_ms", mixer["transconductance"] * 1e3)
    emit("commutation_share", eta)
    emit("follower_gain_db", rf.db20(mixer["follower"]))
    emit("input_resistance_ohm", rin)
    emit("lna_im3_uv", lna["product"] * 1e6)
    emit("mixer_im3_uv", mixer["product"] * 1e6)

    iip3, slope, product = model_intercept()
    model = chain_gain("model_gain.txt")
    transistors = chain_gain("chain_gain.txt")
    emit("im3_slope", slope)
    emit("model_im3_uv", product * 1e6)
    emit("iip3_dbm", iip3)
    emit("model_gain_db", model)
    emit("chain_gain_db", transistors)
    emit("gain_error_db", abs(model - transistors))

    # ngspice runs as a child, so its time is the children's
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_time_s", usage.ru_utime + usage.ru_stime)


def arguments(words):
    """The tightening factor of `--tighten N`; none runs the decks as they are."""
    if not words:
        return 1
    if len(words) != 2 or words[0] != "--tighten":
        raise MeasurementError("usage: model.py [--tighten N]")
    try:
        return float(words[1])
    except ValueError:
        raise MeasurementError(f"--tighten {words[1]} is not a number") from None


if __name__ == "__main__":
    try:
        main(arguments(sys.argv[1:]))
    except (MeasurementError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
