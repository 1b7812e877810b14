#!/usr/bin/env python3
"""Model bench: block runs at the corner, the receiver model, and a transistor run to compare it with."""
import math
import os
import resource
import subprocess
import sys
import time

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import blocks  # noqa: E402
from measure import MeasureError  # noqa: E402
import pufra_model as model  # noqa: E402

ROOT = os.path.dirname(HERE)
DECKS = os.path.join(HERE, "decks")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
# signoff runs a bench at every corner side by side, so each keeps to one core
PARALLEL = 1

FIRST_Q = 20e-9
CARRIER_PEAK = model.dbm_to_peak(-70.0)
RING_PEAK = model.dbm_to_peak(-50.0)
TANK_PEAK = model.dbm_to_peak(-100.0)
PROBE_FREQUENCY = 3e9
BASEBAND_STEP = 50e-12

# growth runs at these multiples of the critical tail current
TAIL_MULTIPLES = (2.0, 2.8, 3.8)

# Each comparator bisects the trigger time at which it switches, between ENV stepping above ENVREF
# 5 ns and 110 ns after the Q rise, to 0.026 ns (0.26 mV). ENV falls back as Q falls, as in the receiver.
# The level detector releases 28 to 60 ns later, around the strobe, and the margin still moves until
# the hold, so every margin is read as STROBE rises.
COMPARATORS = 16
COMPARATOR_WINDOWS = 14
COMPARATOR_EARLY = 5e-9
COMPARATOR_LATE = 110e-9
COMPARATOR_FALL = 125e-9
COMPARATOR_SWING = 0.1
COMPARATOR_STOP = 250e-9
COMPARATOR_STEP = 0.5e-9
DACS = 40
COMPARATOR_SEED = 7301
DAC_SEED = 7302

# false and missed windows that a calibrated code must meet
FALSE_TARGET = 0.003
MISS_TARGET = 0.01

# the sensitivity is searched up to this level (dBm)
SENSITIVITY_TOP = -20.0

# synthetic envelope: it passes the level this long after the Q rise
SYNTHETIC_LEVEL = 50e-3
SYNTHETIC_CROSSING = 47e-9

# the synthetic envelopes are only needed until their detector fires
REAL_STOP = 100e-9

# ngspice start-up for every run: one thread, the kit's parameter handling
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# a log line that starts with one of these voids the run
FAILURES = ("error", "fatal", "doanalyses", "simulation interrupted", "tran simulation(s) aborted")


class BenchError(Exception):
    pass


