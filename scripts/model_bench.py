# ============================================================================
# model_bench.py   block figures from transistor runs, then the model
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc_dc  # noqa: E402
import model_run  # noqa: E402
from measurement import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23
VREF = 0.8

# Sine of the pipeline run: the model's frequency and level, 25 samples after
# 1.2 us of wake-up. At 5 MS/s the samples alternate in sign under an
# envelope that beats at fclk/50, so 25 of them take stage 1 through every
# level from 0 to full scale, and they fit a fundamental with its second and
# third harmonics where a coherent record would need 64 periods.
SINE_AMPLITUDE_V = VREF * 10 ** (model_run.AMPLITUDE_DBFS / 20)
SINE_SAMPLES = 25
WAKE_S = 1.2e-6

# Sampling capacitance of one side, Cs plus Cf, stages 1, 2 and 3 to 6
SAMPLING_FARADS = {1: 0.5e-12, 2: 0.25e-12, 3: 0.125e-12}

# The model clips a residue at the OTA's swing, taken as 0.25 V inside
# each rail a side (an estimate of its output stage, not a measurement)
SWING_HEADROOM_V = 0.25

# Every comparator of the model, sub-ADC and flash alike, draws its offset
# from a Gaussian of the sigma that make comparator-offset-record measured
# on the extracted comparator. The threshold shift is 0: the transistor
# decks read the thresholds where the ladder puts them.
OFFSET_RECORD = Path(__file__).resolve().parent.parent / "records" / "comparator_offset.txt"
OFFSET_SAMPLES = 30
THRESHOLD_SHIFT_V = 0.0

# Each residue is read 1 ns before the next stage's early phase falls. At the
# crossing itself that stage's top-plate switch and comparators already kick
# the residue, and the read would depend on the time step.
READ_AHEAD_S = 1e-9

PIPELINE_COLUMNS = ["held", "p1e", "p2e", "r1", "r2", "r3",
                    "d1h", "d1l", "d2h", "d2l", "d3h", "d3l"]

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

PIPELINE_DECK = """\
KUNAR model block run, stages 1 to 3 on the model's sine

.include {header}
.include {netlist}
.include {root}/spice/kunar_subadc.spice
.option klu

Vdd    vdd     0  {vdd}
Vrefp  refp_s  0  1.3
Vrefn  refn_s  0  0.5
Rrefp  refp_s  vrefp  10
Rrefn  refn_s  vrefn  10
XCrefp vrefp 0  sky130_fd_pr__cap_mim_m3_1  w=70 l=70
XCrefn vrefn 0  sky130_fd_pr__cap_mim_m3_1  w=70 l=70

Vclk   clk_s   0  pulse(0 {vdd} {half_period} 0.5n 0.5n {high_time} {period})
Rclk   clk_s   clk  50
Ven    en_s    0  pwl(0 0 1n 0 1.5n {vdd})
Ren    en_s    en  50

Vinp   vinp_src  0  sin(0.9 {half_amplitude}  {fin})
Vinn   vinn_src  0  sin(0.9 -{half_amplitude} {fin})
Rinp   vinp_src  vinp  50
Rinn   vinn_src  vinn  50

Xbias   en ib1 ib2 ib3 ib4 ib5 ib6 vcmi vdd 0  kunar_bias
Xclock  clk en p1 p1b p1e p1eb p2 p2b p2e p2eb cko cke pre preb vdd 0  kunar_clockgen
Xladder vrefp vrefn en t07 t08 t09 t10 t11 vdd 0  kunar_refladder

* unused bias outputs into OTA-like diode loads
XMd4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xsub1  vinp vinn t08 t10 cko d1h d1hb d1l d1lb vdd 0  kunar_subadc
Xmdac1 vinp vinn r1p r1n d1h d1hb d1l d1lb p1 p1b p1e p1eb p2 p2b pre preb
+      en ib1 vcmi t09 vrefp vrefn vdd 0  kunar_mdac1

Xsub2  r1p r1n t08 t10 cke d2h d2hb d2l d2lb vdd 0  kunar_subadc
Xmdac2 r1p r1n r2p r2n d2h d2hb d2l d2lb p2 p2b p2e p2eb p1 p1b pre preb
+      en ib2 vcmi t09 vrefp vrefn vdd 0  kunar_mdac2

Xsub3  r2p r2n t08 t10 cko d3h d3hb d3l d3lb vdd 0  kunar_subadc
Xmdac3 r2p r2n r3p r3n d3h d3hb d3l d3lb p1 p1b p1e p1eb p2 p2b pre preb
+      en ib3 vcmi t09 vrefp vrefn vdd 0  kunar_mdac3
* stage 4 estimated as its sampling array and two comparator inputs
Cl3p   r3p 0  0.15p
Cl3n   r3n 0  0.15p

* charge held on the stage-1 array, as a voltage, weighted by plate (Cf 4
* units, each Cs half 2 units)
Eheld held 0 vol='(4*(v(xmdac1.fp) - v(xmdac1.fn)) + 2*(v(xmdac1.ap) - v(xmdac1.an))
+ + 2*(v(xmdac1.bp) - v(xmdac1.bn)))/8 - (v(xmdac1.sp) - v(xmdac1.sn))'
Er1 r1 0 vol='v(r1p) - v(r1n)'
Er2 r2 0 vol='v(r2p) - v(r2n)'
Er3 r3 0 vol='v(r3p) - v(r3n)'

.control
set num_threads=1
save v(held) v(p1e) v(p2e) v(r1) v(r2) v(r3) v(d1h) v(d1l) v(d2h) v(d2l) v(d3h) v(d3l)
tran 0.25n {stop} 0 2n
linearize v(held) v(p1e) v(p2e) v(r1) v(r2) v(r3) v(d1h) v(d1l) v(d2h) v(d2l) v(d3h) v(d3l)
set wr_singlescale
set wr_vecnames
wrdata pipeline.txt v(held) v(p1e) v(p2e) v(r1) v(r2) v(r3) v(d1h) v(d1l) v(d2h) v(d2l) v(d3h) v(d3l)
.endc
.end
"""

