# ----------------------------------------------------------------------------
# study.py    Trials of the changed curvature compensation in ngspice
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hoptrim import curve, files, netlist, report, spice          # noqa: E402
from hoptrim import deck as deck_parts                            # noqa: E402
from hoptrim import design as design_file                         # noqa: E402

HERE     = Path(__file__).resolve().parent
PATCH    = HERE / "bandgap.spice.j2.patch"
DESIGN   = ROOT / "designs" / "bandgap.toml"
FOLDER   = ROOT / "build" / "run" / "comp-study"
RESULTS  = FOLDER / "results"
OUT      = ROOT / "reports" / "compensation-study.md"

TEMPS_C    = tuple(float(t) for t in range(-40, 130, 5))
READINGS_C = (27.0, 85.0)
CURV_CODES = (0, 4, 7)
RESET      = (8, 4)
SEEDS      = tuple(range(1, 21))
QUICK      = tuple(range(1, 11))
QUICK_C    = tuple(float(t) for t in range(20, 102, 2))
FINE_C     = tuple(float(t) for t in range(35, 86))

OFF_A      = 1e-9      # Q5 counts as off below this current
LSB_MV     = 0.1       # least curvature step at 85 C
VCE_V      = 0.35      # least VCE of Q1 and Q2 at 125 C
WINDOW_C   = (27.0, 85.0)

PROBES = (
    "v(vref)",
    "i(v.xdut.vsq5)",
    "v(xdut.x)-v(xdut.e1)",
    "v(xdut.y)-v(xdut.e)",
    "i(v.xdut.vs17)",
    "i(v.xdut.vs18)",
    "v(xdut.q8)",
    "v(xdut.{gate17})",
    "i(vdd)",
)
NAMES = ("vref", "iq5", "vce1", "vce2", "i17", "i18", "vq8", "vg17", "idd")


# ============================================================================
# Trials
# ============================================================================

@dataclass(frozen=True)
class Trial:
    name:    str
    note:    str
    design:  dict                     # {table: {key: value}} over designs/bandgap.toml
    q8_feed: int = 2                  # mirror units of PM19 into Q8
    q8_units: int = 1                 # emitters of Q8 in parallel
    q8_stack: int = 1                 # Q8 diodes in series
    gate17:  str = "q8"               # NM17's gate node
    gate18:  str = "q8"               # NM18's gate node
    rd:      int = 0                  # strips of Rd from p17 to vss
    rd_feed: int = 0                  # mirror units of PM20 into Rd
    clamp:   int = 0                  # Q9 emitters across Rd
    curv_node: str = "g7"             # drain of the switched units, g7 for beta or k for alpha


def _trial(name, note, rc, nm17, nm18, pm15, m, **more):
    w17, l17 = nm17
    w18, l18 = nm18
    design = {
        "compensation": {"rc_units": rc, "m_ratio": m, "nm17_w_um": w17, "nm17_l_um": l17,
                         "nm18_w_um": w18, "nm18_l_um": l18},
        "mirror":       {"pm15_units": pm15},
    }
    design.update(more.pop("tables", {}))
    return Trial(name, note, design, **more)


TRIALS = {t.name: t for t in (
    _trial("a0", "committed sizes, NM18's gate on Q8 with NM17's",
           213, (1.8, 2), (1.1, 2), 8, 16),
    _trial("p1", "NM17's gate on Rd, NM18's on Q8",
           213, (10, 4), (2, 4), 30, 16, gate17="p17", rd=72, rd_feed=2, clamp=1),
    _trial("p2", "Rd fed by 3 units so that Q9 clamps near T1, smaller NM17 and NM18",
           213, (2, 5), (0.5, 8), 30, 16, gate17="p17", rd=64, rd_feed=3, clamp=1, q8_feed=1),
    _trial("p3", "p2 with two emitters in Q9",
           213, (2, 5), (0.5, 8), 30, 16, gate17="p17", rd=64, rd_feed=3, clamp=2, q8_feed=1),
    _trial("p4", "Rd of 54 strips so that Q9 clamps above T1, alpha 0.55, M of 1",
           213, (4, 2.5), (2.5, 8), 11, 1, gate17="p17", rd=54, rd_feed=3, clamp=1, q8_feed=1),
    _trial("p5", "p4 with M of 2 and NM18 half as wide",
           213, (4, 2.5), (1.2, 8), 11, 2, gate17="p17", rd=54, rd_feed=3, clamp=1, q8_feed=1),
    _trial("p6", "p4 with NM18 3.5 um wide",
           213, (4, 2.5), (3.5, 8), 11, 1, gate17="p17", rd=54, rd_feed=3, clamp=1, q8_feed=1),
    _trial("p7", "p6 with NM17 at NM18's length of 8 um and the same W/L",
           213, (12.8, 8), (3.5, 8), 11, 1, gate17="p17", rd=54, rd_feed=3, clamp=1, q8_feed=1),
    _trial("p8", "p6 with eight emitters in Q8 and NM18 16 um wide, deeper in weak inversion",
           213, (4, 2.5), (16, 8), 11, 1, gate17="p17", rd=54, rd_feed=3, clamp=1, q8_feed=1,
           q8_units=8),
    _trial("p9", "p8 with alpha 0.4 under M beta at code 0, NM18 back to 3.5 um",
           213, (4, 2.5), (3.5, 8), 8, 1, gate17="p17", rd=54, rd_feed=3, clamp=1, q8_feed=1,
           q8_units=8),
    _trial("p10", "p9 with the curvature units on alpha (node k), M of 16, beta fixed at 0.7",
           213, (4, 2.5), (1.5, 8), 12, 16, gate17="p17", rd=54, rd_feed=3, clamp=1, q8_feed=1,
           q8_units=8, curv_node="k",
           tables={"mirror": {"pm14_units": 40, "pm15_units": 12, "pm16_units": 28}}),
    _trial("p11", "p10 with Q8 fed by two mirror units",
           213, (4, 2.5), (1.5, 8), 12, 16, gate17="p17", rd=54, rd_feed=3, clamp=1, q8_feed=2,
           q8_units=8, curv_node="k",
           tables={"mirror": {"pm14_units": 40, "pm15_units": 12, "pm16_units": 28}}),
    _trial("p12", "p10 with NM18 at L 4 um and W 0.75 um, a quarter of its area",
           213, (4, 2.5), (0.75, 4), 12, 16, gate17="p17", rd=54, rd_feed=3, clamp=1, q8_feed=1,
           q8_units=8, curv_node="k",
           tables={"mirror": {"pm14_units": 40, "pm15_units": 12, "pm16_units": 28}}),
    _trial("p13", "p10 with NM17 8 um wide",
           213, (8, 2.5), (1.5, 8), 12, 16, gate17="p17", rd=54, rd_feed=3, clamp=1, q8_feed=1,
           q8_units=8, curv_node="k",
           tables={"mirror": {"pm14_units": 40, "pm15_units": 12, "pm16_units": 28}}),
    _trial("p14", "p10 with M of 2, so that NM18 works in triode",
           213, (4, 2.5), (1.5, 8), 12, 2, gate17="p17", rd=54, rd_feed=3, clamp=1, q8_feed=1,
           q8_units=8, curv_node="k",
           tables={"mirror": {"pm14_units": 40, "pm15_units": 12, "pm16_units": 28}}),
)}


