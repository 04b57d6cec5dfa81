# ----------------------------------------------------------------------------
# loop.py    Margins of the regulation loop and its model
# ----------------------------------------------------------------------------

import cmath
import math
from dataclasses import dataclass


class LoopError(Exception):
    pass


@dataclass(frozen=True)
class Margins:
    ugf_hz:    float
    pm_deg:    float
    gm_db:     float
    dc_db:     float
    pm_at_hz:  float
    gm_at_hz:  float


# ============================================================================
# Margins of a return ratio
# ============================================================================

def unwrapped_phase(gains):
    """Phase of each gain in degrees, continuous from the first point."""
    phases = []
    for gain in gains:
        angle = math.degrees(cmath.phase(gain))
        if phases:
            angle += 360.0 * round((phases[-1] - angle) / 360.0)
        phases.append(angle)
    return phases


def _log_between(f0, f1, y0, y1, level):
    share = (level - y0) / (y1 - y0)
    return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0))), share


def _checked(freqs, gains):
    if len(freqs) != len(gains):
        raise LoopError(f"{len(freqs)} frequencies against {len(gains)} gains")
    if len(freqs) < 3:
        raise LoopError(f"{len(freqs)} points are too few for a sweep")
    for f in freqs:
        if not math.isfinite(f) or f <= 0:
            raise LoopError(f"frequency {f} is not a positive number")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise LoopError("the frequencies do not rise")
    for gain in gains:
        if not (math.isfinite(gain.real) and math.isfinite(gain.imag)) or gain == 0:
            raise LoopError(f"gain {gain} is not a finite non-zero number")


def margins(freqs, gains):
    """Unity-gain frequency, phase and gain margins of the return ratio T(f).

    T is the return ratio, so a loop of negative feedback has T near a positive
    real number at the lowest frequency. A loop of positive sense, or one that
    never falls through unity, or whose phase never reaches -180 degrees in the
    sweep, has no margin to give and raises LoopError. Where either margin is
    met more than once, the least one counts.
    """
    freqs = [float(f) for f in freqs]
    gains = [complex(g) for g in gains]
    _checked(freqs, gains)

    # Sense at the lowest frequency
    first = gains[0]
    if abs(first) <= 1.0:
        raise LoopError(f"the loop gain is {20 * math.log10(abs(first)):.1f} dB at {freqs[0]:g} Hz, "
                        "not above unity")
    if first.real <= 0 or abs(math.degrees(cmath.phase(first))) >= 90.0:
        raise LoopError(f"the loop is of positive sense: T = {first.real:.4g}{first.imag:+.4g}j "
                        f"at {freqs[0]:g} Hz, phase {math.degrees(cmath.phase(first)):.1f} deg")

    decibels = [20 * math.log10(abs(g)) for g in gains]
    phases = unwrapped_phase(gains)

    # Phase margin at every unity crossing
    phase_points = []
    for k in range(len(freqs) - 1):
        if (decibels[k] > 0) != (decibels[k + 1] > 0):
            at, share = _log_between(freqs[k], freqs[k + 1], decibels[k], decibels[k + 1], 0.0)
            phase = phases[k] + share * (phases[k + 1] - phases[k])
            phase_points.append((180.0 + phase, at))
    if not phase_points:
        raise LoopError(f"the loop gain never falls through unity below {freqs[-1]:g} Hz")
    ugf = phase_points[0][1]
    pm, pm_at = min(phase_points)

    # Gain margin at every crossing of -180 degrees and its odd multiples
    gain_points = []
    for k in range(len(freqs) - 1):
        for turn in range(-7, 1):
            level = -180.0 + 360.0 * turn
            if (phases[k] > level) != (phases[k + 1] > level):
                at, share = _log_between(freqs[k], freqs[k + 1], phases[k], phases[k + 1], level)
                gain_points.append((-(decibels[k] + share * (decibels[k + 1] - decibels[k])), at))
    if not gain_points:
        raise LoopError(f"the phase never reaches -180 deg below {freqs[-1]:g} Hz")
    gm, gm_at = min(gain_points)
    return Margins(ugf, pm, gm, decibels[0], pm_at, gm_at)


def return_ratio(voltage_ratio, current_ratio):
    """Middlebrook's loop gain from the voltage and current injection ratios."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


# ============================================================================
# Model of the loop
# ============================================================================

@dataclass(frozen=True)
class LoopModel:
    """The loop broken at NM10's gate: the pair's transconductance over the
    capacitance at g, with the core's feedback factor and the follower's gain,
    and two equal poles above it that stand for the parasitic nodes."""
    gm_pair_s:   float
    feedback:    float
    follower:    float
    c_gate_f:    float
    pole_hz:     float

    @property
    def ugf_hz(self):
        return self.gm_pair_s * self.feedback * self.follower / (2 * math.pi * self.c_gate_f)

    def gain(self, f_hz):
        s = 2j * math.pi * f_hz
        return (2 * math.pi * self.ugf_hz / s) / (1 + s / (2 * math.pi * self.pole_hz)) ** 2

    @property
    def pm_deg(self):
        # Unity crossing by bisection, since |T| falls monotonically with f
        low, high = self.ugf_hz * 1e-6, self.ugf_hz
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(self.gain(middle)) > 1 else (low, middle)
        return 90.0 - 2 * math.degrees(math.atan(high / self.pole_hz))

    @property
    def gm_db(self):
        # The phase reaches -180 degrees at the pole frequency, where |T| = ugf / (2 pole)
        return 20 * math.log10(2 * self.pole_hz / self.ugf_hz)


def _core_share(gm1_s, gm2_s, r8_ohm, r5_ohm, r9_ohm, rc_ohm, ictat_gm_s):
    """Q2's base-emitter change per volt on vref, and the string's conductance."""
    conductance = gm2_s + gm1_s / (1 + gm1_s * r8_ohm) + (0.0 if math.isinf(rc_ohm) else 1.0 / rc_ohm)
    lift = r9_ohm * ictat_gm_s
    return 1.0 / ((1 + lift) * (1 + r5_ohm * conductance) + r9_ohm * conductance), conductance


def core_feedback(gm1_s, gm2_s, r6_tap_ohm, r7_ohm, r8_ohm, r5_ohm, r9_ohm, rc_ohm=math.inf,
                  ictat_gm_s=0.0):
    """Small-signal d(Xt - Y)/d(vref) of the Brokaw core, with the bases on vref.

    Q2's current follows its base-emitter change u and Q1's is degenerated by
    R8. Both, with Rc's across Q2's junction, flow through R5 and R9. NM17
    (gate on vref, source on F) adds ictat_gm_s (vref - F) into R9, which
    lifts F and takes a share of u away.
    """
    share, _ = _core_share(gm1_s, gm2_s, r8_ohm, r5_ohm, r9_ohm, rc_ohm, ictat_gm_s)
    q1 = gm1_s / (1 + gm1_s * r8_ohm)
    return (gm2_s * r7_ohm - q1 * r6_tap_ohm) * share


def core_conductance(gm1_s, gm2_s, r8_ohm, r5_ohm, r9_ohm, rc_ohm=math.inf, ictat_gm_s=0.0):
    """Small-signal conductance of the core from vref, the collector currents' change per volt."""
    share, conductance = _core_share(gm1_s, gm2_s, r8_ohm, r5_ohm, r9_ohm, rc_ohm, ictat_gm_s)
    return conductance * share


def follower_gain(gm_follower_s, g_load_s):
    return gm_follower_s / (gm_follower_s + g_load_s)