NOISE_CONTROL = """\
.control
set num_threads=1
noise v(outp,outn) vzp dec 20 1k 10g 1
setplot noise2
echo "onoise_total = $&onoise_total" > noise.txt
.endc
.end
"""


def sine_frequency(fclk):
    return model_run.CYCLES[model_run.clock_khz(fclk)] / model_run.RECORD * fclk


def pipeline_deck(header, netlist, root, vdd, fclk):
    period = 1.0 / fclk
    skipped = math.ceil(WAKE_S * fclk - 1e-9)
    return PIPELINE_DECK.format(
        header=header, netlist=netlist, root=root, vdd=vdd,
        half_period=f"{period / 2:.6e}", high_time=f"{period / 2 - 0.5e-9:.6e}",
        period=f"{period:.6e}", half_amplitude=f"{SINE_AMPLITUDE_V / 2:.6f}",
        fin=f"{sine_frequency(fclk):.6e}",
        stop=f"{(skipped + SINE_SAMPLES + 2) * period:.6e}")


def noise_deck(header, netlist, loop_deck):
    """An OTA's loop bench in its amplify network, with .noise in place of its analyses."""
    text = Path(loop_deck).read_text()
    body = text.split("\n.control", 1)[0]
    if body == text:
        raise MeasureError(f"no .control block in {loop_deck}")
    lines = body.splitlines()
    return "\n".join([f"KUNAR model noise run from {Path(loop_deck).name}",
                      f".include {header}", f".include {netlist}"] + lines[1:]) + "\n" + NOISE_CONTROL

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------


def read_pipeline(path):
    """Time and each vector of the pipeline run, by its short name."""
    waves = adc_dc.read_waveforms(path, ["time"] + [f"v({name})" for name in PIPELINE_COLUMNS])
    return waves["time"], {name: waves[f"v({name})"] for name in PIPELINE_COLUMNS}


def falling_edges(time, phase, threshold):
    """Times at which a phase falls through the threshold."""
    high = phase > threshold
    indices = np.nonzero(high[:-1] & ~high[1:])[0]
    fractions = (phase[indices] - threshold) / (phase[indices] - phase[indices + 1])
    return time[indices] + fractions * (time[indices + 1] - time[indices])


def digit(high, low, threshold):
    return np.where(high > threshold, 1, 0) + np.where(low > threshold, 1, 0) - 1