# ============================================================================
# Netlist
# ============================================================================

def _override(text, tables):
    """The design file's text with each named key of each named table replaced."""
    lines, table, seen = [], None, set()
    for line in text.splitlines():
        found = re.match(r"^\[([^\]]+)\]\s*$", line)
        if found:
            table = found.group(1)
        key = re.match(r"^(\w+)(\s*=\s*)(.*)$", line)
        if key and table in tables and key.group(1) in tables[table]:
            value = tables[table][key.group(1)]
            line = f"{key.group(1)}{key.group(2)}{value!r}".replace("'", '"')
            seen.add((table, key.group(1)))
        lines.append(line)
    wanted = {(t, k) for t, keys in tables.items() for k in keys}
    if wanted - seen:
        raise SystemExit(f"design keys not found: {sorted(wanted - seen)}")
    return "\n".join(lines) + "\n"


def _templates(folder):
    """A copy of the project's template with the study's patch applied."""
    copy = folder / "copy"
    shutil.rmtree(copy, ignore_errors=True)
    (copy / "hoptrim" / "templates").mkdir(parents=True)
    for name in ("bandgap", "npn_array", "rstring"):
        shutil.copyfile(ROOT / "hoptrim" / "templates" / f"{name}.spice.j2",
                        copy / "hoptrim" / "templates" / f"{name}.spice.j2")

    # Inside the repository's tree git apply skips paths it thinks lie outside it
    subprocess.run(["git", "apply", str(PATCH)], cwd=copy, check=True,
                   env={**os.environ, "GIT_CEILING_DIRECTORIES": str(folder)})
    return copy / "hoptrim" / "templates"


def _levels(stack):
    nodes = ["q8", *(f"q8_{i}" for i in range(1, stack)), "vss"]
    return [{"index": i, "top": a, "bottom": b} for i, (a, b) in enumerate(zip(nodes, nodes[1:]))]