class Runner:
    """ngspice in batch mode, one folder and one thread a run, at most PARALLEL at once."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.cpu = 0.0
        self.runs = []
        self.trim = None

    def prepare(self, name, deck, parameters, replacements=None):
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        if self.trim is not None:
            parameters = dict(parameters, trim=self.trim)
        with open(os.path.join(folder, "parameters.spice"), "w") as handle:
            for key, value in parameters.items():
                handle.write(".param %s=%s\n" % (key, value))
        with open(os.path.join(DECKS, deck)) as handle:
            text = handle.read()
        text = (text.replace("@HEADER@", self.header).replace("@NETLIST@", self.netlist)
                .replace("@PARAMS@", "parameters.spice").replace("@ROOT@", ROOT)
                .replace("$PDK_ROOT", PDK_ROOT))
        for key, value in (replacements or {}).items():
            text = text.replace("@%s@" % key, value)
        if "@" in text.split(".control")[0].replace("@m.", ""):
            raise BenchError("%s keeps a placeholder" % deck)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(text)
        return folder

    def run(self, jobs):
        """jobs: list of (name, deck, parameters, replacements); returns their folders."""
        folders = [self.prepare(*job) for job in jobs]
        pending = list(folders)
        running = {}
        failed = []
        while pending or running:
            while pending and len(running) < PARALLEL:
                folder = pending.pop(0)
                log = open(os.path.join(folder, "run.log"), "w")
                process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT)
                running[process.pid] = (process, folder, log)
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            process, folder, log = running.pop(pid)
            log.close()
            self.cpu += usage.ru_utime + usage.ru_stime
            self.runs.append((os.path.basename(folder), usage.ru_utime + usage.ru_stime))
            code = os.waitstatus_to_exitcode(status)
            with open(os.path.join(folder, "run.log")) as handle:
                lines = [line.strip().lower() for line in handle]
            bad = [line for line in lines if line.startswith(FAILURES)]
            if code != 0 or bad:
                failed.append("%s (exit %d%s)" % (folder, code, ", " + bad[0] if bad else ""))
        if failed:
            raise BenchError("simulation failed: " + "; ".join(failed))
        return folders


def growth_codes(critical):
    codes = []
    for multiple in TAIL_MULTIPLES:
        code = int(round(multiple * (critical + model.TAIL_BASE) - model.TAIL_BASE))
        code = min(max(code, int(math.ceil(critical)) + 2), model.LAST_CODE)
        if code not in codes:
            codes.append(code)
    if len(codes) < 3:
        raise BenchError("critical code %.1f leaves room for only %d growth codes" % (critical, len(codes)))
    return codes


def core_job(code, sweep, fine):
    parameters = {"code": code, "first_q": "%gn" % (FIRST_Q * 1e9), "stop": "%gn" % (FIRST_Q * 1e9 + 2090),
                  "coarse": "1n", "carrier_peak": "%.6g" % CARRIER_PEAK, "ring_peak": "%.6g" % RING_PEAK,
                  "tank_peak": "%.6g" % TANK_PEAK,
                  "tank_freq": "%.6g" % sweep[code]["frequency"], "probe_freq": "%.6g" % (PROBE_FREQUENCY / fine)}
    return ("core_%d" % code, "core_windows.sp", parameters, None)


def comparator_job(fine, calm=False):
    """Comparators on their own integrators, each bisecting the trigger time at which it switches,
    with CALM low as in reception or high as during the search."""
    instances, saves, columns, starts, alters, measures, values, bisects = [], [], [], [], [], [], [], []
    for index in range(COMPARATORS):
        instances.append("\n".join(line % {"i": index} for line in (
            ".param cross%(i)d=50n",
            "venv%(i)d env%(i)d envref pwl(0 0 {first_q + cross%(i)d} 0 {first_q + cross%(i)d + 1n} {swing}"
            " {first_q + fall} {swing} {first_q + fall + 1n} 0)",
            "iref%(i)d vdd iref%(i)d 10u",
            "xbias%(i)d iref%(i)d idac%(i)d vbi%(i)d idet%(i)d ith%(i)d iint%(i)d vdd 0 pufra_bias",
            "vidac%(i)d idac%(i)d 0 0.9",
            "vvbi%(i)d vbi%(i)d 0 0.9",
            "videt%(i)d idet%(i)d 0 0.9",
            "xint%(i)d env%(i)d envref intp%(i)d intn%(i)d rst%(i)d strobe%(i)d calm ith%(i)d iint%(i)d vdd 0"
            " pufra_int",
            "xcmp%(i)d intp%(i)d intn%(i)d strobe%(i)d dec%(i)d vdd 0 pufra_cmp",
            "cdec%(i)d dec%(i)d 0 5f",
            "xbr%(i)d reset 0 0 vdd vdd rst%(i)d sky130_fd_sc_hd__buf_2",
            "xbs%(i)d strobe_in 0 0 vdd vdd strobe%(i)d sky130_fd_sc_hd__buf_2")))
        saves.append("intp%d intn%d dec%d strobe%d" % (index, index, index, index))
        columns.append("m%d d%d c%d" % (index, index, index))
        starts.append("let early%d = earlyc\nlet late%d = latec" % (index, index))
        alters.append("alterparam cross%d = $&c%d" % (index, index))
        measures.append("meas tran s%d when v(strobe%d)=$&halfc rise=1 from=$&beforec" % (index, index))
        measures.append("meas tran p%d find v(intp%d) at=$&s%d" % (index, index, index))
        measures.append("meas tran n%d find v(intn%d) at=$&s%d" % (index, index, index))
        measures.append("meas tran d%d find v(dec%d) at=$&settledc" % (index, index))
        measures.append("let m%d = p%d - n%d" % (index, index, index))
        values.append("$&m%d $&d%d $&c%d" % (index, index, index))
        bisects.append("  if d%d > halfc\n    let early%d = c%d\n  else\n    let late%d = c%d\n  end"
                       % (index, index, index, index, index))
    pick = ["if window < 1"] + ["  let c%d = early%d" % (index, index) for index in range(COMPARATORS)]
    pick += ["else", "  if window < 2"] + ["    let c%d = late%d" % (index, index) for index in range(COMPARATORS)]
    pick += ["  else"] + ["    let c%d = (early%d + late%d) / 2" % (index, index, index) for index in range(COMPARATORS)]
    pick += ["  end", "end"] + alters
    parameters = {"first_q": "%gn" % (FIRST_Q * 1e9), "stop": "%gn" % ((FIRST_Q + COMPARATOR_STOP) * 1e9),
                  "step": "%gp" % (COMPARATOR_STEP * 1e12 * fine), "windows": COMPARATOR_WINDOWS,
                  "early": "%.6g" % COMPARATOR_EARLY, "late": "%.6g" % COMPARATOR_LATE,
                  "swing": "%.6g" % COMPARATOR_SWING, "fall": "%gn" % (COMPARATOR_FALL * 1e9),
                  "calm": 1 if calm else 0}
    return ("comparator_calm" if calm else "comparator", "comparator.sp", parameters,
            {"INSTANCES": "\n\n".join(instances), "SAVES": " ".join(saves), "SEED": str(COMPARATOR_SEED),
             "COLUMNS": " ".join(columns), "START": "\n".join(starts), "ALTER": "\n  ".join(pick),
             "MEASURES": "\n  ".join(measures), "VALUES": " ".join(values),
             "BISECT": "if window > 1\n" + "\n".join(bisects) + "\nend"})


def dac_job(vdd):
    instances = []
    for index in range(DACS):
        instances.append("xdac%d tail%d idac%d d0 d1 d2 d3 d4 d5 q vdd 0 pufra_dac" % (index, index, index))
        instances.append("iidac%d vdd idac%d 20u" % (index, index))
        instances.append("vtail%d tail%d 0 {vdd - 0.55}" % (index, index))
    currents = " ".join("$&c%d" % index for index in range(DACS))
    lets = "\n  ".join("let c%d = i(vtail%d)" % (index, index) for index in range(DACS))
    columns = " ".join("i%d" % index for index in range(DACS))
    return ("dac", "dac.sp", {},
            {"INSTANCES": "\n".join(instances), "COLUMNS": columns, "SEED": str(DAC_SEED),
             "CURRENTS": currents, "LETS": lets})


def baseband_job(name, cases, fine, frequency, tank_dc, folder, stop=blocks.STROBE_AFTER_Q + 2e-9):
    """A baseband run over envelope cases; each case is a list of (time, amplitude) after the Q rise."""
    os.makedirs(os.path.join(folder, name), exist_ok=True)
    sources, select, lines = [], [], []
    for index, case in enumerate(cases):
        with open(os.path.join(folder, name, "envelope%d.txt" % index), "w") as handle:
            handle.write("# tank envelope of case %d, written by model/bench.py\n" % index)
            for when, value in case["envelope"]:
                handle.write("%.6e %.6e\n" % (when + FIRST_Q, value))

            # Hold the last value past the run's end: at its last point the
            # filesource stopped the transient on 'timestep too small'.
            last_when, last_value = case["envelope"][-1]
            if last_when < stop + 100e-9:
                handle.write("%.6e %.6e\n" % (stop + 100e-9 + FIRST_Q, last_value))
        sources.append('aenvelope%d %%v([envelope%d]) envelope%d\n.model envelope%d filesource(file="envelope%d.txt"'
                       ' amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)\n'
                       'renvelope%d envelope%d 0 1meg' % (index, index, index, index, index, index, index))
        select.append("(abs({case} - %d) < 0.5) * v(envelope%d)" % (index, index))
        lines.append("alterparam case = %d" % index)
        lines.append("reset")
        lines.append("tran $&stepc $&stopc 0 $&stepc")
        lines.append("let fired = 0")
        lines.append("meas tran top max v(xint.trig)")
        lines.append("if top > halfc")
        lines.append("  meas tran fired when v(xint.trig)=$&halfc rise=1")
        lines.append("end")
        if stop > blocks.STROBE_AFTER_Q:
            lines.append("meas tran strobe_at when v(strobe)=$&halfc rise=1 from=$&beforec")
            lines.append("meas tran intp_at find v(intp) at=$&strobe_at")
            lines.append("meas tran intn_at find v(intn) at=$&strobe_at")
        else:
            lines.append("let intp_at = 0")
            lines.append("let intn_at = 0")
        lines.append('echo "%d $&fired $&intp_at $&intn_at" >> baseband.txt' % index)
        lines.append("destroy all")
    parameters = {"first_q": "%gn" % (FIRST_Q * 1e9), "stop": "%gn" % ((FIRST_Q + stop) * 1e9),
                  "step": "%gp" % (BASEBAND_STEP * 1e12 * fine), "case": 0, "tank_freq": "%.6g" % frequency,
                  "tank_dc": "%.6g" % tank_dc}
    return (name, "baseband.sp", parameters,
            {"SOURCES": "\n".join(sources), "SELECT": " + ".join(select), "CASES": "\n".join(lines)})


def synthetic_envelope(level, rate, cross, times, held, until=190e-9):
    """level * exp(rate * (t - cross)) up to the held real envelope, which it then follows."""
    grid = numpy.arange(-10e-9, until, 0.25e-9)
    rise = level * numpy.exp(numpy.minimum(rate * (grid - cross), 60.0))
    top = numpy.interp(grid, times, held, left=held[0], right=0.0)
    return list(zip(grid, numpy.minimum(rise, top)))


def real_envelope(window, saturated, own_until=88e-9):
    """A window's measured envelope up to own_until, then the -70 dBm window's plateau and decay,
    because every window at a code saturates to the same amplitude."""
    times, amplitude = window[0], window[1]
    mine = times <= own_until
    later = saturated[0] > own_until
    grid = numpy.concatenate([[-40e-9], times[mine], saturated[0][later], [saturated[0][-1] + 1e-9]])
    values = numpy.concatenate([[0.0], amplitude[mine], saturated[1][later], [0.0]])
    return list(zip(grid, values))


def real_jobs(code, core, fine, frequency, folder):
    saturated = core["signal_envelope"]
    real = [{"window": name, "envelope": real_envelope(window, saturated)}
            for name, window in core["windows"].items()]
    return baseband_job("baseband_%d" % code, real, fine, frequency, core["tank_dc"], folder)


def noise_job(name, code, sweep):
    """.noise of the core and coil with Q on at one code, 420 MHz either side of that code's resonance."""
    centre = sweep[code]["frequency"]
    return (name, "noise.sp", {"code": code, "start": "%.6g" % (centre - 420e6), "stop": "%.6g" % (centre + 420e6)},
            None)


