# ----------------------------------------------------------------------------
# cli.py    The hoptrim command
# ----------------------------------------------------------------------------

import argparse
import importlib
import os
import sys
from pathlib import Path

from hoptrim import design as design_file
from hoptrim import netlist

class FitCheckError(Exception):
    pass


GENERATORS = {
    "npn_array": "hoptrim.layout.npn_array",
    "rstring":   "hoptrim.layout.rstring",
}


# Errors of the model steps that end the command with their one-line reason
HANDLED = {"SpiceError", "FitError", "FitFileError", "CardError", "VbeError", "DeriveError",
           "PredictError", "MosError", "ReportError", "SizeError", "StudyError",
           "CrossingsError", "TrimError", "TrimCheckError", "StartupStudyError"}


def _layout(args):
    from hoptrim.layout import kit

    design = design_file.load(args.design)
    module = importlib.import_module(GENERATORS[args.cell])
    layout, cell = module.build(design)
    path = kit.write(layout, cell, Path(args.out) / f"{args.cell}.gds")
    print(f"hoptrim: wrote {path}")


def _netlist(args):
    design = design_file.load(args.design)
    path = netlist.write(args.cell, design, args.out)
    print(f"hoptrim: wrote {path}")


def _fit(args):
    from hoptrim import fit

    kinds = list(fit.KINDS) if args.kind == "all" else [args.kind]
    failed = []
    for kind in kinds:
        for corner in args.corner or fit.corners(kind):
            if args.check:
                found = fit.check(kind, corner, args.jobs, args.out, args.remade)
                for line in found:
                    print(f"hoptrim: {kind} {corner}: {line}", file=sys.stderr)
                failed += found
                print(f"hoptrim: {kind} {corner}: {len(found)} values differ")
            else:
                path = fit.make(kind, corner, args.jobs, args.out)
                print(f"hoptrim: wrote {path}")
    if failed:
        raise FitCheckError(f"{len(failed)} fitted values differ from the committed files")


def _vbe(args):
    from hoptrim import vbe

    values = vbe.vbe(args.corner, args.bias, args.current, args.temp, args.fits)
    for temp, value in zip(args.temp, values):
        print(f"{temp:g} {value:.6f}")


def _derive(args):
    from hoptrim import derive

    path = derive.write_report(args.out)
    print(f"hoptrim: wrote {path}")


def _predict(args):
    from hoptrim import predict

    codes = predict.parse_codes(args.codes)
    result = predict.predict(args.design, args.corner, codes, args.fits)
    print(predict.render(result), end="")


def _report(args):
    from hoptrim import report

    command = "hoptrim report" + ("" if Path(args.out) == Path("reports/model.md") else f" --out {args.out}")
    path, failed = report.write(args.out, args.fits, args.jobs, command=command)
    print(f"hoptrim: wrote {path}")
    if failed:
        names = "; ".join(f"{row[0]}, {row[1]}" for row in failed)
        raise report.ReportError(f"{len(failed)} comparisons fail: {names}")


def _study_op(args):
    from hoptrim import study

    command = f"hoptrim study-op -j {args.jobs}" + (
        "" if Path(args.out) == Path("reports/study-op.md") else f" --out {args.out}")

    def progress(point, outcome):
        print(f"hoptrim: {point.name}: {'converged' if outcome[0] else 'failed'}", flush=True)

    path, summary = study.write(args.out, args.jobs, fit_dir=args.fits,
                                command=command, progress=progress)
    print(f"hoptrim: wrote {path}")
    print(f"hoptrim: {summary.converged} of {summary.points} points converged, "
          f"{summary.right} in the right state")
    if not summary.passed:
        raise study.StudyError(f"{len(summary.failures)} failures, {len(summary.wrong)} wrong "
                               f"states, {len(summary.unpredicted)} points without a prediction")


