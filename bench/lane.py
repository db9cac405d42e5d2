#!/usr/bin/env python3
"""Command bench for the lane, the model and the skew loop (run by signoff at each corner)."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(ROOT / "model"))
import clockpath  # noqa: E402
import detector  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

UI = 250e-12
CKLD_PERIOD = 4e-9
EDGE_0_100 = 50e-12 / 0.6
TRIM_MID = 32
TRIM_CODES = 64

# Lane timeline (tb/lane_cosim.sv): CKLD edge k at k x 4 ns from t = 0, reset released at 2 ns,
# two edges of reset synchroniser, three register writes with bias_en from the first, the bias
# wait, run_d on edge 6, an idle word (0x5555, 1010 at the pad) through the chain, and the logic
# takes the first PRBS7 word on edge 10, where the output register launches its low half on the
# direct path. The bias kick brings the tails within 1 % in under 20 ns from bias_en, inside the
# register writes, so the wait is its minimum of one cycle. Each further cycle of wait moves run_d
# and the first half-word one edge later.
RESET_RELEASE = 2e-9
BIAS_SETTLE_CYCLES = 1
FIRST_DATA_EDGE = 10
IDLE_WORD = 0x5555
IDLE_BITS = 16
COMPARED_BITS = 128

# Preamble: data bits sent ahead of the compared ones, long enough for the channel's tail and
# the multiplexers' tails to settle from the start-up (doc/lane.rst, Preamble and operating
# point). The model's deterministic eye reads it under this name.
SKIPPED_BITS = 48
PREAMBLE_RESIDUAL = 0.01
PAD_HELD = 2e-3

# Bit rates of the lane (Gb/s), each with the CKLD edge that takes the first word and the edges
# from there to the launch of its first half-word. The plain 4 Gb/s word leaves on the edge that
# takes it, a 2 Gb/s word through the held path one edge later. At 2 Gb/s a word lasts four
# cycles, and the first word boundary in data mode falls two edges later.
RATES = {4: (FIRST_DATA_EDGE, 0), 2: (FIRST_DATA_EDGE + 2, 1)}
CLOCK_TO_Q = 1e-9
LATENCY_SPAN = (4, 48)

LEAF_CELLS = ["clkquad", "clkbuf", "div2", "ser16to8", "ser8to4", "retimer", "mux4", "mux4_pre", "mux4_post",
              "driver", "pad_esd", "bias", "outreg", "dcd_detect"]
MULTIPLEXERS = ("mux4", "mux4_pre", "mux4_post")

# The detector's gain figure assumes this half swing at the pad; the skew bench rescales it
# to the swing of its own run.
DETECTOR_HALF_SWING = detector.PAD_AMPLITUDE

# A far-end step keeps moving for many ns through the channel's skin loss, so the model
# needs this much pad record after each tap step.
STEP_RECORD = 12.5e-9
TAPS = ("main", "post", "pre")


class BenchError(RuntimeError):
    pass


def prbs7(count):
    """PRBS7, x^7 + x^6 + 1, seed all ones, first bit out first."""
    state = [1] * 7
    bits = []
    for _ in range(count):
        new = state[6] ^ state[5]
        bits.append(state[6])
        state = [new] + state[:6]
    return np.array(bits, dtype=int)


def environment(step=None):
    """signoff's settings for this run. The skew step needs its row's quadrature error; the model
    and lane steps calibrate with none."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: missing " + ", ".join(missing))
    quad = os.environ.get("SIGNOFF_QUAD_PS", "").strip()
    if step == "skew" and not quad:
        raise BenchError("SIGNOFF_QUAD_PS is missing: the skew step runs at its row's quadrature error "
                         "(quad_ps in the row's at), and takes none by default")
    env = {name: os.environ[name] for name in needed}
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["SIGNOFF_TEMP"] = os.environ.get("SIGNOFF_TEMP", "")
    try:
        env["quad_ps"] = float(quad or "0")
        env["sample"] = int(os.environ.get("SIGNOFF_SEED") or 0)
    except ValueError as error:
        raise BenchError(f"bad SIGNOFF_QUAD_PS or SIGNOFF_SEED: {error}") from None
    return env


class CpuLog:
    """CPU seconds of every simulation a bench runs, for its log."""

    def __init__(self):
        self.steps = []

    def __call__(self, what, seconds):
        self.steps.append((what, seconds))
        print(f"cpu: {what} {seconds:.1f} s")

    def total(self):
        return sum(seconds for _, seconds in self.steps)


# Netlist census: the IP holds kit devices and wire loads only
def census(netlist_text, top_text):
    """Count devices in every IP subcircuit and refuse any ideal element."""
    cells = {}
    current = None
    text = netlist_text + "\n" + top_text
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = re.sub(r"'[^']*'", "''", line).split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = {}
            continue
        if keyword.startswith(".ends"):
            current = None
            continue
        if current is None or keyword.startswith("."):
            continue
        kind = keyword[0]
        if kind == "x":
            params = [w for w in words[1:] if "=" not in w]
            model = params[-1]
            if model.startswith("sky130_fd_pr__"):
                name = model[len("sky130_fd_pr__"):]
            elif model.startswith("sky130_fd_sc_hd__"):
                name = "kit cell " + model[len("sky130_fd_sc_hd__"):]
            else:
                name = "block " + model
        elif kind == "d" and len(words) > 3 and words[3].startswith("sky130_fd_pr__"):
            name = words[3][len("sky130_fd_pr__"):]
        elif kind == "c" and keyword.startswith("cw"):
            name = "wire load"
        else:
            raise BenchError(f"ideal element {words[0]} in {current}: the IP must hold kit devices only")
        cells[current][name] = cells[current].get(name, 0) + 1
    if "tx_lane" not in cells:
        raise BenchError("tx_lane has no subcircuit in the top netlist")
    for cell in LEAF_CELLS:
        if cell not in cells:
            raise BenchError(f"cell {cell} is missing from signoff's netlist")
    for cell in MULTIPLEXERS:
        placed = cells["tx_lane"].get(f"block {cell}", 0)
        if placed != 1:
            raise BenchError(f"tx_lane places {placed} of {cell}, where one is expected")
    return cells



# Supply ammeters of the lane deck

SUPPLY_PORTS = ("vdd", "vddl")
SHARED_BLOCKS = {"xpadp": "pads", "xpadn": "pads"}
BLOCK_SUM_TOLERANCE = 0.005


class Ammeter:
    def __init__(self, instance, port, net):
        self.instance = instance
        self.port = port
        self.net = net
        self.node = f"{port}_{instance}"
        self.source = f"v{self.node}"
        self.block = SHARED_BLOCKS.get(instance, instance[1:])

    def current(self):
        return f"i(v.xlane.{self.source})"


def logical_lines(text):
    """Lines with their continuations joined, each with the raw lines it came from."""
    joined = []
    for raw in text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1][0] += " " + raw[1:].strip()
            joined[-1][1].append(raw)
        else:
            joined.append([raw, [raw]])
    return joined


def spice_words(line):
    # quoted expressions hold spaces
    return re.findall(r"(?:[^\s']+|'[^']*')+", line)


