# ----------------------------------------------------------------------------
# startup_study.py    Start-up bench at four ramps and every corner
# ----------------------------------------------------------------------------

import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from hoptrim import deck as deck_parts
from hoptrim import files, spice
from hoptrim.design import ROOT

BENCH     = ROOT / "benches" / "startup.sp"
LIMITS    = ROOT / "signoff" / "bandgap.limits.toml"
CELLS     = ("npn_array", "rstring", "bandgap")
NETLISTS  = tuple(ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS)
OUT       = ROOT / "reports" / "startup-study.md"
FOLDER    = ROOT / "build" / "run" / "startup-study"

RAMPS_US  = (1, 10, 100, 1000)

# The bench's slow window runs 1500 us past its ramp, and every ramp here
# gets the same, so the 1 us ramp's window is 1 us longer than the fast one's
WINDOW_US = 1500

SEGMENTS  = 50
OPTIONS   = "option method=gear reltol=1e-4"

# Lines of the bench's slow-ramp block that the study rewrites, each of which
# must stand exactly once in the block
SLOW_RAMP   = "alterparam ramp = 1m"
SLOW_TRAN   = "tran 1u 2500u uic"
SLOW_OFFSET = "* 1e6 - 1000"
SLOW_NAME   = "slow_settle_us"
SLOW_WORDS  = "slow ramp"
SLOW_END    = "at 2500 us"
VOID_BLOCK  = "* A void ramp"

MARK_OP   = "startup-study op"
MARK_RAMP = "startup-study ramp"
MARK_END  = "startup-study end"


class StartupStudyError(Exception):
    pass


# ============================================================================
# Changes of a rerun
# ============================================================================

@dataclass(frozen=True)
class Change:
    """One stated change of a run. A model change is a diagnosis only."""
    name:        str
    says:        str
    model:       bool = False
    options:     str = OPTIONS
    step_counts: int = 0
    segments:    int = SEGMENTS
    selft_off:   str = ""
    c1_core:     bool = False


BENCH_RUN = Change("bench", "the bench's own settings")

# HBT groups by instance name; Q1 and Q2 and the dummies sit in npn_array
HBT_GROUPS = {
    "Q1 and Q2":   r"XQ[12]_\d+",
    "Q3 and Q4":   r"XQ[34]_\d+",
    "Q5":          r"XQ5_\d+",
    "Q6":          r"XQ6_\d+",
    "Q7":          r"XQ7_\d+",
    "the dummies": r"XQD_\d+",
    "every HBT":   r"XQ\w*?_\d+",
}

CHANGES = (
    Change("segments 100", "the ramp drawn as 100 segments instead of 50", segments=100),
    Change("segments 25",  "the ramp drawn as 25 segments instead of 50", segments=25),
    Change("max step ramp/100",  "a maximum step of the ramp over 100", step_counts=100),
    Change("max step ramp/300",  "a maximum step of the ramp over 300", step_counts=300),
    Change("max step ramp/1000", "a maximum step of the ramp over 1000", step_counts=1000),
    Change("reltol 1e-3", "Gear with reltol 1e-3", options="option method=gear reltol=1e-3"),
    Change("reltol 1e-5", "Gear with reltol 1e-5", options="option method=gear reltol=1e-5"),
    Change("trapezoidal", "the trapezoidal rule with reltol 1e-4",
           options="option method=trap reltol=1e-4"),
    Change("gmin 1e-10", "Gear with reltol 1e-4 and gmin 1e-10",
           options="option method=gear reltol=1e-4 gmin=1e-10"),
    *(Change(f"no self-heating {group}", f"self-heating off in {group}", model=True,
             selft_off=group) for group in HBT_GROUPS),
    Change("C1 without R", "C1 as the kit's MIM core alone, without its 55 mohm resistor",
           model=True, c1_core=True),
    Change("C1 without R, no self-heating", "C1 without its resistor and self-heating off "
           "in every HBT", model=True, selft_off="every HBT", c1_core=True),
)


# ============================================================================
# Deck from the bench
# ============================================================================

def _once(text, old, new, where):
    count = text.count(old)
    if count != 1:
        raise StartupStudyError(f"{where}: '{old}' stands {count} times, expected once")
    return text.replace(old, new)


