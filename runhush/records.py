import argparse
import math
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

from runhush import datasheet

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUN = Path("build/signoff/runhush/spec/model/tt/command.log")
WORK = ROOT / "build/records/model"
RECORDS = ROOT / "doc/records"
SOURCES = (ROOT / "model/runhush.sv", ROOT / "model/runhush_run.sv")

VREF = 0.6
FULL_SCALE = 1.2
BENCH_CODE = 16
CODES = 32
SAMPLE_RATE = 1e6
INPUTS = [round(-0.4 + 0.05 * index, 2) for index in range(17)]
RANGE_INPUT = 0.1
RANGE_CYCLES_MAX = 1000
NOISE_CYCLES = 4096
NOISE_SEED = 1
ENSEMBLE_SEEDS = range(1, 65)
NOISE_POINTS = (1, 2, 4, 16, 64, 256, 1024, 4096)

# limits of the records
FIT_DEVIATION_MAX = 1e-6
FIT_GAIN_TOLERANCE = 1e-6
FIT_OFFSET_TOLERANCE = 1e-9
LIMIT_TOLERANCE = 1e-9
STEP_NOISE_TOLERANCE = 0.10
ENSEMBLE_TOLERANCE = 0.30

LINEARITY_RULE = (
    f"The record passes when no point deviates from the line by more than {FIT_DEVIATION_MAX * 1e6:g} uV, "
    f"the fitted slope is within {FIT_GAIN_TOLERANCE * 1e6:g} ppm of GAIN and the intercept within "
    f"{FIT_OFFSET_TOLERANCE * 1e9:g} nV of e({BENCH_CODE}) less the leak at the reset level, no step ends at a limit, and each limit is reached on "
    f"the cycle that the equations give and held within {LIMIT_TOLERANCE * 1e9:g} nV.")
NOISE_RULE = (
    f"The record passes when the step noise rms is within {STEP_NOISE_TOLERANCE * 100:g} % of the expected "
    f"value, the accumulated rms over the {len(ENSEMBLE_SEEDS)} seeds within {ENSEMBLE_TOLERANCE * 100:g} % of "
    f"that value summed over {NOISE_CYCLES} cycles, each earlier draw shrunk by 1 - GAIN/OTA_GAIN_REF a cycle "
    f"(the spread of an rms over {len(ENSEMBLE_SEEDS)} draws is about "
    f"{100 / math.sqrt(2 * len(ENSEMBLE_SEEDS)):.1f} %), and no run reaches a limit of the output range.")

# printed name: model parameter, scale to SI units
PARAMETERS = {
    "gain": ("GAIN", 1.0),
    "offset_step_uv": ("OFFSET", 1e-6),
    "trim_step_uv": ("TRIM_STEP", 1e-6),
    "reset_step_mv": ("RESET_STEP", 1e-3),
    "follower_step_uv": ("FOLLOWER_STEP", 1e-6),
    "noise_density_nv": ("NOISE_DENSITY", 1e-9),
    "ktc_uv": ("KTC_RMS", 1e-6),
    "vout_min_v": ("VOUT_MIN", 1.0),
    "vout_max_v": ("VOUT_MAX", 1.0),
    "ota_gain_low": ("OTA_GAIN_LOW", 1.0),
    "ota_gain_ref": ("OTA_GAIN_REF", 1.0),
    "ota_gain_high": ("OTA_GAIN_HIGH", 1.0),
}
RESULTS = ("vout_transistors_v", "vout_model_v", "error_pct_fs")
COMPARISON_RUNS = ("model_long", "model_code0", "model_code31")
COMPARISON_FIGURES = ("cycles", "vin_diff_mv", "code", "gain", "offset_step_uv", "trim_step_uv", "follower_step_uv",
                      "ota_gain_low", "ota_gain_ref", "ota_gain_high", *RESULTS)