def transistor_job(code, fine):
    parameters = {"code": code, "first_q": "%gn" % (FIRST_Q * 1e9), "stop": "%gn" % (FIRST_Q * 1e9 + 1690),
                  "coarse": "1n", "carrier_peak": "%.6g" % CARRIER_PEAK,
                  "probe_freq": "%.6g" % (PROBE_FREQUENCY / fine)}
    return ("transistor", "transistor.sp", parameters, None)


def noise_starts(core, frequency, density):
    """Noise start rms (V) of the total and of the source's share, each density weighted by the core's start kernel."""
    offsets, total, source = density
    grid = numpy.arange(-400e6, 400.1e6, 2e6)
    noise = {}
    for name, values in (("total", total), ("source", source)):
        noise[name], injection, response = model.noise_start_rms(
            core["kernel_time"], core["kernel"], 915e6 - frequency, core["signal_start"],
            grid, numpy.interp(frequency + grid, offsets, values))
    return noise, injection, response


def code_terms(code, core, sweep, density, baseband):
    """Model terms at one measured code, or None where the kick window's detector never fires.

    baseband maps each of the core's windows to the baseband run on that window's own envelope:
    the firing time after the Q rise (None where it never fired) and the margin at the strobe.
    """
    profile = core["profile"]
    frequency = sweep[code]["frequency"]
    if baseband["kick"]["fired"] is None:
        return None, {}

    # trigger delay after leaving the linear range, and the accumulator, from the windows that fired
    arrival, trigger_delay, fired, margins = [], [], [], []
    for name, (times, amplitude, turn_on) in core["windows"].items():
        if baseband[name]["fired"] is None:
            continue
        leaving = blocks.first_passing(times, amplitude, blocks.LINEAR_TOP, turn_on)
        arrival.append(leaving - turn_on)
        trigger_delay.append(baseband[name]["fired"] - leaving)
        fired.append(baseband[name]["fired"])
        margins.append(baseband[name]["margin"])
    gain, zero_time, linearity = blocks.accumulator(fired, margins)

    noise, injection, response = noise_starts(core, frequency, density)
    predicted_tank = injection * response(0.0)[0]
    terms = model.CodeTerms(code, sweep[code]["rate"], core["turn_on"], profile, core["signal_start"],
                            core["tank_start"], core["kick"], noise["source"], noise["total"], blocks.LINEAR_TOP,
                            arrival, trigger_delay, gain, zero_time)
    times, amplitude = core["signal_relative"]
    measured = blocks.first_passing(times, amplitude, blocks.LINEAR_TOP, 0.0)
    modelled = terms.leave_linear(core["signal_start"] * CARRIER_PEAK)
    checks = {"tank_shape_db": 20 * math.log10(predicted_tank / core["tank_start"]),
              "linear_check_ns": (modelled - measured) * 1e9,
              "saturated_mv": 1e3 * float(numpy.max(core["windows"]["kick"][1])),
              "linearity_mv": linearity * 1e3}
    return terms, checks


