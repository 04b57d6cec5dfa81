# ----------------------------------------------------------------------------
# oracle.py    Trim picks against the model's best codes
# ----------------------------------------------------------------------------

import argparse
import subprocess
import sys
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hoptrim import files, kitcard, predict, trim, vbe            # noqa: E402
from hoptrim.fit import mos, store                                # noqa: E402

SCRIPT  = "studies/compensation/oracle.py"
DESIGN  = ROOT / "designs" / "bandgap.toml"
LIMITS  = ROOT / "signoff" / "bandgap.limits.toml"
OUT     = ROOT / "reports" / "code-oracle.md"
INPUTS  = ("designs/bandgap.toml", "signoff/bandgap.limits.toml", "models/fit", "hoptrim")

# predict_model needs three temperatures, so the readings take one between them
READING_TEMPS_C = (27.0, 56.0, 85.0)
AT_27C_TEMPS_C  = (27.0, 28.0, 29.0)

# The specification's window, without the model error that the trim's own window books
ORACLE_ERROR_PCT = 0.0

# Vref at 27 C counts as unmoved by the curvature code below this
SPREAD_UV = 0.001

INPUT_ERRORS = (predict.PredictError, vbe.VbeError, mos.MosError, store.FitFileError,
                kitcard.CardError)


class OracleError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    corner:         str
    pick:           object = None          # trim.Pick
    pick_tc_ppm:    float = None
    pick_27c_v:     float = None
    oracle:         tuple = None           # (tc_ppm, mag, curv, vref_27c_v)
    inside:         int = 0
    left_out:       tuple = ()             # ((mag, curv), reason)
    candidates:     tuple = ()
    pick_error:     str = ""
    oracle_error:   str = ""

    @property
    def complete(self):
        return self.pick_tc_ppm is not None and self.oracle is not None


# ============================================================================
# Model at one corner
# ============================================================================

def vref_27c(model, inputs, codes):
    points = predict.predict_model(model, inputs, codes, AT_27C_TEMPS_C).points
    return float(points[0].vref_v)


def at_corner(model, inputs, codes):
    """Box TC from -40 C to 125 C and Vref at 27 C of one code pair."""
    curve = predict.predict_model(model, inputs, codes)
    return float(curve.box_tc_ppm), vref_27c(model, inputs, codes)


def readings(model, inputs, codes=trim.RESET_CODES):
    """The two readings that a tester takes, as the model predicts them."""
    points = predict.predict_model(model, inputs, codes, READING_TEMPS_C).points
    return float(points[0].vref_v), float(points[-1].vref_v)


# ============================================================================
# Oracle
# ============================================================================

def sweep(evaluate, mag_codes, curv_codes):
    """Candidates (tc_ppm, mag, curv, vref_27c_v) of every pair, and the pairs left out."""
    candidates, left_out = [], []
    for mag in range(mag_codes):
        for curv in range(curv_codes):
            try:
                tc, at_27c = evaluate((mag, curv))
            except predict.PredictError as error:
                left_out.append(((mag, curv), str(error)))
                continue
            candidates.append((tc, mag, curv, at_27c))
    return candidates, left_out


def inside(candidates, target_v, half_pct):
    return [c for c in candidates if trim.in_window(c[3], target_v, half_pct)]


def oracle(candidates, target_v, half_pct, reset=trim.RESET_CODES):
    """The candidate of least TC with Vref at 27 C in the window, ties as the trim breaks them."""
    found = inside(candidates, target_v, half_pct)
    if not found:
        raise OracleError(f"none of {len(candidates)} code pairs has a predicted Vref at 27 C "
                          f"within {half_pct:g} % of {target_v:g} V")
    return trim.choose(found, reset)


def curvature_spread_v(candidates):
    """Largest change of Vref at 27 C over the curvature codes of one magnitude code."""
    by_mag = {}
    for _, mag, _, at_27c in candidates:
        by_mag.setdefault(mag, []).append(at_27c)
    return max((max(values) - min(values) for values in by_mag.values()), default=0.0)


