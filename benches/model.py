#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "model")]
import jacl_model
import trim
from jacl import measure, provenance

FREQUENCY = jacl_model.TARGET            # frequency of the .ac points and of the core drive
ARRAY_CONTROLS = np.round(np.arange(-0.3, 2.101, 0.05), 3)
COMPARE_CONTROLS = (0.4, 0.9, 1.4)
DRIVES = (0.5, 0.85, 1.2)                # V peak differential at the sources
SOURCE_OHMS = 25                         # each side of the core drive
DRIVE_STOP = 15e-9
DRIVE_CYCLES = 10                        # whole periods at the end of the drive run
DRIVE_STEP = 1e-12
WORKERS = 4
NOISE_OFFSETS = (1e4, 1e7)               # Hz
TAIL_STEP = 0.2e-3                       # A added into the tail node for the AM-to-FM gain
CORE_TAIL = "xcore.tail"                 # the tail node in the block decks
TAIL_NODE = f"xdut.{CORE_TAIL}"          # and in the whole-circuit decks


def includes():
    return (f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n"
            f".include {ROOT}/circuit/jacl_wires.spice\n")


def supply(vdd):
    """Supply, EN and TEST held low, each through 1 kohm as in the whole circuit's fixture."""
    return f"""Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vtest test_drive 0 0
Rtest test_drive test 1k"""


def run(name, text):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(trim.SPICEINIT)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=1800)
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice failed in {folder}, see run.log")
    return folder


# VARACTOR ARRAY ON THE LADDER
def array_deck(vdd):
    sweep = []
    for level in ARRAY_CONTROLS:
        sweep.append(f"""alter vctrl dc = {level}
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let y = -i(vtp)
let yr = real(y)
let yi = imag(y)
let k1 = v(xvar.gp1) / v(tp)
let k2 = v(xvar.gp2) / v(tp)
let k3 = v(xvar.gp3) / v(tp)
let k1r = real(k1)
let k1i = imag(k1)
let k2r = real(k2)
let k2i = imag(k2)
let k3r = real(k3)
let k3i = imag(k3)
echo "{level} $&yr $&yi $&k1r $&k1i $&k2r $&k2i $&k3r $&k3i" >> array.txt""")
    body = "\n".join(sweep)
    return f"""JACL model: varactor array on the ladder's taps, differential admittance by control
{includes()}
{supply(vdd)}
XLAD vdd 0 en vctrl vci vb1 vb2 vb3 jacl_ladder
Vctrl vctrl 0 0.9
XVAR tp tn vci vb1 vb2 vb3 0 jacl_varactor

* TANK SIDES
* The coupling caps block DC, so any tank common mode serves.
Vcm cm 0 0.9
Vtp tp cm dc 0 ac 0.5
Vtn tn cm dc 0 ac 0.5 180

.control
op
let tap1 = v(vb1)
let tap2 = v(vb2)
let tap3 = v(vb3)
echo "# frequency_hz {FREQUENCY:g}" > array.txt
echo "# taps_v $&tap1 $&tap2 $&tap3" >> array.txt
{body}
.endc
.end
"""


