"""Corner runs and open-loop tail sweep of the Colpitts core: python -m caplib.sizing.study DESIGN."""

import argparse
import logging
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from caplib import envelope as env
from caplib import ngspice, osc, startup
from caplib.sizing import colpitts

ROOT = colpitts.ROOT
BENCHES = ROOT / "benches" / "colpitts"
REPORT = "doc/colpitts_study.rst"

STARTUP_ON = 20.5e-9        # s, 50 % point of the tail current's ramp in core_startup.sp
SWEEP_MA = (0.2, 0.3, 0.4, 0.5, 0.6)
SWEEP_CORNERS = ("tt", "slow_hot")


class StudyError(ValueError):
    """A design or limits file the study cannot start from."""


# JOBS
@dataclass(frozen=True)
class Job:
    bench: str                  # osc or startup
    corner: str
    itail_ma: float             # into the tail mirror's input

    @property
    def name(self):
        return f"{self.bench}_{self.corner}_{self.itail_ma:g}mA"

    @property
    def label(self):
        return f"{self.bench}, {self.corner}, {self.itail_ma:g} mA"


@dataclass
class Outcome:
    job: Job
    figures: dict = field(default_factory=dict)
    note: str = ""              # why a run did not settle or does not oscillate
    error: str = ""             # why a run gave no figures

    @property
    def oscillates(self):
        return self.figures.get("freq_ghz") is not None


def plan(corner_names, clamp_ma):
    """Every run of the study, once each, longest first."""
    missing = [name for name in SWEEP_CORNERS if name not in corner_names]
    if missing:
        raise StudyError(f"the limits file has no corner {', '.join(missing)} for the sweep")
    jobs = [Job("startup", name, clamp_ma) for name in corner_names]
    jobs += [Job("osc", name, clamp_ma) for name in corner_names]
    for name in SWEEP_CORNERS:
        jobs += [Job("osc", name, current) for current in SWEEP_MA]
    # the sweep's clamp step is the corner run itself
    return list(dict.fromkeys(jobs))


# RUNS
def osc_figures(raw):
    """Figures of an osc run, and a note when it drifts or does not oscillate."""
    try:
        figures, drift = osc.measure(raw)
        figures = {name: float(value) for name, value in figures.items()}
        figures["settled"] = int(figures["settled"])
    except osc.OscError:
        quiet = quiet_figures(raw)
        if quiet is None:
            raise
        return quiet
    note = "" if figures["settled"] else (f"the amplitude drifts {drift * 100:.3g} % over the last "
                                          f"{osc.WINDOW * 1e9:.0f} ns")
    return figures, note


def quiet_figures(raw):
    """Swing and core current of an osc run with too few periods to measure, or None when it has enough."""
    time, waves = env.read_raw(raw, osc.VECTORS)
    end = time[-1]
    if end - time[0] < osc.WINDOW:
        return None
    differential = waves["outp"] - waves["outn"]
    crossings = env.rising_crossings(time, differential)
    periods = {window: max(int((crossings >= end - window).sum()) - 1, 0)
               for window in (osc.WINDOW, osc.AMPLITUDE_WINDOW)}
    if min(periods.values()) >= env.MIN_PERIODS:
        return None

    last = differential[time >= end - osc.AMPLITUDE_WINDOW]
    # ngspice counts the current that a source delivers as negative
    icore = -env.average(time, waves["icc"], end - osc.WINDOW, end)
    figures = {"freq_ghz": None, "amp_mv": float(last.max() - last.min()) / 2 * 1e3,
               "icore_ma": icore * 1e3, "settled": 0}
    note = (f"no oscillation, {periods[osc.WINDOW]} whole periods in the last {osc.WINDOW * 1e9:.0f} ns "
            f"and {periods[osc.AMPLITUDE_WINDOW]} in the last {osc.AMPLITUDE_WINDOW * 1e9:.0f} ns")
    return figures, note


def startup_figures(raw):
    seconds, reason = startup.measure(raw, STARTUP_ON)
    if seconds is None:
        return {"startup_us": startup.NOT_SETTLED_US}, f"not settled, {reason}"
    return {"startup_us": seconds * 1e6}, ""


def execute(job, corner, includes, work):
    """One run in its own folder: the bench deck at one corner and current, then its post script."""
    logging.getLogger("spicelib").addHandler(logging.NullHandler())
    folder = Path(work) / job.name
    raw = folder / f"{job.bench}.raw"
    outcome = Outcome(job)

    # A raw file left by an earlier study must never stand in for this run's.
    raw.unlink(missing_ok=True)
    try:
        deck = (BENCHES / f"core_{job.bench}.sp").read_text()
        text = ngspice.compose(deck, corner, includes, {"itail": f"{job.itail_ma * 1e-3:.6g}"})
        ngspice.run(text, folder, job.bench)
        measure = osc_figures if job.bench == "osc" else startup_figures
        outcome.figures, outcome.note = measure(raw)
    except OSError as error:
        outcome.error = f"{error.filename or folder}: {error.strerror or error}"
    except ngspice.NgspiceError as error:
        outcome.error = str(error) + logged(folder / f"{job.bench}.log")
    except (env.WaveformError, osc.OscError, startup.StartupError) as error:
        outcome.error = str(error)
    return outcome