def write_netlist(trial, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "bandgap.toml"
    path.write_text(_override(DESIGN.read_text(), trial.design))
    design = design_file.load(path)
    context = netlist.bandgap_context(design)
    context["design_path"] = path.name
    context["study"] = {
        "q8_feed":   trial.q8_feed,
        "q8_units":  trial.q8_units,
        "q8_levels": _levels(trial.q8_stack),
        "gate17":    trial.gate17,
        "gate18":    trial.gate18,
        "curv_node": trial.curv_node,
        "rd_feed":   trial.rd_feed,
        "clamp":     trial.clamp,
        "rd":        netlist._series("rd", "p17", "vss", trial.rd) if trial.rd else [],
    }
    text = "".join(netlist.render(cell, design) for cell in ("npn_array", "rstring"))
    text += netlist._environment(_templates(folder)).get_template("bandgap.spice.j2") \
        .render(**context)
    out = folder / "netlist.spice"
    out.write_text(text)
    return out


# ============================================================================
# Decks and points
# ============================================================================

def body(netlist_path, sections, vdd, seed=None):
    lines = deck_parts.coded_bench("compensation study", (netlist_path,), RESET).splitlines()
    lines += deck_parts.libraries(spice.models_dir(), sections)
    lines.append(f".param vdd={vdd:g}")
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def _point(temp, curv):
    return spice.OpPoint(f"{temp:g} C curv {curv}", (("mag", RESET[0]), ("curv", curv)), temp)


def points():
    found = [_point(t, RESET[1]) for t in TEMPS_C]
    found += [_point(t, c) for t in READINGS_C for c in CURV_CODES
              if not (c == RESET[1] and t in TEMPS_C)]
    return found


def quick_points():
    return [_point(t, RESET[1]) for t in QUICK_C]


def fine_points():
    return [_point(t, RESET[1]) for t in FINE_C]


def magnitude_points(codes=(0, 15)):
    return [spice.OpPoint(f"{t:g} C mag {m}", (("mag", m), ("curv", RESET[1])), t)
            for m in codes for t in FINE_C]


def run_magnitude(trial):
    """T1 at tt at the magnitude codes 0 and 15, on the fine grid."""
    folder = FOLDER / trial.name
    path = write_netlist(trial, folder)
    corner = next(c for c in deck_parts.corners() if c.name == "tt")
    chosen = magnitude_points()
    probes = [probe.format(gate17=trial.gate17) for probe in PROBES]
    result = spice.run_points("magnitude", body(path, corner.sections(), 3.3), chosen, probes,
                              folder / "magnitude")
    rows = [dict(zip(NAMES, row), temp=p.temp_c, mag=p.params[0][1], curv=p.params[1][1])
            for p, row in zip(chosen, result.values)]
    record = {"trial": trial.name, "commit": report.commit(),
              "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "command": " ".join(["studies/compensation/study.py", *sys.argv[1:]]),
              "rows": rows, "retried": list(result.retried)}
    (RESULTS / f"{trial.name}.magnitude.json").write_text(json.dumps(record, indent=1))
    for code in (0, 15):
        print(code, crossing([r for r in rows if r["mag"] == code]))


def run_one(name, text, folder, trial, chosen=None):
    chosen = chosen or points()
    probes = [probe.format(gate17=trial.gate17) for probe in PROBES]
    result = spice.run_points(name, text, chosen, probes, folder)
    rows = [dict(zip(NAMES, row), temp=p.temp_c, curv=p.params[1][1])
            for p, row in zip(chosen, result.values)]
    return {"rows": rows, "retried": list(result.retried)}


# ============================================================================
# Figures
# ============================================================================

def _at(rows, temp, curv):
    for row in rows:
        if row["temp"] == temp and row["curv"] == curv:
            return row
    raise KeyError((temp, curv))


def crossing(rows, limit=OFF_A):
    """T1, where Q5's current at the reset code passes the limit, and the side Q5 conducts on."""
    sweep = sorted((row for row in rows if row["curv"] == RESET[1]), key=lambda row: row["temp"])
    on = [row["iq5"] > limit for row in sweep]
    if all(on):
        return None, "on everywhere"
    if not any(on):
        return None, "off everywhere"
    for a, b in zip(sweep, sweep[1:]):
        if (a["iq5"] > limit) != (b["iq5"] > limit):
            # Linear in current, since below the crossing Q5 carries only leakage
            t = a["temp"] + (b["temp"] - a["temp"]) * (limit - a["iq5"]) / (b["iq5"] - a["iq5"])
            return t, "hot" if b["iq5"] > limit else "cold"
    return None, "none"


def figures(rows):
    sweep = [_at(rows, t, RESET[1]) for t in TEMPS_C]
    t1, side = crossing(rows)
    hot = {c: _at(rows, 85.0, c) for c in CURV_CODES}
    cold = {c: _at(rows, 27.0, c) for c in CURV_CODES}
    steps = [abs(hot[4]["vref"] - hot[0]["vref"]) / 4, abs(hot[7]["vref"] - hot[4]["vref"]) / 3]
    at125 = _at(rows, 125.0, RESET[1])
    return {
        "vref27":   cold[4]["vref"],
        "tc":       curve.box_tc_ppm(list(TEMPS_C), [r["vref"] for r in sweep]),
        "t1":       t1,
        "side":     side,
        "iq5_27":   {c: cold[c]["iq5"] for c in CURV_CODES},
        "iq5_85":   {c: hot[c]["iq5"] for c in CURV_CODES},
        "lsb85_mv": min(steps) * 1e3,
        "vce125":   min(at125["vce1"], at125["vce2"]),
        "i17_27":   cold[4]["i17"],
        "i18_27":   cold[4]["i18"],
        "vq8_27":   cold[4]["vq8"],
        "vg17_27":  cold[4].get("vg17", float("nan")),
        "vref":     [r["vref"] for r in sweep],
    }


def compensates(fig):
    """Q5 off at 27 C at every code, on at 85 C by the least step, and T1 in the window."""
    off27 = max(fig["iq5_27"].values()) < OFF_A
    on85 = fig["lsb85_mv"] > LSB_MV
    inside = fig["t1"] is not None and WINDOW_C[0] < fig["t1"] < WINDOW_C[1] and fig["side"] == "hot"
    return off27 and on85 and inside


def meets(fig):
    return compensates(fig) and fig["vce125"] >= VCE_V


def residual_ppm(vrefs, temps=TEMPS_C):
    """Box TC of Vref less its least-squares line, in ppm/C."""
    count = len(temps)
    mean_t = sum(temps) / count
    mean_v = sum(vrefs) / count
    slope = sum((t - mean_t) * (v - mean_v) for t, v in zip(temps, vrefs)) / \
        sum((t - mean_t) ** 2 for t in temps)
    rest = [v - mean_v - slope * (t - mean_t) for t, v in zip(temps, vrefs)]
    return (max(rest) - min(rest)) / (mean_v * (temps[-1] - temps[0])) * 1e6


# ============================================================================
# Runs
# ============================================================================

def run_trial(trial, workers, samples, only=(), quick=False, fine=False):
    folder = FOLDER / trial.name
    path = write_netlist(trial, folder)
    chosen = fine_points() if fine else None
    jobs = [(c.name, body(path, c.sections(), vdd), chosen)
            for c, vdd in zip(deck_parts.corners(), _supplies()) if not only or c.name in only]
    if samples:
        jobs += [(f"mc{k}", body(path, deck_parts.MISMATCH, 3.3, k), chosen) for k in SEEDS]
    if quick:
        jobs += [(f"quick{k}", body(path, deck_parts.MISMATCH, 3.3, k), quick_points())
                 for k in QUICK]

    def task(job):
        name, text, chosen = job
        try:
            return name, run_one(name, text, folder / name, trial, chosen)
        except spice.SpiceError as error:
            return name, {"error": str(error)}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(pool.map(task, jobs))
    record = {"trial": trial.name, "commit": report.commit(),
              "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "command": " ".join(["studies/compensation/study.py", *sys.argv[1:]]),
              "runs": results}
    RESULTS.mkdir(parents=True, exist_ok=True)
    suffix = (".samples" if samples else ".quick" if quick else ".partial") if only else ""
    if fine:
        suffix = ".fine"
    (RESULTS / f"{trial.name}{suffix}.json").write_text(json.dumps(record, indent=1))
    return record


def _supplies():
    import tomllib
    data = tomllib.loads((ROOT / "signoff" / "bandgap.limits.toml").read_text())
    return [entry["vdd"] for entry in data["corner"]]


def summary(record):
    lines = []
    for name, run in record["runs"].items():
        if "error" in run:
            lines.append(f"{name:14s} error {run['error'][:100]}")
            continue
        if name.startswith("quick") or record["command"].count("--fine"):
            t1, side = crossing(run["rows"])
            lines.append(f"{name:14s} T1 {t1} {side} retried {len(run['retried'])}")
            continue
        fig = figures(run["rows"])
        t1 = "none" if fig["t1"] is None else f"{fig['t1']:.1f}"
        lines.append(
            f"{name:14s} idd27 {-_at(run['rows'], 27.0, 4)['idd']*1e6:.2f} vg17 {fig['vg17_27']:.3f} vref27 {fig['vref27']:.4f} tc {fig['tc']:6.1f} T1 {t1:>6s} {fig['side']:5s} "
            f"iq5_27 {max(fig['iq5_27'].values()):.2e} iq5_85 {fig['iq5_85'][4]:.2e} "
            f"lsb {fig['lsb85_mv']:.3f} vce {fig['vce125']:.3f} i17 {fig['i17_27']*1e6:.3f} "
            f"i18 {fig['i18_27']*1e6:.3f} vq8 {fig['vq8_27']:.3f} "
            f"{'meets' if meets(fig) else '-'} retried {len(run['retried'])}")
    return "\n".join(lines)


# ============================================================================
# Report
# ============================================================================

def _corner_figures(record, corners):
    return {c: figures(record["runs"][c]["rows"]) for c in corners
            if c in record["runs"] and "error" not in record["runs"][c]}


def margin(figs):
    """Least distance in K from the corners' T1 to the ends of the window."""
    t1s = [f["t1"] for f in figs.values()]
    if not t1s or any(t is None for t in t1s):
        return None
    return min(min(t1s) - WINDOW_C[0], WINDOW_C[1] - max(t1s))


def best_text(record, corners):
    figs = _corner_figures(record, corners)
    t1s = [f["t1"] for f in figs.values() if f["t1"] is not None]
    least = min(figs, key=lambda c: figs[c]["lsb85_mv"])
    leak = max(abs(v) for f in figs.values() for v in f["iq5_27"].values())
    passed = sum(1 for f in figs.values() if compensates(f))
    meeting = []
    for name in TRIALS:
        other = _load(name)
        if other is None:
            continue
        found = _corner_figures(other, corners)
        if len(found) == len(corners) and all(compensates(f) for f in found.values()):
            meeting.append(f"{name} ({margin(found):.1f} K)")
    return [
        "The trials that meet the three compensation conditions at all five corners are "
        f"{', '.join(meeting)}, each with the least distance from its corners' T1 to the ends "
        f"of the window. Trial {BEST} is taken as the best, since that distance is the "
        f"largest. It meets the conditions at {passed} of {len(corners)} corners, with T1 "
        f"from {min(t1s):.1f} C to {max(t1s):.1f} C, a least curvature step of "
        f"{figs[least]['lsb85_mv']:.3f} mV (at {least}), and Q5's current at 27 C no larger "
        f"than {leak * 1e12:.1f} pA in magnitude at any code. The trials led there as follows.",
        "",
        "1. Trials p1 to p3 showed that NM17's gate on a PTAT voltage turns Q5's conduction "
        "to the hot side. Without a clamp on that voltage Q5's current grew to hundreds of nA "
        "at 125 C (p1), and a clamp that engaged too early put T1 below 27 C (p2, p3).",
        "2. Trials p4 to p6 placed Q9's clamp above T1. In p6 T1 lay inside the window at every "
        "corner, but Q5 carried 3.8 nA at 27 C at ff_hot at code 0, and the step at ss_cold "
        "was 0.087 mV. With M of 1 and beta of 0.5 at code 0, M beta fell below alpha, so NM18 "
        "could never carry alpha I17 and Q5 conducted at every temperature at that code.",
        "3. Trial p7 gave NM17 the length of NM18. It did not narrow the corner spread of T1.",
        "4. Trial p8 lowered NM18's gate by eight emitters in Q8 and widened NM18, deeper into "
        "weak inversion, which narrowed the corner spread of T1 from 24 K to 17 K.",
        "5. Trial p9 kept alpha under M beta at every code, which kept Q5 off at 27 C, but the "
        "step fell to 0.029 mV at ss_cold. With beta acting through NM18's drain voltage, a "
        "code moves INM18 by about x dbeta/beta, where x = alpha/(M beta) is NM18's share of "
        "its saturated current. That is a few percent of INM18, while the reading moves with "
        "R9 times the small difference alpha I17 - INM18.",
        "6. Trial p10 moved the three switched groups onto alpha (node k). PM14 has 40 units "
        "so that a code adds 1/40 to alpha, M is 16 so that NM18 runs near saturation, and "
        "beta is fixed. A code then moves Q5's current by I17/40.",
        "7. Trials p11 to p14 each change one size of p10: Q8's current (p11), NM18's area "
        "(p12), NM17's width (p13) and M (p14). Their rows show how T1 follows each size.",
        "",
        "Three things limit p10. The first is the corner spread of T1, about 11 K, which comes "
        "from the NMOS corner through moderate inversion and the slope factor, and from the "
        "HBT corner through Q8's VBE. The second is mismatch, where the core's current sets "
        "NM17's gate through Rd (section 6). The third is the amplitude of Q5's current, which "
        "follows the absolute level of I17 and so the NMOS threshold (section 5).",
        "",
    ]


def corner_text(record, corners):
    figs = _corner_figures(record, corners)
    hot = [f["iq5_85"][RESET[1]] * 1e9 for f in figs.values()]
    vce = [f["vce125"] for f in figs.values()]
    return [
        f"Q5's current at 85 C and code 4 spans {min(hot):.1f} nA to {max(hot):.1f} nA over the "
        "corners, a factor of "
        f"{max(hot) / min(hot):.1f}, while the curvature code spans about a factor of 2 at one "
        "corner. The least VCE of Q1 and Q2 at 125 C is "
        f"{min(vce):.3f} V to {max(vce):.3f} V, under the 0.35 V of review CR4 at every corner. "
        "It is set by the core's R6 and R7, which this study did not change, and trial a0 "
        "gives the same figures. The untrimmed box TC is large because Rc was added to the "
        "committed R5, R8 and R9, which were sized with the R9 ICTAT term, so Vref rises by "
        "about 80 uV/K at tt before any compensation (trial a0). Balancing the first-order "
        "term is the sizer's task.",
    ]


def sample_text(mean, sigma, found, pairs, spread):
    if mean is None:
        return []
    low, high = mean - 3 * sigma, mean + 3 * sigma
    inside = WINDOW_C[0] < low and high < WINDOW_C[1]
    t1s, vrefs = zip(*pairs)
    slope = statistics.linear_regression(vrefs, t1s).slope / 1e3
    share = statistics.correlation(t1s, vrefs) ** 2
    return [
        f"The mean plus and less 3 sigma, {low:.1f} C and {high:.1f} C, lie "
        f"{'inside' if inside else 'outside'} the window of 27 C to 85 C. This is an "
        "extrapolation of a sigma from 20 samples, whose own uncertainty is about 16 %. The "
        "20 samples do not show 3 sigma. T1 falls by "
        f"{-slope:.2f} K for each mV of untrimmed Vref at 27 C, and that line accounts for "
        f"{share * 100:.0f} % of T1's variance over the samples. A sample with a higher Vref "
        "has a higher core current, which raises NM10's current, the current in Rd and so "
        "NM17's gate, so the core's offset is the main source of T1's spread. Trial p12, with "
        "a quarter of NM18's area, had nearly the same T1 sigma as p10, which agrees.",
        "",
        "No sample was run away from tt. If the sigma at tt held at every corner, the corners' "
        f"T1 less and plus 3 sigma would span {min(spread) - 3 * sigma:.1f} C to "
        f"{max(spread) + 3 * sigma:.1f} C. That is an estimate and not a run.",
    ]


OPEN_TEXT = [
    "The items below were not run or stay open.",
    "",
    "1. The trim was not run on the changed circuit. No trimmed figure (tc_typical, "
    "tc_corners, vref_trimmed_mc) exists for it, and the untrimmed box TC is not a trimmed "
    "figure.",
    "2. The stability bench, the start-up benches and the crossings analysis were not run on "
    "the changed circuit. In the dead state NM10 carries no current, so q8 and p17 stay at "
    "zero and NM17 is off, which keeps review CR1's condition. That is an argument and was "
    "not simulated.",
    "3. Mismatch was run at tt and 3.3 V only, 20 samples for p10 and 10 samples for the "
    "trials with a T1 sigma. No sample was run at another corner or supply.",
    "4. Each corner ran at its own supply only. T1 at other supplies was not measured.",
    "5. The model, the symbolic derivation and the sizer were not changed, and they do not "
    "describe this circuit.",
    "6. The changed circuit departs from the brief and from architecture sections 2.4 and 2.5 "
    "in two points. NM17's gate is a PTAT voltage on Rd, not a CTAT voltage (section 3 gives "
    "the reason), and the curvature code switches units of alpha, not of beta (section 4). "
    "Both need the review that an architecture change gets.",
    "7. The zero-volt sources that read NM17's, NM18's and Q5's currents are probes of the "
    "study. Rd adds 54 strips of the unit rppd and Q9 and PM20 are new devices, so the area "
    "and the supply at 125 C grow. At ff_hot the supply reached 12.3 uA at 125 C, while the "
    "supply row holds at 27 C.",
    "8. Q1's and Q2's least VCE at 125 C stays under 0.35 V at every corner (CR4). That is a "
    "fault of the core and was not addressed here.",
    "9. The corner runs have a 5 C grid, so their T1 is interpolated linearly in Q5's current "
    "between two points about 5 K apart, and the off point carries only leakage. Trial p10's "
    "corners and samples were run again on a 1 C grid from 35 C to 85 C, and its T1 in "
    "sections 5 and 6 uses both grids.",
]

BEST  = "p10"
SHARED = "a0"


def _load(name):
    path = RESULTS / f"{name}.json"
    return json.loads(path.read_text()) if path.is_file() else None


def _results(trial):
    """The trial's corner runs, whole or partial, and its quick samples."""
    whole = _load(trial) or _load(f"{trial}.partial")
    quick = _load(f"{trial}.quick")
    return whole, quick


def _units(count, name):
    return f"{count} {name}" + ("" if count == 1 else "s")


def _number(value, form):
    return "none" if value is None else format(value, form)


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def _t1_text(fig):
    if fig["t1"] is None:
        return fig["side"]
    return f"{fig['t1']:.1f} ({fig['side']})"


def _sample_t1(runs, prefix):
    found = []
    for name, run in runs.items():
        if name.startswith(prefix) and "error" not in run:
            t1, side = crossing(run["rows"])
            found.append((name, t1, side))
    return found


def _spread(values):
    values = [v for v in values if v is not None]
    if len(values) < 2:
        return None, None
    return statistics.mean(values), statistics.stdev(values)


def _ratio_rows(record):
    """INM18/ICTAT of the shared-gate trial at each corner, with Q5 off throughout."""
    rows, curves = [], {}
    for corner, run in record["runs"].items():
        sweep = sorted((r for r in run["rows"] if r["curv"] == RESET[1]), key=lambda r: r["temp"])
        ratio = {r["temp"]: r["i18"] / r["i17"] for r in sweep}
        curves[corner] = ratio
    centre = None
    typical = curves.get("tt")
    if typical:
        temps = sorted(typical)
        for a, b in zip(temps, temps[1:]):
            if a <= 56.0 <= b:
                centre = typical[a] + (typical[b] - typical[a]) * (56.0 - a) / (b - a)
    for corner, ratio in curves.items():
        temps = sorted(ratio)
        t1 = None
        for a, b in zip(temps, temps[1:]):
            if centre is not None and (ratio[a] - centre) * (ratio[b] - centre) <= 0 and ratio[a] != ratio[b]:
                t1 = a + (b - a) * (centre - ratio[a]) / (ratio[b] - ratio[a])
                break
        rows.append([corner, *(f"{ratio[t]:.4f}" for t in (-40.0, 27.0, 85.0, 125.0)),
                     _number(t1, ".1f")])
    return rows, centre


def _merge(record, fine):
    """The record with the fine grid's rows added to each run of the same name."""
    if record is None or fine is None:
        return record
    runs = {}
    for name, run in record["runs"].items():
        extra = fine["runs"].get(name, {})
        if "error" in run or "error" in extra:
            runs[name] = run
            continue
        runs[name] = {**run, "rows": run["rows"] + extra.get("rows", [])}
    return {**record, "runs": runs}


INPUTS = ("designs", "hoptrim/templates", "hoptrim/netlist.py", "hoptrim/spice.py",
          "hoptrim/deck.py", "signoff/bandgap.limits.toml")


def inputs_unchanged(commits):
    """True when the files that make the study's decks are the same at every named commit."""
    heads = sorted({c.split()[0] for c in commits})
    for a, b in zip(heads, heads[1:]):
        diff = subprocess.run(["git", "diff", "--quiet", a, b, "--", *INPUTS], cwd=ROOT)
        if diff.returncode != 0:
            return False, heads
    tree = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *INPUTS], cwd=ROOT)
    return tree.returncode == 0, heads