def bench_parts(text):
    """Circuit, operating-point lines and slow-ramp block of the bench's deck."""
    if ".control" not in text or ".endc" not in text:
        raise StartupStudyError("startup.sp: no .control block")
    circuit = text.split("\n", 1)[1][:text.split("\n", 1)[1].index(".control")]
    control = text[text.index(".control") + len(".control"):text.index(".endc")]
    lines = [line for line in control.splitlines() if line.strip() and not line.startswith("*")]
    starts = [number for number, line in enumerate(lines) if line.startswith("alterparam ramp")]
    if len(starts) != 2 or lines[starts[1]] != SLOW_RAMP:
        raise StartupStudyError(f"startup.sp: expected two ramps, the second '{SLOW_RAMP}'")
    block = "\n".join(control.splitlines())
    if VOID_BLOCK not in block:
        raise StartupStudyError(f"startup.sp: no line '{VOID_BLOCK}' after the slow ramp")
    slow = block[block.index(SLOW_RAMP):block.index(VOID_BLOCK)]
    slow = "\n".join(line for line in slow.splitlines() if line.strip() and not line.startswith("*"))
    return circuit, lines[:starts[0]], slow


def _ramp_source(circuit, segments):
    """The supply's PWL in the bench's form with the given count of segments."""
    start = "VDD   vdd  0  dc {vdd} pwl("
    end = "+ )"
    if circuit.count(start) != 1 or end not in circuit[circuit.index(start):]:
        raise StartupStudyError("startup.sp: the supply's PWL is not in the expected form")
    head = circuit.index(start)
    tail = circuit.index(end, head)
    corners = [f"{{{k}*ramp/{segments}}} {{{k}*vdd/{segments}}}" for k in range(1, segments + 1)]
    rows = ["+ 0 0  " + "  ".join(corners[:5])]
    rows += ["+ " + "  ".join(corners[k:k + 6]) for k in range(5, segments, 6)]
    return circuit[:head] + start + "\n" + "\n".join(rows) + "\n" + circuit[tail:]


def ramp_block(slow, ramp_us, change=BENCH_RUN):
    """The bench's slow-ramp block, moved to the given ramp and change."""
    stop_us = ramp_us + WINDOW_US
    tran = f"tran 1u {stop_us:g}u uic"
    if change.step_counts:
        tran = f"tran 1u {stop_us:g}u 0 {ramp_us / change.step_counts:g}u uic"
    where = "startup.sp slow ramp"
    block = _once(slow, SLOW_RAMP, f"alterparam ramp = {ramp_us:g}u", where)
    block = _once(block, SLOW_TRAN, tran, where)
    block = _once(block, OPTIONS, change.options, where)
    block = _once(block, SLOW_OFFSET, f"* 1e6 - {ramp_us:g}", where)
    block = block.replace(SLOW_NAME, "settle_us").replace(SLOW_WORDS, f"ramp of {ramp_us:g} us")
    return block.replace(SLOW_END, f"at {stop_us:g} us")