def logged(log):
    """ngspice's own words on a failed run, from the first error line of its log."""
    try:
        text = log.read_text(errors="replace")
    except OSError:
        return ""
    for line in text.splitlines():
        if ngspice.ERROR.search(line):
            return f" ({line.strip()})"
    return ""


def study(design, build="build", work="build/study", jobs=2):
    corners = {corner.name: corner for corner in ngspice.corners(design.limits)}
    build = Path(build)
    includes = [build / "models" / "inductor3.spice", build / "spice" / "colpitts_core.spice"]
    planned = plan(list(corners), round(design.tail * 1e3, 6))

    outcomes = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(execute, job, corners[job.corner], includes, work): job for job in planned}
        for future in as_completed(futures):
            job = futures[future]
            try:
                outcome = future.result()
            except Exception as error:
                # a worker that died or raised something unforeseen still names its run
                outcome = Outcome(job, error=f"{type(error).__name__}: {error}")
            outcomes[job] = outcome
            if outcome.error:
                state = "no figures"
            else:
                state = outcome.note or "done"
            print(f"study: {job.label}: {state}", file=sys.stderr, flush=True)
    return [outcomes[job] for job in planned]


# JUDGEMENT
def judge_sweep(steps):
    """Reasons each step of one corner's sweep fails, in rising current; an empty list passes."""
    steps = sorted(steps, key=lambda outcome: outcome.job.itail_ma)
    verdicts = []
    for index, step in enumerate(steps):
        reasons = []
        if not step.oscillates:
            reasons.append("no oscillation")
        elif not step.figures["settled"]:
            reasons.append("not settled")
        if index:
            below = steps[index - 1]
            if not step.figures["amp_mv"] > below.figures["amp_mv"]:
                reasons.append(f"amplitude {step.figures['amp_mv']:.3f} mV is not above "
                               f"{below.figures['amp_mv']:.3f} mV at {below.job.itail_ma:g} mA")
        verdicts.append((step, reasons))
    return verdicts


@dataclass
class Result:
    design: colpitts.Design
    window: tuple               # GHz
    outcomes: list

    def corner_runs(self):
        clamp = round(self.design.tail * 1e3, 6)
        names = dict.fromkeys(outcome.job.corner for outcome in self.outcomes)
        pick = {(outcome.job.bench, outcome.job.corner, outcome.job.itail_ma): outcome
                for outcome in self.outcomes}
        return [(pick[("osc", name, clamp)], pick[("startup", name, clamp)]) for name in names]

    def sweep(self):
        verdicts = {}
        for name in SWEEP_CORNERS:
            steps = [outcome for outcome in self.outcomes if outcome.job.bench == "osc"
                     and outcome.job.corner == name and outcome.job.itail_ma in SWEEP_MA]
            if sorted(step.job.itail_ma for step in steps) != sorted(SWEEP_MA):
                raise StudyError(f"the sweep at {name} holds {len(steps)} of its {len(SWEEP_MA)} steps")
            verdicts[name] = judge_sweep(steps)
        return verdicts


def failures(outcomes):
    return [outcome for outcome in outcomes if outcome.error]


# REPORT
def _value(value, digits):
    return "none" if value is None else f"{value:.{digits}f}"


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return lines + [""]


