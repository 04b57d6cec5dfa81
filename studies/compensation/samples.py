# ----------------------------------------------------------------------------
# samples.py    Q5 and T1 over 40 mismatch samples
# ----------------------------------------------------------------------------

import argparse
import hashlib
import math
import os
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hoptrim import files, netlist, report, spice                 # noqa: E402
from hoptrim import deck as deck_parts                            # noqa: E402
from hoptrim import design as design_file                         # noqa: E402

SCRIPT    = "studies/compensation/samples.py"
CELLS     = ("npn_array", "rstring", "bandgap")
NETLISTS  = tuple(ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS)
DESIGN    = ROOT / "designs" / "bandgap.toml"
INPUTS    = ("hoptrim/templates", "hoptrim/netlist.py", "designs/bandgap.toml")
FOLDER    = ROOT / "build" / "run" / "q5-samples"
OUT       = ROOT / "reports" / "compensation-samples.md"

SEEDS     = tuple(range(1, 41))
VDD_V     = 3.3
RESET     = (8, 4)
MOST      = (8, 7)                # the largest alpha
LEAST     = (8, 0)                # the least alpha
COLD_C    = 27.0
HOT_C     = 85.0
SWEEP_C   = (27.0, *(float(t) for t in range(30, 90, 5)))

LIMIT_A   = 1e-9                  # Q5 counts as on above this current
REREAD_UV = 10.0
ABRUPT_A  = 1e-12                 # ICQ5 below T1 that marks a turn-on within one step

PROBES = ("v(vref)", "@q.xdut.xq5_0.qnpn13g2[ic]")

POINTS_FILE = "q5-points.txt"
ERROR_FILE  = "error.txt"
COLUMNS     = ("index", "temp_c", "mag", "curv", "vref_v", "iq5_a", "attempt")


class SampleError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    temp_c:  float
    codes:   tuple
    vref_v:  float
    iq5_a:   float
    attempt: int


@dataclass(frozen=True)
class Figures:
    iq5_cold_a: float             # 27 C, codes 8,7
    iq5_hot_a:  float             # 85 C, codes 8,0
    crossings:  tuple             # temperatures where ICQ5 passes 1 nA at the reset code
    sense:      str
    vref_27_v:  float
    reread_uv:  float
    retried:    tuple
    passed:     bool
    below_a:    float = None      # ICQ5 at the grid point below a single crossing
    bracket:    tuple = ()        # the grid points on either side of a single crossing

    @property
    def t1(self):
        return self.crossings[0] if len(self.crossings) == 1 else None


@dataclass(frozen=True)
class Sample:
    seed:    int
    figures: Figures = None
    error:   str = ""


# ============================================================================
# Points
# ============================================================================

def _name(temp, codes):
    return f"{temp:g} C codes {codes[0]},{codes[1]}"


def plan():
    """Temperature and codes of each point, in the order the deck runs them.

    The reset code at 27 C opens the sweep, so T1 is bracketed from the
    window's cold end, and it is read again last. The two readings must agree,
    which shows that every reset saw one draw of the seed.
    """
    points = [(temp, RESET) for temp in SWEEP_C]
    points += [(COLD_C, MOST), (HOT_C, LEAST), (COLD_C, RESET)]
    return tuple(points)


def op_points():
    return [spice.OpPoint(f"{_name(temp, codes)} #{index}",
                          (("mag", codes[0]), ("curv", codes[1])), temp)
            for index, (temp, codes) in enumerate(plan())]


def body(netlists, seed, models):
    """The bench of one sample, with the kit's mismatch sections and the seed after them."""
    lines = deck_parts.coded_bench(f"q5-samples seed {seed}", netlists, RESET).splitlines()
    lines += deck_parts.libraries(models, deck_parts.MISMATCH)
    lines.append(f".param vdd={VDD_V:g}")
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


# ============================================================================
# Points file
# ============================================================================

def write_points(path, seed, values, retried):
    """The sample's values beside each point's temperature, codes and attempt."""
    names = [point.name for point in op_points()]
    lines = [f"# q5-samples seed {seed}", "  ".join(COLUMNS)]
    for index, ((temp, codes), row) in enumerate(zip(plan(), values)):
        attempt = 2 if names[index] in retried else 1
        vref, iq5 = row
        lines.append(f"{index}  {temp:g}  {codes[0]}  {codes[1]}  {vref:.9e}  {iq5:.6e}  {attempt}")
    files.write_whole(path, "\n".join(lines) + "\n")