# BANK, BUFFER, PRESCALER INPUT, WIRES AND COIL
def rest_deck(vdd):
    sweep = []
    for code in jacl_model.CODES:
        levels = [vdd if code >> bit & 1 else 0 for bit in (2, 1, 0)]
        sweep.append(f"""alter vb2 dc = {levels[0]}
alter vb1 dc = {levels[1]}
alter vb0 dc = {levels[2]}
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let y = -i(vtp)
let yr = real(y)
let yi = imag(y)
echo "{code} $&yr $&yi" >> rest.txt""")
    body = "\n".join(sweep)
    return f"""JACL model: tank load of the bank by code, the buffer and the wiring, and the coil
{includes()}
{supply(vdd)}
XBIAS vdd 0 en itail gtail ibuf ipre jacl_bias
XBUF vdd 0 tp tn ibuf outp outn jacl_buffer
XPRE vdd 0 test ipre outp outn div jacl_prescaler
XWIRE tp tn outp outn 0 jacl_wires
Cop outp 0 50f
Con outn 0 50f
Cdiv div 0 5f

* TAIL DIODE
* The core itself is characterised on its own, so its tail mirror input sits on a tied-off copy.
XCORE vdd 0 itail gtail corecm corecm jacl_core
Vcore corecm 0 0.6

* BAND CODE
Vb2 b2_drive 0 0
Vb1 b1_drive 0 0
Vb0 b0_drive 0 0
Rb2 b2_drive b2 1k
Rb1 b1_drive b1 1k
Rb0 b0_drive b0 1k
XBANK tp tn b2 b1 b0 vdd 0 jacl_bank

* TANK SIDES
Vcm cm 0 0.9
Vtp tp cm dc 0 ac 0.5
Vtn tn cm dc 0 ac 0.5 180

* COIL
XCOIL coil 0 jacl_coil
Icoil 0 coil dc 0 ac 1

.control
op
echo "# frequency_hz {FREQUENCY:g}" > rest.txt
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let omega = 2 * pi * {FREQUENCY:g}
let coil_r = real(v(coil))
let coil_l = imag(v(coil)) / omega
echo "# coil_h_ohm $&coil_l $&coil_r" >> rest.txt
{body}
.endc
.end
"""


# CORE
def core_loads(vdd, tank_p, tank_n):
    """Bias, with the buffer and prescaler on its other outputs, and the core on tank_p, tank_n."""
    return f"""{supply(vdd)}
XBIAS vdd 0 en itail gtail ibuf ipre jacl_bias
XBUF vdd 0 bufcm bufcm ibuf outp outn jacl_buffer
Vbuf bufcm 0 0.9
XPRE vdd 0 test ipre outp outn div jacl_prescaler
Cop outp 0 50f
Con outn 0 50f
XCORE vdd 0 itail gtail {tank_p} {tank_n} jacl_core
"""


def core_deck(vdd, drive, shunt):
    period = 1 / FREQUENCY
    start = DRIVE_STOP - DRIVE_CYCLES * period
    return f"""JACL model: core driven at {drive} V peak differential
{includes()}
{core_loads(vdd, "corep", "coren")}
* TANK
* The coil and a capacitor for the rest of the tank give the core its harmonic load.
XCOIL tp tn jacl_coil
Cshunt tp tn {shunt:.6g}

* DRIVE
* The sources reach the tank through 25 ohm and a coupling cap each, which also loads the
* tank common mode at twice the frequency with about 12 ohm.
Vsp srcp 0 dc 0 sin(0 {drive / 2} {FREQUENCY:g} 0 0 0)
Vsn srcn 0 dc 0 sin(0 {drive / 2} {FREQUENCY:g} 0 0 180)
Rsp srcp dp {SOURCE_OHMS}
Rsn srcn dn {SOURCE_OHMS}
Ccp dp tp 20p
Ccn dn tn 20p
Vip tp corep 0
Vin tn coren 0

.save v(corep) v(coren) i(vip) i(vin)
.tran {DRIVE_STEP:g} {DRIVE_STOP:g} {start:g} {DRIVE_STEP:g}
.control
run
let vdiff = v(corep) - v(coren)
let idiff = (i(vip) - i(vin)) / 2
wrdata drive.txt vdiff idiff
.endc
.end
"""


def core_noise_deck(vdd):
    return f"""JACL model: noise current of the core at its enabled operating point
{includes()}
{core_loads(vdd, "tp", "tn")}
Lcm tp tn 10n
Itest tp tn dc 0 ac 1

.control
noise v(tp, tn) itest dec 20 1k {FREQUENCY:g}
setplot noise1
let density = inoise_spectrum
let points = length(frequency)
let carrier = density[points - 1]
wrdata core_noise.txt density
echo "carrier $&carrier" > carrier.txt
.endc
.end
"""