def report(result, command):
    design = result.design
    clamp = design.tail * 1e3
    low, high = result.window
    lines = [
        f".. Generated by {command}; do not edit.",
        "",
        "Colpitts core study",
        "===================",
        "",
        f"We run the Colpitts core of ``{_shown(design.path)}`` in its osc and startup testbenches "
        f"at the corners of the limits file, with {clamp:g} mA into the tail mirror, which is 1:1 "
        "with each tail. The tail current is then swept open loop, with no amplitude control, to "
        "see how the amplitude follows it. The decks are run as committed, with only ``itail`` "
        "given, and every figure below comes from one run of the command above.",
        "",
        "Corners",
        "-------",
        "",
        f"The osc testbench runs 0.5 us after a differential kick. The frequency and the core current "
        f"are taken over the last {osc.WINDOW * 1e9:.0f} ns, and the amplitude (differential, zero to "
        f"peak) over the last {osc.AMPLITUDE_WINDOW * 1e9:.0f} ns. A run is settled when its peaks "
        f"drift less than {osc.DRIFT_LIMIT * 100:g} % over the last {osc.WINDOW * 1e9:.0f} ns. "
        f"The start-up time runs from the 50 % point of the tail current's ramp at "
        f"{STARTUP_ON * 1e9:g} ns until the envelope stays within {startup.BAND * 100:g} % of its final "
        f"value. A startup run that does not settle in its 4 us is given "
        f"{startup.NOT_SETTLED_US:g} us, and its reason is listed below the table.",
        "",
    ]
    rows = []
    for run, start in result.corner_runs():
        rows.append([run.job.corner,
                     f"{run.job.label}; {start.job.label}",
                     _value(run.figures["freq_ghz"], 4),
                     _value(run.figures["amp_mv"], 1),
                     _value(run.figures["icore_ma"], 3),
                     "yes" if run.figures["settled"] else "no",
                     _value(start.figures["startup_us"], 3)])
    lines += _table(["corner", "runs (bench, corner, itail)", "frequency (GHz)", "amplitude (mV)",
                     "core current (mA)", "settled", "start-up (us)"], rows)
    notes = [outcome for pair in result.corner_runs() for outcome in pair if outcome.note]
    if notes:
        lines += [f"- {outcome.job.label}: {outcome.note}." for outcome in notes] + [""]

    lines += [
        "Tail sweep",
        "----------",
        "",
        f"The osc testbench is run at {', '.join(f'{current:g}' for current in SWEEP_MA)} mA at "
        f"{' and '.join(SWEEP_CORNERS)}. A step passes when it settles and its amplitude is above "
        "that of the step below it. A step with fewer than "
        f"{env.MIN_PERIODS} whole periods in either window has no frequency and fails as no "
        f"oscillation, and its amplitude is then half the peak-to-peak swing of its last "
        f"{osc.AMPLITUDE_WINDOW * 1e9:.0f} ns. The {clamp:g} mA steps are the corner runs above.",
        "",
    ]
    rows = []
    sweep = result.sweep()
    for name, verdicts in sweep.items():
        for step, reasons in verdicts:
            rows.append([name, step.job.label, f"{step.job.itail_ma:g}",
                         _value(step.figures["freq_ghz"], 4),
                         _value(step.figures["amp_mv"], 1),
                         _value(step.figures["icore_ma"], 3),
                         "yes" if step.figures["settled"] else "no",
                         "fail: " + "; ".join(reasons) if reasons else "pass"])
    lines += _table(["corner", "run (bench, corner, itail)", "itail (mA)", "frequency (GHz)",
                     "amplitude (mV)", "core current (mA)", "settled", "verdict"], rows)
    notes = [step for verdicts in sweep.values() for step, _ in verdicts
             if step.note and step.job.itail_ma != round(clamp, 6)]
    if notes:
        lines += [f"- {step.job.label}: {step.note}." for step in notes] + [""]

    lines += ["Summary", "-------", ""]
    for name, verdicts in sweep.items():
        failed = [(step, reasons) for step, reasons in verdicts if reasons]
        if not failed:
            lines.append(f"- At {name} the amplitude rises with the tail current and every step settles.")
        for step, reasons in failed:
            lines.append(f"- At {name} the {step.job.itail_ma:g} mA step fails: {'; '.join(reasons)}.")
    for run, start in result.corner_runs():
        name = run.job.corner
        frequency = run.figures["freq_ghz"]
        if frequency is None:
            lines.append(f"- At {name} the osc run does not oscillate.")
        else:
            place = "inside" if low <= frequency <= high else "outside"
            lines.append(f"- At {name} the frequency of {frequency:.4f} GHz is {place} the window of "
                         f"{low:g} to {high:g} GHz, and the osc run is "
                         f"{'settled' if run.figures['settled'] else 'not settled'}.")
        if start.note:
            lines.append(f"- At {name} the startup run does not settle in 4 us.")
        else:
            lines.append(f"- At {name} the core starts in {start.figures['startup_us']:.3f} us.")
    return "\n".join(lines) + "\n"


def _shown(path):
    """A path as the report gives it, from the checkout's top when it lies inside."""
    path = Path(path)
    if path.resolve().is_relative_to(ROOT):
        return path.resolve().relative_to(ROOT).as_posix()
    return path.name


def command_line(args):
    words = ["python -m caplib.sizing.study", _shown(args.design)]
    if Path(args.build) != Path("build"):
        words.append(f"--build {args.build}")
    return " ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design")
    parser.add_argument("--build", default="build")
    parser.add_argument("--work", default="build/study", help="folder of the ngspice runs, one a run")
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time, one ngspice thread each")
    parser.add_argument("--report", default=REPORT)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        design = colpitts.read_design(args.design)
        low, high = colpitts.window(design.limits)
        outcomes = study(design, args.build, args.work, args.jobs)
    except (colpitts.SizingError, ngspice.NgspiceError, StudyError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1

    failed = failures(outcomes)
    for outcome in failed:
        print(f"study: {outcome.job.label} gave no figures: {outcome.error}", file=sys.stderr)
    if failed:
        print(f"study: {len(failed)} of {len(outcomes)} runs gave no figures, no report written",
              file=sys.stderr)
        return 1

    text = report(Result(design, (low / 1e9, high / 1e9), outcomes), command_line(args))
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