def _startup_study(args):
    from hoptrim import startup_study

    command = f"hoptrim startup-study -j {args.jobs}" + (
        "" if Path(args.out) == Path("reports/startup-study.md") else f" --out {args.out}")

    def progress(run):
        print(f"hoptrim: {run.name}: {run.state}", flush=True)

    path, failing = startup_study.write(args.out, args.jobs, command=command, progress=progress)
    print(f"hoptrim: wrote {path}")
    for run in failing:
        print(f"hoptrim: {run.name}: {run.state} {run.failure}".rstrip(), file=sys.stderr)
    if failing:
        raise startup_study.StartupStudyError(f"{len(failing)} runs stopped, void or failed in {path}")


def _size(args):
    from hoptrim import size

    if args.rounds is None:
        args.rounds = size.DESCENT_ROUNDS
    spec = size.read_spec(args.limits)
    evaluator = size.Evaluator(spec, args.fits, args.limits)
    solution = size.solve(spec, evaluator, args.jobs, args.rounds,
                          report=lambda line: print(f"hoptrim: {line}", flush=True))

    # The jobs share the work and do not change the design, so the header leaves them out
    defaults = {"limits": "signoff/bandgap.limits.toml", "fits": "models/fit", "out": "designs/bandgap.toml",
                "rounds": size.DESCENT_ROUNDS}
    command = "hoptrim size bandgap" + "".join(
        f" --{key} {getattr(args, key)}" for key, value in defaults.items()
        if str(getattr(args, key)) != str(value))
    path = size.write(solution, args.out, command, f"{args.limits} and {args.fits}")
    print(f"hoptrim: wrote {path}, box TC {solution.score:.2f} ppm/C at tt in the model")


def _crossings(args):
    from hoptrim import crossings

    command = f"hoptrim crossings -j {args.jobs}" + (
        "" if Path(args.out) == Path("build/crossings.md") else f" --out {args.out}")
    path, results = crossings.write(args.out, args.jobs, command=command)
    for result in results:
        print(f"hoptrim: {crossings.line(result)}")
    failed = [result for result in results if not result.verdict.passed]
    if failed:
        raise crossings.CrossingsError(f"wrote {path}, {len(failed)} of {len(results)} runs fail")
    print(f"hoptrim: wrote {path}, {len(results)} of {len(results)} runs have one operating point")


def _trim(args):
    from hoptrim import trim

    picks, refused = trim.trim_file(args.readings, args.out, args.design, args.fits)
    for pick in picks:
        print(f"hoptrim: {pick.part}: codes {pick.mag},{pick.curv}, predicted "
              f"{pick.predicted_27c_v:.6f} V at 27 C and {pick.predicted_tc_ppm:.2f} ppm/C")
    print(f"hoptrim: wrote {args.out} with {len(picks)} parts")
    for reason in refused:
        print(f"hoptrim: {reason}", file=sys.stderr)
    if refused:
        raise trim.TrimError(f"{len(refused)} parts have no row in {args.out}")


def _trim_check(args):
    from hoptrim import trim_check

    command = f"hoptrim trim-check -j {args.jobs}" + (
        "" if Path(args.out) == Path("reports/trim.md") else f" --out {args.out}") + (
        " --window-only" if args.window_only else "")

    def progress(name, seconds):
        print(f"hoptrim: {name}: {seconds:.0f} s", flush=True)

    path, misses = trim_check.write(args.out, args.jobs, command=command, progress=progress,
                                    every_code=not args.window_only)
    print(f"hoptrim: wrote {path}")
    for miss in misses:
        print(f"hoptrim: {miss}", file=sys.stderr)
    if misses:
        raise trim_check.TrimCheckError(f"{len(misses)} listed misses in {path}")


