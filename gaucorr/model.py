# ----------------------------------------------------------------------
# model.py  model bench: block runs, fits, model and transistor frames
# ----------------------------------------------------------------------
"""The held CDS value of chip k in the real-number model is

    level(q)   = release + u (1 + a u + b u^2),   u = G0 q
    held       = level - lag dlevel/dt + inject + follow level
    V_k        = held_s - held_r + memory V_(k-1) + noise

where q is the charge of the bus and dark currents since ctia_rst opened,
plus the pedestal charge I t_ped that the reset resistor leaves. The dark
offset is what the gates' injection and the dark current leave of a dark
chip. Every term is fitted to short transistor runs of the CTIA at the
corner that signoff sets, and the noise is the CDS-weighted .noise estimate
with the sampled kT/C. The model then runs in Icarus behind the sequencer
and is compared with the transistor run of the channel on a frame of
unequal currents after a different frame, which the memory term reaches."""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import codes, frames, noise, stimulus, waves

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "cosim" / "gaucorr_sequencer_cosim.vvp"
SOURCES = [ROOT / "rtl" / "gaucorr_sequencer.sv",
           ROOT / "rtl" / "gaucorr_channel_model.sv",
           ROOT / "benches" / "model" / "gaucorr_channel_model_tb.sv"]
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TICK = frames.TICK
CHIP = frames.CHIP_TICKS * TICK
FRAME = codes.CHIPS * CHIP
SHR_TICK = 3
SHS_TICK = 16
NOMINAL_GAIN = 2 / 1.6e-12          # V/C, differential, Cf of 1.6 pF a side

# block run: bus charge of each chip in cells at full scale
BLOCK_LEVELS = (0, 0, 1, 10, 0, -10, 0, 5, -5, 2.5, -2.5, 0)
BLOCK_FIRST = 1e-6
PROBE_BEFORE = 3e-9                 # tracked level read this long before a gate opens

# transistor run: the lead-in chip, frame lit10, then the judged frame
FRAME_PLAN = ("lit10", "uneven")
NOISE_FRAMES = 4000
SEED = 1

PARAMETERS = ("gain", "curvature", "compression", "pedestal_time", "release_step", "dark_current",
              "lag_r", "lag_s", "inject_r", "follow_r", "inject_s", "follow_s",
              "memory", "noise_rms")
UNITS = {"gain": "V/C", "curvature": "1/V", "compression": "1/V^2", "pedestal_time": "s",
         "release_step": "V", "lag_r": "s", "lag_s": "s", "inject_r": "V", "follow_r": "",
         "inject_s": "V", "follow_s": "", "memory": "", "dark_current": "A", "noise_rms": "V"}
FIT_RESIDUAL_LIMIT = 0.25e-3        # V rms a chip, a sixteenth of the agreement limit once decoded


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------
def includes(environment):
    try:
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        pdk = environment["PDK_ROOT"]
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set; the bench runs under signoff") from None
    return [f".include {header}", f".include {netlist}", f".include {pdk}/{STDCELLS}"]


def bus_cells(level):
    """Currents of the sixteen detectors that give a bus charge of level
    cells at full scale in chip 0. The ten cells whose code is 1 in chip 0
    carry it; a negative level reverses their currents, which the
    symmetric cell treats as a code of the other sign."""
    majority = np.flatnonzero(codes.matrix()[:, 0] > 0)
    share = np.clip(abs(level) - np.arange(len(majority)), 0, 1)
    current = np.zeros(codes.CELLS)
    current[majority] = np.sign(level) * share * frames.FULL_SCALE
    return current