def fundamental(time, value, frequency):
    """Complex fundamental amplitude over whole periods on a uniform step."""
    phase = 2 * math.pi * frequency * time
    weight = np.gradient(time)
    span = weight.sum()
    return complex(2 * np.sum(value * np.cos(phase) * weight) / span,
                   -2 * np.sum(value * np.sin(phase) * weight) / span)


def core_point(folder):
    time, waves = measure.read_columns(folder / "drive.txt", ["vdiff", "idiff"])
    span = time[-1] - time[0]
    if abs(span * FREQUENCY - DRIVE_CYCLES) > 0.05:
        raise measure.MeasureError(f"{folder}: the drive window holds {span * FREQUENCY:.2f} periods")
    voltage = fundamental(time, waves["vdiff"], FREQUENCY)
    current = fundamental(time, waves["idiff"], FREQUENCY)
    admittance = current / voltage
    harmonics = [abs(fundamental(time, waves["vdiff"], order * FREQUENCY)) / abs(voltage)
                 for order in jacl_model.HARMONICS]
    return [abs(voltage), admittance.real, admittance.imag] + harmonics


def flicker_corner(frequency, density):
    """Highest frequency at which the noise power is twice its value at the carrier."""
    power = np.asarray(density) ** 2
    above = np.nonzero(power >= 2 * power[-1])[0]
    return float(frequency[above[-1]]) if len(above) else 0.0


# FREQUENCY NOISE OF THE TAPS AND GATE RESISTORS
NOISE_OUTPUTS = ("fm", "tap1", "tap2", "tap3", "rb")


def poly(name, output, terms):
    nodes = " ".join(f"{node} 0" for node, _ in terms)
    gains = " ".join(f"{gain:.6g}" for _, gain in terms)
    return f"{name} {output} 0 poly({len(terms)}) {nodes} 0 {gains}"


def noise_deck(vdd, control, slopes, taps):
    """Frequency noise over offset: each pair's Kvco weighs its mean gate voltage less its tap.
    fm sums every pair and keeps the taps' correlation, tap1 to tap3 weigh one tap alone, and rb
    weighs the gates of a second array whose taps are quiet sources at the ladder's DC."""
    terms, quiet = [], []
    for pair, slope in zip((1, 2, 3), slopes):
        terms += [(f"xvar.gp{pair}", slope / 2), (f"xvar.gn{pair}", slope / 2), (f"vb{pair}", -slope)]
        quiet += [(f"xquiet.gp{pair}", slope / 2), (f"xquiet.gn{pair}", slope / 2)]
    taps_alone = "\n".join(f"Etap{pair} tap{pair} 0 vb{pair} 0 {-slope:.6g}"
                           for pair, slope in zip((1, 2, 3), slopes))
    quiet_taps = "\n".join(f"Vquiet{pair} quiet{pair} 0 {tap:.6g}" for pair, tap in zip((1, 2, 3), taps))
    # Each noise analysis adds two plots, its spectrum first.
    analyses = "\n".join(f"""noise v({output}) vctrl dec 10 {NOISE_OFFSETS[0]:g} {NOISE_OFFSETS[1]:g}
setplot noise{2 * index + 1}
wrdata {output}_noise.txt onoise_spectrum""" for index, output in enumerate(NOISE_OUTPUTS))
    return f"""JACL model: frequency noise of the ladder taps and gate resistors at {control} V
{includes()}
{supply(vdd)}
XLAD vdd 0 en vctrl vci vb1 vb2 vb3 jacl_ladder
* The loop filter's own noise belongs to the synthesizer, so VCTRL is a quiet source here.
Vctrl vctrl 0 dc {control} ac 1
Vcm tank 0 0.9
XVAR tank tank vci vb1 vb2 vb3 0 jacl_varactor
{poly("Efm", "fm", terms)}
{taps_alone}

* QUIET TAPS
{quiet_taps}
XQUIET tank tank vci quiet1 quiet2 quiet3 0 jacl_varactor
{poly("Erb", "rb", quiet)}

.control
{analyses}
.endc
.end
"""