def stage_samples(time, waves, vdd, fclk):
    """Held input, decision and residue of stages 1 to 3 for each sine sample."""
    threshold = vdd / 2
    first = falling_edges(time, waves["p1e"], threshold)
    second = falling_edges(time, waves["p2e"], threshold)
    first = first[first > WAKE_S]
    if len(first) < SINE_SAMPLES + 1:
        raise MeasureError(f"only {len(first)} stage-1 sampling edges after wake-up")
    first = first[:SINE_SAMPLES + 1]

    def at(name, times):
        return np.interp(times, time, waves[name])

    def following(edges, times):
        after = [edges[edges > t + 1e-10] for t in times]
        if any(len(edge) == 0 for edge in after):
            raise MeasureError("a residue has no following edge")
        return np.array([edge[0] for edge in after])

    def decision(stage, start, end):
        middle = (start + end) / 2
        return digit(at(f"d{stage}h", middle), at(f"d{stage}l", middle), threshold)

    def residue(stage, end):
        return at(f"r{stage}", end - READ_AHEAD_S)

    sample1 = first[:SINE_SAMPLES]
    end1 = following(second, sample1)
    end2 = following(first, end1)
    end3 = following(second, end2)
    return {
        "times": sample1,
        1: (at("held", sample1), decision(1, sample1, end1), residue(1, end1)),
        2: (residue(1, end1), decision(2, end1, end2), residue(2, end2)),
        3: (residue(2, end2), decision(3, end2, end3), residue(3, end3)),
    }

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------


def fit_stage(sampled, digits, residue, vref=VREF):
    """Least squares of Vout = g_in Vs - g_dac d Vref + c3 Vi^3 + offset, Vi = 2 Vs - d Vref."""
    sampled, digits, residue = (np.asarray(x, dtype=float) for x in (sampled, digits, residue))
    ideal = 2 * sampled - digits * vref
    basis = np.column_stack([sampled, -digits * vref, ideal ** 3, np.ones_like(sampled)])
    if np.linalg.matrix_rank(basis) < 4:
        raise MeasureError("the residues do not span gain, DAC, cubic and offset")
    (input_gain, dac_gain, cubic, offset), *_ = np.linalg.lstsq(basis, residue, rcond=None)
    rms = float(np.sqrt(np.mean((basis @ [input_gain, dac_gain, cubic, offset] - residue) ** 2)))
    return {"input_gain": float(input_gain), "dac_gain": float(dac_gain),
            "cubic_per_v2": float(cubic), "offset_v": float(offset), "fit_rms_v": rms}


def sine_fit(times, values, frequency):
    """Amplitude of the fundamental and third harmonic (dBc) of samples at known times."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    columns = [np.ones_like(times)]
    for order in (1, 2, 3):
        phase = 2 * math.pi * order * frequency * times
        columns += [np.sin(phase), np.cos(phase)]
    basis = np.column_stack(columns)
    if len(times) < basis.shape[1] or np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise MeasureError("too few distinct sample phases for the sine fit")
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    fundamental = math.hypot(weights[1], weights[2])
    third = math.hypot(weights[5], weights[6])
    if fundamental == 0:
        raise MeasureError("no fundamental in the held samples")
    return fundamental, 20 * math.log10(max(third, 1e-12) / fundamental)


def read_noise(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no noise result {path}")
    match = re.fullmatch(r"\s*onoise_total\s*=\s*(\S+)\s*", path.read_text())
    if not match:
        raise MeasureError(f"unparsed noise result in {path}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise MeasureError(f"not a number in {path}") from None
    if not value > 0:
        raise MeasureError(f"output noise {value} is not positive in {path}")
    return value


def stage_noise_v(ota_output_v, sampling_farads, temp_c):
    """Output-referred noise: the OTA's from .noise plus twice the differential kT/C."""
    sampling = math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / sampling_farads)
    return math.sqrt(ota_output_v ** 2 + (2 * sampling) ** 2)

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------