def block_deck(environment, levels=BLOCK_LEVELS):
    changes = [BLOCK_FIRST + k * CHIP - 8 * TICK for k in range(1, len(levels))]
    sources = []
    for cell in range(codes.CELLS):
        values = [bus_cells(level)[cell] for level in levels]
        if not any(values):
            continue
        points = [(0.0, values[0])]
        for moment, before, after in zip(changes, values, values[1:]):
            points += [(moment, before), (moment + 10e-9, after)]
        text = " ".join(f"{moment * 1e9:.3f}n {value * 1e9:.4g}n" for moment, value in points)
        sources.append(f"idet{cell} det_a{cell} det_b{cell} pwl({text})")
    stop = BLOCK_FIRST + (len(levels) - 1) * CHIP + (frames.READ_TICK + 1) * TICK
    return "\n".join([
        "gaucorr model block run: CTIA chips at chosen bus charges",
        "* Written by python3 -m gaucorr.model for each run.",
        *includes(environment),
        f".include {ROOT}/spice/gaucorr_ctia.spice",
        f".include {ROOT}/benches/ctia_load.inc",
        "",
        f".param tick  = {TICK}",
        f".param chip  = {CHIP}",
        f".param first = {BLOCK_FIRST}",
        "",
        "* supply and reference",
        "vsupply  vdd_src  0     {vdd}",
        "rsupply  vdd_src  vdd   1",
        "iiref    vdd      iref  10u",
        "riref    vdd      iref  10meg",
        "",
        "* bias and integrator as in the channel, with its wiring",
        "xbias  iref vcm vbn vbp vdd 0  gaucorr_bias",
        "xota   sum_n sum_p ctia_p ctia_n cm_ctrl vbn vbp vdd 0  gaucorr_ota",
        "xcmfb  ctia_p ctia_n vcm cm_ctrl vbn vbp vdd 0  gaucorr_cmfb",
        "xcds   sum_p sum_n ctia_p ctia_n rst_t rst_b shr_t shr_b shs_t shs_b",
        "+      vr_p vr_n vs_p vs_n vdd 0  gaucorr_cds",
        f".include {ROOT}/benches/fixture_wiring.inc",
        "",
        "* phases at the sequencer's ticks, 0.5 ns edges through 1 kOhm",
        "vph_rst  seq_rst  0  pulse({vdd} 0 {first} 0.5n 0.5n {17*tick-0.5n} {chip})",
        "vph_shr  seq_shr  0  pulse(0 {vdd} {first+tick} 0.5n 0.5n {2*tick-0.5n} {chip})",
        "vph_shs  seq_shs  0  pulse(0 {vdd} {first+8*tick} 0.5n 0.5n {8*tick-0.5n} {chip})",
        "rseq_rst  seq_rst  ctia_rst  1k",
        "rseq_shr  seq_shr  shr       1k",
        "rseq_shs  seq_shs  shs       1k",
        "",
        f"* detector currents, changed at tick 24 of the chip before; levels {' '.join(map(str, levels))}",
        *sources,
        "",
        f".tran 2n {stop:.6e} 0 10n",
        ".control",
        "set num_threads=1",
        "save vdd ctia_p ctia_n vr_p vr_n vs_p vs_n rst_t shr_t shs_t",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata block.dat v(vdd) v(ctia_p) v(ctia_n) v(vr_p) v(vr_n) v(vs_p) v(vs_n) v(rst_t) v(shr_t) v(shs_t)",
        "quit",
        ".endc",
        ".end",
        ""])


def noise_deck(environment):
    return "\n".join([
        "gaucorr model noise run: CTIA output noise and held capacitance",
        "* Written by python3 -m gaucorr.model for each run.",
        *includes(environment),
        f".include {ROOT}/benches/ctia_fixture.inc",
        f".include {ROOT}/benches/ctia_load.inc",
        "",
        "* KLU gives wrong .noise results, so this deck keeps the sparse solver.",
        ".options sparse",
        "",
        "* probes across the held levels, off during .noise",
        "iprobe_r  vr_p  vr_n  dc 0 ac 0",
        "iprobe_s  vs_p  vs_n  dc 0 ac 0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "wrdata noise_op.dat v(vcm) v(sum_p) v(sum_n)",
        "noise v(ctia_p, ctia_n) vsupply dec 50 1k 1g",
        "setplot noise1",
        "wrdata noise.dat onoise_spectrum",
        "alter vshs_in dc = 0",
        "alter iprobe_r acmag = 1",
        "ac lin 1 1meg 1meg",
        "let c_r = 1 / (2 * pi * 1e6 * abs(v(vr_p) - v(vr_n)))",
        "set held_r = $curplot",
        "alter iprobe_r acmag = 0",
        "alter iprobe_s acmag = 1",
        "ac lin 1 1meg 1meg",
        "let c_s = 1 / (2 * pi * 1e6 * abs(v(vs_p) - v(vs_n)))",
        "let c_r = {$held_r}.c_r",
        "wrdata noise_cap.dat c_r c_s",
        "quit",
        ".endc",
        ".end",
        ""])