# TAIL CURRENT NOISE
def tail_noise_deck(vdd, voltage):
    """Noise current of the tail mirror into its node held at the running voltage."""
    return f"""JACL model: tail current noise with the tail node at {voltage:.4f} V
{includes()}
{core_loads(vdd, "vdd", "vdd")}
* The tank pins at VDD hold the PMOS pair off, so only the mirror's current reaches Vhold.
Vhold {CORE_TAIL} held 0
Vrun held 0 dc {voltage:.6g} ac 1
Hsense sense 0 Vhold 1

.control
noise v(sense) vrun dec 10 {NOISE_OFFSETS[0]:g} {NOISE_OFFSETS[1]:g}
setplot noise1
wrdata tail_noise.txt onoise_spectrum
.endc
.end
"""


# TRANSIENTS FOR THE AM-TO-FM GAIN
def edit(text, old, new):
    if text.count(old) != 1:
        raise measure.MeasureError(f"the trim deck holds {text.count(old)} copies of {old!r}, one expected")
    return text.replace(old, new)


def with_tail_voltage(text):
    """The trim deck, also writing the tail node's voltage. Saving a node leaves the steps alone."""
    text = edit(text, "\n.save v(lp) v(ln)\n", f"\n.save v(lp) v(ln) v({TAIL_NODE})\n")
    return edit(text, "\nwrdata tank.txt tank\n",
                f"\nwrdata tank.txt tank\nlet tail = v({TAIL_NODE})\nwrdata tail.txt tail\n")


def with_tail_step(text):
    """The trim deck with TAIL_STEP added into the tail node from the start."""
    return edit(text, "\n.save ", f"\nItail_step 0 {TAIL_NODE} dc {TAIL_STEP:g}\n.save ")


def read_noise(path):
    """Offsets and the noise power density of a .noise spectrum, squared from its root."""
    time, waves = measure.read_columns(path, ["density"])
    if time[0] > jacl_model.OFFSET or time[-1] < jacl_model.OFFSET:
        raise measure.MeasureError(f"{path}: the offsets miss {jacl_model.OFFSET:g} Hz")
    if np.min(waves["density"]) <= 0:
        raise measure.MeasureError(f"{path}: a noise density of zero or less")
    return time, waves["density"] ** 2


def at_offset(offsets, density, offset=jacl_model.OFFSET):
    return float(np.exp(np.interp(np.log(offset), np.log(offsets), np.log(density))))


# CHARACTERISATION
def characterise(vdd):
    """Block runs at the corner, written as the model's tables in SIGNOFF_DIR."""
    out = Path(os.environ["SIGNOFF_DIR"])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        noise_job = pool.submit(run, "core_noise", core_noise_deck(vdd))
        passive = list(pool.map(lambda job: run(*job), [("array", array_deck(vdd)), ("rest", rest_deck(vdd))]))
        for folder, table in zip(passive, ("array", "rest")):
            (out / f"{table}.txt").write_text((folder / f"{table}.txt").read_text())

        # The drive sees the passive tank at the trim control and the middle code.
        array = jacl_model.Array.read(out / "array.txt")
        rest = jacl_model.Rest.read(out / "rest.txt")
        differential = float(np.interp(jacl_model.TRIM_CONTROL, array.control, array.capacitance)
                             + rest.capacitance[4])
        jobs = [(f"core_{round(drive * 1000)}mv", core_deck(vdd, drive, differential))
                for drive in DRIVES]
        drives = list(pool.map(lambda job: run(*job), jobs))
        noise_folder = noise_job.result()

    time, waves = measure.read_columns(noise_folder / "core_noise.txt", ["density"])
    carrier = measure.read_labelled(noise_folder / "carrier.txt", "carrier", 1)[0]
    corner = flicker_corner(time, waves["density"])
    lines = [f"# frequency_hz {FREQUENCY:g}", f"# noise_a_corner_hz {carrier:.6g} {corner:.6g}",
             f"# shunt_f {differential:.6g}"]
    for folder in drives:
        lines.append(" ".join(f"{value:.6g}" for value in core_point(folder)))
    (out / "core.txt").write_text("\n".join(lines) + "\n")
    return jacl_model.load(out, float(os.environ["SIGNOFF_TEMP"]))