def _parser():
    parser = argparse.ArgumentParser(prog="hoptrim")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="write a cell's GDS")
    layout.add_argument("cell", choices=sorted(GENERATORS))
    layout.add_argument("--design", default="bandgap")
    layout.add_argument("--out", default="build/gds")
    layout.set_defaults(run=_layout)

    cells = commands.add_parser("netlist", help="write a cell's schematic netlist")
    cells.add_argument("cell", choices=sorted(netlist.CELLS))
    cells.add_argument("--design", default="bandgap")
    cells.add_argument("--out", default="build/netlist")
    cells.set_defaults(run=_netlist)

    sizer = commands.add_parser("size", help="solve the sizes from the specification and the fits")
    sizer.add_argument("design", choices=["bandgap"])
    sizer.add_argument("--limits", default="signoff/bandgap.limits.toml")
    sizer.add_argument("--fits", default="models/fit")
    sizer.add_argument("--out", default="designs/bandgap.toml")
    sizer.add_argument("--rounds", type=int, default=None)
    sizer.add_argument("-j", "--jobs", type=int, default=1)
    sizer.set_defaults(run=_size)

    fits = commands.add_parser("fit", help="fit the device models from the kit")
    fits.add_argument("kind", nargs="?", default="all", choices=["all", "hbt", "mos"])
    fits.add_argument("--corner", nargs="+")
    fits.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    fits.add_argument("--out", default="models/fit")
    fits.add_argument("--check", action="store_true",
                      help="remake into --remade and compare with --out")
    fits.add_argument("--remade", default="build/fit")
    fits.set_defaults(run=_fit)

    vbe = commands.add_parser("vbe", help="VBE(T) from the fits")
    vbe.add_argument("--corner", required=True)
    vbe.add_argument("--bias", required=True, choices=["constant", "ptat"])
    vbe.add_argument("--current", required=True, type=float, help="in A, 1e-7 to 1e-5")
    vbe.add_argument("--temp", required=True, type=float, nargs="+")
    vbe.add_argument("--fits", default="models/fit")
    vbe.set_defaults(run=_vbe)

    derive = commands.add_parser("derive", help="derive the equations and compare with the paper")
    derive.add_argument("--out", default="reports/derivation.md")
    derive.set_defaults(run=_derive)

    predict = commands.add_parser("predict", help="Vref(T) of a design from the model")
    predict.add_argument("design")
    predict.add_argument("--corner", default="tt")
    predict.add_argument("--codes", default="8,4")
    predict.add_argument("--fits", default="models/fit")
    predict.set_defaults(run=_predict)

    report = commands.add_parser("report", help="write the model report with its comparisons")
    report.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    report.add_argument("--out", default="reports/model.md")
    report.add_argument("--fits", default="models/fit")
    report.set_defaults(run=_report)

    study_op = commands.add_parser("study-op", help="count how well the bandgap's .op converges")
    study_op.add_argument("-j", "--jobs", type=int, default=3)
    study_op.add_argument("--out", default="reports/study-op.md")
    study_op.add_argument("--fits", default="models/fit")
    study_op.set_defaults(run=_study_op)

    startup = commands.add_parser("startup-study", help="run the start-up bench at four ramps")
    startup.add_argument("-j", "--jobs", type=int, default=1)
    startup.add_argument("--out", default="reports/startup-study.md")
    startup.set_defaults(run=_startup_study)

    trimmer = commands.add_parser("trim", help="pick trim codes from 27 C and 85 C readings")
    trimmer.add_argument("readings", help="CSV of part,vref_27c_v,vref_85c_v at the reset code")
    trimmer.add_argument("--design", default="designs/bandgap.toml")
    trimmer.add_argument("--fits", default="models/fit")
    trimmer.add_argument("--out", default="build/trim/table.csv")
    trimmer.set_defaults(run=_trim)

    checker = commands.add_parser("trim-check", help="hold the trim's picks to a brute-force search")
    checker.add_argument("-j", "--jobs", type=int, default=1)
    checker.add_argument("--out", default="reports/trim.md")
    checker.add_argument("--window-only", action="store_true",
                         help="sweep the temperatures only in the window and at the pick")
    checker.set_defaults(run=_trim_check)

    crossings = commands.add_parser("crossings", help="count the operating points with the loop opened")
    crossings.add_argument("-j", "--jobs", type=int, default=3)
    crossings.add_argument("--out", default="build/crossings.md")
    crossings.set_defaults(run=_crossings)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        args.run(args)
    except (design_file.DesignError, OSError, FitCheckError) as error:
        print(f"hoptrim: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        if type(error).__name__ not in HANDLED:
            raise
        print(f"hoptrim: {error}", file=sys.stderr)
        return 1
    return 0
