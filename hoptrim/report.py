# ----------------------------------------------------------------------------
# report.py    Model report with fits and comparisons
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

from hoptrim import curve, files, predict, vbe
from hoptrim.design import ROOT
from hoptrim.fit import hbt, mos, store

OUT = ROOT / "reports" / "model.md"
DESIGN = ROOT / "designs" / "bandgap.toml"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot_low", "fs_cold_high")

# Three-point curve and its box TC worked by hand:
# (1.2012 - 1.2000) / (1.2006 x 165) x 1e6 = 6.0576 ppm/C
HAND_CURVE   = ((-40.0, 1.2000), (27.0, 1.2012), (125.0, 1.2006))
HAND_TC_PPM  = 6.0576
HAND_TC_GAP  = 1e-3

# Bias points of the kind NM17 and NM18 use: name, W, L, VG, VD, VS. The first
# runs below the fitted 10 nA at mos_ss and -40 C.
MOS_POINTS = (
    ("W/L 1.5, VGS 0.65 V, VSB 0.3 V, saturation", 3.0,  2.0, 0.95, 1.8,  0.3),
    ("W/L 1.5, VGS 0.80 V, VSB 0.3 V, saturation", 3.0,  2.0, 1.10, 1.8,  0.3),
    ("W/L 1.92, VGS 0.62 V, VDS 50 mV, triode",    3.84, 2.0, 0.62, 0.05, 0.0),
)
MOS_TEMPS = (-40.0, 27.0, 125.0)


class ReportError(Exception):
    pass


# ============================================================================
# Run identity
# ============================================================================