def read_points(path):
    """Rows of a points file, each checked against the plan."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: no points file")
    lines = [line for line in path.read_text(errors="replace").splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split() != list(COLUMNS):
        raise SampleError(f"{path}: the header is not {' '.join(COLUMNS)}")

    expected = plan()
    rows = []
    for number, line in enumerate(lines[1:], 1):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise SampleError(f"{path}: row {number} has {len(fields)} fields, not {len(COLUMNS)}")
        try:
            index, mag, curv, attempt = (int(fields[k]) for k in (0, 2, 3, 6))
            temp, vref, iq5 = (float(fields[k]) for k in (1, 4, 5))
        except ValueError:
            raise SampleError(f"{path}: row {number} is not read: '{line.strip()}'") from None
        if index != number - 1 or index >= len(expected) or (temp, (mag, curv)) != expected[index]:
            raise SampleError(f"{path}: row {number} is {temp:g} C codes {mag},{curv}, "
                              "not the planned point")
        if not (math.isfinite(vref) and math.isfinite(iq5)):
            raise SampleError(f"{path}: row {number} holds a value that is not finite")
        if attempt not in (1, 2):
            raise SampleError(f"{path}: row {number} has attempt {attempt}")
        rows.append(Row(temp, (mag, curv), vref, iq5, attempt))
    if len(rows) != len(expected):
        raise SampleError(f"{path}: {len(rows)} rows, not {len(expected)}")
    return tuple(rows)


# ============================================================================
# Figures
# ============================================================================

def crossings(temps, currents, limit=LIMIT_A):
    """Temperatures where the current passes the limit, and the sense of the first.

    Each crossing is the linear interpolation of the current between the two
    grid points that bracket the limit. A point exactly at the limit counts as
    off, as in the pass rule.
    """
    pairs = list(zip(temps, currents))
    found = []
    sense = ""
    for (ta, ia), (tb, ib) in zip(pairs, pairs[1:]):
        if (ia > limit) == (ib > limit):
            continue
        found.append(ta + (tb - ta) * (limit - ia) / (ib - ia))
        sense = sense or ("on when hot" if ib > limit else "on when cold")
    if not found:
        sense = "on everywhere" if currents[0] > limit else "off everywhere"
    return tuple(found), sense


def passes(iq5_cold_a, iq5_hot_a, limit=LIMIT_A):
    return iq5_cold_a < limit and iq5_hot_a > limit


def _at(rows, temp, codes, last=False):
    found = [row for row in rows if row.temp_c == temp and row.codes == codes]
    if not found:
        raise SampleError(f"no point at {_name(temp, codes)}")
    return found[-1] if last else found[0]


def figures(rows):
    sweep = [_at(rows, temp, RESET) for temp in SWEEP_C]
    found, sense = crossings([row.temp_c for row in sweep], [row.iq5_a for row in sweep])
    cold = _at(rows, COLD_C, MOST).iq5_a
    hot = _at(rows, HOT_C, LEAST).iq5_a
    first = _at(rows, COLD_C, RESET).vref_v
    again = _at(rows, COLD_C, RESET, last=True).vref_v
    retried = tuple(_name(row.temp_c, row.codes) for row in rows if row.attempt == 2)
    below, bracket = None, ()
    if len(found) == 1:
        lower = [row for row in sweep if row.temp_c <= found[0]][-1]
        upper = [row for row in sweep if row.temp_c > found[0]][0]
        below, bracket = lower.iq5_a, (lower.temp_c, upper.temp_c)
    return Figures(cold, hot, found, sense, first, abs(again - first) * 1e6, retried,
                   passes(cold, hot), below, bracket)


def outcome(seed, folder):
    """The sample's figures from its points file, or the reason there are none."""
    folder = Path(folder)
    error = folder / ERROR_FILE
    if error.is_file():
        return Sample(seed, error=error.read_text().strip() or "the run failed")
    try:
        found = figures(read_points(folder / POINTS_FILE))
    except SampleError as failure:
        return Sample(seed, error=str(failure))
    if found.reread_uv > REREAD_UV:
        return Sample(seed, error=f"Vref at 27 C at the reset code read {found.reread_uv:.1f} uV "
                                  f"apart in one deck, more than {REREAD_UV:g} uV, so the "
                                  "points did not see one draw")
    return Sample(seed, found)


# ============================================================================
# Runs
# ============================================================================