def deck(header, includes, ramp_us, change=BENCH_RUN, bench=None):
    """One ramp of the bench with its .op, and lines that the reader takes."""
    circuit, op_lines, slow = bench_parts(bench if bench is not None else BENCH.read_text())
    if change.segments != SEGMENTS:
        circuit = _ramp_source(circuit, change.segments)
    lines = [f"* startup-study ramp {ramp_us:g} us, {change.name}", *header]
    lines += [f'.include "{path}"' for path in includes]
    control = [".control", f"echo {MARK_OP}", *op_lines, f"echo {MARK_RAMP}",
               ramp_block(slow, ramp_us, change),
               "echo study final = $&final",
               "let study_end = time[length(time) - 1]",
               "echo study end = $&study_end",
               f"echo {MARK_END}",
               "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n" + circuit.rstrip("\n") + "\n\n" + "\n".join(control) + "\n"


# ============================================================================
# Netlists of a change
# ============================================================================

def changed_netlists(texts, change):
    """The cells' netlists with the change's model edits; each edit must hit."""
    texts = dict(texts)
    if change.selft_off:
        pattern = re.compile(rf"^({HBT_GROUPS[change.selft_off]} .*npn13G2 Nx=\d+)$", re.MULTILINE)
        hits = 0
        for cell, text in texts.items():
            texts[cell], count = pattern.subn(r"\1 selft=0", text)
            hits += count
        if not hits:
            raise StartupStudyError(f"no HBT of {change.selft_off} in the netlists")
    if change.c1_core:
        pattern = re.compile(r"^XC1_(\d+) (\S+) (\S+) cap_cmim w=(\d+)u l=(\d+)u$", re.MULTILINE)
        texts["bandgap"], count = pattern.subn(r"CC1_\1 \2 \3 cmim_core l=\5 w=\4 scale=1",
                                               texts["bandgap"])
        if not count:
            raise StartupStudyError("no cap_cmim unit of C1 in the bandgap netlist")
    return texts


# ============================================================================
# Output
# ============================================================================

STOP      = re.compile(r"doAnalyses: TRAN:\s*(.*?)(?:\n|$)")
STOP_TIME = re.compile(r"time = (\S+?),")
NODE      = re.compile(r'trouble with node "([^"]+)"')
INSTANCE  = re.compile(r"trouble with (\S+)-instance (\S+)")
ABORTED   = "simulation(s) aborted"
FIGURE    = re.compile(r"^\s*(?:study )?(settle_us|final|end)\s*=\s*(\S+)\s*$")
REASON    = re.compile(r"^\s*(startup: .*)$")
ERROR     = re.compile(r"error", re.IGNORECASE)


@dataclass(frozen=True)
class Outcome:
    ran:       bool
    final_v:   float
    end_us:    float
    settle_us: object = None
    reasons:   tuple = ()
    message:   str = ""
    stop_us:   object = None
    trouble:   str = ""

    @property
    def settled(self):
        return self.ran and self.settle_us is not None


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise StartupStudyError(f"unparsed {what} '{text}'") from None
    if not math.isfinite(value):
        raise StartupStudyError(f"{what} is {value}")
    return value


def _sections(text):
    lines = text.splitlines()
    places = {}
    for number, line in enumerate(lines):
        for mark in (MARK_OP, MARK_RAMP, MARK_END):
            if line.strip() == mark:
                if mark in places:
                    raise StartupStudyError(f"marker '{mark}' stands twice")
                places[mark] = number
    missing = [mark for mark in (MARK_OP, MARK_RAMP, MARK_END) if mark not in places]
    if missing:
        raise StartupStudyError(f"no marker '{missing[0]}' in the log")
    if not places[MARK_OP] < places[MARK_RAMP] < places[MARK_END]:
        raise StartupStudyError("markers out of order")
    return (lines[places[MARK_OP] + 1:places[MARK_RAMP]],
            lines[places[MARK_RAMP] + 1:places[MARK_END]])


def trouble(message):
    """The node or the device that ngspice names in a stop message."""
    found = NODE.search(message)
    if found:
        return f"node {found.group(1)}"
    found = INSTANCE.search(message)
    if found:
        return f"{found.group(1)} {found.group(2)}"
    if "cause unrecorded" in message:
        return "unrecorded"
    raise StartupStudyError(f"no node or device in '{message}'")


def read_log(text, stop_us):
    """The outcome of one ramp from its ngspice log.

    A transient that ngspice aborted is a stop, with the time and the node or
    device of its message. One that ran must end at stop_us and print either
    the settle time or the bench's reasons for a void ramp.
    """
    op, ramp = _sections(text)
    for line in op:
        if ERROR.search(line) or ABORTED in line:
            raise StartupStudyError(f"the .op failed: '{line.strip()}'")

    figures = {}
    reasons = []
    for line in ramp:
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = found.group(2)
            continue
        found = REASON.match(line)
        if found:
            reasons.append(found.group(1))
    if "final" not in figures:
        raise StartupStudyError("no final value in the log")
    final = _number(figures["final"], "final value")

    body = "\n".join(ramp)
    if ABORTED in body:
        found = STOP.search(body)
        if not found:
            raise StartupStudyError("the transient aborted without a reason line")
        message = found.group(1).strip()
        time = STOP_TIME.search(message)
        if not time:
            raise StartupStudyError(f"no time in '{message}'")
        stop = _number(time.group(1), "stop time") * 1e6
        return Outcome(False, final, stop, message=message, stop_us=stop,
                       trouble=trouble(message))

    for line in ramp:
        if ERROR.search(line):
            raise StartupStudyError(f"ngspice reported '{line.strip()}'")
    if "end" not in figures:
        raise StartupStudyError("no end time in the log")
    end = _number(figures["end"], "end time") * 1e6
    if not math.isclose(end, stop_us, rel_tol=1e-6):
        raise StartupStudyError(f"the transient ended at {end:g} us, not {stop_us:g} us")
    if "settle_us" in figures:
        if reasons:
            raise StartupStudyError("a settle time and a void reason in one ramp")
        return Outcome(True, final, end, settle_us=_number(figures["settle_us"], "settle time"))
    if not reasons:
        raise StartupStudyError("neither a settle time nor a reason in the log")
    return Outcome(True, final, end, reasons=tuple(reasons))


# ============================================================================
# Runs
# ============================================================================

@dataclass(frozen=True)
class Run:
    corner:  str
    ramp_us: float
    change:  Change
    outcome: object = None
    failure: str = ""

    @property
    def name(self):
        return f"{self.corner} {self.ramp_us:g} us, {self.change.name}"

    @property
    def state(self):
        if self.outcome is None:
            return "failed"
        if not self.outcome.ran:
            return "stopped"
        return "settled" if self.outcome.settled else "void"


def worst_settle(runs):
    """The settled run with the longest settle time, or None."""
    settled = [run for run in runs if run.state == "settled"]
    if not settled:
        return None
    return max(settled, key=lambda run: run.outcome.settle_us)


def _label(text):
    return re.sub(r"[^A-Za-z0-9]+", "_", text).strip("_").lower()


def header_lines(corner, models):
    supply = corner_supply(corner)
    lines = [f"* {corner.name}"] + deck_parts.libraries(models, corner.sections())
    return lines + [f".temp {corner.temp_c:g}", f".param vdd={supply:g}"]


def corner_supply(corner, limits=LIMITS):
    import tomllib

    data = tomllib.loads(Path(limits).read_text())
    for entry in data.get("corner", []):
        if entry.get("name") == corner.name:
            value = entry.get("vdd")
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise StartupStudyError(f"corner {corner.name}: vdd is {value!r}, not a number")
            return float(value)
    raise StartupStudyError(f"corner {corner.name} is not in {limits}")


def simulate(simulator, where, text, ramp_us):
    """Run one deck in the folder where and read its log."""
    spice._prepare(where)
    spice._execute(simulator, where, spice.Job("startup", text, ()))
    log = Path(where) / "startup.log"
    if not log.is_file():
        raise StartupStudyError("ngspice wrote no log")
    return read_log(log.read_text(errors="replace"), ramp_us + WINDOW_US)


def run_one(simulator, corner, ramp_us, change, texts, models, folder):
    """One ramp in its own folder. A failed run keeps its reason, never a value."""
    where = Path(folder) / _label(f"{corner.name} {ramp_us:g}us {change.name}")
    shutil.rmtree(where, ignore_errors=True)
    try:
        where.mkdir(parents=True)
        cells = changed_netlists(texts, change)
        includes = []
        for cell in CELLS:
            path = where / f"{cell}.spice"
            path.write_text(cells[cell])
            includes.append(path.name)
        text = deck(header_lines(corner, models), includes, ramp_us, change)
        outcome = simulate(simulator, where, text, ramp_us)
    except (spice.SpiceError, StartupStudyError, OSError) as error:
        return Run(corner.name, ramp_us, change, failure=str(error).replace(f"{ROOT}/", ""))
    return Run(corner.name, ramp_us, change, outcome)


def run(workers=1, folder=FOLDER, netlists=NETLISTS, limits=LIMITS, progress=None):
    """Every corner at every ramp, then every change at each stopped run."""
    for path in netlists:
        if not Path(path).is_file():
            raise StartupStudyError(f"{path}: netlist not found; run make netlist")
    try:
        corners = deck_parts.corners(limits)
    except deck_parts.DeckError as error:
        raise StartupStudyError(str(error)) from None

    # The netlists are read once, so a remake during the study cannot mix two designs
    texts = {cell: Path(path).read_text() for cell, path in zip(CELLS, netlists)}
    models = spice.models_dir()
    spice.os.environ["PDK"] = spice.KIT
    simulator = spice._simulator()
    workers = max(1, int(workers))

    def task(item):
        corner, ramp_us, change = item
        result = run_one(simulator, corner, ramp_us, change, texts, models, folder)
        if progress:
            progress(result)
        return result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        plain = list(pool.map(task, [(c, r, BENCH_RUN) for c in corners for r in RAMPS_US]))
        stopped = [run for run in plain if run.state == "stopped"]
        by_name = {c.name: c for c in corners}
        reruns = list(pool.map(task, [(by_name[r.corner], r.ramp_us, change)
                                      for r in stopped for change in CHANGES]))
    return plain, reruns, corners


# ============================================================================
# Report
# ============================================================================

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "/") for cell in row) + " |" for row in rows]
    return lines