COMPARISON_LIMIT = 1.0
COMPARISON_RULE = (f"The record passes when every run's model ends within {COMPARISON_LIMIT:g} % of full scale of the "
                   "transistors, the limit of model_agreement.")
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
TRACE_LINE = re.compile(r"^cycle (\d+) (\S+)$")
FINAL_LINE = re.compile(r"^vout = (\S+)$")


class RecordError(Exception):
    pass


# parameter source

def parse_run(text, source="the model run"):
    """The model bench's printed figures by name, in their printed units."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ASSIGNMENT.match(line)
        if not match or match[1] not in PARAMETERS and match[1] not in RESULTS:
            continue
        name, text_value = match[1], match[2]
        try:
            value = float(text_value)
        except ValueError:
            raise RecordError(f"{source}, line {number}: {name} = {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{source}, line {number}: {name} = {text_value!r} is not finite")
        if name in values:
            raise RecordError(f"{source}, line {number}: {name} is given twice")
        values[name] = value

    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise RecordError(f"{source} gives no {', '.join(missing)}")
    if values["gain"] <= 0:
        raise RecordError(f"{source}: gain = {values['gain']:g} must be positive")
    if values["vout_min_v"] >= values["vout_max_v"]:
        raise RecordError(f"{source}: vout_min_v = {values['vout_min_v']:g} is not below "
                          f"vout_max_v = {values['vout_max_v']:g}")
    for name in ("ota_gain_low", "ota_gain_ref", "ota_gain_high"):
        if values[name] <= 0:
            raise RecordError(f"{source}: {name} = {values[name]:g} must be positive")
    for name in ("noise_density_nv", "ktc_uv"):
        if values[name] < 0:
            raise RecordError(f"{source}: {name} = {values[name]:g} is negative")
    return values


def model_parameters(values):
    parameters = {PARAMETERS[name][0]: values[name] * PARAMETERS[name][1] for name in PARAMETERS}
    parameters["SAMPLE_RATE"] = SAMPLE_RATE
    return parameters


def read_run(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"the model run {path} is missing (run the model bench at tt, or give --run)")
    text = path.read_text()
    notes = [line.lstrip()[1:].strip() for line in text.splitlines() if line.lstrip().startswith("#")]
    return parse_run(text, str(path)), notes


# model equations

def error_step(parameters, code):
    return parameters["OFFSET"] + (code - BENCH_CODE) * parameters["TRIM_STEP"]


def reset_level(parameters, code):
    """VOUT in reset, where the OTA is a follower and carries its offset at the code."""
    return VREF + parameters["RESET_STEP"] + (code - BENCH_CODE) * parameters["FOLLOWER_STEP"]


def ota_gain(parameters, vout):
    """Open-loop gain at VOUT, ln A straight between VOUT_MIN, VREF and VOUT_MAX as in the model."""
    if vout >= VREF:
        position, end = min(1.0, (vout - VREF) / (parameters["VOUT_MAX"] - VREF)), parameters["OTA_GAIN_HIGH"]
    else:
        position, end = min(1.0, (VREF - vout) / (VREF - parameters["VOUT_MIN"])), parameters["OTA_GAIN_LOW"]
    reference = parameters["OTA_GAIN_REF"]
    return math.exp(math.log(reference) + position * (math.log(end) - math.log(reference)))


def leak(parameters, vout):
    return parameters["GAIN"] / ota_gain(parameters, vout) * (vout - VREF)


def next_vout(parameters, vout, vin_diff, code):
    """VOUT after one phase 2, within the output range."""
    level = vout + parameters["GAIN"] * vin_diff + error_step(parameters, code) - leak(parameters, vout)
    return min(max(level, parameters["VOUT_MIN"]), parameters["VOUT_MAX"])


def chopped(parameters):
    """The chopped mode's terms under the unchopped names, as the model takes them with CHOP high."""
    names = ("GAIN", "OFFSET", "TRIM_STEP", "RESET_STEP", "FOLLOWER_STEP")
    return {**parameters, **{name: parameters[f"{name}_CHOP"] for name in names}}


