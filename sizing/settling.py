"""Settling of a single-pole opamp in feedback, conventional and revised models.

The equations follow H. Aminzadeh, R. Lotfi, K. Mafinezhad, "Design of
low-power single-stage operational amplifiers based on an optimized settling
model" (Springer, 2008). Equation numbers in the comments are the paper's.
GBW is an angular frequency (rad/s) throughout, as in the paper.
"""

import math
from dataclasses import dataclass


class SettlingError(ValueError):
    pass


def require(**values):
    """Fail on a missing, non-numeric or non-positive parameter."""
    for name, value in values.items():
        if value is None:
            raise SettlingError(f"missing parameter: {name}")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise SettlingError(f"parameter {name} is not a number: {value!r}") from None
        if not math.isfinite(number) or number <= 0:
            raise SettlingError(f"parameter {name} must be positive, got {value!r}")


# Section 2, small-signal settling

def time_constants(error):
    """n = ln(1/e_SS), equation (6)."""
    require(error=error)
    if error >= 1:
        raise SettlingError(f"settling error must be below 1, got {error!r}")
    return math.log(1 / error)


def dynamic_error(total_error, beta, a0=None):
    """e_SS = e_SS,t - 1/(A0 beta), equation (3). No A0 means infinite gain."""
    require(total_error=total_error, beta=beta)
    if a0 is None:
        return total_error
    require(a0=a0)
    error = total_error - 1 / (a0 * beta)
    if error <= 0:
        raise SettlingError(f"gain error 1/(A0 beta) = {1 / (a0 * beta):.3g} uses up the whole"
                            f" settling error {total_error:.3g}")
    return error


def small_signal_time(n, beta, gbw):
    """t_SS = n / (beta GBW), equation (5)."""
    require(n=n, beta=beta, gbw=gbw)
    return n / (beta * gbw)


def gbw_small_signal(n, beta, ts):
    """Equation (7), for an opamp that never slews."""
    require(n=n, beta=beta, ts=ts)
    return n / (beta * ts)


# Section 3, conventional model

def overdrive(gm_id):
    """Veff = 2 ID / gm, which makes gm Veff equal the tail current (equation (9))."""
    require(gm_id=gm_id)
    return 2 / gm_id


def slew_rate(veff, gbw):
    """SR = Veff GBW, equation (14)."""
    require(veff=veff, gbw=gbw)
    return veff * gbw


def gbw_conventional(n, beta, vswing, veff, ts):
    """Equation (13): the whole step is slewed, then n time constants."""
    require(n=n, beta=beta, vswing=vswing, veff=veff, ts=ts)
    return (n / beta + vswing / veff) / ts


def slewing_time_conventional(vstep, veff, gbw):
    """t_LS = Vswing / (Veff GBW), equation (11)."""
    require(vstep=vstep, veff=veff, gbw=gbw)
    return vstep / (veff * gbw)


# Section 4.1, revised model

def slew_limited(vstep, beta, veff):
    """A step above Veff/beta starts with slewing, equation (16)."""
    require(vstep=vstep, beta=beta, veff=veff)
    return vstep > veff / beta


def slewing_time_revised(vstep, beta, veff, gbw):
    """t_LS = Vomax/SR - 1/(beta GBW), equation (25), and zero below Veff/beta."""
    require(vstep=vstep, beta=beta, veff=veff, gbw=gbw)
    if not slew_limited(vstep, beta, veff):
        return 0.0
    return vstep / slew_rate(veff, gbw) - 1 / (beta * gbw)


def gbw_revised(n, beta, vswing, veff, ts):
    """Equation (27), or equation (7) for a step too small to slew.

    The two meet at Vswing = Veff/beta, so the result is continuous.
    """
    require(n=n, beta=beta, vswing=vswing, veff=veff, ts=ts)
    if not slew_limited(vswing, beta, veff):
        return gbw_small_signal(n, beta, ts)
    return ((n - 1) / beta + vswing / veff) / ts