def _elements(path):
    return [line for line in path.read_text().splitlines() if line and not line.startswith("*")]


def same_netlists():
    """Trials whose netlist, rendered again now, differs from the one their run used."""
    differ = []
    for name, trial in TRIALS.items():
        used = FOLDER / name / "netlist.spice"
        if not used.is_file():
            continue
        check = FOLDER / "check" / name
        again = write_netlist(trial, check)
        if _elements(again) != _elements(used):
            differ.append(name)
    return differ


def render(command, commit, date):
    best = TRIALS[BEST]
    fine = _load(f"{BEST}.fine")
    best_record, best_quick = _results(BEST)
    best_record = _merge(best_record, fine)
    samples = _merge(_load(f"{BEST}.samples"), fine)
    shared = _load(SHARED)
    corners = [c.name for c in deck_parts.corners()]
    version = "45"

    lines = [
        f"<!-- Generated by `{command}` (studies/compensation/study.py) at commit {commit} "
        f"on {date}; do not edit. -->",
        "",
        "# Study of the changed curvature compensation",
        "",
        "## 1 Run",
        "",
        "This study looks for a compensation in which no MOS current enters a first-order "
        "term of Vref and the crossover T1 stays between the two trim temperatures (issue 21, "
        "review findings CR5, CR8, CR10 and CR11). It changes no committed file. Every figure "
        "comes from ngspice runs of a patched copy of hoptrim/templates/bandgap.spice.j2 "
        "(studies/compensation/bandgap.spice.j2.patch) rendered from a copy of "
        "designs/bandgap.toml with the trial's values. The trial's values are listed in "
        "studies/compensation/study.py.",
        "",
        "Each point is one fresh .op written and run by hoptrim.spice.run_points, with "
        f"`{spice.OP_SOLVER}` and one second attempt under `{spice.OP_RETRY}` for a point that "
        "fails. Each ngspice process runs on one thread, and at most two ran at once. A corner "
        "run uses the corner's model sections and its own supply from "
        "signoff/bandgap.limits.toml. It holds the reset code (8, 4) from -40 C to 125 C in "
        "5 C steps and the curvature codes 0, 4 and 7 at 27 C and 85 C. A mismatch sample uses "
        "the kit's mismatch sections of hoptrim.deck.MISMATCH at 3.3 V with "
        "`.option seed=k`, so every point of one sample sees one draw.",
        "",
        "The patch adds three zero-volt sources, in series with NM17, NM18 and Q5, to read "
        "their currents. They are probes of the study and not part of a proposed circuit.",
        "",
        "Before the trials, scratch decks of one sg13_hv_nmos and one npn13G2, and of the "
        "compensation alone with ideal current sources, were used to choose the arrangement. "
        "They are not committed, and no figure of this report comes from them except the two "
        "slopes quoted in section 3.",
        "",
        "The figures are defined below.",
        "",
    ]
    lines += _table(["figure", "definition"], [
        ["T1", "temperature where Q5's current at the reset code passes 1 nA, interpolated "
               "linearly in Q5's current between neighbouring points of the grid"],
        ["side", "hot when Q5 conducts above T1, cold when below"],
        ["ICQ5", "Q5's current, positive into node F"],
        ["curvature step", "the lesser of abs(V(85 C, code 4) - V(85 C, code 0))/4 and "
                           "abs(V(85 C, code 7) - V(85 C, code 4))/3 at magnitude code 8"],
        ["least VCE", "the lesser VCE of Q1 and Q2 at 125 C and the reset code"],
        ["box TC", "(max - min)/(mean x 165 K) of Vref at the reset code, -40 C to 125 C"],
        ["supply", "current of the vdd source at 27 C and the reset code"],
    ])
    lines += [
        "",
        "The pass conditions of the brief are Q5 under 1 nA at 27 C at codes 0, 4 and 7, a "
        "curvature step above 0.1 mV at 85 C, T1 between 27 C and 85 C with Q5 conducting on "
        "the hot side, and a least VCE of at least 0.35 V.",
        "",
    ]

    # Topology
    lines += [
        "## 2 Topology",
        "",
        f"The best trial, {BEST}, changes the compensation as the table lists. The core, the "
        "amplifier, the start-up, Q5, Q6, Q7, PM14 to PM16 and NM11 are as drawn, except that "
        "the three switched curvature groups of PM16 drive node k instead of g7, and the "
        "strip counts and unit counts are the trial's. Rc is the template's R4 string from "
        "vref to e. The sketch shows the changed part, each column a branch from vdd to vss.",
        "",
        "```",
        "vdd:  PM19 (gate dn)   PM20 (gate dn)     PM14 (diode)     PM15 + switched groups   PM16",
        "        |                |                  |                 |                      |",
        "        q8               p17                p14               k ---- Q5 ----> F      g7",
        "        |                |                  |                 |                      |",
        "        Q8 (diode)       Rd and Q9 (diode)  NM11 (gate vc)    Q6 (base g7, M units)  Q7 (diode)",
        "        |                |                  |                 |                      |",
        "vss:    +                +                  NM17 (gate p17)   NM18 (gate q8)         +",
        "                                            |                 |",
        "                                            vss               vss",
        "```",
        "",
        "The table lists the devices of the changed part.",
        "",
    ]
    design = best.design
    comp = design["compensation"]
    mirror = design["mirror"]
    lines += _table(["device", "connection", "size", "role"], [
        ["Rc (R4)", "vref to e", f"{comp['rc_units']} strips", "gain G = 1 + (R5 + R9)/Rc"],
        ["PM19", "gate dn, drain q8", _units(best.q8_feed, "mirror unit"),
         "Q8's current, a copy of NM10's"],
        ["Q8", "diode, q8 to vss", f"{best.q8_units} emitters", "CTAT gate voltage of NM18"],
        ["PM20", "gate dn, drain p17", _units(best.rd_feed, "mirror unit"),
         "Rd's current, a copy of NM10's"],
        ["Rd", "p17 to vss", f"{best.rd} strips", "PTAT gate voltage of NM17"],
        ["Q9", "diode, p17 to vss", _units(best.clamp, "emitter"), "clamps p17 above T1, which bounds ICQ5"],
        ["NM17", "gate p17, source vss, drain through NM11 to p14",
         f"W {comp['nm17_w_um']} um, L {comp['nm17_l_um']} um", "I17, mirrored by PM14"],
        ["NM18", "gate q8, source vss, drain d18",
         f"W {comp['nm18_w_um']} um, L {comp['nm18_l_um']} um", "INM18"],
        ["PM14", "diode on p14", f"{mirror['pm14_units']} units", "mirror input"],
        ["PM15", "p14 to k", f"{mirror['pm15_units']} fixed units", "alpha I17"],
        ["PM16 groups", "switched by trim_curv, drains on k", "1, 2 and 4 units",
         "alpha step of 1/40 a code"],
        ["PM16", "p14 to g7", f"{mirror['pm16_units']} units", "beta I17 into Q7, beta fixed"],
        ["Q6", "collector k, base g7, emitter d18", f"M = {comp['m_ratio']}", "holds NM18's drain"],
        ["Q5", "diode from k to F", "1 emitter", "ICQ5 = alpha I17 - INM18 into R9 where positive"],
    ])
    lines += [
        "",
        "NM17's current flows from p14 through NM11 and NM17 to vss and never through R5, R8 "
        "or R9. The only MOS-derived term of Vref is ICQ5 R9. Both gate voltages are made "
        "from copies of NM10's current and from kit bipolar and resistor devices, so the "
        "crossing alpha I17 = INM18 is the crossing of two weak-inversion currents whose gate "
        "voltages move apart by about 3 mV/K. NM17 and NM18 are both near or below threshold "
        "with their sources on vss, so a common threshold shift scales both currents and "
        "moves the crossing only through the slope factor and moderate inversion. In the "
        "dead state NM10 carries no current, so p17 and q8 stay at zero and I17 is zero, "
        "which keeps the start-up's condition of review CR1.",
        "",
        "The brief asked for NM17's gate on a CTAT voltage. In this trial NM17's gate is a "
        "PTAT voltage (Rd carries a copy of NM10's current), and NM18's gate is the CTAT one. "
        "Section 3 gives the reason. The curvature trim acts on alpha, not on beta as "
        "architecture section 2.5 states. Section 4 gives the reason.",
        "",
    ]

    # Shared gate
    lines += [
        "## 3 Both gates on Q8",
        "",
        f"Trial {SHARED} is the brief's example: NM17 and NM18 with their gates on Q8 and "
        "their sources on vss, NM18's drain set by Q6 and Q7, and the committed sizes "
        "otherwise. Q5 stayed off at every temperature at every corner. The table gives "
        "INM18/ICTAT from that run, which holds with Q5 off. Q5 conducts where alpha exceeds "
        "this ratio.",
        "",
    ]
    if shared:
        ratio_rows, centre = _ratio_rows(shared)
        lines += _table(["corner", "ratio at -40 C", "27 C", "85 C", "125 C",
                         f"T1 for alpha {_number(centre, '.4f')} (C)"], ratio_rows)
        lines += [
            "",
            "The ratio rises with temperature at every corner, so Q5 conducts below T1, the "
            "paper's sense, and not above it as the brief asks. NM18 in triode keeps a larger "
            "share of a saturated device's current as the inversion level falls, and with both "
            "gates on a VBE the inversion level falls with temperature (VBE falls about "
            "1.5 mV/K and the threshold about 1.0 mV/K near 0.1 uA). The last column gives T1 "
            "with alpha set to the ratio at 56 C at tt. It is derived from the run above and "
            "was not simulated as such. A threshold shift of a corner moves the inversion level "
            "as a temperature change of about 0.5 mV/K would, so T1 moves by tens of kelvin. "
            "A gate pair whose voltages move together keeps this sense, since the crossing then "
            "sits at a fixed inversion level, so the study "
            "moved NM17's gate onto a PTAT voltage, which turns the sense and raises the slope "
            "between the two gates to about 3 mV/K.",
            "",
            "The two slopes come from the scratch deck of single devices: VBE of one npn13G2 at "
            "1 uA fell from 0.665 V at 27 C to 0.522 V at 125 C, and the gate voltage of one "
            "sg13_hv_nmos of W/L = 1 at 0.1 uA fell by about 1.0 mV/K at mos_tt.",
            "",
        ]

    # Trials
    lines += [
        "## 4 Trials",
        "",
        "The table lists every trial that was run, in order. A trial run at fewer than five "
        "corners was a screen of one change at tt. T1 sigma is from 10 mismatch samples at "
        "tt (seeds 1 to 10) where they were run. Every trial has Rc of 213 strips.",
        "",
    ]
    header = ["trial", "change", *corners, "T1 sigma (K)", "worst ICQ5 27 C (nA)",
              "least step (mV)", "corners meeting", "commit"]
    rows = []
    for name, trial in TRIALS.items():
        record, quick = _results(name)
        if record is None:
            continue
        figs = {c: figures(run["rows"]) for c, run in record["runs"].items()
                if c in corners and "error" not in run}
        cells = [_t1_text(figs[c]) if c in figs else "not run" for c in corners]
        sigma = None
        if quick:
            _, sigma = _spread([t for _, t, _ in _sample_t1(quick["runs"], "quick")])
        worst = max((max(f["iq5_27"].values()) for f in figs.values()), default=None)
        step = min((f["lsb85_mv"] for f in figs.values()), default=None)
        passed = sum(1 for f in figs.values() if compensates(f))
        rows.append([name, trial.note, *cells, _number(sigma, ".1f"),
                     _number(None if worst is None else worst * 1e9, ".4f"),
                     _number(step, ".3f"), f"{passed} of {len(figs)}", record["commit"]])
    lines += _table(header, rows)
    lines += [
        "",
        "Each row's runs were made with `build/venv/bin/python studies/compensation/study.py "
        "run <trial>` (with `--corners tt` or `--corners tt ss_cold` for a screen, and "
        "`--quick --corners none` for the 10 samples) at the commit in the last column. The "
        "sizes of each trial are in TRIALS of the script.",
        "",
    ]
    lines += best_text(best_record, corners)

    # Best trial
    if best_record:
        lines += [f"## 5 Trial {BEST} at the five corners", "",
                  "The table gives the figures of the best trial at each corner at its own supply.", ""]
        rows = []
        for corner in corners:
            run = best_record["runs"].get(corner)
            if run is None or "error" in run:
                rows.append([corner] + ["not run"] * 10)
                continue
            fig = figures(run["rows"])
            supply = -_at(run["rows"], 27.0, RESET[1])["idd"] * 1e6
            hot = -_at(run["rows"], 125.0, RESET[1])["idd"] * 1e6
            rows.append([corner, f"{fig['vref27']:.4f}", f"{fig['tc']:.1f}", _t1_text(fig),
                         " / ".join(f"{fig['iq5_27'][c] * 1e9:.4f}" for c in CURV_CODES),
                         " / ".join(f"{fig['iq5_85'][c] * 1e9:.2f}" for c in CURV_CODES),
                         f"{fig['lsb85_mv']:.3f}", f"{fig['vce125']:.3f}", f"{supply:.2f}",
                         f"{hot:.2f}", "yes" if compensates(fig) else "no"])
        lines += _table(["corner", "Vref 27 C (V)", "box TC (ppm/C)", "T1 (C)",
                         "ICQ5 27 C, codes 0/4/7 (nA)", "ICQ5 85 C, codes 0/4/7 (nA)",
                         "curvature step (mV)", "least VCE (V)", "supply 27 C (uA)",
                         "supply 125 C (uA)", "compensation conditions met"], rows)
        lines += [""] + corner_text(best_record, corners) + [""]
        magnitude = _load(f"{BEST}.magnitude")
        if magnitude:
            rows = []
            for code in (0, RESET[0], 15):
                if code == RESET[0]:
                    run = best_record["runs"].get("tt")
                    t1, side = crossing(run["rows"])
                else:
                    t1, side = crossing([r for r in magnitude["rows"] if r["mag"] == code])
                rows.append([code, "none" if t1 is None else f"{t1:.1f} ({side})"])
            lines += [
                "The magnitude code changes the core's current, and so NM10's current and the "
                "gate voltage of NM17. The table gives T1 at tt at the ends of the magnitude "
                f"code, from `{magnitude['command']}` at commit {magnitude['commit']}.",
                "",
            ]
            lines += _table(["magnitude code", "T1 at tt (C)"], rows)
            lines += [""]
        lines += ["The table gives Vref at the reset code from -40 C to 125 C.", ""]
        header = ["temperature (C)", *corners]
        rows = []
        for index, temp in enumerate(TEMPS_C):
            row = [f"{temp:g}"]
            for corner in corners:
                run = best_record["runs"].get(corner)
                row.append("" if run is None or "error" in run
                           else f"{_at(run['rows'], temp, RESET[1])['vref']:.5f}")
            rows.append(row)
        lines += _table(header, rows)
        lines += [""]
        if shared:
            lines += [
                f"The core of trial {SHARED} is the same as that of {BEST}, and its Q5 is off "
                "everywhere, so the difference of the two Vref curves is the compensation's own "
                "term, ICQ5 R9, with the small change of loading. The table gives that "
                "difference at the reset code in mV.",
                "",
            ]
            rows = []
            for temp in (-40.0, 27.0, 50.0, 60.0, 70.0, 85.0, 105.0, 125.0):
                row = [f"{temp:g}"]
                for corner in corners:
                    run = best_record["runs"].get(corner)
                    base = shared["runs"].get(corner)
                    if run is None or base is None or "error" in run or "error" in base:
                        row.append("")
                        continue
                    delta = _at(run["rows"], temp, RESET[1])["vref"] - \
                        _at(base["rows"], temp, RESET[1])["vref"]
                    row.append(f"{delta * 1e3:.3f}")
                rows.append(row)
            lines += _table(["temperature (C)", *corners], rows)
            lines += [
                "",
                "A straight line cannot be taken out of Vref by the trim exactly, but the box TC "
                "of Vref less its least-squares line shows the bow that is left for the trim. "
                "The table gives it at the reset code. It is an indicator of shape and not a "
                "trimmed figure.",
                "",
            ]
            rows = []
            for label, record in ((SHARED, shared), (BEST, best_record)):
                row = [label]
                for corner in corners:
                    run = record["runs"].get(corner)
                    if run is None or "error" in run:
                        row.append("")
                        continue
                    curve_v = [_at(run["rows"], t, RESET[1])["vref"] for t in TEMPS_C]
                    row.append(f"{residual_ppm(curve_v):.1f}")
                rows.append(row)
            lines += _table(["trial", *corners], rows)
            lines += [""]

    # Samples
    if samples:
        lines += [f"## 6 Trial {BEST} over 20 mismatch samples", "",
                  "The table gives each sample at tt, 3.3 V and the reset code.", ""]
        rows, t1s, off, on, pairs = [], [], 0, 0, []
        for k in SEEDS:
            run = samples["runs"].get(f"mc{k}")
            if run is None or "error" in run:
                rows.append([k, "failed", "", "", "", ""])
                continue
            fig = figures(run["rows"])
            is_off = max(fig["iq5_27"].values()) < OFF_A
            is_on = fig["lsb85_mv"] > LSB_MV
            off += is_off
            on += is_on
            t1s.append(fig["t1"])
            if fig["t1"] is not None:
                pairs.append((fig["t1"], fig["vref27"]))
            rows.append([k, _t1_text(fig), f"{max(fig['iq5_27'].values()) * 1e9:.4f}",
                         f"{fig['iq5_85'][4] * 1e9:.2f}", f"{fig['lsb85_mv']:.3f}",
                         f"{fig['vref27']:.4f}"])
        lines += _table(["seed", "T1 (C)", "worst ICQ5 27 C (nA)", "ICQ5 85 C, code 4 (nA)",
                         "curvature step (mV)", "Vref 27 C (V)"], rows)
        mean, sigma = _spread(t1s)
        found = [t for t in t1s if t is not None]
        retried = sum(len(r.get("retried", [])) for r in samples["runs"].values())
        lines += [
            "",
            "The summary over the samples is given below.",
            "",
        ]
        lines += _table(["figure", "value"], [
            ["samples run", len(SEEDS)],
            ["T1 mean (C)", _number(mean, ".1f")],
            ["T1 sigma (K)", _number(sigma, ".1f")],
            ["T1 range (C)", f"{min(found):.1f} to {max(found):.1f}" if found else "none"],
            ["mean less 3 sigma, mean plus 3 sigma (C)",
             "none" if mean is None else f"{mean - 3 * sigma:.1f}, {mean + 3 * sigma:.1f}"],
            ["Q5 under 1 nA at 27 C at codes 0, 4 and 7", f"{off} of {len(SEEDS)}"],
            ["curvature step above 0.1 mV at 85 C", f"{on} of {len(SEEDS)}"],
            ["points that took the second attempt", retried],
            ["command", f"`{samples['command']}`"],
            ["commit", samples["commit"]],
        ])
        spread = [f["t1"] for f in _corner_figures(best_record, corners).values()]
        lines += [""] + sample_text(mean, sigma, found, pairs, spread) + [""]

    commits = [r["commit"] for r in (_load(n) or _load(f"{n}.partial") for n in TRIALS) if r]
    for extra in ("samples", "quick", "fine", "magnitude"):
        found = _load(f"{BEST}.{extra}")
        if found:
            commits.append(found["commit"])
    same, heads = inputs_unchanged(commits)
    differ = same_netlists()
    lines += [
        "## 7 Reproduction",
        "",
        f"The runs were made at the commits {', '.join(heads)}. Between them the files that "
        f"make the decks ({', '.join(INPUTS)}) are "
        f"{'the same' if same else 'not the same'}, and the working tree holds no change to them "
        "when the report is written, as `git diff --quiet` reports. The script "
        "was written during the runs and committed after them. Rendering every trial again "
        "with the committed script and patch gives element lines "
        f"{'identical to those that each run used' if not differ else 'that differ for ' + ', '.join(differ)}.",
        "",
    ]
    lines += ["## 8 Not run and open", ""] + OPEN_TEXT
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="study.py")
    parser.add_argument("action", choices=("run", "magnitude", "show", "report"))
    parser.add_argument("trials", nargs="*")
    parser.add_argument("-j", "--workers", type=int, default=2)
    parser.add_argument("--samples", action="store_true")
    parser.add_argument("--quick", action="store_true")
    parser.add_argument("--fine", action="store_true")
    parser.add_argument("--corners", nargs="*", default=())
    parser.add_argument("--tag", default="")
    args = parser.parse_args()
    if args.action == "run":
        for name in args.trials:
            record = run_trial(TRIALS[name], args.workers, args.samples, args.corners,
                               args.quick, args.fine)
            print(f"== {name}\n{summary(record)}", flush=True)
    elif args.action == "magnitude":
        for name in args.trials:
            run_magnitude(TRIALS[name])
    elif args.action == "report":
        command = "build/venv/bin/python studies/compensation/study.py report"
        date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        files.write_whole(OUT, render(command, report.commit(), date))
        print(OUT.relative_to(ROOT))
    elif args.action == "show":
        for name in args.trials:
            record = json.loads((RESULTS / f"{name}.json").read_text())
            print(f"== {name}\n{summary(record)}")


if __name__ == "__main__":
    main()