def typical_frequencies():
    """Tank frequencies of the model at the corner of the environment: every band code at the
    trim control, and the ends of the working range in the trimmed band."""
    provenance.check_run()
    oscillator = characterise(float(os.environ["SIGNOFF_VDD"]))
    code, at_trim = oscillator.trim()
    frequencies = {f"code{index}": value for index, value in at_trim.items()}
    for control in (COMPARE_CONTROLS[0], COMPARE_CONTROLS[-1]):
        frequencies[f"code{code}_{round(control * 1000)}mv"] = oscillator.frequency(code, control)
    return frequencies


def tail_table(path, rows):
    """rows: control, frequency without and with TAIL_STEP, running tail voltage, tail noise."""
    lines = [f"# step_a {TAIL_STEP:g}", f"# offset_hz {jacl_model.OFFSET:g}"]
    lines += [" ".join(f"{value:.9g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return jacl_model.Tail.read(path)


def main():
    argparse.ArgumentParser().parse_args()
    corner = provenance.check_run()
    vdd = float(corner["vdd"])
    oscillator = characterise(vdd)
    code, _ = oscillator.trim()
    out = Path(os.environ["SIGNOFF_DIR"])
    tags = {level: f"{round(level * 1000)}mv" for level in COMPARE_CONTROLS}

    # TRANSISTOR FREQUENCIES, TAIL GAIN AND FREQUENCY NOISE IN THE TRIMMED BAND
    # The AM-to-FM gain comes from two transients a level over the same window, the second with
    # TAIL_STEP into the tail node from the start, so that the slow drift after start-up cancels.
    # A step of the tail current at ss_hot settles within about 170 ns. Its last 8 % relaxes with
    # about 60 ns, which a 1 MHz modulation sees at 35 % and mostly in quadrature, so the gain at
    # 1 MHz lies within about 1 % of the difference that these runs give.
    decks = {level: trim.deck(f"JACL band code {code} at {level} V", [code], level, vdd)
             for level in COMPARE_CONTROLS}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        noise_runs = {level: pool.submit(run, f"fm_noise_{tags[level]}",
                                         noise_deck(vdd, level, oscillator.pair_kvco(code, level),
                                                    oscillator.array.taps))
                      for level in COMPARE_CONTROLS}
        plain = {level: pool.submit(trim.frequencies, f"circuit_{tags[level]}",
                                    with_tail_voltage(text), spans)
                 for level, (text, spans) in decks.items()}
        raised = {level: pool.submit(trim.frequencies, f"tail_step_{tags[level]}",
                                     with_tail_step(text), spans)
                  for level, (text, spans) in decks.items()}

        circuit, voltage, tail_runs = {}, {}, {}
        for level, (text, spans) in decks.items():
            folder, freqs = plain[level].result()
            circuit[level] = freqs[0]
            time, wave = measure.read_columns(folder / "tail.txt", ["tail"])
            voltage[level] = measure.average(time, wave["tail"], *spans[0])
            tail_runs[level] = pool.submit(run, f"tail_noise_{tags[level]}",
                                           tail_noise_deck(vdd, voltage[level]))
        spectra = {level: {output: read_noise(job.result() / f"{output}_noise.txt")
                           for output in NOISE_OUTPUTS}
                   for level, job in noise_runs.items()}
        tail_spectra = {level: read_noise(job.result() / "tail_noise.txt")
                        for level, job in tail_runs.items()}
        shifted = {level: job.result()[1][0] for level, job in raised.items()}

    rows = [(level, circuit[level], shifted[level], voltage[level],
             math.sqrt(at_offset(*tail_spectra[level]))) for level in COMPARE_CONTROLS]
    tail = tail_table(out / "tail.txt", rows)
    noise = {level: at_offset(*spectra[level]["fm"]) for level in COMPARE_CONTROLS}
    tail_noise = {level: tail.frequency_noise(level) for level in COMPARE_CONTROLS}

    # PHASE NOISE OVER OFFSET, FOR THE DATASHEET
    # columns: offset in Hz, then Leeson's part, the frequency noise's part (taps, Rb and tail)
    # and the sum in dBc/Hz
    for level in COMPARE_CONTROLS:
        offsets, density = spectra[level]["fm"]
        gain = tail.gain[tail.index(level)]
        lines = []
        for offset, value in zip(offsets, density):
            lee = oscillator.leeson(code, level, offset)
            current = at_offset(*tail_spectra[level], offset)
            fm = jacl_model.frequency_noise_dbc(
                value + jacl_model.am_to_fm_noise(gain, math.sqrt(current)), offset)
            lines.append(f"{offset:.6g} {lee:.3f} {fm:.3f} {jacl_model.add_dbc(lee, fm):.3f}")
        (out / f"phase_noise_{tags[level]}.txt").write_text("\n".join(lines) + "\n")

    model = {level: oscillator.frequency(code, level) for level in COMPARE_CONTROLS}
    errors = {level: 100 * (model[level] - circuit[level]) / circuit[level] for level in COMPARE_CONTROLS}
    noise_dbc = {level: oscillator.phase_noise(code, level, noise[level], tail_noise[level])
                 for level in COMPARE_CONTROLS}
    point = oscillator.operating(code, jacl_model.TRIM_CONTROL)

    figures = {
        "freq_error_pct": max(abs(error) for error in errors.values()),
        "pn_1mhz_dbc": max(noise_dbc.values()),
        "code": code,
        "amplitude_v": point.amplitude,
        "tank_rp_ohm": 1 / point.conductance,
        "noise_factor": oscillator.noise_factor(point),
        "flicker_corner_khz": oscillator.core.flicker_corner / 1e3,
        "leeson_dbc": oscillator.leeson(code, jacl_model.TRIM_CONTROL),
        "fm_noise_dbc": jacl_model.frequency_noise_dbc(noise[jacl_model.TRIM_CONTROL], jacl_model.OFFSET),
        "kvco_mhz_v": oscillator.kvco(code, jacl_model.TRIM_CONTROL) / 1e6,
        "array_fit_ff": oscillator.array.fit_error * 1e15,
    }
    for level in COMPARE_CONTROLS:
        tag = tags[level]
        index = tail.index(level)
        figures[f"model_{tag}_ghz"] = model[level] / 1e9
        figures[f"circuit_{tag}_ghz"] = circuit[level] / 1e9
        figures[f"error_{tag}_pct"] = errors[level]
        figures[f"pn_{tag}_dbc"] = noise_dbc[level]
        figures[f"pn_leeson_{tag}_dbc"] = oscillator.leeson(code, level)
        for output in ("tap1", "tap2", "tap3", "rb"):
            figures[f"pn_{output}_{tag}_dbc"] = jacl_model.frequency_noise_dbc(
                at_offset(*spectra[level][output]), jacl_model.OFFSET)
        figures[f"pn_taps_rb_{tag}_dbc"] = jacl_model.frequency_noise_dbc(noise[level], jacl_model.OFFSET)
        figures[f"pn_tail_{tag}_dbc"] = jacl_model.frequency_noise_dbc(tail_noise[level], jacl_model.OFFSET)
        figures[f"amfm_{tag}_mhz_ma"] = tail.gain[index] / 1e9
        figures[f"tail_noise_{tag}_na"] = tail.noise[index] * 1e9
        figures[f"tail_drop_{tag}_mv"] = (vdd - tail.voltage[index]) * 1e3
    for name, value in figures.items():
        print(measure.format_figure(name, value))


if __name__ == "__main__":
    main()