def error_pct(vref_v, target_v):
    return (vref_v - target_v) / target_v * 100


# ============================================================================
# Corners
# ============================================================================

def study_corner(name, model, chosen, target_v, half_pct, fit_dir=None, limits=LIMITS):
    """The trim's pick and the oracle at one corner, or the reason each is missing."""
    try:
        inputs = predict.corner_inputs(name, fit_dir, limits)
    except INPUT_ERRORS as error:
        reason = f"the corner's inputs do not load ({error})"
        return Result(name, pick_error=reason, oracle_error=reason)

    def evaluate(codes):
        return at_corner(model, inputs, codes)

    # Trim's pick
    pick, pick_tc, pick_27c, pick_error = None, None, None, ""
    try:
        at_27c, at_85c = readings(model, inputs)
        pick = trim.trim_part(name, at_27c, at_85c, chosen=chosen)
        pick_tc, pick_27c = evaluate((pick.mag, pick.curv))
    except predict.PredictError as error:
        pick_error = f"the model fails at the corner ({error})"
    except trim.TrimError as error:
        pick_error = str(error)

    # Oracle
    candidates, left_out = sweep(evaluate, model.mag_codes, model.curv_codes)
    best, oracle_error = None, ""
    try:
        best = oracle(candidates, target_v, half_pct)
    except OracleError as error:
        oracle_error = str(error)

    return Result(name, pick, pick_tc, pick_27c, best,
                  len(inside(candidates, target_v, half_pct)), tuple(left_out),
                  tuple(candidates), pick_error, oracle_error)


def run(design=DESIGN, limits=LIMITS, fit_dir=None, names=None):
    model = predict.load_model(design)
    chosen = trim.setting(design, fit_dir, limits)
    target_v = trim.target_v(design)
    half_pct = trim.window_pct(limits, ORACLE_ERROR_PCT)
    names = names or list(predict.corners(limits))
    results = []
    for name in names:
        start = time.monotonic()
        result = study_corner(name, model, chosen, target_v, half_pct, fit_dir, limits)
        state = "complete" if result.complete else "incomplete"
        print(f"{name:<13} {state}, {time.monotonic() - start:.1f} s", flush=True)
        results.append(result)
    return results, target_v, half_pct, chosen.window_pct


# ============================================================================
# Run identity
# ============================================================================

def _git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)


def context():
    head = _git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        raise OracleError("git cannot name the commit of this run")
    changes = _git("status", "--porcelain", "--untracked-files=no")
    inputs = _git("diff", "--quiet", "HEAD", "--", *INPUTS)
    tracked = _git("ls-files", "--error-unmatch", SCRIPT)
    return {
        "commit":  head.stdout.strip(),
        "dirty":   bool(changes.stdout.strip()),
        "inputs":  inputs.returncode == 0,
        "tracked": tracked.returncode == 0,
        "date":    datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
    }


# ============================================================================
# Report
# ============================================================================

def _codes(mag, curv):
    return f"{mag},{curv}"


def _number(value, form):
    return "none" if value is None else f"{value:{form}}"


def table_row(result, target_v):
    pick_codes = pick_tc = pick_error = "none"
    if result.pick is not None:
        pick_codes = _codes(result.pick.mag, result.pick.curv)
    if result.pick_tc_ppm is not None:
        pick_tc = f"{result.pick_tc_ppm:.2f}"
        pick_error = f"{error_pct(result.pick_27c_v, target_v):+.3f}"
    oracle_codes = oracle_tc = oracle_error = gap = "none"
    if result.oracle is not None:
        tc, mag, curv, at_27c = result.oracle
        oracle_codes = _codes(mag, curv)
        oracle_tc = f"{tc:.2f}"
        oracle_error = f"{error_pct(at_27c, target_v):+.3f}"
        if result.pick_tc_ppm is not None:
            gap = f"{result.pick_tc_ppm - tc:+.2f}"
    return [result.corner, pick_codes, pick_tc, pick_error, oracle_codes, oracle_tc,
            oracle_error, gap, len(result.left_out)]


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def _state(flag, yes, no):
    return yes if flag else no