def measure(seed, folder, models, runner=spice.run_points, netlists=NETLISTS):
    """Run one sample into its folder and read it back from its points file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (POINTS_FILE, ERROR_FILE):
        (folder / name).unlink(missing_ok=True)
    try:
        result = runner(f"mc{seed}", body(netlists, seed, models), op_points(), PROBES, folder)
        write_points(folder / POINTS_FILE, seed, result.values, result.retried)
    except spice.SpiceError as failure:
        files.write_whole(folder / ERROR_FILE, f"{failure}\n")
    return outcome(seed, folder)


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def _git_clean(paths):
    found = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *paths], cwd=ROOT)
    return found.returncode == 0


def _rendered_again():
    """Whether the netlists equal a fresh render of the working tree's template and design."""
    try:
        design = design_file.load(DESIGN)
        return all(netlist.render(cell, design) == path.read_text()
                   for cell, path in zip(CELLS, NETLISTS))
    except Exception as failure:
        return f"not rendered ({failure})"


def context():
    """What a run was made on, taken before the first sample starts."""
    missing = [str(path.relative_to(ROOT)) for path in NETLISTS if not path.is_file()]
    if missing:
        raise SampleError(f"{', '.join(missing)} missing; run make netlist first")
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = next((line.strip("* ").split(":")[0].strip() for line in version.splitlines()
                    if "ngspice-" in line), "unknown")
    return {
        "commit":   report.commit(),
        "date":     datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "netlists": {path.name: _digest(path) for path in NETLISTS},
        "inputs":   _git_clean(INPUTS),
        "rendered": _rendered_again(),
        "models":   spice.models_dir(),
        "cores":    sorted(os.sched_getaffinity(0)),
        "ngspice":  version,
    }


def run(seeds, workers, base=FOLDER):
    models = spice.models_dir()

    def task(seed):
        sample = measure(seed, base / f"mc{seed}", models)
        state = "failed" if sample.error else "pass" if sample.figures.passed else "fail"
        print(f"mc{seed:<3d} {state}", flush=True)
        return sample

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(task, seeds))


# ============================================================================
# Report
# ============================================================================

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def t1_text(found):
    if len(found.crossings) == 1:
        return f"{found.t1:.1f}"
    if not found.crossings:
        return f"none, {found.sense}"
    places = " and ".join(f"{t:.1f}" for t in found.crossings)
    return f"{len(found.crossings)} crossings, at {places}"


def summary(samples):
    """Counts and the spread of T1 over the samples that cross once."""
    ran = [s for s in samples if not s.error]
    single = [s for s in ran if s.figures.t1 is not None]
    hot = [s for s in single if s.figures.sense == "on when hot"]
    t1s = [s.figures.t1 for s in single]
    mean = statistics.fmean(t1s) if t1s else None
    sigma = statistics.stdev(t1s) if len(t1s) > 1 else None
    return {
        "samples":         len(samples),
        "ran":             len(ran),
        "passed":          sum(1 for s in ran if s.figures.passed),
        "single":          len(t1s),
        "multiple":        sum(1 for s in ran if len(s.figures.crossings) > 1),
        "none":            sum(1 for s in ran if not s.figures.crossings),
        "inside":          sum(1 for s in hot if COLD_C < s.figures.t1 < HOT_C),
        "mean":            mean,
        "sigma":           sigma,
        "least":           min(t1s) if t1s else None,
        "greatest":        max(t1s) if t1s else None,
        "lowest":          min((s.figures.bracket[0] for s in single), default=None),
        "highest":         max((s.figures.bracket[1] for s in single), default=None),
        "abrupt":          sum(1 for s in hot if s.figures.below_a < ABRUPT_A),
        "retried":         sum(len(s.figures.retried) for s in ran),
        "retried_samples": sum(1 for s in ran if s.figures.retried),
        "reread_uv":       max((s.figures.reread_uv for s in ran), default=None),
        "cold_a":          [s.figures.iq5_cold_a for s in ran],
    }


def _value(number, form, unit=""):
    return "none" if number is None else f"{number:{form}}{unit}"