def run_decks(decks):
    """Each deck in its own folder, all at once; every one must end cleanly."""
    processes = []
    for folder, text in decks.items():
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
        (folder / "run.sp").write_text(text)
        log = open(folder / "run.log", "w")
        processes.append((folder, log, subprocess.Popen(
            ["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for folder, log, process in processes:
        if process.wait() != 0:
            failed.append(folder.name)
        log.close()
    for folder, _, _ in processes:
        text = (folder / "run.log").read_text()
        if re.search(r"^\s*Error|simulation\(s\) aborted|Transient solution failed", text, re.M):
            failed.append(folder.name)
    if failed:
        raise MeasureError(f"ngspice failed in {', '.join(sorted(set(failed)))}")


def block_decks(work, root, header, netlist, vdd, fclk):
    work = Path(work)
    decks = {work / "pipeline": pipeline_deck(header, netlist, root, vdd, fclk)}
    for stage in (1, 2, 3):
        decks[work / f"noise{stage}"] = noise_deck(header, netlist, Path(root) / "benches" / f"ota{stage}_loop.sp")
    return decks


def block_figures(work, vdd, temp, fclk):
    """The model's figures from the block runs in work, and the figures to print."""
    work = Path(work)
    time, waves = read_pipeline(work / "pipeline" / "pipeline.txt")
    samples = stage_samples(time, waves, vdd, fclk)
    amplitude, hd3 = sine_fit(samples["times"], samples[1][0], sine_frequency(fclk))

    figures = {"vref_v": VREF, "seed": 1, "comparator_offset_sigma_v": offset_sigma_v(OFFSET_RECORD),
               "threshold_shift_v": THRESHOLD_SHIFT_V, "stage1_sampling_hd3_dbc": hd3,
               "stage1_sampling_hd3_amplitude_v": amplitude}
    report = {"stage1_sampling_hd3_dbc": hd3, "stage1_held_amplitude_v": amplitude}
    swing = vdd - 2 * SWING_HEADROOM_V
    for stage in (1, 2, 3):
        fit = fit_stage(*samples[stage])
        noise = stage_noise_v(read_noise(work / f"noise{stage}" / "noise.txt"), SAMPLING_FARADS[stage], temp)
        fit.update(noise_v=noise, swing_v=swing)
        for name in ("input_gain", "dac_gain", "cubic_per_v2", "offset_v", "fit_rms_v", "noise_v"):
            report[f"stage{stage}_{name}"] = fit[name]
        # stages 4 to 6 are stage 3's MDAC on the same load
        for target in ([stage] if stage < 3 else [3, 4, 5, 6]):
            for name in ("input_gain", "dac_gain", "cubic_per_v2", "offset_v", "noise_v", "swing_v"):
                figures[f"stage{target}_{name}"] = fit[name]
    return figures, report


def offset_sigma_v(path):
    """Sigma of the comparator offset in volts, from its generated record."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing; make comparator-offset-record writes it")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Generated by make comparator-offset-record"):
        raise MeasureError(f"{path} does not start with its generator line")
    values = {}
    for line in lines[1:]:
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"unreadable line in {path}: {line!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"not a number in {path}: {line!r}") from None
    if values.get("offset_mv_count") != OFFSET_SAMPLES:
        raise MeasureError(f"{path} holds no count of {OFFSET_SAMPLES} samples")
    sigma = values.get("offset_mv_sigma")
    if sigma is None or not math.isfinite(sigma) or sigma <= 0:
        raise MeasureError(f"{path} holds no positive offset_mv_sigma")
    return sigma * 1e-3


def environment():
    """Run folder, header, netlist, supply, temperature and clock that signoff sets."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                float(os.environ["SIGNOFF_FCLK"]))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"signoff's environment is incomplete: {error}") from None


def main():
    try:
        work, header, netlist, vdd, temp, fclk = environment()
        # the record is read ahead of the block runs, so that a missing one fails at once
        offset_sigma_v(OFFSET_RECORD)
        run_decks(block_decks(work, Path.cwd(), header, netlist, vdd, fclk))
        figures, report = block_figures(work, vdd, temp, fclk)
        (work / "figures.txt").write_text("".join(f"{name} = {value!r}\n" for name, value in figures.items()))
        result = model_run.sine(figures, fclk, work / "model")
    except MeasureError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    for name in ("sndr_db", "sfdr_db", "enob_bits"):
        print(f"{name} = {result[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