def next_vout_chopped(parameters, vout, vin_diff, code, state):
    """VOUT held in a phase 2 in state (+1 for A, -1 for B) with CHOP high, and VOUT in the phase 1 after it.

    The state offset V acts as an input offset of s V in the step, and the toggle at the next CLK rise
    moves the output by -2 s V.
    """
    offset = state * parameters["STATE_OFFSET_CHOP"]
    held = next_vout(chopped(parameters), vout, vin_diff + offset, code)
    return held, min(max(held - 2 * offset, parameters["VOUT_MIN"]), parameters["VOUT_MAX"])


def chopped_trace(parameters, vin_diff, code, cycles):
    """VOUT at the end of each phase 1 from reset, cycle 0 to cycles, with CHOP high."""
    trace, state = [reset_level(chopped(parameters), code)], 1
    for _ in range(cycles):
        _, level = next_vout_chopped(parameters, trace[-1], vin_diff, code, state)
        trace.append(level)
        state = -state
    return trace


def accumulated_rms(parameters, sigma, cycles):
    """rms of the noise summed over cycles, each earlier draw shrunk by the leak near VREF."""
    keep = 1 - parameters["GAIN"] / parameters["OTA_GAIN_REF"]
    return sigma * math.sqrt(sum(keep ** (2 * k) for k in range(cycles)))


def noise_terms(parameters):
    """Variance a step at VOUT from kT/C and from the OTA, both estimates."""
    gain = parameters["GAIN"]
    ktc = (gain * parameters["KTC_RMS"]) ** 2
    ota = gain ** 2 * parameters["NOISE_DENSITY"] ** 2 * parameters["SAMPLE_RATE"] / 2
    return ktc, ota


def nearest_zero_code(parameters):
    return min(range(CODES), key=lambda code: (abs(error_step(parameters, code)), code))


# measurements

def fit_line(xs, ys):
    """Least-squares straight line: slope, intercept and every point's deviation from it."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise RecordError(f"a line needs two or more points with an x and a y each ({len(xs)} x, {len(ys)} y)")
    if not all(math.isfinite(value) for value in [*xs, *ys]):
        raise RecordError("a point of the line is not finite")
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise RecordError("every point of the line has the same x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    intercept = mean_y - slope * mean_x
    return slope, intercept, [y - (intercept + slope * x) for x, y in zip(xs, ys)]


def largest(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise RecordError("there is no value to take the largest of")
    return max(values, key=abs)


def rms(values):
    if not values:
        raise RecordError("there is no value to take the rms of")
    return math.sqrt(sum(value * value for value in values) / len(values))


def step_noise(noisy, quiet):
    """Noise a step: the change from cycle to cycle of the difference of the two traces."""
    if len(noisy) != len(quiet) or len(noisy) < 2:
        raise RecordError(f"the traces with and without noise differ in length or are too short "
                          f"({len(noisy)} and {len(quiet)} cycles)")
    noise = [a - b for a, b in zip(noisy, quiet)]
    return noise, [later - earlier for earlier, later in zip(noise, noise[1:])]


def range_end(trace, low, high):
    """The last cycle strictly inside (low, high) before the first one at or beyond a limit, and that value."""
    for cycle, value in enumerate(trace):
        if value >= high or value <= low:
            if cycle == 0:
                raise RecordError(f"the trace starts at a limit ({value:.9f} V)")
            return cycle - 1, value
    raise RecordError(f"the trace reaches no limit in {len(trace) - 1} cycles")


# model runs

def value_text(value):
    return str(value) if isinstance(value, int) else repr(float(value))


def parse_trace(text, cycles):
    """VOUT at the end of each phase 1 from cycle 0 to cycles, from runhush_run's TRACE output."""
    trace, final = {}, None
    for line in text.splitlines():
        match = TRACE_LINE.match(line.strip())
        if match:
            cycle = int(match[1])
            if cycle in trace:
                raise RecordError(f"the model printed cycle {cycle} twice")
            trace[cycle] = _number(match[2], f"cycle {cycle}")
            continue
        match = FINAL_LINE.match(line.strip())
        if match and final is None:
            final = _number(match[1], "the final VOUT")
            continue
        if line.strip():
            raise RecordError(f"the model printed a line that was not expected: {line.strip()!r}")
    missing = [cycle for cycle in range(cycles + 1) if cycle not in trace]
    if missing:
        raise RecordError(f"the model printed no VOUT for cycle {missing[0]} of 0 to {cycles}")
    extra = sorted(set(trace) - set(range(cycles + 1)))
    if extra:
        raise RecordError(f"the model printed cycle {extra[0]}, beyond the {cycles} asked for")
    if final is None:
        raise RecordError("the model printed no final 'vout =' line")
    if final != trace[cycles]:
        raise RecordError(f"the final VOUT {final!r} differs from cycle {cycles}'s {trace[cycles]!r}")
    return [trace[cycle] for cycle in range(cycles + 1)]


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"the model printed {text!r} for {what}") from None
    if not math.isfinite(value):
        raise RecordError(f"the model gave {text} for {what}")
    return value