def frame_deck(environment, plan=FRAME_PLAN):
    if not COSIM.exists():
        raise ModelError(f"{COSIM.relative_to(ROOT)} is missing; make all builds it")
    detectors = [stimulus.source(cell, plan) for cell in range(codes.CELLS)]
    stop = frames.FIRST_CHIP + len(plan) * FRAME + 2 * TICK - CHIP + frames.READ_TICK * TICK
    return "\n".join([
        "gaucorr model frame run: channel and sequencer, judged frame last",
        "* Written by python3 -m gaucorr.model for each run.",
        *includes(environment),
        f".include {ROOT}/spice/gaucorr_ctia.spice",
        f".include {ROOT}/spice/gaucorr_channel.spice",
        "",
        f".param tick  = {TICK}",
        ".param vhalf = {0.5*vdd}",
        "",
        "* channel, sequencer and loads as in the frames bench, chip 0 opens at 4 us",
        f".include {ROOT}/benches/channel_frame.inc",
        f".include {ROOT}/benches/channel_wiring.inc",
        f'.model sequencer d_cosim (simulation="ivlng" delay=0.3n sim_args=["{COSIM}"])',
        "",
        f"* detectors, frames {' '.join(plan)}",
        *detectors,
        "",
        ".options reltol=3e-4",
        f".tran 2n {stop:.6e} 0 10n",
        ".control",
        "set num_threads=1",
        "save vdd frame_start vr_p vr_n vs_p vs_n xdut.rst_t",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata frame.dat v(vdd) v(frame_start) v(vr_p) v(vr_n) v(vs_p) v(vs_n) v(xdut.rst_t)",
        "quit",
        ".endc",
        ".end",
        ""])