def render(results, target_v, half_pct, trim_pct, command, run_context, seconds):
    dirty = _state(run_context["dirty"], "with uncommitted changes in the tree",
                   "with a clean tree")
    corners = [result.corner for result in results]
    listed = ", ".join(corners[:-1]) + " and " + corners[-1] if len(corners) > 1 else corners[0]
    lines = [
        f"<!-- Generated by `{command}` ({SCRIPT}) at commit {run_context['commit']} {dirty} "
        f"on {run_context['date']}; do not edit. -->",
        "",
        "# Code oracle of the model beside the trim's picks",
        "",
        "## 1 Run",
        "",
        "Issue 21 asks for the model's code oracle at every corner beside the trim's picks. "
        "Every figure of this report is a prediction of the model of hoptrim/predict.py for "
        "designs/bandgap.toml. No figure comes from a simulation, and ngspice did not run.",
        "",
        f"The study ran at the corners {listed} of signoff/bandgap.limits.toml. At each corner "
        "the model predicted Vref at the reset code (8, 4) at 27 C and 85 C. "
        "hoptrim.trim.trim_part took these two readings as a tester would and picked codes from "
        "the typical model with the two fitted errors of the part, as `hoptrim trim` does. "
        "The corner's own model then gave the box TC from -40 C to 125 C in 5 C steps and "
        "Vref at 27 C at the picked codes.",
        "",
        "The oracle predicted the box TC and Vref at 27 C of each of the 16 by 8 code pairs "
        f"with the corner's own model. Among the pairs whose Vref at 27 C lies within "
        f"{half_pct:g} % of the target of {target_v:g} V, it took the pair of least box TC. "
        "Pairs within 0.01 ppm/C of the least count as tied, and hoptrim.trim.choose gives the "
        "tie to the pair nearest the reset code, then to the lower magnitude and curvature "
        "codes. A pair at which the model raised PredictError is left out and counted.",
        "",
        f"The oracle's window is the specification's {half_pct:g} % of row vref_trimmed_mc. "
        f"The trim searches a window of {trim_pct:g} %, which books the model's own error at "
        "27 C. The trim also sees the corner only through its two readings, so its pick may "
        "lie outside the oracle's window at the corner.",
        "",
        "The table gives the conditions of the run.",
        "",
    ]
    lines += _table(["item", "value"], [
        ["command", f"`{command}`"],
        ["commit", f"{run_context['commit']} {dirty}"],
        ["design, limits, fits and hoptrim against the commit",
         _state(run_context["inputs"], "the same", "changed in the working tree")],
        [f"{SCRIPT} in the commit", _state(run_context["tracked"], "yes", "no, untracked")],
        ["date", run_context["date"]],
        ["elapsed time", f"{seconds:.0f} s"],
    ])
    lines += [""]

    # Picks and oracle
    lines += [
        "## 2 Picks and oracle",
        "",
        "The table gives the trim's pick and the oracle at each corner. TC is the box TC from "
        "-40 C to 125 C, and the Vref error is Vref at 27 C against the target.",
        "",
    ]
    lines += _table(["corner", "pick codes", "pick TC (ppm/C)", "pick Vref error (%)",
                     "oracle codes", "oracle TC (ppm/C)", "oracle Vref error (%)",
                     "gap, pick less oracle (ppm/C)", "pairs left out"],
                    [table_row(result, target_v) for result in results])

    outside = [r.corner for r in results if r.pick_27c_v is not None
               and not trim.in_window(r.pick_27c_v, target_v, half_pct)]
    lines += [
        "",
        "The oracle's TC is the least inside its window, so a pick inside the window cannot "
        "undercut it by more than the tie of 0.01 ppm/C. "
        + (f"The pick's Vref at 27 C lies outside {half_pct:g} % at {', '.join(outside)}."
           if outside else f"Every pick's Vref at 27 C lies within {half_pct:g} %."),
        "",
        "The table gives the readings that the trim took and what it made of them, with the "
        "number of pairs inside the oracle's window at the corner.",
        "",
    ]
    rows = []
    for result in results:
        pick = result.pick
        if pick is None:
            rows.append([result.corner, "none", "none", "none", "none", "none", result.inside])
            continue
        rows.append([result.corner, f"{pick.vref_27c_v:.6f}", f"{pick.vref_85c_v:.6f}",
                     f"{pick.gain_error:+.4f}", f"{pick.curvature_error:+.4f}",
                     f"{pick.predicted_tc_ppm:.2f}", result.inside])
    lines += _table(["corner", "reading 27 C (V)", "reading 85 C (V)", "PTAT gain error",
                     "curvature error", "TC the trim expects (ppm/C)", "pairs in the window"], rows)
    spread_uv = max((curvature_spread_v(r.candidates) for r in results), default=0.0) * 1e6
    lines += [
        "",
        "The TC that the trim expects is the box TC of the typical model with the fitted "
        "errors at the picked codes. The pick's TC of the first table is the corner's own "
        "model at those codes.",
        "",
    ]
    if spread_uv < SPREAD_UV and all(r.candidates for r in results):
        lines += ["The curvature code did not move the predicted Vref at 27 C at any magnitude "
                  "code and corner, since Q5 is off at 27 C in the model. The pairs in the "
                  "window therefore come as whole magnitude codes of eight pairs each, and TC "
                  "alone decides among them.", ""]
    else:
        lines += ["The curvature code moved the predicted Vref at 27 C by at most "
                  f"{spread_uv:.3f} uV at one magnitude code.", ""]

    failed = [r for r in results if r.pick_error or r.oracle_error]
    if failed:
        lines += ["The table gives the reason of each pick or oracle that is missing.", ""]
        rows = []
        for result in failed:
            if result.pick_error:
                rows.append([result.corner, "pick", result.pick_error.replace("|", "/")])
            if result.oracle_error:
                rows.append([result.corner, "oracle", result.oracle_error.replace("|", "/")])
        lines += _table(["corner", "missing", "reason"], rows)
        lines += [""]

    dropped = [r for r in results if r.left_out]
    if dropped:
        lines += ["The table gives the pairs left out at each corner with the first "
                  "reason the model gave.", ""]
        lines += _table(["corner", "pairs", "first reason"], [
            [r.corner, " ".join(_codes(*codes) for codes, _ in r.left_out),
             r.left_out[0][1].replace("|", "/")] for r in dropped])
        lines += [""]
    else:
        lines += ["The model gave a result at every pair of every corner, so no pair was "
                  "left out.", ""]

    # Not run
    lines += [
        "## 3 Not run",
        "",
        "No pick and no oracle pair was simulated. ngspice may differ from the model at any "
        "of these codes, and the trimmed tc bench holds the sign-off figures. The model "
        "carries no supply, so each corner ran without its supply voltage. No mismatch sample "
        "ran, and the readings carry no tester error. Only the committed design ran.",
        "",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="oracle.py")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args()

    try:
        run_context = context()
        start = time.monotonic()
        results, target_v, half_pct, trim_pct = run()
        seconds = time.monotonic() - start
    except (OracleError, trim.TrimError, *INPUT_ERRORS) as failure:
        print(f"oracle: {failure}", file=sys.stderr)
        return 1

    command = " ".join(["build/venv/bin/python", SCRIPT, *sys.argv[1:]])
    files.write_whole(args.out, render(results, target_v, half_pct, trim_pct, command,
                                       run_context, seconds))
    complete = sum(1 for result in results if result.complete)
    print(f"{complete} of {len(results)} corners with a pick and an oracle; {args.out}")
    return 0 if complete == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