def main():
    started = time.time()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print("model bench: %s is not set; run it through signoff" % missing, file=sys.stderr)
        return 2
    fine = float(os.environ.get("SIGNOFF_FINE", "1"))
    sizing = int(float(os.environ.get("SIGNOFF_SIZING", "0")))
    if not 0.1 <= fine <= 1.0:
        print("model bench: fine must lie between 0.1 and 1", file=sys.stderr)
        return 2
    runner = Runner(folder, header, netlist)
    try:
        report(runner, folder, vdd, temperature, corner, fine, sizing)
    except (BenchError, MeasureError, model.ModelError) as error:
        print("model bench: %s" % error, file=sys.stderr)
        return 1
    for name, seconds in runner.runs:
        print("run %s: %.1f s of CPU" % (name, seconds))
    print("ngspice_cpu_s = %.1f" % runner.cpu)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print("bench_cpu_s = %.1f" % (runner.cpu + own.ru_utime + own.ru_stime))
    print("bench_wall_s = %.1f" % (time.time() - started))
    return 0


def report(runner, folder, vdd, temperature, corner, fine, sizing):
    # small signal first: it picks the codes of the growth runs
    first = runner.run([("small_signal", "small_signal.sp", {}, None), comparator_job(fine), dac_job(vdd)])
    sweep = blocks.small_signal(os.path.join(first[0], "admittance.txt"))
    # every later deck runs at the trim code that the small-signal deck chose
    runner.trim, trim_frequency = blocks.trim_code(os.path.join(first[0], "run.log"))
    print("trim_code = %d" % runner.trim)
    print("trim_mhz = %.4g" % (trim_frequency / 1e6))
    critical, lossy = blocks.critical_code(sweep)
    codes = growth_codes(critical)
    switching = blocks.comparator_switching(os.path.join(first[1], "comparator.txt"), COMPARATORS, vdd)
    offsets = switching["margin"]

    # the same comparators with CALM high; its switching points are referred to the margin with CALM low
    calm_folder = runner.run([comparator_job(fine, calm=True)])[0]
    calm_switching = blocks.comparator_switching(os.path.join(calm_folder, "comparator.txt"), COMPARATORS, vdd)
    calm_shift = blocks.calm_shift(switching, calm_switching)
    calm_offsets = offsets - calm_shift
    unit_sigma, unit_current = blocks.dac_unit_sigma(os.path.join(first[2], "dac.txt"), DACS)
    if unit_sigma <= 0 or numpy.std(offsets) <= 0:
        raise BenchError("no mismatch in the fixed-seed sets; the kit's mismatch switch did not take")
    decay = sweep[-1]["rate"] * -1.0
    off_frequency = sweep[-1]["frequency"]

    second = runner.run([noise_job("noise", lossy, sweep)] + [core_job(code, sweep, fine) for code in codes])
    density = blocks.noise_density(os.path.join(second[0], "noise.txt"))
    cores = {}
    for code, path in zip(codes, second[1:]):
        cores[code] = blocks.core_windows(os.path.join(path, "windows.txt"), FIRST_Q, sweep[code]["frequency"],
                                          decay, off_frequency, CARRIER_PEAK, TANK_PEAK)

    # The baseband runs on every core window's own envelope give the trigger delay and the
    # accumulator at each code. A synthetic envelope at three growth rates gives the detector's
    # level in tank amplitude and its delay, which the model does not use but which we print.
    middle = codes[len(codes) // 2]
    rates = sorted(cores[code]["rate"] for code in codes)
    times, held = blocks.saturated_envelope(*cores[middle]["signal_envelope"])
    cases = [{"rate": rate, "cross": SYNTHETIC_CROSSING,
              "envelope": synthetic_envelope(SYNTHETIC_LEVEL, rate, SYNTHETIC_CROSSING, times, held)}
             for rate in (rates[0], cores[middle]["rate"], rates[-1])]
    jobs = [baseband_job("baseband", cases, fine, sweep[middle]["frequency"], cores[middle]["tank_dc"], folder,
                         REAL_STOP)]
    jobs += [real_jobs(code, cores[code], fine, sweep[code]["frequency"], folder) for code in codes]
    third = runner.run(jobs)
    rows = blocks.baseband(os.path.join(third[0], "baseband.txt"), cases, FIRST_Q)
    detector_level, delay, detector_residual = blocks.detector(rows, SYNTHETIC_LEVEL)
    baseband = {}
    for code, path in zip(codes, third[1:]):
        baseband[code] = blocks.fired_times(os.path.join(path, "baseband.txt"), list(cores[code]["windows"]), FIRST_Q)

    rates_of_code = [sweep[code]["rate"] for code in range(model.LAST_CODE + 1)]
    comparator_mean = float(numpy.mean(offsets))
    comparator_sigma = float(numpy.std(offsets, ddof=1))
    calm_mean = float(numpy.mean(calm_shift))
    calm_sigma = float(numpy.std(calm_shift, ddof=1))

    def build():
        terms, checks, silent = [], {}, 0.0
        for code in sorted(cores):
            item, check = code_terms(code, cores[code], sweep, density, baseband[code])
            if item is None:
                silent = max(silent, sweep[code]["rate"])
                continue
            terms.append(item)
            checks[code] = check
        receiver = model.Receiver(terms, rates_of_code, comparator_mean, comparator_sigma, unit_sigma,
                                  CARRIER_PEAK, silent, calm_mean, calm_sigma)
        return receiver, checks

    receiver, checks = build()
    _, _, chosen, _ = receiver.calibration("source")

    # The transistor run at the model's code and .noise there, with the pair at its operating tail.
    # The core and its windows' baseband are also run at that code and its neighbours, where the
    # calibration lands, because a term followed from codes further off moved the margins there by
    # up to a third of a code.
    near = [code for code in range(chosen - 1, chosen + 2)
            if code not in cores and 0 <= code <= model.LAST_CODE]
    fifth = runner.run([transistor_job(chosen, fine), noise_job("noise_calibrated", chosen, sweep)]
                       + [core_job(code, sweep, fine) for code in near])
    density_calibrated = blocks.noise_density(os.path.join(fifth[1], "noise.txt"))
    for code, path in zip(near, fifth[2:]):
        cores[code] = blocks.core_windows(os.path.join(path, "windows.txt"), FIRST_Q, sweep[code]["frequency"],
                                          decay, off_frequency, CARRIER_PEAK, TANK_PEAK)
    sixth = runner.run([real_jobs(code, cores[code], fine, sweep[code]["frequency"], folder) for code in near])
    for code, path in zip(near, sixth):
        baseband[code] = blocks.fired_times(os.path.join(path, "baseband.txt"), list(cores[code]["windows"]), FIRST_Q)
    receiver, checks = build()
    transistor = blocks.transistor(os.path.join(fifth[0], "transistor.txt"), FIRST_Q, 0.5 * vdd)

    landing, median_landing, calibrated, calerr = receiver.calibration("source")
    _, _, calibrated_total, _ = receiver.calibration("total")
    model_step = receiver.step(chosen)
    error_pct = 100.0 * abs(model_step - transistor["step"]) / abs(transistor["step"])
    matches = [entry for entry in receiver.terms if entry.code == chosen]
    if not matches:
        raise BenchError("no window fires at the calibrated code %d" % chosen)
    item = matches[0]
    fine_step = max([transistor["fine_step"]] + [cores[code]["fine_step"] for code in cores])

    print("Figures from the model bench at %s: block runs and the transistor run take pufra_inj, pufra_sro and"
          " pufra_dac extracted, the rest as schematics." % corner)
    print("growth codes %s, critical code %.2f, last lossy code %d" % (sorted(cores), critical, lossy))
    for code in sorted(cores):
        found = [term for term in receiver.terms if term.code == code]
        if not found:
            print("code %d: the tank never reaches the detector's level, so no window fires" % code)
            continue
        entry = found[0]
        print("code %d: b %.3g /s (small signal %.3g), turn-on %.2f ns, signal start %.4g V/V, tank start %.4g V/V,"
              " kick %.3g uV, noise start %.3g uV (source) %.3g uV (total),"
              " tank shape %+.2f dB, linear check %+.2f ns, splice %.3f, signal spread %.3f, kick window top %.0f mV,"
              " trigger delay %s ns at %s ns, accumulator %.3f mV/ns to zero at %.2f ns (residual %.2f mV)"
              % (code, entry.profile.rate, entry.small_signal_rate, entry.turn_on * 1e9, entry.signal_start,
                 entry.tank_start, entry.kick * 1e6, entry.noise_start_source * 1e6, entry.noise_start_total * 1e6,
                 checks[code]["tank_shape_db"], checks[code]["linear_check_ns"],
                 cores[code]["splice_spread"], cores[code]["signal_spread"], checks[code]["saturated_mv"],
                 ", ".join("%.2f" % (value * 1e9) for value in entry.trigger_delay),
                 ", ".join("%.2f" % (value * 1e9) for value in entry.arrival),
                 entry.accumulator_gain * 1e-6, entry.zero_time * 1e9, checks[code]["linearity_mv"]))
    for row in rows:
        print("synthetic envelope: rate %.3g /s, %.0f mV at %.1f ns, fired %.2f ns after Q"
              % (row["rate"], SYNTHETIC_LEVEL * 1e3, row["cross"] * 1e9, row["fired"] * 1e9))
    print("transistor at code %d: margins %s mV, fired %s ns after Q"
          % (chosen, ", ".join("%.1f" % (value * 1e3) for value in transistor["margin"]),
             ", ".join("never" if value is None else "%.2f" % (value * 1e9) for value in transistor["fired"])))
    print("landing distribution (source noise): %s" % ", ".join(
        "%d: %.3f" % (code, share) for code, share in sorted(landing.items()) if share >= 0.001))
    if calibrated != chosen:
        print("note: with the code %d run added the calibration moved to %d; the step is compared at %d"
              % (chosen, calibrated, chosen))

    print("step_error_pct = %.2f" % error_pct)
    print("model_step_mv = %.2f" % (model_step * 1e3))
    print("transistor_step_mv = %.2f" % (transistor["step"] * 1e3))
    print("transistor_code = %d" % chosen)
    print("calibrated_code = %d" % calibrated)
    print("calibration_landing = %d" % median_landing)
    print("calibrated_code_total_noise = %d" % calibrated_total)
    print("critical_code = %.2f" % critical)
    print("growth_rate = %.4g" % item.profile.rate)
    print("small_signal_growth_rate = %.4g" % item.small_signal_rate)
    print("tank_decay = %.4g" % decay)
    print("turn_on_ns = %.3f" % (item.turn_on * 1e9))
    print("signal_start_per_volt = %.4g" % item.signal_start)
    print("tank_start_per_volt = %.4g" % item.tank_start)
    print("kick_uv = %.4g" % (item.kick * 1e6))
    print("noise_start_source_uv = %.4g" % (item.noise_start_source * 1e6))
    print("noise_start_total_uv = %.4g" % (item.noise_start_total * 1e6))
    print("noise_excess_db = %.2f" % (20 * math.log10(item.noise_start_total / item.noise_start_source)))
    at_code, _, _ = noise_starts(cores[chosen], sweep[chosen]["frequency"], density_calibrated)
    print("noise_excess_calibrated_db = %.2f" % (20 * math.log10(at_code["total"] / at_code["source"])))
    print("noise_start_total_calibrated_uv = %.4g" % (at_code["total"] * 1e6))
    print("noise_source_check_calibrated_db = %.3f"
          % (10 * math.log10(float(numpy.median(density_calibrated[2])) / model.source_density(temperature))))
    print("noise_source_check_db = %.3f"
          % (10 * math.log10(float(numpy.median(density[2])) / model.source_density(temperature))))
    print("detector_level_mv = %.2f" % (detector_level * 1e3))
    print("detector_delay_ns = %.3f" % (delay * 1e9))
    print("detector_residual_ns = %.3f" % (detector_residual * 1e9))
    print("accumulator_mv_per_ns = %.3f" % (item.accumulator_gain * 1e-6))
    print("zero_time_ns = %.3f" % (item.zero_time * 1e9))
    print("comparator_offset_mean_mv = %.3f" % (comparator_mean * 1e3))
    print("comparator_offset_sigma_mv = %.3f" % (comparator_sigma * 1e3))
    print("comparator_offset_calm_mean_mv = %.3f" % (float(numpy.mean(calm_offsets)) * 1e3))
    print("comparator_offset_calm_sigma_mv = %.3f" % (float(numpy.std(calm_offsets, ddof=1)) * 1e3))
    print("calm_shift_mv = %.3f" % (float(numpy.mean(calm_shift)) * 1e3))
    print("calm_shift_sigma_mv = %.3f" % (float(numpy.std(calm_shift, ddof=1)) * 1e3))
    print("calm_shift_ns = %.3f" % (float(numpy.mean(calm_shift)) / item.accumulator_gain * 1e9))
    print("dac_unit_sigma_pct = %.3f" % (unit_sigma * 100))
    print("dac_unit_ua = %.3f" % (unit_current * 1e6))
    print("false_window_pct = %.4g" % (100 * float(receiver.false_probability(calibrated))))
    print("missed_window_pct = %.4g" % (100 * float(receiver.miss_probability(calibrated, CARRIER_PEAK))))
    codes = numpy.array(sorted(landing))
    shares = numpy.array([landing[code] for code in codes])
    mean = float(numpy.sum(codes * shares))
    print("landing_mean_code = %.3f" % mean)
    print("landing_sd_codes = %.3f" % math.sqrt(float(numpy.sum(shares * (codes - mean) ** 2))))
    passing = 0.0
    for code, share in zip(codes, shares):
        final, error = model.back_off(int(code))
        if (not error and receiver.false_probability(final) <= FALSE_TARGET
                and receiver.miss_probability(final, CARRIER_PEAK) <= MISS_TARGET):
            passing += share
    print("Landing share whose code meets %.1f %% false and %.0f %% missed windows, no mismatch:"
          % (100 * FALSE_TARGET, 100 * MISS_TARGET))
    print("landing_pass_pct = %.2f" % (100 * passing))
    print("fine_step_ns = %.4f" % (fine_step * 1e9))

    # margins that the receiver bench's windows can be set against, codes around the calibrated one
    for code in range(max(calibrated - 3, 0), min(calibrated + 5, model.LAST_CODE) + 1):
        quiet = receiver.margins(code) * 1e3
        carrier = receiver.margins(code, CARRIER_PEAK) * 1e3
        print("margins at code %d: quiet windows %.1f, %.1f, %.1f mV and -70 dBm windows %.1f, %.1f, %.1f mV"
              " (10, 50 and 90 %%), false windows %.3g %%"
              % (code, *quiet, *carrier, 100 * float(receiver.false_probability(code))))

    sensitivity = receiver.sensitivity(calibrated_total, "total", highest=SENSITIVITY_TOP)
    print("The sensitivity is a model estimate from .noise: the total input-referred noise of the core and coil,"
          " at the code that the model's calibration picks with that noise (%d)." % calibrated_total)
    if sensitivity is None:
        # False windows alone hold the bit error rate above the target at any level there, so the
        # top of the search is printed as a bound, which the stretch row still reads as a miss.
        floor = receiver.bit_error_rate(calibrated_total, model.dbm_to_peak(SENSITIVITY_TOP), "total")
        print("note: false windows hold the bit error rate at %.3g even at %.0f dBm, so the sensitivity is worse"
              " than that and printed as %.0f dBm" % (floor, SENSITIVITY_TOP, SENSITIVITY_TOP))
        print("bit_error_floor = %.4g" % floor)
        sensitivity = SENSITIVITY_TOP
    print("sensitivity_dbm = %.2f" % sensitivity)
    yield_source, _ = receiver.calibration_yield(noise="source")
    yield_total, _ = receiver.calibration_yield(noise="total")
    print("Calibration yield: 10,000 model draws of comparator offset, DAC unit mismatch and window noise;"
          " the row takes the source noise alone, as the receive rows do.")
    print("calibration_yield_pct = %.2f" % yield_source)
    print("calibration_yield_total_noise_pct = %.2f" % yield_total)
    if sizing:
        for line in model.sar_sizing(receiver):
            print(line)
    if calerr:
        print("note: the median calibration raises CALERR")


if __name__ == "__main__":
    sys.exit(main())