def subcircuit_ports(netlist_text):
    ports = {}
    for line, _ in logical_lines(netlist_text):
        words = spice_words(line)
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def with_words_replaced(raws, replacements):
    """Raw lines of one element with the words at the given positions replaced, line breaks kept."""
    lines = []
    position = 0
    for raw in raws:
        continued = raw.startswith("+")
        words = spice_words(raw[1:] if continued else raw)
        for index in range(len(words)):
            words[index] = replacements.get(position + index, words[index])
        position += len(words)
        lines.append(("+ " if continued else "") + " ".join(words))
    return lines


def metered_top(top_text, ports):
    """Copy of tx_lane with a 0 V ammeter between every block's supply pin and its net.

    The pins are the instance nodes at the subcircuit's ports named vdd or vddl, found by
    name in the cell netlist, so a reordered port list (an extracted layout) still lands on
    the supply. Each pin moves to a node of its own (vdd_xretimer) that a source named for
    it (vvdd_xretimer) joins to the net the pin was on. Nothing else changes. These sources
    are ammeters of the lane bench and no part of the IP: the census reads tx_lane itself,
    never this copy. Returns the copy's text and its ammeters.
    """
    lines = []
    meters = []
    inside = False
    found = False
    used = set(spice_words(top_text.lower()))
    for line, raws in logical_lines(top_text):
        words = spice_words(line)
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "tx_lane"
            found = found or inside
        elif inside and keyword.startswith(".ends"):
            lines.append("* supply ammeters of the lane bench")
            lines += [f"{meter.source} {meter.node} {meter.net} 0" for meter in meters]
            inside = False
        elif inside and keyword.startswith("x"):
            replacements, added = meter_instance(words, ports, used)
            meters += added
            lines += with_words_replaced(raws, replacements)
            continue
        lines += raws
    if not found:
        raise BenchError("the top netlist holds no tx_lane subcircuit")
    if inside:
        raise BenchError("the tx_lane subcircuit has no .ends")
    return "\n".join(lines) + "\n", meters


def meter_instance(words, ports, used):
    """The ammeters of one instance, and its supply pins' new nodes by word position."""
    instance = words[0].lower()
    positions = [index for index, word in enumerate(words) if index and "=" not in word]
    if not positions:
        raise BenchError(f"{instance} in tx_lane names no subcircuit")
    model = words[positions.pop()].lower()
    if model not in ports:
        raise BenchError(f"{instance} in tx_lane is a {model}, which has no subcircuit in the cell netlist")
    names = ports[model]
    if len(positions) != len(names):
        raise BenchError(f"{instance} in tx_lane has {len(positions)} pins but {model} has {len(names)} ports")
    replacements = {}
    meters = []
    for position, port in zip(positions, names):
        if port not in SUPPLY_PORTS:
            continue
        meter = Ammeter(instance, port, words[position])
        if meter.node in used or meter.source in used:
            raise BenchError(f"tx_lane already uses the name {meter.node} or {meter.source}")
        replacements[position] = meter.node
        meters.append(meter)
    if not meters:
        raise BenchError(f"{instance} in tx_lane has no supply pin: {model} has no port named "
                         + " or ".join(SUPPLY_PORTS))
    return replacements, meters


def block_energies(t, data, vdd, window, meters):
    """Energy per bit (J) of each block over window, and the sum over the ammeters on vdd."""
    energies = {}
    on_vdd = 0.0
    for meter in meters:
        key = meter.current()
        if key not in data:
            raise BenchError(f"{key} is not in the raw file")
        energy = measure.drawn_energy_per_bit(t, data[key], vdd, window[0], window[1], 1 / UI)
        energies[meter.block] = energies.get(meter.block, 0.0) + energy
        if meter.net.lower() == "vdd":
            on_vdd += energy
    return energies, on_vdd


def check_block_sum(total, blocks_sum):
    # a gap means an instance that draws from vdd outside any ammeter
    if not abs(blocks_sum - total) <= BLOCK_SUM_TOLERANCE * abs(total):
        raise BenchError(f"the blocks on vdd add up to {1e12 * blocks_sum:.3f} pJ/bit but vvdd gives "
                         f"{1e12 * total:.3f} pJ/bit, more than {100 * BLOCK_SUM_TOLERANCE:.1f} % apart")


# Block runs at the corner