def commit():
    """Short hash of HEAD, marked when the tree holds changes."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        raise ReportError("git cannot name the commit of this run")
    changes = git("status", "--porcelain", "--untracked-files=no")
    dirty = " with uncommitted changes" if changes.stdout.strip() else ""
    return head.stdout.strip() + dirty


# ============================================================================
# Tables
# ============================================================================

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def _verdict(passed):
    return "pass" if passed else "FAIL"


def hbt_section(fit_dir):
    lines = ["## 2 HBT fits", "",
             "Each row is one npn13G2 (Nx = 1) diode sweep from -40 C to 125 C, fitted to the "
             "form of the paper's section 1.2 with T0 = 300.15 K. The residual is the largest "
             "deviation of the fit from the sweep.", ""]
    nf_rows = []
    for corner in hbt.CORNERS:
        data = store.load(Path(fit_dir) / hbt.file_name(corner))
        rows = []
        for bias in hbt.BIASES:
            for name, table in data[bias].items():
                rows.append([bias, f"{table['current_a'] * 1e6:g}", f"{table['vg0_v']:.5f}",
                             f"{table['vbe_t0_v']:.5f}", f"{table['eta_minus_zeta']:.4f}",
                             f"{table['residual_uv']:.1f}"])
        lines += [f"The table gives the fits of {corner}.", ""]
        lines += _table(["bias", "I0 (uA)", "VG0 (V)", "VBE(T0) (V)", "eta - zeta",
                         "residual (uV)"], rows)
        lines.append("")
        for name, table in data["nf"].items():
            if isinstance(table, dict):
                nf_rows.append([corner, f"{table['low_a'] * 1e6:g} to {table['high_a'] * 1e6:g}",
                                f"{table['nf']:.5f}", f"{table['tnf_per_k'] * 1e6:.1f}",
                                f"{data['nf']['card_nf']:g}", f"{data['nf']['card_tnf'] * 1e6:.0f}",
                                " / ".join(f"{gap:+.2f}" for gap in table["gap_pct"])])
    lines += ["The table gives nF(T) = NF (1 + TNF (T - 27 C)) fitted from pairs at a current "
              "ratio of 8, against the card's NF and TNF read from the kit's model file. The gap "
              "is the fitted nF over the card's, less 1, at -40, 27 and 125 C.", ""]
    lines += _table(["corner", "pair (uA)", "NF", "TNF (ppm/K)", "card NF", "card TNF (ppm/K)",
                     "gap (%)"], nf_rows)
    return lines + [""]


def mos_section(fit_dir):
    lines = ["## 3 MOS fits", "",
             "Each row is one geometry at L = 2 um, fitted in the weak-to-moderate inversion form "
             "written at the head of each fit file. The residual is the largest relative current "
             "error over the fitted box (10 nA to 3 uA for sg13_hv_nmos, 0.1 uA to 3 uA for "
             "sg13_hv_pmos, -40 C to 125 C).", ""]
    square_rows = []
    for corner in mos.CORNERS:
        data = store.load(Path(fit_dir) / mos.file_name(corner))
        rows = []
        for key in ("nmos", "pmos"):
            for name, table in data[key].items():
                if isinstance(table, dict):
                    rows.append([data[key]["device"], f"{table['w_over_l']:g}",
                                 f"{table['vth0_v']:.4f}", f"{table['mu_v_per_k'] * 1e3:.3f}",
                                 f"{table['n0']:.3f}", f"{table['beta0_a_per_v2'] * 1e6:.2f}",
                                 f"{table['m']:.3f}", f"{table['residual_pct']:.2f}"])
        lines += [f"The table gives the fits of {corner}.", ""]
        lines += _table(["device", "W/L", "VTH0 (V)", "mu (mV/K)", "n0", "beta0 (uA/V2)", "m",
                         "residual (%)"], rows)
        lines.append("")
        for name, table in data["square_law"].items():
            if isinstance(table, dict):
                square_rows.append([corner, f"{table['w_over_l']:g}",
                                    f"{table['s_w_over_l_a_per_v2'] * 1e6:.2f}",
                                    f"{table['vth0_v']:.4f}", f"{table['mu_v_per_k'] * 1e3:.3f}",
                                    f"{table['lambda_per_v']:.4f}", f"{table['residual_pct']:.1f}"])
    lines += ["The table gives the paper's square law (equations 2 to 4) fitted to sg13_hv_nmos "
              "in saturation from threshold to 0.5 V of overdrive. It serves the comparison with "
              "the paper only, and its residual shows why the prediction does not use it.", ""]
    lines += _table(["corner", "W/L", "S W/L (uA/V2)", "VTH0 (V)", "mu (mV/K)", "lambda (1/V)",
                     "residual (%)"], square_rows)
    return lines + [""]


# ============================================================================
# Comparisons
# ============================================================================

def comparisons(fit_dir, workers, folder):
    """One summary row per comparison, with detail rows for the report."""
    summary = []
    details = []

    # Card mapping
    for corner in hbt.CORNERS:
        rows = vbe.card_check(corner, fit_dir)
        worst = vbe.worst(rows)
        summary.append(["VBE fit against the card's mapping", corner,
                        f"{worst['gap_mv']:+.3f} mV at {worst['bias']} "
                        f"{worst['current_a'] * 1e6:g} uA, {worst['temp_c']:g} C",
                        f"{vbe.CARD_GAP_LIMIT_MV:g} mV",
                        _verdict(all(row["pass"] for row in rows))])

    # hoptrim vbe against ngspice
    for corner in hbt.CORNERS:
        rows = vbe.vbe_against_ngspice(corner, fit_dir=fit_dir, workers=workers,
                                       folder=Path(folder) / f"vbe_{corner}")
        worst = vbe.worst(rows)
        summary.append(["hoptrim vbe against ngspice", corner,
                        f"{worst['gap_mv']:+.3f} mV at {worst['bias']} "
                        f"{worst['current_a'] * 1e6:g} uA, {worst['temp_c']:g} C",
                        f"{vbe.NGSPICE_LIMIT_MV:g} mV, {vbe.NGSPICE_LIMIT_PCT:g} % at 125 C",
                        _verdict(all(row["pass"] for row in rows))])

    # First-order Vref against a pair run
    for corner in hbt.CORNERS:
        rows = predict.first_order_against_ngspice(DESIGN, corner, fit_dir=fit_dir,
                                                   folder=Path(folder) / f"pair_{corner}")
        worst = max(rows, key=lambda row: abs(row["error_pct"]))
        summary.append(["first-order Vref against a Q2 unit and 8 Q1 units", corner,
                        f"{worst['error_pct']:+.4f} % at {worst['temp_c']:g} C",
                        f"{predict.PAIR_LIMIT_PCT:g} %",
                        _verdict(all(row["pass"] for row in rows))])
        details += [[f"pair {corner}", f"{row['temp_c']:g}", f"{row['model_v']:.6f}",
                     f"{row['ngspice_v']:.6f}", f"{row['error_pct']:+.4f} %"] for row in rows]

    # MOS drain current against ngspice
    for corner in mos.CORNERS:
        params = mos.load(corner, fit_dir)
        device = params.devices["sg13_hv_nmos"]
        worst_row, worst_name = None, ""
        for name, width, length, gate, drain, source in MOS_POINTS:
            rows = mos.compare(params, "sg13_hv_nmos", width, length, 1, gate, drain, source,
                               MOS_TEMPS, folder=Path(folder) / f"mos_{corner}")
            row = mos.worst(rows)
            if worst_row is None or abs(row["error_pct"]) > abs(worst_row["error_pct"]):
                worst_row, worst_name = row, name
            details += [[f"{name}, {corner}", f"{r['temp_c']:g}", f"{r['model_a'] * 1e9:.2f} nA",
                         f"{r['ngspice_a'] * 1e9:.2f} nA", f"{r['error_pct']:+.2f} %"]
                        for r in rows]
        summary.append(["sg13_hv_nmos fit against ngspice", corner,
                        f"{worst_row['error_pct']:+.2f} % at {worst_name}, "
                        f"{worst_row['temp_c']:g} C",
                        f"{device.bound_pct:g} %",
                        _verdict(abs(worst_row["error_pct"]) <= device.bound_pct)])

    # Box TC against the hand value
    temps, values = zip(*HAND_CURVE)
    found = curve.box_tc_ppm(temps, values)
    summary.append(["box TC against a hand calculation", "three points",
                    f"{found:.4f} ppm/C against {HAND_TC_PPM:g}", f"{HAND_TC_GAP:g} ppm/C",
                    _verdict(abs(found - HAND_TC_PPM) <= HAND_TC_GAP)])
    return summary, details


def prediction_section(fit_dir):
    lines = ["## 5 Prediction", "",
             "The table gives `hoptrim predict designs/bandgap.toml --corner <corner> --codes 8,4` "
             "at every corner of the limits file. The design's resistor and compensation values "
             "are provisional until the sizer writes them, so these figures show the model at "
             "work and are not the design's performance. The first-order TC is that of Vref "
             "without ICQ5 R9, the compensation's only term.", ""]
    rows = []
    for corner in CORNERS:
        result = predict.predict(DESIGN, corner, (8, 4), fit_dir=fit_dir)
        extrema = ", ".join(f"{e.kind} {e.temp_c:.1f}" for e in result.extrema) or "none"
        t1 = "none in range" if result.t1_c is None else f"{result.t1_c:.1f}"
        vrefs = [point.vref_v for point in result.points]
        rows.append([corner, f"{min(vrefs):.4f} to {max(vrefs):.4f}",
                     f"{result.box_tc_ppm:.1f}", f"{result.first_tc_ppm:.1f}", extrema, t1])
    lines += _table(["corner", "Vref (V)", "box TC (ppm/C)", "first-order TC (ppm/C)",
                     "extrema (C)", "T1 (C)"], rows)
    return lines + [""]


# ============================================================================
# Report
# ============================================================================

def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def render(fit_dir, workers, folder, command):
    # Fit files are read before any ngspice run, so a bad file stops the report at once
    run = commit()
    fitted = hbt_section(fit_dir) + mos_section(fit_dir)
    summary, details = comparisons(fit_dir, workers, folder)
    lines = [
        f"<!-- Generated by hoptrim/report.py with `{command}` (make report); do not edit. -->",
        "",
        "# Device model report",
        "",
        "## 1 Run",
        "",
        f"Every figure below was made by one run of `{command}` at commit {run}, from the fit "
        f"files in {_shown(fit_dir)}, the kit's models and designs/bandgap.toml. The "
        "comparisons ran ngspice afresh in that run.",
        "",
    ]
    lines += fitted
    lines += ["## 4 Comparisons", "",
              "The table gives each comparison of a model figure with a hand calculation or a "
              "second simulation, with its worst point. A FAIL is a result and stays in the "
              "report.", ""]
    lines += _table(["comparison", "case", "worst", "bound", "result"], summary)
    lines += ["", "The table gives the points of the pair and MOS comparisons.", ""]
    lines += _table(["case", "temp (C)", "model", "ngspice", "error"], details)
    lines += [""]
    lines += prediction_section(fit_dir)
    failed = [row for row in summary if row[-1] != "pass"]
    return "\n".join(lines).rstrip() + "\n", failed


def write(out=OUT, fit_dir=None, workers=1, folder=None, command="hoptrim report"):
    """Write the report whole or not at all; return its path and the failed rows."""
    fit_dir = Path(fit_dir) if fit_dir else store.FIT_DIR
    folder = Path(folder) if folder else ROOT / "build" / "run" / "report"
    text, failed = render(fit_dir, workers, folder, command)
    return files.write_whole(out, text), failed