def _cells(run):
    outcome = run.outcome
    if outcome is None:
        return ["no", "", "", "", "", run.failure]
    ran = "yes" if outcome.ran else "no"
    settle = f"{outcome.settle_us:.2f}" if outcome.settled else ""
    stop = "" if outcome.ran else f"{outcome.stop_us:.3f}"
    note = "; ".join(outcome.reasons) if outcome.ran else outcome.trouble
    return [ran, settle, f"{outcome.final_v:.5f}", stop, run.state, note]


def render(plain, reruns, command, commit, date, version, workers):
    worst = worst_settle(plain)
    stopped = [run for run in plain if run.state == "stopped"]
    lines = [
        f"<!-- Generated by `{command}` (hoptrim/startup_study.py) at commit {commit} "
        f"on {date}; do not edit. -->",
        "",
        "# Start-up study of the bandgap",
        "",
        "## 1 Run",
        "",
        f"Every figure below comes from one run of `{command}` at commit {commit} on {date}, "
        f"with ngspice {version or '(version not read)'} on {workers} workers, one thread each. "
        "Each run is one ngspice deck on build/netlist/bandgap.spice and its two cells, with "
        "the model sections, temperature and supply of one corner of "
        "signoff/bandgap.limits.toml and the reset code 8,4.",
        "",
        "The deck is benches/startup.sp as read at the run. Its circuit, the supply's 50-segment "
        "ramp and the trim inputs are taken unchanged, and so are its operating point, which "
        "gives the final value, and its slow-ramp block. That block is moved to the run's ramp "
        f"by rewriting its ramp, its stop time and its offset, and its window ends {WINDOW_US} us "
        "after the ramp's end at every ramp. Each ramp starts from zero state (uic), under "
        f"`{OPTIONS}`. The settle time is the bench's rule, the last sample outside 1 % of the "
        "final value counted from the ramp's end, and 0 when Vref settles before it. A ramp "
        "whose Vref at the window's end lies outside that band or more than 10 % from the "
        "target prints no settle time and is void.",
        "",
        "A run stopped when ngspice aborted the transient. Its stop time and the node or device "
        "are those of ngspice's message. A run failed when its log could not be read, or its .op "
        "failed, and then it has no figure.",
        "",
        "## 2 Results",
        "",
        "The table gives every corner at every ramp with the bench's own settings.",
        "",
    ]
    header = ["corner", "ramp (us)", "ran to its end", "settle (us)", "final (V)",
              "stop (us)", "state", "stopped at, or reason"]
    lines += _table(header, [[run.corner, f"{run.ramp_us:g}", *_cells(run)] for run in plain])
    counts = {state: sum(1 for run in plain if run.state == state)
              for state in ("settled", "void", "stopped", "failed")}
    lines += ["", "The table counts the runs by state.", ""]
    lines += _table(["state", "runs"], [[state, count] for state, count in counts.items()])
    lines += ["", "The longest settle time of the settled runs is "
              + (f"{worst.outcome.settle_us:.2f} us ({worst.name})." if worst else "none.")]
    lines += ["", "## 3 Changes at each stop", ""]
    if not stopped:
        lines += ["No run stopped, so no change was run."]
    else:
        lines += [
            "Each stopped run was run again once for each change below, one change at a time. "
            "The settings changes leave the circuit as it is. The model changes alter one "
            "device's model and are a diagnosis only, not a proposal for the circuit. A maximum "
            "step of the ramp over N is the fourth field of the tran line. The segments rewrite "
            "the supply's PWL in the bench's form with another count.",
            "",
        ]
        for number, stop in enumerate(stopped, 1):
            own = [run for run in reruns if (run.corner, run.ramp_us) == (stop.corner, stop.ramp_us)]
            lines += [f"### 3.{number} {stop.corner}, {stop.ramp_us:g} us ramp", "",
                      f"The bench's settings stopped at {stop.outcome.stop_us:.3f} us, with "
                      f"ngspice's message '{stop.outcome.message}'. The table gives each change.",
                      ""]
            rows = [[run.change.says, "model" if run.change.model else "settings", *_cells(run)]
                    for run in own]
            lines += _table(["change", "kind", "ran to its end", "settle (us)", "final (V)",
                             "stop (us)", "state", "stopped at, or reason"], rows)
            made = [run.change.name for run in own if run.outcome is not None and run.outcome.ran]
            lines += ["", "The changes that made it run to its end are "
                      + (", ".join(made) if made else "none") + ".", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def _version(folder):
    for path in sorted(Path(folder).glob("*/startup.out")):
        found = re.search(r"\*\*\s*ngspice-(\S+)", path.read_text(errors="replace"))
        if found:
            return found.group(1)
    return ""


def write(out=OUT, workers=1, folder=FOLDER, command="hoptrim startup-study", progress=None):
    """Run the study and write the report whole. Returns the path and the runs that fail."""
    from hoptrim import report

    try:
        commit = report.commit()
    except report.ReportError as error:
        raise StartupStudyError(str(error)) from None
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    plain, reruns, _ = run(workers, folder, progress=progress)
    text = render(plain, reruns, command, commit, date, _version(folder), workers)
    failing = [run for run in plain + reruns if run.state == "failed"]
    failing += [run for run in plain if run.state in ("stopped", "void")]
    return files.write_whole(out, text), failing