def slewing_time_measured(distance, slew, tau):
    """Section 4.1 with SR and the time constant read from a waveform: slewing ends where the
    exponential's slope, error/tau, has fallen to SR, so at an error of SR tau."""
    require(distance=distance, slew=slew, tau=tau)
    return max(0.0, distance / slew - tau)


def settling_time_measured(distance, band, slew, tau):
    """Slewing as above, then the error falls as exp(-t/tau) from SR tau (or the whole distance,
    if that is smaller) into the band."""
    require(distance=distance, band=band, slew=slew, tau=tau)
    linear = min(distance, slew * tau)
    return slewing_time_measured(distance, slew, tau) + tau * math.log(max(linear / band, 1.0))


def response_revised(t, vstep, beta, veff, gbw):
    """Output of the revised model at time t, equations (17) and (24)."""
    require(vstep=vstep, beta=beta, veff=veff, gbw=gbw)
    rate = slew_rate(veff, gbw)
    slewing = slewing_time_revised(vstep, beta, veff, gbw)
    if t < slewing:
        return rate * t
    amplitude = rate / (beta * gbw) if slewing > 0 else vstep
    return vstep - amplitude * math.exp(-beta * gbw * (t - slewing))


def time_left(ts, delays):
    """Settling time left once the stage's fixed delays are taken out of ts.

    delays is a list of (seconds, source) pairs, and must hold at least one.
    """
    require(ts=ts)
    if not delays:
        raise SettlingError("missing parameter: delay (give 0 with its reason where there is none)")
    total = 0.0
    for value, source in delays:
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise SettlingError(f"delay is not a number: {value!r}") from None
        if not math.isfinite(value) or value < 0:
            raise SettlingError(f"delay must be zero or positive, got {value!r}")
        if not str(source or "").strip() or str(source).startswith("--"):
            raise SettlingError(f"delay {value:g} s has no source")
        total += value
    if total >= ts:
        raise SettlingError(f"delays of {total * 1e9:.3g} ns leave nothing of ts = {ts * 1e9:.3g} ns")
    return ts - total


# Sections 4.2 and 4.3, power and design procedure

def transconductance(cl, gbw):
    """g_mi = CL GBW, equations (10) and (35)."""
    require(cl=cl, gbw=gbw)
    return cl * gbw


def tail_current(gm, veff):
    """I_tail = 2 I_i = g_mi Veff, equations (9) and (36)."""
    require(gm=gm, veff=veff)
    return gm * veff


def power(vdd, tail, folded=True):
    """P = VDD I_tail, equation (28). A folded cascode draws the tail again in its folding branches."""
    require(vdd=vdd, tail=tail)
    return vdd * tail * (2 if folded else 1)


@dataclass(frozen=True)
class Sizing:
    model: str
    gbw: float
    gm: float
    tail: float
    slew_rate: float
    slewing_time: float
    small_signal_time: float

    @property
    def gbw_hz(self):
        return self.gbw / (2 * math.pi)


def size(ts, error, beta, cl, vswing, gm_id, a0=None):
    """Size the input pair under both models. Returns (n, Veff, {model: Sizing})."""
    require(ts=ts, error=error, beta=beta, cl=cl, vswing=vswing, gm_id=gm_id)
    if beta >= 1:
        raise SettlingError(f"feedback factor must be below 1, got {beta!r}")
    n = time_constants(dynamic_error(error, beta, a0))
    veff = overdrive(gm_id)

    results = {}
    for model, gbw_of, slewing_of in (
        ("revised", gbw_revised, lambda gbw: slewing_time_revised(vswing, beta, veff, gbw)),
        ("conventional", gbw_conventional, lambda gbw: slewing_time_conventional(vswing, veff, gbw)),
    ):
        gbw = gbw_of(n, beta, vswing, veff, ts)
        gm = transconductance(cl, gbw)
        results[model] = Sizing(model, gbw, gm, tail_current(gm, veff), slew_rate(veff, gbw),
                                slewing_of(gbw), small_signal_time(n, beta, gbw))
    return n, veff, results