def run_model(parameters, work, name, **stimulus):
    """Compile runhush_run with the parameters and stimulus, run it with TRACE and return VOUT by cycle."""
    settings = {**parameters, **stimulus, "TRACE": 1}
    cycles = settings.setdefault("CYCLES", 64)
    folder = Path(work) / name
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / "runhush_run.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "runhush_run"]
    for key, value in settings.items():
        command += ["-P", f"runhush_run.{key}={value_text(value)}"]
    command += ["-o", str(executable), *map(str, SOURCES)]
    _run(command, folder / "compile.log", "iverilog")
    output = _run(["vvp", "-n", str(executable)], folder / "run.log", "vvp")
    return parse_trace(output, cycles)


def _run(command, log, tool):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise RecordError(f"{tool} is not installed, so the model can't run") from None
    log.write_text(shlex.join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise RecordError(f"{tool} failed with status {result.returncode} (log {log}): {' / '.join(tail)}")
    return result.stdout


# records

def header(title, command, source, notes, values, parameters):
    lines = [f"# {title}", "",
             f"Generated by `{command}`, which `make model-records` runs. The model's parameters are read "
             f"from `{source}`" + (", whose notes say:" if notes else "."), ""]
    if notes:
        lines += [f"> {note}" for note in notes] + [""]
    lines += ["| Model parameter | Value | Source figure |", "|---|---|---|"]
    for name, (parameter, _) in PARAMETERS.items():
        lines.append(f"| {parameter} | {parameters[parameter]:.6g} | {name} = {values[name]:g} |")
    lines.append(f"| SAMPLE_RATE | {parameters['SAMPLE_RATE']:.6g} | the 1 MHz clock |")
    lines.append("")
    return lines


def result_lines(rule, failures):
    lines = ["## Result", "", rule, ""]
    if failures:
        lines.append("The record fails:")
        lines.append("")
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append("Pass.")
    return lines + [""]


def linearity(parameters, work):
    lines, failures = [], []
    gain, low, high = parameters["GAIN"], parameters["VOUT_MIN"], parameters["VOUT_MAX"]
    start = reset_level(parameters, BENCH_CODE)
    offset = error_step(parameters, BENCH_CODE) - leak(parameters, start)

    lines += ["The model's step is linear in the input, and its only dependence on VOUT is the leak of the "
              "OTA's finite gain, so this record shows the model's transfer and its limits, not the "
              "transistors' nonlinearity, which the swing bench measures. Every figure here comes from the "
              "model (model/runhush.sv driven by model/runhush_run.sv in Icarus), none from a schematic or "
              "an extracted layout.", ""]

    # input range
    lines += ["## Input range", "",
              f"Each point is one step from reset at code {BENCH_CODE}, the change of VOUT from the end of "
              "the first phase 1 to the end of the next. The straight line is fitted by least squares over "
              "all points, and the deviation is given in uV and in percent of the 1.2 V full scale.", ""]
    steps = []
    try:
        for vin in INPUTS:
            trace = run_model(parameters, work, f"linearity_{vin:+.2f}", VIN_DIFF=vin, CODE=BENCH_CODE, CYCLES=1)
            steps.append(trace[1] - trace[0])
            if trace[1] >= high or trace[1] <= low:
                failures.append(f"the step at VIN - VREF = {vin:+.2f} V ends at a limit ({trace[1]:.6f} V)")
        slope, intercept, deviations = fit_line(INPUTS, steps)
    except RecordError as error:
        failures.append(f"input range: {error}")
        return lines, failures

    lines += ["| VIN - VREF (V) | Step (mV) | Deviation (uV) | Deviation (% FS) |", "|---|---|---|---|"]
    for vin, step, deviation in zip(INPUTS, steps, deviations):
        lines.append(f"| {vin:+.2f} | {step * 1e3:+.6f} | {deviation * 1e6:+.1e} | {deviation / FULL_SCALE * 100:+.1e} |")
    worst = largest(deviations)
    lines += ["", "| Fit | Model run | Model equation |", "|---|---|---|",
              f"| slope | {slope:.9f} | GAIN = {gain:.9f} |",
              f"| intercept (uV a cycle) | {intercept * 1e6:.4f} | e({BENCH_CODE}) less the leak at reset = {offset * 1e6:.4f} |",
              f"| largest deviation (uV) | {worst * 1e6:+.1e} | 0 |",
              f"| largest deviation (% FS) | {worst / FULL_SCALE * 100:+.1e} | 0 |", ""]
    if abs(worst) > FIT_DEVIATION_MAX:
        failures.append(f"the largest deviation from the line is {worst * 1e6:+.3f} uV, "
                        f"above {FIT_DEVIATION_MAX * 1e6:g} uV")
    if abs(slope - gain) > FIT_GAIN_TOLERANCE * gain:
        failures.append(f"the fitted slope {slope:.9f} differs from GAIN {gain:.9f}")
    if abs(intercept - offset) > FIT_OFFSET_TOLERANCE:
        failures.append(f"the fitted intercept {intercept * 1e6:.4f} uV differs from e({BENCH_CODE}) less the "
                        f"leak at reset, {offset * 1e6:.4f} uV")

    # output range
    lines += ["## Output range", "",
              f"From reset at code {BENCH_CODE}, the model integrates VIN - VREF = +{RANGE_INPUT:g} V up to "
              f"VOUT_MAX and -{RANGE_INPUT:g} V down to VOUT_MIN. VOUT is taken at the end of each phase 1, "
              "cycle 0 being the value left by reset.", ""]
    ends = {}
    traces = {}
    try:
        for direction, sign, limit in (("up", 1, high), ("down", -1, low)):
            expected, level = 0, start
            while True:
                following = next_vout(parameters, level, sign * RANGE_INPUT, BENCH_CODE)
                if (following - level) * sign <= 0:
                    raise RecordError(f"the step at {level:.6f} V does not move VOUT {direction}")
                if following >= high or following <= low:
                    break
                expected, level = expected + 1, following
                if expected > RANGE_CYCLES_MAX:
                    break
            cycles = expected + 3
            if cycles > RANGE_CYCLES_MAX:
                raise RecordError(f"reaching the {direction} limit takes {cycles} cycles, "
                                  f"more than {RANGE_CYCLES_MAX}")
            trace = run_model(parameters, work, f"range_{direction}", VIN_DIFF=sign * RANGE_INPUT,
                              CODE=BENCH_CODE, CYCLES=cycles)
            last, value = range_end(trace, low, high)
            traces[direction], ends[direction] = trace, (last, value, expected, limit)
            if last != expected:
                failures.append(f"integrating {direction}, the last cycle inside the range is {last}, "
                                f"the equations give {expected}")
            if abs(value - limit) > LIMIT_TOLERANCE:
                failures.append(f"integrating {direction}, VOUT is limited at {value:.9f} V, not {limit:.9f} V")
            stuck = [cycle for cycle in range(last + 1, len(trace)) if abs(trace[cycle] - limit) > LIMIT_TOLERANCE]
            if stuck:
                failures.append(f"integrating {direction}, VOUT leaves the limit at cycle {stuck[0]}")
    except RecordError as error:
        failures.append(f"output range: {error}")
        return lines, failures

    length = max(len(trace) for trace in traces.values())
    lines += ["| Cycle | VOUT up (V) | VOUT down (V) |", "|---|---|---|"]
    for cycle in range(length):
        cells = [f"{traces[d][cycle]:.6f}" if cycle < len(traces[d]) else "" for d in ("up", "down")]
        lines.append(f"| {cycle} | {cells[0]} | {cells[1]} |")
    lines += ["", "| Direction | Last cycle inside | From the equations | Limited at (V) | Limit (V) |",
              "|---|---|---|---|---|"]
    for direction in ("up", "down"):
        last, value, expected, limit = ends[direction]
        lines.append(f"| {direction} | {last} | {expected} | {value:.9f} | {limit:.9f} |")
    lines.append("")
    return lines, failures


def noise(parameters, work):
    lines, failures = [], []
    ktc, ota = noise_terms(parameters)
    sigma = math.sqrt(ktc + ota)
    code = nearest_zero_code(parameters)
    drift = error_step(parameters, code)

    lines += ["Devices are silent in a transient and ngspice has no periodic noise analysis, so the model's "
              "noise is an estimate. The OTA's input density from the noise bench's .noise run is taken "
              "as white up to half the sample rate, and the sampled kT/C noise is the sizing's estimate. "
              "Each phase 2 adds one seeded normal draw of rms "
              "GAIN sqrt(KTC_RMS^2 + NOISE_DENSITY^2 SAMPLE_RATE / 2) to VOUT. Every figure here comes "
              "from the model in Icarus, none from a schematic or an extracted layout.", "",
              f"The model runs {NOISE_CYCLES} cycles from reset at VIN = VREF and code {code}, whose offset "
              f"step e({code}) = {drift * 1e6:+.2f} uV a cycle is the nearest to zero. It runs once with NOISE = 1 "
              f"and once with NOISE = 0, both with SEED = {NOISE_SEED}, and the noise is their difference. "
              f"The accumulated rms is taken over seeds {ENSEMBLE_SEEDS.start} to {ENSEMBLE_SEEDS.stop - 1} "
              "at the last cycle.", ""]

    try:
        stimulus = {"VIN_DIFF": 0.0, "CODE": code, "CYCLES": NOISE_CYCLES}
        noisy = run_model(parameters, work, "noise_on", NOISE=1, SEED=NOISE_SEED, **stimulus)
        quiet = run_model(parameters, work, "noise_off", NOISE=0, SEED=NOISE_SEED, **stimulus)
        low, high = parameters["VOUT_MIN"], parameters["VOUT_MAX"]
        for name, trace in (("with", noisy), ("without", quiet)):
            if any(value >= high or value <= low for value in trace):
                raise RecordError(f"the run {name} noise reaches a limit of the output range")
        accumulated, steps = step_noise(noisy, quiet)
        finals = []
        for seed in ENSEMBLE_SEEDS:
            trace = noisy if seed == NOISE_SEED else run_model(
                parameters, work, f"noise_seed_{seed}", NOISE=1, SEED=seed, **stimulus)
            if any(value >= high or value <= low for value in trace):
                raise RecordError(f"the run with seed {seed} reaches a limit of the output range")
            finals.append(trace[-1] - quiet[-1])
    except RecordError as error:
        failures.append(str(error))
        return lines, failures

    step_rms = rms(steps)
    ensemble_rms = rms(finals)
    expected_total = accumulated_rms(parameters, sigma, NOISE_CYCLES)
    lines += ["## Noise figures", "",
              "| Figure | Model run | Expected (estimate) |", "|---|---|---|",
              f"| step noise rms (uV) | {step_rms * 1e6:.3f} | {sigma * 1e6:.3f} |",
              f"| step noise mean (uV) | {sum(steps) / len(steps) * 1e6:+.3f} | 0 |",
              f"| accumulated rms after {NOISE_CYCLES} cycles, {len(finals)} seeds (uV) | "
              f"{ensemble_rms * 1e6:.1f} | {expected_total * 1e6:.1f} |",
              f"| accumulated noise after {NOISE_CYCLES} cycles, seed {NOISE_SEED} (uV) | "
              f"{accumulated[-1] * 1e6:+.1f} | |", "",
              "| Estimate | Value |", "|---|---|",
              f"| OTA input density at 1 kHz, noise bench .noise (nV/rtHz) | {parameters['NOISE_DENSITY'] * 1e9:.2f} |",
              f"| sampled kT/C a sample at the input (uV) | {parameters['KTC_RMS'] * 1e6:.2f} |",
              f"| kT/C share of the step variance (%) | {100 * ktc / (ktc + ota):.1f} |",
              f"| OTA share of the step variance (%) | {100 * ota / (ktc + ota):.1f} |", "",
              "## Accumulated noise", "",
              f"| Cycle | VOUT with noise (V) | VOUT without noise (V) | Noise (uV) | Expected rms (uV) |",
              "|---|---|---|---|---|"]
    for cycle in NOISE_POINTS:
        lines.append(f"| {cycle} | {noisy[cycle]:.6f} | {quiet[cycle]:.6f} | {accumulated[cycle] * 1e6:+.1f} | "
                     f"{accumulated_rms(parameters, sigma, cycle) * 1e6:.1f} |")
    lines.append("")

    if sigma == 0:
        failures.append("the parameters give no noise, so there is nothing to compare")
    else:
        if abs(step_rms / sigma - 1) > STEP_NOISE_TOLERANCE:
            failures.append(f"the step noise rms {step_rms * 1e6:.3f} uV is more than "
                            f"{STEP_NOISE_TOLERANCE * 100:g} % from {sigma * 1e6:.3f} uV")
        if abs(ensemble_rms / expected_total - 1) > ENSEMBLE_TOLERANCE:
            failures.append(f"the accumulated rms {ensemble_rms * 1e6:.1f} uV is more than "
                            f"{ENSEMBLE_TOLERANCE * 100:g} % from {expected_total * 1e6:.1f} uV")
    return lines, failures


def comparison(folder):
    """The model against the transistors in the recorded runs of the model bench, from their command logs."""
    lines, failures = [], []
    found = {}
    for name in COMPARISON_RUNS:
        path = Path(folder) / "spec" / name / "tt" / "command.log"
        if not path.is_file():
            failures.append(f"the run {name} left no {path}")
            continue
        values = {}
        for match in map(ASSIGNMENT.match, path.read_text().splitlines()):
            if match and match[1] in COMPARISON_FIGURES:
                values[match[1]] = _number(match[2], f"{match[1]} in {path}")
        missing = [figure for figure in COMPARISON_FIGURES if figure not in values]
        if missing:
            failures.append(f"{path} gives no {', '.join(missing)}")
            continue
        found[name] = (path, values)
        if values["error_pct_fs"] > COMPARISON_LIMIT:
            failures.append(f"{name} misses by {values['error_pct_fs']:.3f} % of full scale")

    lines += ["Each run is the model bench at tt with the whole macro on transistors: the block runs that give the "
              "model's parameters at that corner, the macro from reset for the given cycles, and the model in Icarus with "
              "those parameters. The transistors' figures come from the "
              f"{datasheet.describe(datasheet.extracted_cells(datasheet.load_configuration(ROOT / 'bench/records.toml')))}, "
              "each drawn block from Magic's extraction with its parallel fingers merged.", "",
              "| Run | Cycles | VIN - VREF (mV) | Code | VOUT transistors (V) | VOUT model (V) | Error (% FS) | Log |",
              "|---|---|---|---|---|---|---|---|"]
    for name, (path, values) in found.items():
        lines.append(f"| {name} | {values['cycles']:.0f} | {values['vin_diff_mv']:+.3f} | {values['code']:.0f} | "
                     f"{values['vout_transistors_v']:.6f} | {values['vout_model_v']:.6f} | {values['error_pct_fs']:.3f} | "
                     f"{shown(path)} |")
    lines += ["", "| Run | gain | e(16) (uV a cycle) | Trim step, integrator (uV) | Trim step, follower (uV) | "
              "A at 0.2 V | A at VREF | A at 1.4 V |", "|---|---|---|---|---|---|---|---|"]
    for name, (_, values) in found.items():
        lines.append(f"| {name} | {values['gain']:.6f} | {values['offset_step_uv']:.2f} | {values['trim_step_uv']:.2f} | "
                     f"{values['follower_step_uv']:.2f} | {values['ota_gain_low']:.0f} | {values['ota_gain_ref']:.0f} | "
                     f"{values['ota_gain_high']:.0f} |")
    lines.append("")
    return lines, failures


def shown(path):
    try:
        return path.resolve().relative_to(ROOT)
    except ValueError:
        return path


def write_record(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip("\n") + "\n")


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m runhush.records",
                                     description="Records of the model's linearity and noise.")
    parser.add_argument("--run", type=Path, default=ROOT / DEFAULT_RUN,
                        help=f"the model bench's output of name = value lines (default {DEFAULT_RUN})")
    parser.add_argument("--out", type=Path, default=RECORDS, help="folder of the records")
    parser.add_argument("--work", type=Path, default=WORK, help="folder of the model runs")
    parser.add_argument("--comparison", type=Path, help="the sign-off run of the recorded model comparisons; writes "
                                                         "model_comparison.md alone")
    options = parser.parse_args(arguments)
    command = shlex.join(["python3", "-m", "runhush.records", *arguments])

    if options.comparison:
        try:
            lines, failures = comparison(options.comparison)
        except RecordError as error:
            print(f"records: {error}", file=sys.stderr)
            return 1
        path = options.out / "model_comparison.md"
        write_record(path, ["# Model against transistors", "",
                            f"Generated by `{command}`, which `make model-comparison` runs after "
                            f"`signoff sim bench/records.toml {' '.join(COMPARISON_RUNS)} --corner tt`.", ""]
                     + lines + result_lines(COMPARISON_RULE, failures))
        print(f"{path}: {'FAIL' if failures else 'pass'}")
        for failure in failures:
            print(f"  {failure}")
        return 1 if failures else 0

    try:
        values, notes = read_run(options.run)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    parameters = model_parameters(values)

    if options.work.exists():
        shutil.rmtree(options.work)
    failed = []
    for title, name, build, rule in (("Model linearity", "model_linearity.md", linearity, LINEARITY_RULE),
                                     ("Model noise", "model_noise.md", noise, NOISE_RULE)):
        lines, failures = build(parameters, options.work)
        path = options.out / name
        write_record(path, header(title, command, shown(options.run), notes, values, parameters) + lines
                     + result_lines(rule, failures))
        print(f"{path}: {'FAIL' if failures else 'pass'}")
        for failure in failures:
            print(f"  {failure}")
        if failures:
            failed.append(name)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