def simulate(folder, name, text):
    """Writes and runs one deck; a failed run raises with its log's tail."""
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(text)
    begun = time.monotonic()
    # the bench includes that the decks share reach the project as $ROOT
    done = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                          env=dict(os.environ, ROOT=str(ROOT)),
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    spent = time.monotonic() - begun
    report = log.read_text(errors="replace") if log.exists() else ""
    failed = [line for line in report.splitlines()
              if line.lower().lstrip().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or failed:
        tail = "\n".join((failed or report.splitlines())[-8:])
        raise ModelError(f"ngspice {name}.sp failed (exit {done.returncode}):\n{tail}")
    print(f"* ngspice {name}.sp {spent:.0f} s")
    return spent


# ----------------------------------------------------------------------
# block run: samples of each chip
# ----------------------------------------------------------------------
def block_samples(record, levels=BLOCK_LEVELS, first=BLOCK_FIRST):
    """Per chip: bus current, reset level, CTIA output at each gate
    opening, the sample's lag behind it, and the held levels at tick 30."""
    time_axis = waves.scale(record)
    vdd = float(np.median(record["v(vdd)"]))
    ctia = record["v(ctia_p)"] - record["v(ctia_n)"]
    held = {"r": record["v(vr_p)"] - record["v(vr_n)"], "s": record["v(vs_p)"] - record["v(vs_n)"]}
    gates = {"rst": record["v(rst_t)"], "r": record["v(shr_t)"], "s": record["v(shs_t)"]}
    starts = first + CHIP * np.arange(len(levels))
    if time_axis[-1] < starts[-1] + frames.READ_TICK * TICK:
        raise ModelError(f"block record ends at {time_axis[-1] * 1e6:.3f} us, before the last read")

    def opening(gate, offset_ticks):
        found = waves.crossings(time_axis, gates[gate], vdd / 2, rising=False)
        moments = []
        for start in starts:
            near = found[(found > start + (offset_ticks - 1) * TICK) & (found < start + (offset_ticks + 1) * TICK)]
            if len(near) != 1:
                raise ModelError(f"{len(near)} openings of the {gate} gate near tick {offset_ticks} of the chip at {start * 1e6:.3f} us")
            moments.append(near[0])
        return np.array(moments)

    opening("rst", 0)
    samples = {"current": np.array(levels, dtype=float) * frames.FULL_SCALE,
               "pedestal": np.interp(starts - 10e-9, time_axis, ctia),
               "value": None}
    for side, tick in (("r", SHR_TICK), ("s", SHS_TICK)):
        moment = opening(side, tick)
        samples[f"level_{side}"] = np.interp(moment, time_axis, ctia)
        probe = moment - PROBE_BEFORE
        samples[f"lag_{side}"] = np.interp(probe, time_axis, ctia) - np.interp(probe, time_axis, held[side])
        samples[f"held_{side}"] = np.interp(starts + frames.READ_TICK * TICK, time_axis, held[side])
    samples["value"] = samples["held_s"] - samples["held_r"]
    return samples


# ----------------------------------------------------------------------
# fits
# ----------------------------------------------------------------------
def least_squares(columns, target):
    """Linear least squares on columns scaled to unit norm, since charges,
    currents and volts differ by twelve decades."""
    matrix = np.column_stack(columns)
    norm = np.linalg.norm(matrix, axis=0)
    if np.any(norm == 0):
        raise ModelError("a fit column is all zero; the block run lacks the chips it needs")
    solution, *_ = np.linalg.lstsq(matrix / norm, target, rcond=None)
    return solution / norm


def swing(parameters, charge):
    ideal = parameters["gain"] * charge
    return parameters["release_step"] + ideal * (1 + parameters["curvature"] * ideal
                                                 + parameters["compression"] * ideal ** 2)


def slope(parameters, charge, current):
    ideal = parameters["gain"] * charge
    return parameters["gain"] * (current + parameters["dark_current"]) * (
        1 + 2 * parameters["curvature"] * ideal + 3 * parameters["compression"] * ideal ** 2)


def charge_at(parameters, tick, current):
    return current * parameters["pedestal_time"] + (current + parameters["dark_current"]) * tick * TICK


def held(parameters, side, tick, current):
    charge = charge_at(parameters, tick, current)
    level = swing(parameters, charge)
    return (level - parameters[f"lag_{side}"] * slope(parameters, charge, current)
            + parameters[f"inject_{side}"] + parameters[f"follow_{side}"] * level)


def predicted(parameters, current, previous=None):
    """CDS values of chips with the given bus currents, without noise, and
    with the memory of the previous chips' values where they are given."""
    value = held(parameters, "s", SHS_TICK, current) - held(parameters, "r", SHR_TICK, current)
    if previous is not None:
        value = value + parameters["memory"] * previous
    return value


def fit(samples):
    """Model parameters from the block run, noise_rms left out, and the rms
    of what the fitted model leaves of the block's CDS values. The first
    chip is left out, because the held levels come out of the operating
    point far from the outputs; it only gives the second chip its past."""
    previous_value = samples["value"][:-1]
    samples = {name: values[1:] for name, values in samples.items()}
    current = samples["current"]
    dark = current == 0
    lit = ~dark
    if dark.sum() < 2 or lit.sum() < 4:
        raise ModelError("block run needs two dark chips and four lit ones")
    sign = np.sign(samples["value"][lit]) * np.sign(current[lit])
    if np.any(sign < 0):
        raise ModelError("CDS value has the wrong sign for a lit chip: code polarity or bus wiring is swapped")

    # integrator: the pedestal is fitted as a time of bus current, because
    # the reset level before release is not where the ramp starts after it
    reference = samples["pedestal"][dark].mean()
    window = (SHS_TICK - SHR_TICK) * TICK
    gain = np.mean((samples["level_s"] - samples["level_r"])[lit] / (current[lit] * window))
    if not 0.7 * NOMINAL_GAIN < gain < 1.4 * NOMINAL_GAIN:
        raise ModelError(f"integrator gain {gain:.4g} V/C is outside 0.7 to 1.4 times 2/Cf ({NOMINAL_GAIN:.4g} V/C)")
    elapsed = np.concatenate([np.full_like(current, SHR_TICK * TICK), np.full_like(current, SHS_TICK * TICK)])
    step = np.concatenate([current, current])
    level = np.concatenate([samples["level_r"], samples["level_s"]]) - reference
    pedestal = dark_rate = 0.0
    for _ in range(8):
        ideal = gain * step * elapsed + pedestal * step + dark_rate * elapsed
        release, gain, pedestal, dark_rate, curvature, compression = least_squares(
            [np.ones_like(step), step * elapsed, step, elapsed, ideal ** 2, ideal ** 3], level)
    parameters = {"gain": gain, "curvature": curvature, "compression": compression,
                  "pedestal_time": pedestal / gain, "release_step": release, "dark_current": dark_rate / gain}

    # settling behind the ramp, then injection; the memory of the
    # previous chip is added at the C_S sample, as in the model
    value = samples["value"]
    for side, tick in (("r", SHR_TICK), ("s", SHS_TICK)):
        charge = charge_at(parameters, tick, current)
        rate = slope(parameters, charge, current)
        lag, _ = least_squares([rate, np.ones_like(rate)], samples[f"lag_{side}"])
        swung = samples[f"level_{side}"] - reference
        kick = samples[f"held_{side}"] - reference - (swung - lag * rate)
        if side == "r":
            inject, follow = least_squares([np.ones_like(swung), swung], kick)
        else:
            inject, follow, memory = least_squares([np.ones_like(swung), swung, previous_value], kick)
        parameters.update({f"lag_{side}": lag, f"inject_{side}": inject, f"follow_{side}": follow})

    # what memory the CTIA output itself carries into the next chip
    parameters["memory"] = memory
    rest = value - predicted(parameters, current, previous_value)
    (carried,) = least_squares([previous_value], rest)
    parameters["memory"] = memory + carried
    residual = value - predicted(parameters, current, previous_value)
    return parameters, float(np.sqrt(np.mean(residual ** 2)))


def dark_offset(parameters):
    """CDS value of a dark chip: the gates' injection and the dark current."""
    return float(predicted(parameters, np.zeros(1))[0] / (1 - parameters["memory"]))


# ----------------------------------------------------------------------
# parameter file
# ----------------------------------------------------------------------
def write_parameters(path, parameters, source):
    missing = [name for name in PARAMETERS if name not in parameters or not np.isfinite(parameters[name])]
    if missing:
        raise ModelError(f"parameters missing or not finite: {', '.join(missing)}")
    lines = ["# Generated by python3 -m gaucorr.model; do not edit.",
             f"# {source}"]
    lines += [f"{name:<14s} {parameters[name]: .9e}    # {UNITS[name]}".rstrip(" #") for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from error
    parameters = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in PARAMETERS:
            raise ModelError(f"{path} line {number}: not a parameter line: {line!r}")
        try:
            parameters[words[0]] = float(words[1])
        except ValueError:
            raise ModelError(f"{path} line {number}: {words[1]!r} is not a number") from None
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    return parameters


# ----------------------------------------------------------------------
# the model in Icarus
# ----------------------------------------------------------------------
def compile_model(folder):
    target = Path(folder) / "gaucorr_channel_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed:\n{done.stderr.strip()}")
    return target


def run_model(folder, parameter_path, currents, seed=SEED, noisy=False, name="model"):
    """CDS values (frames x chips) of the model behind the sequencer, one
    frame of detector currents a row of currents."""
    folder = Path(folder)
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    if currents.shape[1] != codes.CELLS:
        raise ModelError(f"a frame has {codes.CELLS} currents, not {currents.shape[1]}")
    stimulus = folder / f"{name}_currents.txt"
    record = folder / f"{name}_chips.txt"
    np.savetxt(stimulus, currents, fmt="%.9e",
               header=f"Generated by python3 -m gaucorr.model: {len(currents)} frames, one a line, A")
    record.unlink(missing_ok=True)
    program = compile_model(folder)
    arguments = ["vvp", "-n", str(program), f"+parameters={parameter_path}", f"+currents={stimulus}",
                 f"+record={record}", f"+seed={seed}"] + (["+noise"] if noisy else [])
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout.upper() or "ERROR" in done.stdout.upper():
        raise ModelError(f"model run {name} failed:\n{(done.stdout + done.stderr).strip()[-2000:]}")
    return read_chips(record, len(currents))


def read_chips(path, count):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the model record {path}: {error}") from error
    if table.shape != (count * codes.CHIPS, 3):
        raise ModelError(f"model record {path} holds {table.shape[0]} chips, {count * codes.CHIPS} expected")
    index = np.arange(count * codes.CHIPS)
    if np.any(table[:, 0] != index // codes.CHIPS) or np.any(table[:, 1] != index % codes.CHIPS):
        raise ModelError(f"model record {path} is out of order")
    if not np.all(np.isfinite(table[:, 2])):
        raise ModelError(f"model record {path} holds a value that is not a number")
    return table[:, 2].reshape(count, codes.CHIPS)


def decode_all(chip_values):
    return np.array([frames.decode(row) for row in chip_values])


# ----------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------
def full_scale(dark, full):
    """Decoded value of a cell at full scale: the mean of a full-scale
    frame less a dark one."""
    scale = float(np.mean(np.asarray(full) - np.asarray(dark)))
    if not scale > 0:
        raise ModelError(f"decoded full scale is {scale:.4g} V, not positive")
    return scale


def cell_snr(decoded, scale):
    """Per-cell SNR in dB: full scale over the rms of each cell's decoded
    value about its mean across frames."""
    decoded = np.asarray(decoded, dtype=float)
    if decoded.ndim != 2 or decoded.shape[1] != codes.CELLS or decoded.shape[0] < 200:
        raise ModelError("SNR needs at least 200 decoded frames of 16 cells")
    spread = decoded.std(axis=0, ddof=1)
    if not np.all(spread > 0):
        raise ModelError("a decoded cell has no noise; the record was run without it")
    return 20 * np.log10(scale / spread)


def agreement(model, transistors, scale):
    """Largest difference of decoded cell values, in % of full scale."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != (codes.CELLS,) or transistors.shape != (codes.CELLS,):
        raise ModelError("agreement compares two frames of 16 decoded cells")
    return float(100 * np.max(np.abs(model - transistors)) / scale)


# ----------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------
def corner_temperature(environment):
    return noise.deck_temperature(environment)


def main(arguments, environment=os.environ):
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    corner = environment.get("SIGNOFF_CORNER", "unknown")
    seed = int(environment.get("SIGNOFF_SEED") or SEED)
    begun = time.monotonic()

    # block runs at this corner
    simulate(folder, "model_block", block_deck(environment))
    samples = block_samples(waves.read(folder / "block.dat", ["v(vdd)", "v(ctia_p)", "v(ctia_n)", "v(vr_p)",
                                                              "v(vr_n)", "v(vs_p)", "v(vs_n)", "v(rst_t)",
                                                              "v(shr_t)", "v(shs_t)"]))
    parameters, residual = fit(samples)
    if residual > FIT_RESIDUAL_LIMIT:
        raise ModelError(f"block CDS values sit {residual * 1e3:.3f} mV rms off the fitted model, "
                         f"beyond {FIT_RESIDUAL_LIMIT * 1e3:.1f} mV")

    simulate(folder, "model_noise", noise_deck(environment))
    noise.check_summing_nodes(waves.read(folder / "noise_op.dat", ["v(vcm)", "v(sum_p)", "v(sum_n)"]))
    spectrum = waves.read(folder / "noise.dat", ["onoise_spectrum"])
    capacitance = waves.read(folder / "noise_cap.dat", ["c_r", "c_s"])
    amplifier = noise.cds_noise(waves.scale(spectrum), spectrum["onoise_spectrum"])
    sampled = noise.sampled_noise([capacitance["c_r"][0], capacitance["c_s"][0]], corner_temperature(environment))
    parameters["noise_rms"] = float(np.hypot(amplifier, sampled))

    parameter_path = folder / "model.par"
    write_parameters(parameter_path, parameters,
                     f"corner {corner}, {environment.get('SIGNOFF_PROCESS', '?')} "
                     f"{environment.get('SIGNOFF_VDD', '?')} V {environment.get('SIGNOFF_TEMP', '?')} C, "
                     f"block run and .noise of this folder")

    # the channel's transistors with the sequencer, judged frame last
    simulate(folder, "model_frame", frame_deck(environment))
    record = waves.read(folder / "frame.dat", ["v(vdd)", "v(frame_start)", "v(vr_p)", "v(vr_n)",
                                               "v(vs_p)", "v(vs_n)", "v(xdut.rst_t)"])
    chips = frames.chip_values(record, len(FRAME_PLAN) * codes.CHIPS)
    transistors = frames.decode(chips[-codes.CHIPS:])

    # the model: the same frames without noise, then a long noisy record
    plan = [frames.currents(frame) for frame in FRAME_PLAN] + [np.zeros(codes.CELLS), frames.currents("full")]
    quiet = decode_all(run_model(folder, parameter_path, plan, seed, noisy=False, name="model_quiet"))
    scale = full_scale(quiet[-2], quiet[-1])
    model = quiet[len(FRAME_PLAN) - 1]
    noisy = decode_all(run_model(folder, parameter_path, [frames.UNEQUAL] * NOISE_FRAMES, seed,
                                 noisy=True, name="model_noisy"))
    snr = cell_snr(noisy, scale)
    agree = agreement(model, transistors, scale)

    for name in PARAMETERS:
        print(f"* {name:<14s} {parameters[name]: .6e} {UNITS[name]}")
    print(f"* dark offset {dark_offset(parameters) * 1e3:.4f} mV a chip")
    print(f"* block fit residual {residual * 1e6:.2f} uV rms over {len(samples['current']) - 1} chips")
    print(f"* CDS noise: amplifier {amplifier * 1e3:.4f} mV, sampled kT/C {sampled * 1e3:.4f} mV "
          f"at {corner_temperature(environment):g} C")
    print(f"* decoded full scale {scale * 1e3:.4f} mV (model)")
    for cell in range(codes.CELLS):
        print(f"* cell {cell:2d}  {frames.currents(FRAME_PLAN[-1])[cell] * 1e9:6.2f} nA  transistors {transistors[cell] * 1e3:8.4f} mV"
              f"  model {model[cell] * 1e3:8.4f} mV  snr {snr[cell]:6.2f} dB")
    print(f"* snr over {NOISE_FRAMES} model frames: worst cell {int(np.argmin(snr))}, mean {np.mean(snr):.2f} dB")
    print(f"* bench took {time.monotonic() - begun:.0f} s")
    print(f"snr_db = {snr.min():.6g}")
    print(f"agreement_pct = {agree:.6g}")


if __name__ == "__main__":
    waves.command("model", main, (ModelError, frames.FrameError, noise.SpectrumError))