def render(samples, command, run_context, minutes):
    facts = summary(samples)
    first, last = samples[0].seed, samples[-1].seed
    tag = f"the run of `{command}` at {run_context['commit']} on {run_context['date']}"
    lines = [
        f"<!-- Generated by `{command}` ({SCRIPT}) at commit {run_context['commit']} on "
        f"{run_context['date']}; do not edit. -->",
        "",
        "# Q5 of the curvature compensation over mismatch samples",
        "",
        "## 1 Run",
        "",
        "Issue 21 asks that Q5 be off at 27 C and on at 85 C in 40 of 40 mismatch samples, with "
        "the crossover T1 between 27 C and 85 C. T1 is the temperature where Q5's collector "
        "current passes 1 nA at the reset code. This study measures both on the netlists in "
        "build/netlist in ngspice.",
        "",
        f"Each sample k of seeds {first} to {last} ran at tt and {VDD_V:g} V with the kit's "
        "mismatch sections of hoptrim.deck.MISMATCH and `.option seed=k` after them, as "
        "studies/compensation/study.py does. All points of a sample ran in one ngspice deck, "
        "each as a fresh .op after alterparam and reset, through hoptrim.spice.run_points. A "
        "point whose .op failed ran once more under the second attempt of that function. "
        "Each ngspice run used one thread.",
        "",
        "The table lists the points of each sample in the order they ran.",
        "",
    ]
    lines += _table(["points", "temperature (C)", "mag,curv", "figure"], [
        [len(SWEEP_C), f"{SWEEP_C[0]:g}, then {SWEEP_C[1]:g} to {SWEEP_C[-1]:g} in 5 C steps",
         f"{RESET[0]},{RESET[1]} (reset)", "T1, and Vref at 27 C"],
        [1, f"{COLD_C:g}", f"{MOST[0]},{MOST[1]} (largest alpha)", "ICQ5 off at 27 C"],
        [1, f"{HOT_C:g}", f"{LEAST[0]},{LEAST[1]} (least alpha)", "ICQ5 on at 85 C"],
        [1, f"{COLD_C:g}", f"{RESET[0]},{RESET[1]} (reset)", "Vref read again"],
    ])
    netlists = ", ".join(f"{name} {digest}" for name, digest in run_context["netlists"].items())
    rendered = run_context["rendered"]
    lines += [
        "",
        "The sweep starts at 27 C so that a T1 just above 27 C is bracketed. The last point "
        "reads Vref at the reset code at 27 C again. A sample whose two readings differ by "
        f"more than {REREAD_UV:g} uV counts as failed, since its points did not see one draw. "
        "The largest difference was "
        f"{_value(facts['reread_uv'], '.2f', ' uV')}.",
        "",
        "The table gives the conditions of the run.",
        "",
    ]
    lines += _table(["item", "value"], [
        ["command", f"`{command}`"],
        ["commit", run_context["commit"]],
        ["template, netlist.py and design file against the commit",
         "the same" if run_context["inputs"] else "changed in the working tree"],
        ["netlists (sha256, first 12 digits)", netlists],
        ["netlists at the end of the run",
         "unchanged" if run_context["kept"] else "changed during the run"],
        ["netlists against a fresh render of the working tree",
         "the same" if rendered is True else "different" if rendered is False else rendered],
        ["model sections", ", ".join(deck_parts.MISMATCH.values())],
        ["simulator", run_context["ngspice"]],
        ["cores", ", ".join(str(core) for core in run_context["cores"])],
        ["run folders", f"build/run/q5-samples/mc{first} to mc{last}"],
        ["elapsed time", f"{minutes:.1f} min"],
    ])
    lines += [
        "",
        "A sample passes when ICQ5 at 27 C and codes 8,7 is under 1 nA and ICQ5 at 85 C and "
        "codes 8,0 is above 1 nA. Alpha grows with the curvature code, so these two points "
        "bound Q5's current at every curvature code of magnitude code 8 at the two trim "
        "temperatures. T1 is the linear interpolation of ICQ5 between the two grid points "
        "that bracket 1 nA.",
        "",
    ]

    # Samples
    lines += [
        "## 2 Samples",
        "",
        f"The table gives each sample's figures from {tag}.",
        "",
    ]
    rows = []
    for sample in samples:
        if sample.error:
            rows.append([sample.seed, "failed", "", "", "", "", "no"])
            continue
        found = sample.figures
        rows.append([sample.seed, f"{found.iq5_cold_a:.2e}", f"{found.iq5_hot_a * 1e9:.2f}",
                     t1_text(found),
                     f"{found.vref_27_v:.5f}", ", ".join(found.retried) or "none",
                     "yes" if found.passed else "no"])
    lines += _table(["seed", "ICQ5 27 C, 8,7 (A)", "ICQ5 85 C, 8,0 (nA)", "T1 at 8,4 (C)",
                     "Vref 27 C, 8,4 (V)", "points at the second attempt", "pass"], rows)
    failed = [s for s in samples if s.error]
    if failed:
        lines += ["", "The table gives the reason of each sample that failed to run.", ""]
        lines += _table(["seed", "reason"], [[s.seed, s.error.replace("|", "/")] for s in failed])
    if facts["cold_a"]:
        lines += [
            "",
            f"ICQ5 at 27 C and codes 8,7 lay between {min(facts['cold_a']):.2e} A and "
            f"{max(facts['cold_a']):.2e} A. A negative current is leakage out of the "
            "collector of an off Q5.",
        ]
    lines += [""]

    # Summary
    count = facts["samples"]
    lines += [
        "## 3 Summary",
        "",
        f"The table gives the summary over the samples of {tag}.",
        "",
    ]
    mean, sigma = facts["mean"], facts["sigma"]
    lines += _table(["figure", "value"], [
        ["samples run", f"{facts['ran']} of {count}"],
        ["samples passing", f"{facts['passed']} of {count}"],
        ["samples with one crossing", f"{facts['single']} of {count}"],
        ["samples with more than one crossing", facts["multiple"]],
        ["samples with no crossing", facts["none"]],
        ["T1 inside 27 C to 85 C with Q5 on above it", f"{facts['inside']} of {count}"],
        ["T1 mean (C)", _value(mean, ".1f")],
        ["T1 sigma (K)", _value(sigma, ".2f")],
        ["T1 least (C)", _value(facts["least"], ".1f")],
        ["T1 greatest (C)", _value(facts["greatest"], ".1f")],
        ["lowest grid point below T1 (C)", _value(facts["lowest"], "g")],
        ["highest grid point above T1 (C)", _value(facts["highest"], "g")],
        ["T1 mean less 3 sigma (C)", "none" if sigma is None else f"{mean - 3 * sigma:.1f}"],
        ["T1 mean plus 3 sigma (C)", "none" if sigma is None else f"{mean + 3 * sigma:.1f}"],
        ["points at the second attempt",
         f"{facts['retried']} in {facts['retried_samples']} samples"],
    ])
    lines += [
        "",
        "T1's statistics are over the samples with one crossing. Sigma is the sample standard "
        "deviation. The mean plus and less 3 sigma extrapolate that sigma beyond the samples "
        "that ran.",
        "",
        f"In {facts['abrupt']} of the {facts['single']} samples with one crossing, ICQ5 at the "
        "grid point below T1 was under 1 pA. There Q5 turns on within one step of the sweep, "
        "and the interpolation does not resolve T1 inside that step. Such a T1 lies near its "
        "lower grid point, so the values gather just above the grid points, and the mean and "
        "sigma carry the step of 5 K. The grid points that bracket T1 do not depend on the "
        "interpolation. In every "
        "sample with one crossing they lie between the lowest and highest grid points of the "
        "table.",
        "",
    ]

    # Not run
    lines += [
        "## 4 Not run",
        "",
        "Only the tt corner at 3.3 V ran. The ss, ff, sf and fs corners, the resistor, "
        "capacitor and HBT corners, and other supplies were not run with mismatch. Only the "
        "magnitude code 8 ran, so T1 at other magnitude codes is not measured here. No sweep "
        "finer than 5 K was run near T1. Vref was not trimmed, and no box TC is given.",
        "",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="samples.py")
    parser.add_argument("-j", "--workers", type=int, default=1)
    parser.add_argument("--samples", type=int, default=len(SEEDS),
                        help="run seeds 1 to this count")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args()
    if not 1 <= args.samples <= len(SEEDS):
        parser.error(f"--samples is {args.samples}, not 1 to {len(SEEDS)}")

    try:
        run_context = context()
    except (SampleError, spice.SpiceError, report.ReportError) as failure:
        print(f"samples: {failure}", file=sys.stderr)
        return 1
    start = time.monotonic()
    samples = run(SEEDS[:args.samples], args.workers)
    minutes = (time.monotonic() - start) / 60

    # Another engineer's make netlist during the run would mix two circuits
    ending = {path.name: _digest(path) for path in NETLISTS}
    run_context["kept"] = ending == run_context["netlists"]

    command = " ".join(["build/venv/bin/python", SCRIPT, *sys.argv[1:]])
    files.write_whole(args.out, render(samples, command, run_context, minutes))
    facts = summary(samples)
    print(f"{facts['passed']} of {facts['samples']} samples pass; {args.out}")
    return 0 if facts["passed"] == facts["samples"] and run_context["kept"] else 1


if __name__ == "__main__":
    sys.exit(main())