def deck_with_cells(env, deck_text):
    """A plain deck of the project with signoff's header and cells put in after its title line."""
    title, _, body = deck_text.partition("\n")
    return "\n".join([title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", body])


def run_deck(folder, name, text, outputs=()):
    """ngspice on one deck in folder: its log and the CPU seconds of that process."""
    try:
        return spice.run(folder, f"{name}.sp", text, outputs)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def clock_run(env, folder, tag, cpu, **options):
    try:
        result = clockpath.run(folder, tag, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vdd"], **options)
    except clockpath.ClockPathError as error:
        raise BenchError(f"clock path run {tag}: {error}") from None
    cpu(f"clock path {tag}", result["cpu_seconds"])
    return result


def half_swing(t, pad, change, window=1.5e-9):
    """Half the peak-to-peak pad voltage over the window of alternating bits that ends at change."""
    t = np.asarray(t, dtype=float)
    pad = np.asarray(pad, dtype=float)
    inside = (t > change - window) & (t < change)
    if t.shape != pad.shape or t.ndim != 1 or not inside.any():
        raise BenchError("the pad waveform does not cover the alternating bits before the pattern change")
    if not np.all(np.isfinite(pad[inside])):
        raise BenchError("the pad waveform holds NaN or infinite values")
    swing = float(pad[inside].max() - pad[inside].min()) / 2
    if swing <= 0:
        raise BenchError("the pad does not move over the alternating bits")
    return swing


def detector_run(env, folder, cpu):
    folder.mkdir(parents=True, exist_ok=True)
    started = detector.cpu_seconds(folder)
    try:
        figures = detector.detector_figures({**env, "temp": detector_temperature(env)}, folder)
    except (detector.BenchError, ValueError) as error:
        raise BenchError(f"detector run: {error}") from None
    cpu("dcd_detect offset, settling and noise", detector.cpu_seconds(folder) - started)
    return figures


def detector_temperature(env):
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    found = re.search(r"^\.temp\s+(\S+)", header, re.MULTILINE)
    if not found:
        raise BenchError("the signoff header has no .temp line")
    return float(found.group(1))


def skew_loop(folder, table):
    """The logic's bring-up with calibration on the model's table, in Icarus."""
    vvp = ROOT / "build/rtl/skew_loop.vvp"
    if not vvp.exists():
        raise BenchError("build/rtl/skew_loop.vvp is missing: run make all")
    done = subprocess.run(["vvp", "-n", str(vvp), f"+table={table}", "+quad_ps=0"], cwd=folder,
                          capture_output=True, text=True)
    (folder / "skew_loop.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise BenchError(f"the skew loop failed; see {folder / 'skew_loop.log'}")
    return loop_figures(done.stdout)


def loop_figures(text):
    """c1, c2, the code loaded, the flag, the time-out code and the decision count, each printed once."""
    figures = {}
    for name in ("c1", "c2", "code", "flag", "timeout", "decisions"):
        found = re.findall(rf"^{name} = (-?\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the skew loop printed {len(found)} lines '{name} = N', not one")
        figures[name] = int(found[0])
    if not 0 <= figures["code"] < TRIM_CODES:
        raise BenchError(f"the skew loop loaded code {figures['code']}, outside 0 to {TRIM_CODES - 1}")
    return figures


def offsets_in_seconds(result):
    try:
        return [[1e-12 * result["offsets_ps"][(branch, way)] for way in ("rise", "fall")] for branch in range(4)]
    except KeyError as error:
        raise BenchError(f"the alternating run has no edge offset {error}") from None


def skew(env, cpu, steps=False):
    """Calibration on the model of this corner, quadrature case and sample, then W2-W1 on transistors.

    With steps, the lane step at the calibrated code is run with each tap's code at full scale
    beside the last alternating run, and each tap's own step is returned under "step_runs".
    """
    import tables

    folder = Path(env["SIGNOFF_DIR"])
    quad = env["quad_ps"]

    # The detector and the code-32 run do not depend on each other, so they run side by side; the
    # run at the far code starts as soon as the code-32 run has ended.
    with ThreadPoolExecutor(max_workers=2) as pool:
        detector_job = pool.submit(detector_run, env, folder / "detector", cpu)
        before = clock_run(env, folder / "clock", "alternating_32", cpu, pattern="alternating", trim=TRIM_MID,
                           quad_ps=quad)
        # the null lies on the side the code-32 run points to: W2-W1 falls as the code rises
        far_code = 63 if before["w2_w1_ps"] > 0 else 0
        far = clock_run(env, folder / "clock", f"alternating_{far_code}", cpu, pattern="alternating",
                        trim=far_code, quad_ps=quad)
        figures = detector_job.result()

    swing = half_swing(before["t"], before["pad"], before["step_time"])
    gain = figures["gain_mv_per_ps"] * swing / DETECTOR_HALF_SWING
    # The trim is linear to a fraction of a ps between code 32 and either end (trim bench, inl_ps),
    # and every code the search visits after code 32 lies on the null's side, so W2-W1 is taken
    # along the line through the two runs.
    w2_w1 = tables.linear_skew_table(1e-12 * before["w2_w1_ps"], far_code, 1e-12 * far["w2_w1_ps"])
    slope = (far["w2_w1_ps"] - before["w2_w1_ps"]) / (far_code - TRIM_MID)
    table = folder / "skew_table.csv"
    sample = f"mismatch sample {env['sample']}" if env["sample"] else "no mismatch"
    run = f"bench/lane.py skew, {sample}; generated, do not edit"
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    try:
        tables.write_skew_table(table, w2_w1, gain * 1e-3 / 1e-12, figures["offset_mv"] * 1e-3,
                                figures["noise_mv"] * 1e-3, figures["tau_ns"] * 1e-9, env["SIGNOFF_CORNER"],
                                round(quad), env["sample"], run, netlist_source(netlist_text),
                                "bench/lane.py skew", tables.clock_path_digest(netlist_text))
    except ValueError as error:
        raise BenchError(f"skew table: {error}") from None
    print(f"table: W2-W1 {before['w2_w1_ps']:+.2f} ps at code 32, {far['w2_w1_ps']:+.2f} ps at code {far_code}, "
          f"{slope:.3f} ps per code; pad half swing {1e3 * swing:.1f} mV")
    print(f"detector: gain {gain:.3f} mV/ps, offset {figures['offset_mv']:+.3f} mV, noise {figures['noise_mv']:.3f} mV "
          f"rms, tau {figures['tau_ns']:.1f} ns")

    loop = skew_loop(folder, table)
    print(f"skew_cal: c1 {loop['c1']}, c2 {loop['c2']}, code loaded {loop['code']}, flag {loop['flag']}, "
          f"time-out {loop['timeout']}, {loop['decisions']} decisions")
    if loop["timeout"] or loop["flag"]:
        print("skew_cal ended in the safe state, trim at mid code")

    # The run at the loaded code and the tap steps at that code do not depend on each other. A
    # loaded code of 32 or the far code repeats a deck this bench has already run, so that run
    # serves again.
    done = {TRIM_MID: before, far_code: far}
    with ThreadPoolExecutor(max_workers=4) as pool:
        if loop["code"] in done:
            print(f"clock path alternating_{loop['code']}: the same deck as the run above, not run again")
            after_job = None
        else:
            after_job = pool.submit(clock_run, env, folder / "clock", f"alternating_{loop['code']}", cpu,
                                    pattern="alternating", trim=loop["code"], quad_ps=quad)
        step_jobs = {tap: pool.submit(clock_run, env, folder / "clock", f"{tap}_step", cpu, pattern=f"{tap}_step",
                                      trim=loop["code"], quad_ps=0.0, tail=STEP_RECORD)
                     for tap in (TAPS if steps else ())}
        after = done[loop["code"]] if after_job is None else after_job.result()
        step_runs = {tap: job.result() for tap, job in step_jobs.items()}

    return {"before": before, "after": after, "loop": loop, "detector": figures, "gain": gain, "slope": slope,
            "step_runs": step_runs}


def print_skew(calibration):
    loop = calibration["loop"]
    print(f"before_ps = {calibration['before']['w2_w1_ps']:.3f}")
    print(f"after_ps = {calibration['after']['w2_w1_ps']:.3f}")
    print(f"code_loaded = {loop['code']}")
    print(f"c1 = {loop['c1']}")
    print(f"c2 = {loop['c2']}")
    print(f"cal_flag = {loop['flag']}")


# The model's far end from a step run's pad record agrees with the run's own far end within
# 0.1 to 0.3 % of the swing. A run that started from an unsettled operating point drifted by 40 %
# at ff once, which no other figure of the bench caught, so a gap over 2 % stops the bench.
FAR_END_TOLERANCE = 0.02


def check_far_end(tap, error):
    if not np.isfinite(error) or error > FAR_END_TOLERANCE:
        raise BenchError(f"tap steps: the {tap} step's far end misses the model's from its pad by "
                         f"{100 * error:.2f} % of the swing (at most {100 * FAR_END_TOLERANCE:.0f} %)")


def tap_steps(folder, runs):
    """Pad step of each tap at full code at the calibrated trim code, each from its own lane change."""
    import link

    steps, records = {}, {}
    for tap in TAPS:
        result = runs[tap]
        # The retimer's outputs kick the pad before the tap's own window, so the model takes the
        # level from before the lanes move.
        records[tap] = {"file": f"{folder.name}/{result['raw']}", "step_time_ns": 1e9 * result["flat_until"]}
        figures = result["figures"]
        print(f"{tap} step: {figures['pad_step_mv']:.1f} mV at the pad, {figures['far_step_mv']:.1f} mV at the "
              f"far end, pad crossing {figures['pad_delay_ps']:.1f} ps after its lane change")
        steps[tap] = link.PadStep(result["t"], result["pad"], result["flat_until"])
        whole = result.get("whole", result)
        error = link.far_end_error(whole["t"], whole["pad"], whole["t"], whole["far"])
        print(f"{tap} step: model far end from the pad against the run's far end, {100 * error:.2f} % of the swing")
        check_far_end(tap, error)
    try:
        spacing = clockpath.tap_spacing(runs)
        return link.far_steps(steps), records, spacing
    except (ValueError, clockpath.ClockPathError) as error:
        raise BenchError(f"tap steps: {error}") from None


def model(env, cpu, bench="model", rates=(4, 2, 1)):
    """Calibrated trim code, tap steps and edge offsets at that code, and FFE training.

    The codes are trained at each rate in Gb/s (4 first) on the same steps and offsets. The
    4 Gb/s training is returned under "training", every rate's under "rates".
    """
    import link
    import plots
    import stateye
    import training

    rates = tuple(rates)
    if not rates or rates[0] != 4 or not set(rates) <= set(link.REPEAT) or len(set(rates)) != len(rates):
        raise BenchError(f"the model trains at 4 Gb/s first, then at 2 or 1 Gb/s, not at {rates}")

    calibration = skew(env, cpu, steps=True)
    offsets = link.edge_offsets(offsets_in_seconds(calibration["after"]))
    steps, records, spacing = tap_steps(Path(env["SIGNOFF_DIR"]) / "clock", calibration["step_runs"])

    def train(gbps):
        started = resource.getrusage(resource.RUSAGE_SELF)
        trained = training.train(stateye.StatisticalEye(steps, offsets, repeat=link.REPEAT[gbps]))
        finished = resource.getrusage(resource.RUSAGE_SELF)
        return trained, finished.ru_utime - started.ru_utime

    folder = Path(env["SIGNOFF_DIR"])
    trainings = {}
    for gbps in rates:
        result, seconds = train(gbps)
        trainings[gbps] = result
        at_rate = "" if gbps == 4 else f" at {gbps} Gb/s"
        cpu(f"model training{at_rate}", seconds)
        for step in result.trace:
            if step.kept:
                print(f"training{at_rate}: sweep {step.sweep} {step.tap}: pre {step.pre}, post {step.post}, "
                      f"{step.width_ui:.3f} UI, {1e3 * step.height:.1f} mV")
        print(result.eye.summary())
        for line in range_flags(result, at_rate):
            print(line)
        suffix = "" if gbps == 4 else f"_{gbps}g"
        plots.bathtub(folder / f"bathtub{suffix}.png", result.eye, bench, env["SIGNOFF_CORNER"])
        plots.training_trace(folder / f"training{suffix}.png", result, bench, env["SIGNOFF_CORNER"])
    return {"calibration": calibration, "steps": steps, "offsets": offsets, "training": trainings[4],
            "rates": trainings, "step_records": records, "tap_spacing": spacing}


def range_flags(result, at_rate=""):
    """A flag line for each trained code at an end of its range, naming the end."""
    lines = []
    for tap, code, end in result.range_ends():
        lowest, highest = result.ranges[tap]
        lines.append(f"training{at_rate}: flag: {tap} code {code} is the {end} of its range ({lowest} to {highest})")
    return lines


def found_for_long_run(found, corner, netlist="schematic"):
    """What model/long_run.py needs from a model run: codes, offsets, eye centre and the step files."""
    eye = found["training"].eye
    offsets = 1e12 * np.asarray(found["offsets"], dtype=float)
    return {
        "corner": corner,
        "netlist": netlist,
        "trim_code": int(found["calibration"]["loop"]["code"]),
        "pre_code": int(found["training"].pre),
        "post_code": int(found["training"].post),
        "edge_offsets_ps": {"rising": [float(value) for value in offsets[:, 0]],
                            "falling": [float(value) for value in offsets[:, 1]]},
        "eye": {"centre_ps": 1e12 * float(eye.centre), "jitter_ps_rms": 1e12 * float(eye.jitter),
                "noise_mv_rms": 1e3 * float(eye.noise), "target_rate": float(eye.target)},
        "steps": {tap: dict(record) for tap, record in found["step_records"].items()},
    }


def write_found(path, found, corner, netlist="schematic"):
    Path(path).write_text(json.dumps(found_for_long_run(found, corner, netlist), indent=2) + "\n")


def rate_codes(found, gbps):
    """FFE codes that a model() result trained at gbps (4, 2 or 1): {"pre": code, "post": code}."""
    trainings = found.get("rates", {})
    if gbps not in trainings:
        raise BenchError(f"the model run trained no FFE codes at {gbps!r} Gb/s, only at "
                         f"{', '.join(str(rate) for rate in trainings) or 'no rate'} Gb/s")
    return {"pre": int(trainings[gbps].pre), "post": int(trainings[gbps].post)}


def print_model(found):
    import link

    result = found["training"]
    print(f"stat_width_ui = {result.eye.width_ui:.4f}")
    print(f"stat_height_mv = {1e3 * result.eye.height:.2f}")
    print(f"pre_code = {result.pre}")
    print(f"post_code = {result.post}")
    print(f"post_fraction = {result.post / link.FULL_CODE['post']:.4f}")
    print(f"trim_code = {found['calibration']['loop']['code']}")
    for tap in ("pre", "post"):
        print(f"tap_spacing_{tap}_ps = {found['tap_spacing'][tap]:.2f}")
    for gbps, trained in found.get("rates", {}).items():
        if gbps != 4:
            print(f"stat_width_{gbps}g_ui = {trained.eye.width_ui:.4f}")
            print(f"stat_width_{gbps}g_ps = {trained.eye.width_ps:.1f}")
            print(f"stat_height_{gbps}g_mv = {1e3 * trained.eye.height:.2f}")
            print(f"pre_code_{gbps}g = {trained.pre}")
            print(f"post_code_{gbps}g = {trained.post}")



# Lane deck

CODE_PORTS = (("pre", 4), ("post", 5), ("trim90", 6), ("trim270", 6))
SETUP = "lane_setup.spice"

# Against a 5 ps step limit at tt, 20 ps gives an eye height 0.7 % lower, a width 0.2 % wider
# and a latency 0.01 UI shorter. 40 ps lowered the eye height by 2.1 %.
TRAN_STEP = 5e-12
MAX_STEP = 20e-12


def code_nodes(bus, width):
    # XSPICE vector ports take no bracketed names, so the logic drives trim90_5 ... and so on
    return [f"{bus}_{bit}" for bit in range(width - 1, -1, -1)]


# Operating point of the lane transient. Direct Newton with 400 steps converges at tt and ss,
# where the default 100 falls back to gmin stepping and spends 30 s; at ff it never converges.
# Since the tails moved to short units and the driver's reference to a replica, every stepping
# method failed there as well, and ngspice's transient op started the lane in a state whose pad
# missed the pattern. A 10 Gohm shunt on every node (0.2 nA at 1.8 V) lets dynamic gmin stepping
# converge. The second method is ngspice's default sequence, which reaches gmin stepping at tt
# and ss; the lane's start check runs both and compares the eyes.
OP_METHODS = {"direct": ".option klu itl1=400 rshunt=1e10", "gmin": ".option klu rshunt=1e10"}
OP_NOTES = (re.compile(r"gmin stepping", re.IGNORECASE), re.compile(r"source stepping", re.IGNORECASE))


def write_setup(env, run_dir, codes, stop_time, top, meters, op="direct", rate=4):
    """The include of the lane deck: corner, cells, the lane's top, the logic's codes and rate, the
    operating-point options and the stop time."""
    channel = ROOT / "build/channel/channel.spice"
    logic = ROOT / "build/rtl/lane_cosim.vvp"
    for path in (channel, logic):
        if not path.exists():
            raise BenchError(f"{path.relative_to(ROOT)} is missing: run make all")
    for bus, width in CODE_PORTS:
        if not 0 <= codes[bus] < 2 ** width:
            raise BenchError(f"{bus} code {codes[bus]} does not fit in {width} bits")
    if op not in OP_METHODS:
        raise BenchError(f"unknown operating-point method {op!r}")
    if rate not in RATES:
        raise BenchError(f"the lane runs at {', '.join(map(str, RATES))} Gb/s, not {rate}")
    # the deck's supplies and bridges take vdd from the header
    if not re.search(r"^\.param\s+vdd\s*=", Path(env["SIGNOFF_HEADER"]).read_text(), re.MULTILINE | re.IGNORECASE):
        raise BenchError("the signoff header sets no vdd parameter, which the lane deck uses")

    plusargs = " ".join([f'"+{bus}={codes[bus]}"' for bus, _ in CODE_PORTS]
                        + [f'"+bias_settle={BIAS_SETTLE_CYCLES}"', f'"+rate={rate}"'])
    lines = [f"* lane setup: {env['SIGNOFF_CORNER']}, "
             + ", ".join(f"{bus} {codes[bus]}" for bus, _ in CODE_PORTS) + f", {rate} Gb/s, {op} operating point",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {top}",
             f".include {channel}",
             f'.model lane_logic_model d_cosim simulation="ivlng" sim_args=["{logic}" {plusargs}] delay=0.45n',
             OP_METHODS[op]]
    if meters:
        lines.append(".save " + " ".join(meter.current() for meter in meters))
    lines.append(f".tran {TRAN_STEP:.4e} {stop_time:.4e} 0 {MAX_STEP:.4e}")
    (run_dir / SETUP).write_text("\n".join(lines) + "\n")


def run_lane(env, run_dir, codes, stop_time, top, meters, op="direct", rate=4):
    """The lane deck in run_dir on its written include: the CPU seconds it took and the log's notes
    on how the operating point was found."""
    run_dir.mkdir(parents=True, exist_ok=True)
    write_setup(env, run_dir, codes, stop_time, top, meters, op, rate)
    log, seconds = run_deck(run_dir, "lane", (BENCH / "lane.sp").read_text(), ["lane.raw"])
    notes = [line.strip() for line in log.splitlines() if any(note.search(line) for note in OP_NOTES)]
    return seconds, notes


def vector(data, node):
    key = f"v({node})"
    if key not in data:
        raise BenchError(f"{key} is not in the raw file")
    return data[key]


def edges(t, v, level, rising=None, after=0.0):
    times = measure.crossings(t, v, level, rising)
    return times[times > after]


MUX_PINS = ("ckm0", "ckm90", "ckm180", "ckm270")
MUX_GATES = ("ck0_buf", "ck90_buf", "ck180_buf", "ck270_buf")


def branch_windows(t, clocks, vmid, after):
    """Open and close times of every branch window: (opening clock, closing clock) per branch."""
    pairs = {0: ("ckm0", "ckm270"), 1: ("ckm90", "ckm0"), 2: ("ckm180", "ckm90"), 3: ("ckm270", "ckm180")}
    windows = {}
    for branch, (opening, closing) in pairs.items():
        opens = edges(t, clocks[opening], vmid, True, after)
        closes = edges(t, clocks[closing], vmid, False, after)
        matched_open, matched_close = [], []
        for time in opens:
            later = closes[closes > time]
            if later.size:
                matched_open.append(time)
                matched_close.append(later[0])
        windows[branch] = (np.array(matched_open), np.array(matched_close))
    return windows


def handoff_margins(t, data, vdd, launch):
    """Setup and hold of each handoff in the timeline, worst over the run, in seconds."""
    vmid = vdd / 2
    clocks = {name: vector(data, f"xlane.{name}") for name in ("ck0i", "ck90i", "ck180i", "ck270i")}
    margins = {}

    # output register to ser16to8 capture (CK500 rising with S250 high)
    hw_edges = np.concatenate([edges(t, vector(data, f"xlane.hw[{bit}]"), vmid, None, launch)
                               for bit in range(16)])
    ck500 = vector(data, "xlane.ck500")
    s250 = vector(data, "xlane.s250")
    rises = edges(t, ck500, vmid, True, launch)
    capture = np.array([edge for edge in rises if np.interp(edge - 50e-12, t, s250) > vmid])
    margins["hw_setup"], margins["hw_hold"] = measure.setup_hold(hw_edges, capture)

    # ser8to4 lanes to retimer rank 1 on CK180
    lanes = [vector(data, f"xlane.lane[{bit}]") for bit in range(4)]
    lane_edges = np.concatenate([edges(t, lane, vmid, None, launch) for lane in lanes])
    margins["rank1_setup"], margins["rank1_hold"] = measure.setup_hold(
        lane_edges, edges(t, clocks["ck180i"], vmid, True, launch))

    # rank 1 to rank 2: bits 1, 2 and an early copy of bit 3 on CK0, bit 3 on CK90
    setups, holds = [], []
    for source, clock in (("r1_1", "ck0i"), ("r1_2", "ck0i"), ("r1_3", "ck0i"), ("r1_3", "ck90i")):
        source_edges = edges(t, vector(data, f"xlane.xretimer.{source}"), vmid, None, launch)
        setup, hold = measure.setup_hold(source_edges, edges(t, clocks[clock], vmid, True, launch))
        setups.append(setup)
        holds.append(hold)
    margins["rank2_setup"], margins["rank2_hold"] = min(setups), min(holds)

    # lane 0 into the B3 pre-lane latch, closing on CK90 falling
    margins["pre3_latch_setup"], margins["pre3_latch_hold"] = measure.setup_hold(
        edges(t, lanes[0], vmid, None, launch), edges(t, clocks["ck90i"], vmid, False, launch))

    # retimer outputs around the mux4 branch windows
    # The switches open and close where their gates cross mid-supply, a local buffer after the
    # clock pins, so each tap's windows are timed at its own gates. The pin windows are printed
    # beside them.
    pin_windows = branch_windows(t, {name: vector(data, f"xlane.{name}") for name in MUX_PINS}, vmid, launch)
    befores, afters, pin_befores, pin_afters = [], [], [], []
    for tap in ("main", "pre", "post"):
        gates = {pin: vector(data, f"xlane.xmux_{tap}.{gate}") for pin, gate in zip(MUX_PINS, MUX_GATES)}
        windows = branch_windows(t, gates, vmid, launch)
        for branch in range(4):
            differential = (vector(data, f"xlane.{tap}_p[{branch}]")
                            - vector(data, f"xlane.{tap}_n[{branch}]"))
            tap_edges = edges(t, differential, 0.0, None, launch)
            if tap_edges.size == 0:
                raise BenchError(f"{tap} lane {branch} never switched")
            before, after = measure.window_margins(tap_edges, *windows[branch])
            befores.append(before)
            afters.append(after)
            before, after = measure.window_margins(tap_edges, *pin_windows[branch])
            pin_befores.append(before)
            pin_afters.append(after)
    margins["window_pin_before"], margins["window_pin_after"] = min(pin_befores), min(pin_afters)
    margins["window_before"], margins["window_after"] = min(befores), min(afters)
    return margins, capture


BIAS_TAILS = {"main": "xmn9", "pre": "xmn10", "post": "xmn11"}
SETTLE_TOLERANCE = 0.01
SETTLE_AVERAGE = CKLD_PERIOD
FINAL_WINDOW = CKLD_PERIOD


class NotSettled(BenchError):
    pass


def tail_current(data, tail):
    key = f"i(@m.xlane.xbias.{BIAS_TAILS[tail]}.msky130_fd_pr__nfet_01v8[id])"
    if key not in data:
        raise BenchError(f"{key} is not in the raw file")
    return data[key]


def settling_time(t, value, start, tolerance=SETTLE_TOLERANCE, average=SETTLE_AVERAGE, final=FINAL_WINDOW):
    """Time from start until value stays within tolerance of its final level (the mean of the last
    final seconds), read on its running mean over average so that the clock's and the data's
    ripple drop out."""
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    if t.ndim != 1 or t.shape != value.shape or t.size < 2 or not np.all(np.isfinite(value)):
        raise BenchError("the settling waveform is empty, misshapen or not finite")
    if not t[0] + average <= start < t[-1] - final:
        raise BenchError(f"the settling start {start * 1e9:.3f} ns leaves no room in the run")

    # running mean on a uniform grid
    step = average / 50
    grid = np.arange(t[0], t[-1], step)
    level = np.interp(grid, t, value)
    width = int(round(average / step))
    total = np.concatenate([[0.0], np.cumsum(level)])
    mean = (total[width:] - total[:-width]) / width
    times = grid[width - 1:]

    ending = times >= t[-1] - final
    settled = float(np.mean(mean[ending]))
    if settled == 0:
        raise BenchError("the settling waveform ends at zero")
    outside = (np.abs(mean - settled) > tolerance * abs(settled)) & (times >= start)
    if not outside.any():
        return 0.0
    last = times[outside][-1]
    if last >= t[-1] - final:
        raise NotSettled("the waveform is still moving in its final window")
    return float(last + step - start)


def launched_bits(t, data, vdd, launch_edges):
    """Half-words at the output register, read 1 ns after each launching edge, bit 0 first."""
    bits = []
    for edge in launch_edges:
        for bit in range(16):
            level = np.interp(edge + 1e-9, t, vector(data, f"xlane.hw[{bit}]"))
            bits.append(1 if level > vdd / 2 else 0)
    return np.array(bits, dtype=int)


def netlist_source(netlist_text):
    """How the blocks were simulated: the extracted mux4 carries Magic's wire capacitors (Cw)."""
    body = re.search(r"^\.subckt mux4\b(.*?)^\.ends", netlist_text, re.S | re.M | re.I)
    if body and re.search(r"^Cw", body.group(1), re.M):
        return "schematic, mux4 extracted"
    return "schematic"


def eye_plot(path, t, vdiff, t0, ui, count, corner, source="schematic"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=90)
    offsets = np.linspace(-ui, ui, 161)
    for k in range(count):
        times = t0 + k * ui + offsets
        axes.plot(offsets / ui, 1e3 * np.interp(times, t, vdiff), color="tab:blue", lw=0.6, antialiased=False)
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(f"far end, {count} bits of PRBS7\nlane bench, {corner}, {source}", fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)



def lane_rate():
    text = os.environ.get("SPINDLE_LANE_RATE", "4").strip()
    try:
        rate = int(text)
    except ValueError:
        raise BenchError(f"SPINDLE_LANE_RATE={text!r} is not a whole number of Gb/s") from None
    if rate not in RATES:
        raise BenchError(f"SPINDLE_LANE_RATE={rate}: the lane runs at {', '.join(map(str, RATES))} Gb/s")
    return rate


def lane_timing(rate, preamble):
    """Bit time, launch edge, far-end search window and stop time of one lane run."""
    repeat = 4 // rate
    bit_time = repeat * UI
    take, delay = RATES[rate]
    launch = (take + delay) * CKLD_PERIOD
    sent_count = preamble + COMPARED_BITS
    late = (bit_time - UI) / 2
    search = (launch + 4.5e-9 + late, launch + 6.5e-9 + late)
    return {"repeat": repeat, "bit_time": bit_time, "take": take * CKLD_PERIOD, "delay": delay, "launch": launch,
            "sent_count": sent_count,
            "search": search, "stop": search[1] + (sent_count + 1) * bit_time}


def half_word(bits):
    return sum(int(bit) << index for index, bit in enumerate(bits))


def idle_bits(count):
    return np.array([IDLE_WORD >> (index % 16) & 1 for index in range(count)], dtype=int)


def far_cursor(steps, pre, post, repeat):
    """Half the far-end peak of one isolated bit at the trained codes: the cursor's share of a level."""
    import link

    bits = np.concatenate((np.zeros(64, dtype=int), np.ones(repeat, dtype=int), np.zeros(64, dtype=int)))
    _, v = link.waveform(bits, steps, pre, post)
    return float(np.abs(v - v[0]).max()) / 2


def pre_data_residual(t, pad, boundary, times, cursor):
    """Far-end voltage that the pad's record before boundary leaves at each of times, over cursor.

    The pad is cut at the first data bit's crossing and taken through the model's channel from
    its operating point on, so the idle pattern, the start-up and the level held at the
    operating point all count.
    """
    import link

    # The record is cut to the model's impulse length, after the last time asked for and, on a long
    # run, before the first. The far end takes the pad as held at its first value, so the part
    # cut off must hold the level at the cut on average (a start-up blip of a few mV for a
    # fraction of a ns leaves nothing).
    t = np.asarray(t, dtype=float)
    pad = np.asarray(pad, dtype=float)
    end = np.max(times) + 1e-9
    start = max(t[0], end - (link.IMPULSE_KEPT - 1) * link.STEP + 1e-9)
    if start > t[0]:
        dropped = t <= start
        held = np.trapezoid(pad[dropped], t[dropped]) / (start - t[0])
        if abs(held - np.interp(start, t, pad)) > PAD_HELD:
            raise BenchError(f"the pad moves before {start * 1e9:.1f} ns, where a record of the model's "
                             "impulse length must start")
    kept = (t >= start) & (t <= end)
    before = np.where(t < boundary, pad, 0.0)[kept]
    try:
        far_t, far_v = link.far_end(t[kept], before, tail=0.0)
    except ValueError as error:
        raise BenchError(f"pre-data residual: {error}") from None
    if cursor <= 0:
        raise BenchError("the model's cursor is not positive")
    return np.interp(times, far_t, far_v) / cursor


def needed_preamble(residual, limit=PREAMBLE_RESIDUAL):
    """Fewest bits after which the residual stays within limit to the end of the record."""
    outside = np.flatnonzero(np.abs(residual) > limit)
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def lane_figures(data, vdd, codes, rate, preamble, cursor):
    """Everything the lane bench reads from one run's raw data."""
    timing = lane_timing(rate, preamble)
    bit_time, launch, repeat = timing["bit_time"], timing["launch"], timing["repeat"]
    t = data["time"]
    ckld = vector(data, "ckld")

    # the logic loaded the codes it was given
    for bus, width in CODE_PORTS:
        level = [np.interp(launch, t, vector(data, node)) > vdd / 2 for node in code_nodes(bus, width)]
        value = int("".join("1" if bit else "0" for bit in level), 2)
        if value != codes[bus]:
            raise BenchError(f"the logic drives {bus} = {value} at the first data edge, not {codes[bus]}")

    # the edge that took the first word launched it, and the pad's first data bit
    sent = prbs7(timing["sent_count"])
    sent_at_pad = np.repeat(sent, repeat)
    pad = vector(data, "padp") - vector(data, "padn")
    hw = [vector(data, f"xlane.hw[{bit}]") for bit in range(16)]
    pattern = np.concatenate((idle_bits(IDLE_BITS), sent_at_pad[:64]))
    latency, crossing = measure.take_latency(t, ckld, vector(data, "data_take"), hw, half_word(sent_at_pad[:16]),
                                             pad, pattern, IDLE_BITS, vdd / 2, UI, CLOCK_TO_Q, LATENCY_SPAN,
                                             timing["delay"])
    take = crossing - latency * UI
    if abs(take - timing["take"]) > CKLD_PERIOD / 4:
        raise BenchError(f"the logic took the first data word on the CKLD edge at {take * 1e9:.2f} ns, "
                         f"not on the one at {timing['take'] * 1e9:.0f} ns")

    # the output register sent PRBS7 from the launch edge, with the idle word before
    ckld_edges = edges(t, ckld, vdd / 2, True)
    launch_edges = ckld_edges[ckld_edges > launch - CKLD_PERIOD / 2]
    launch_edges = launch_edges[launch_edges < t[-1] - 2e-9]
    launched = launched_bits(t, data, vdd, launch_edges)
    words = min(len(launched), len(sent_at_pad)) // 16 * 16
    if words < len(sent_at_pad) - 16 or not np.array_equal(launched[:words], sent_at_pad[:words]):
        raise BenchError("the output register did not launch PRBS7 from the expected CKLD edge")
    idle = half_word(launched_bits(t, data, vdd, ckld_edges[ckld_edges < launch - CKLD_PERIOD / 2][-1:]))
    if idle != IDLE_WORD:
        raise BenchError(f"the half-word before the first PRBS7 word is {idle:04x}, not the idle {IDLE_WORD:04x}")

    # far end: alignment, eye and decisions
    far = vector(data, "farp") - vector(data, "farn")
    t0, _ = measure.align_bits(t, far, sent, bit_time, timing["search"])
    first = t0 + preamble * bit_time
    compared = sent[preamble:]
    eye = measure.eye_scan(t, far, compared, first, bit_time)
    centre = first + eye["centre"]
    decided = measure.decide(t, far, centre, bit_time, COMPARED_BITS)

    # what the pad carried before the first data bit leaves on each bit at the far end
    centres = t0 + eye["centre"] + bit_time * np.arange(timing["sent_count"])
    residual = pre_data_residual(t, pad, crossing, centres, cursor)

    window = (launch + 8e-9, launch + 40e-9)
    return {"t": t, "far": far, "t0": t0, "centre": centre, "eye": eye, "timing": timing,
            "errors": measure.count_errors(decided, compared), "latency": latency, "take": take,
            "residual": residual, "window": window,
            "energy": measure.energy_per_bit(t, data["i(vvdd)"], vdd, window[0], window[1], rate * 1e9)}


def lane(env, cpu):
    """The codes found on the model at this corner, then PRBS7 on the whole transistor lane.

    With SPINDLE_LANE_START=1 the lane also runs from ngspice's default operating point (gmin
    stepping) and with a preamble 32 bits longer, and both eyes must agree with the first within
    1 %. SPINDLE_LANE_RATE=2 runs the lane at 2 Gb/s.
    """
    import deterministic

    run_dir = Path(env["SIGNOFF_DIR"])
    vdd = env["vdd"]
    rate = lane_rate()
    start_check = os.environ.get("SPINDLE_LANE_START") == "1"
    top = ROOT / "build/netlist/tx_lane.spice"
    if not top.exists():
        raise BenchError("build/netlist/tx_lane.spice is missing: run make all")
    top_text = top.read_text()
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    cells = census(netlist_text, top_text)
    for cell, devices in cells.items():
        listing = ", ".join(f"{count} {name}" for name, count in sorted(devices.items()))
        print(f"census {cell}: {listing}")

    # FFE codes trained at the lane's rate only
    found = model(env, cpu, "lane", rates=(4,) if rate == 4 else (4, rate))
    training = found["training"]
    trim = found["calibration"]["loop"]["code"]
    codes = {**rate_codes(found, rate), "trim90": trim, "trim270": trim}

    # the preamble covers the same time at every rate
    timing = lane_timing(rate, 0)
    preamble = -(-SKIPPED_BITS // timing["repeat"])
    runs = {"lane": (run_dir, "direct", preamble)}
    if start_check:
        runs["gmin"] = (run_dir / "gmin", "gmin", preamble)
        runs["preamble"] = (run_dir / "preamble", "direct", preamble + 32)
    timing = lane_timing(rate, preamble)
    print(f"deck: PRBS7 at {rate} Gb/s taken on the CKLD edge at {timing['take'] * 1e9:.0f} ns, "
          f"preamble {preamble} bits, codes from the model: pre {codes['pre']}, post {codes['post']}, trim {trim}; "
          f"transient to {timing['stop'] * 1e9:.1f} ns")

    # The ammeters change the operating point's matrix, and at ss the transient then failed
    # at its first step on a flop node of div2. The sign-off lane runs without them, and the
    # breakdown by block is a run of its own (make energy).
    top, meters = ROOT / "build/netlist/tx_lane.spice", []
    if os.environ.get("SPINDLE_LANE_METERS") == "1":
        metered_text, meters = metered_top(top_text, subcircuit_ports(netlist_text))
        top = run_dir / "tx_lane_metered.spice"
        top.write_text(metered_text)
        print("ammeters: " + ", ".join(f"{meter.source} ({meter.block}, {meter.net})" for meter in meters))

    # transients, two at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_lane, env, folder, codes, lane_timing(rate, bits)["stop"], top, meters,
                                  op, rate)
                for name, (folder, op, bits) in runs.items()}
        ran = {name: job.result() for name, job in jobs.items()}
    for name, (seconds, notes) in ran.items():
        cpu("lane" if name == "lane" else f"lane, {name}", seconds)
        print(f"operating point, {name} run ({runs[name][1]}): " + ("; ".join(notes) or "direct Newton"))
    seconds = ran["lane"][0]

    cursor = far_cursor(found["steps"], codes["pre"], codes["post"], timing["repeat"])
    data = measure.read_raw(run_dir / "lane.raw")
    results = {name: lane_figures(data if name == "lane" else measure.read_raw(folder / "lane.raw"), vdd, codes,
                                  rate, bits, cursor)
               for name, (folder, _, bits) in runs.items()}
    result = results["lane"]
    t, eye, far = result["t"], result["eye"], result["far"]
    launch = timing["launch"]

    blocks, blocks_sum = {}, None
    if meters:
        blocks, blocks_sum = block_energies(t, data, vdd, result["window"], meters)
        check_block_sum(result["energy"], blocks_sum * 4 / rate)
    margins, capture = handoff_margins(t, data, vdd, launch)

    # bias tails from bias_en
    enabled = edges(t, vector(data, "bias_en"), vdd / 2, True)
    if enabled.size != 1:
        raise BenchError(f"bias_en rose {enabled.size} times, not once")
    settling = {}
    for tail in BIAS_TAILS:
        try:
            settling[tail] = settling_time(t, tail_current(data, tail), enabled[0])
        except NotSettled:
            settling[tail] = None
    capture_after_launch = capture[0] - launch

    # the model's eye of the same bits, at 4 Gb/s only
    agreement, modelled = None, None
    if rate == 4:
        modelled = deterministic.deterministic_eye(found["steps"], training.pre, training.post, found["offsets"])
        agreement = deterministic.agreement(modelled["height"], modelled["width_ui"], eye["height_at_centre"],
                                            eye["width_ui"])

    eye_plot(run_dir / "eye_far_end.png", t, far, result["centre"], timing["bit_time"], COMPARED_BITS,
             env["SIGNOFF_CORNER"], netlist_source(netlist_text))
    residual = result["residual"]
    print(f"far end: bit 0 centre at {result['t0'] * 1e9:.3f} ns, eye centre {eye['centre'] * 1e12:+.1f} ps")
    print(f"pre-data residual: {100 * residual[preamble]:+.3f} % of the cursor ({1e3 * cursor:.1f} mV) at the first "
          f"compared bit, {100 * residual[0]:+.3f} % at the first data bit")
    if modelled is not None:
        print(f"model, same bits: {1e3 * modelled['height']:.2f} mV, {modelled['width_ui']:.4f} UI")
    print_skew(found["calibration"])
    print_model(found)
    print(f"rate_gbps = {rate}")
    print(f"bit_errors = {result['errors']}")
    print(f"bits_compared = {COMPARED_BITS}")
    print(f"eye_height_mv = {1e3 * eye['height_at_centre']:.2f}")
    print(f"eye_width_ui = {eye['width_ui']:.4f}")
    print(f"latency_ui = {result['latency']:.3f}")
    print(f"take_edge_ns = {1e9 * result['take']:.3f}")
    print(f"preamble_bits = {preamble}")
    print(f"preamble_residual_pct = {100 * residual[preamble]:.3f}")
    print(f"preamble_needed_bits = {needed_preamble(residual)}")
    print(f"energy_pj_bit = {1e12 * result['energy']:.3f}")
    for block, value in blocks.items():
        print(f"energy_{block}_pj_bit = {1e12 * value * 4 / rate:.3f}")
    if meters:
        print(f"energy_blocks_sum_pj_bit = {1e12 * blocks_sum * 4 / rate:.3f}")
    if agreement is not None:
        print(f"model_height_err_pct = {agreement['model_height_err_pct']:.2f}")
        print(f"model_width_err_pct = {agreement['model_width_err_pct']:.2f}")
        print(f"model_eye_height_mv = {1e3 * modelled['height']:.2f}")
        print(f"model_eye_width_ui = {modelled['width_ui']:.4f}")
    print(f"capture_after_launch_ns = {1e9 * capture_after_launch:.3f}")
    print(f"bias_en_ns = {1e9 * enabled[0]:.3f}")
    for tail, seconds_to_settle in settling.items():
        if seconds_to_settle is None:
            print(f"bias {tail} tail: not within 1 % of its final current before the run ends")
        else:
            print(f"bias_{tail}_settle_ns = {1e9 * seconds_to_settle:.2f}")
    for name, value in margins.items():
        print(f"margin_{name}_ps = {1e12 * value:.1f}")
    print(f"lane_cpu_s_per_bit = {seconds / (timing['sent_count'] * timing['repeat']):.3f}")
    if start_check:
        start_figures(results, ran)


def start_figures(results, ran):
    """The lane's start check: the eyes of the gmin-stepping and longer-preamble runs against the first."""
    if any("gmin stepping" in note.lower() for note in ran["lane"][1]):
        raise BenchError("the direct run's operating point went through gmin stepping, so the methods do not differ")
    if not any("gmin stepping" in note.lower() for note in ran["gmin"][1]):
        raise BenchError("the gmin run's log shows no gmin stepping, so the methods do not differ")

    first = results["lane"]
    failures = []
    for name in ("gmin", "preamble"):
        other = results[name]
        for figure, unit, scale in (("height_at_centre", "mv", 1e3), ("width_ui", "ui", 1)):
            ours, theirs = first["eye"][figure], other["eye"][figure]
            difference = 100 * abs(theirs - ours) / ours
            label = "height" if figure == "height_at_centre" else "width"
            print(f"start_{name}_eye_{label}_{unit} = {scale * theirs:.4f}")
            print(f"start_{name}_eye_{label}_diff_pct = {difference:.3f}")
            if difference > 1:
                failures.append(f"the {name} run's eye {label} is {difference:.2f} % from the first run's")
        print(f"start_{name}_latency_ui = {other['latency']:.3f}")
        print(f"start_{name}_bit_errors = {other['errors']}")
    if abs(results["preamble"]["latency"] - first["latency"]) > 0.005:
        failures.append("the latency moved with the preamble")
    if failures:
        raise BenchError("start check: " + "; ".join(failures))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["lane", "model", "skew"])
    args = parser.parse_args()
    cpu = CpuLog()
    try:
        env = environment(args.step)
        if args.step == "skew":
            print_skew(skew(env, cpu))
        elif args.step == "model":
            found = model(env, cpu)
            write_found(Path(env["SIGNOFF_DIR"]) / "model_found.json", found, env["SIGNOFF_CORNER"],
                        netlist_source(Path(env["SIGNOFF_NETLIST"]).read_text()))
            print_model(found)
        else:
            lane(env, cpu)
    except (BenchError, ValueError, FileNotFoundError) as error:
        print(f"lane.py {args.step}: {error}", file=sys.stderr)
        return 2
    print(f"cpu_s = {cpu.total():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
