import math

import pytest
from scipy.integrate import solve_ivp

from sizing import settling

# first cut of the OTA, sized at ss_hot
TS = 19.5e-9
ERROR = 7.3e-4
CL = 2.5e-12
VSWING = 0.44
GM_ID = 15


@pytest.mark.parametrize("beta", [0.2, 0.43, 0.8])
@pytest.mark.parametrize("ts", [5e-9, 19.5e-9, 1e-6])
def test_models_differ_by_one_over_beta_ts(beta, ts):
    n, veff, vswing = 7.2, 0.1, 2.0
    revised = settling.gbw_revised(n, beta, vswing, veff, ts)
    conventional = settling.gbw_conventional(n, beta, vswing, veff, ts)
    assert conventional - revised == pytest.approx(1 / (beta * ts), rel=1e-12)
    assert revised - conventional == pytest.approx(-1 / (beta * ts), rel=1e-12)


def test_difference_follows_beta_and_ts_not_their_swap():
    low = settling.gbw_conventional(7, 0.3, 1, 0.1, 10e-9) - settling.gbw_revised(7, 0.3, 1, 0.1, 10e-9)
    high = settling.gbw_conventional(7, 0.6, 1, 0.1, 20e-9) - settling.gbw_revised(7, 0.6, 1, 0.1, 20e-9)
    assert low == pytest.approx(4 * high, rel=1e-12)


def test_step_below_veff_over_beta_does_not_slew():
    beta, veff, gbw = 0.43, 0.1333, 9e8
    assert settling.slewing_time_revised(0.5 * veff / beta, beta, veff, gbw) == 0.0
    assert settling.slewing_time_revised(veff / beta, beta, veff, gbw) == 0.0
    assert not settling.slew_limited(veff / beta, beta, veff)


def test_step_just_above_veff_over_beta_slews_briefly():
    beta, veff, gbw = 0.43, 0.1333, 9e8
    tau = 1 / (beta * gbw)
    slewing = settling.slewing_time_revised(1.001 * veff / beta, beta, veff, gbw)
    assert 0 < slewing < 0.01 * tau
    assert slewing == pytest.approx(0.001 * tau, rel=1e-6)


def test_slewing_time_matches_the_derivation():
    # Slew at SR until the small-signal slope beta*GBW*(Vfinal - v) has fallen to SR.
    beta, veff, gbw, vstep = 0.43, 0.1333, 9.1e8, 0.44
    rate = settling.slew_rate(veff, gbw)

    def slope(t, v):
        return [min(rate, beta * gbw * (vstep - v[0]))]

    def handover(t, v):
        return beta * gbw * (vstep - v[0]) - rate

    handover.terminal = True
    solution = solve_ivp(slope, (0, 10e-9), [0.0], events=handover, max_step=1e-12, rtol=1e-10, atol=1e-12)
    assert solution.t_events[0].size == 1
    assert settling.slewing_time_revised(vstep, beta, veff, gbw) == pytest.approx(solution.t_events[0][0], rel=1e-4)


def test_revised_response_is_continuous_at_handover():
    beta, veff, gbw, vstep = 0.43, 0.1333, 9.1e8, 0.44
    slewing = settling.slewing_time_revised(vstep, beta, veff, gbw)
    before = settling.response_revised(slewing * (1 - 1e-9), vstep, beta, veff, gbw)
    after = settling.response_revised(slewing * (1 + 1e-9), vstep, beta, veff, gbw)
    assert before == pytest.approx(after, rel=1e-6)

    step = 1e-15
    slope = (settling.response_revised(slewing + 2 * step, vstep, beta, veff, gbw)
             - settling.response_revised(slewing + step, vstep, beta, veff, gbw)) / step
    assert slope == pytest.approx(settling.slew_rate(veff, gbw), rel=1e-4)
    assert settling.response_revised(1e-6, vstep, beta, veff, gbw) == pytest.approx(vstep, rel=1e-12)


@pytest.mark.parametrize("model", ["revised", "conventional"])
def test_slewing_and_linear_phases_fill_ts(model):
    _, _, results = settling.size(TS, ERROR, 0.43, CL, VSWING, GM_ID)
    result = results[model]
    assert result.slewing_time + result.small_signal_time == pytest.approx(TS, rel=1e-12)


def test_revised_gbw_is_continuous_at_the_slewing_boundary():
    n, beta, veff, ts = 7.2, 0.43, 0.1333, 19.5e-9
    edge = veff / beta
    below = settling.gbw_revised(n, beta, edge * (1 - 1e-9), veff, ts)
    above = settling.gbw_revised(n, beta, edge * (1 + 1e-9), veff, ts)
    assert below == pytest.approx(above, rel=1e-6)
    assert below == pytest.approx(settling.gbw_small_signal(n, beta, ts), rel=1e-12)


def test_overdrive_makes_large_and_small_signal_tails_equal():
    veff = settling.overdrive(15)
    assert veff == pytest.approx(0.13333, rel=1e-4)
    gm = 2.3e-3
    assert settling.tail_current(gm, veff) == pytest.approx(2 * gm / 15, rel=1e-12)


def test_first_cut_at_beta_043():
    n, veff, results = settling.size(TS, ERROR, 0.43, CL, VSWING, GM_ID)
    revised, conventional = results["revised"], results["conventional"]
    assert n == pytest.approx(7.2225, abs=1e-4)
    assert revised.gbw == pytest.approx(9.113e8, rel=1e-3)
    assert revised.gbw_hz == pytest.approx(145.04e6, rel=1e-3)
    assert revised.gm == pytest.approx(2.278e-3, rel=1e-3)
    assert revised.tail == pytest.approx(303.8e-6, rel=1e-3)
    assert conventional.gbw_hz == pytest.approx(164.02e6, rel=1e-3)
    assert conventional.tail == pytest.approx(343.5e-6, rel=1e-3)


def test_budget_figures_come_from_beta_of_the_capacitors():
    # The budget's 146 MHz, 307 uA, 166 MHz and 347 uA use beta = Cf/(Cs + Cf + Cp) = 1/2.35
    # unrounded. Its 307 uA is 2.3 mS times Veff, after gm was rounded.
    _, _, results = settling.size(TS, ERROR, 1 / 2.35, CL, VSWING, GM_ID)
    revised, conventional = results["revised"], results["conventional"]
    assert revised.gbw == pytest.approx(9.2e8, rel=0.005)
    assert revised.gbw_hz == pytest.approx(146e6, rel=0.005)
    assert revised.gm == pytest.approx(2.3e-3, rel=0.005)
    assert revised.tail == pytest.approx(307e-6, rel=0.005)
    assert conventional.gbw_hz == pytest.approx(166e6, rel=0.005)
    assert conventional.tail == pytest.approx(347e-6, rel=0.005)


def test_time_constants_and_gain_error():
    assert settling.time_constants(math.exp(-7)) == pytest.approx(7, rel=1e-12)
    a0 = 10 ** (90 / 20)
    assert settling.dynamic_error(7.3e-4, 0.43, a0) == pytest.approx(7.3e-4 - 1 / (a0 * 0.43), rel=1e-12)
    with pytest.raises(settling.SettlingError, match="uses up"):
        settling.dynamic_error(7.3e-4, 0.43, 10 ** (66 / 20))


def test_power_of_a_folded_cascode_is_twice_the_simple_one():
    assert settling.power(1.2, 350e-6, folded=False) == pytest.approx(0.42e-3, rel=1e-12)
    assert settling.power(1.2, 350e-6) == pytest.approx(0.84e-3, rel=1e-12)


@pytest.mark.parametrize("name", ["ts", "error", "beta", "cl", "vswing", "gm_id"])
def test_missing_parameter_fails(name):
    arguments = dict(ts=TS, error=ERROR, beta=0.43, cl=CL, vswing=VSWING, gm_id=GM_ID)
    arguments[name] = None
    with pytest.raises(settling.SettlingError, match=f"missing parameter: {name}"):
        settling.size(**arguments)


@pytest.mark.parametrize("value", [0, -1e-9, float("nan"), float("inf"), "fast"])
def test_bad_parameter_fails(value):
    with pytest.raises(settling.SettlingError, match="ts"):
        settling.size(value, ERROR, 0.43, CL, VSWING, GM_ID)


@pytest.mark.parametrize("error", [1.0, 2.0])
def test_error_of_one_or_more_fails(error):
    with pytest.raises(settling.SettlingError, match="below 1"):
        settling.time_constants(error)


def test_feedback_factor_of_one_or_more_fails():
    with pytest.raises(settling.SettlingError, match="feedback factor"):
        settling.size(TS, ERROR, 1.0, CL, VSWING, GM_ID)


def test_revised_gbw_leaves_margin_when_the_linear_phase_starts_below_the_step():
    # Equation (27) counts n time constants from the end of slewing, where only Veff/beta
    # of the step is left, so the error at ts is e * Veff / (beta * Vswing), not e.
    n, veff, results = settling.size(TS, ERROR, 0.43, CL, VSWING, GM_ID)
    gbw = results["revised"].gbw
    left = (VSWING - settling.response_revised(TS, VSWING, 0.43, veff, gbw)) / VSWING
    assert left == pytest.approx(ERROR * veff / (0.43 * VSWING), rel=1e-9)
    assert left == pytest.approx(0.7047 * ERROR, rel=1e-3)


# Section 4.1 with SR and the time constant read from a waveform
def test_measured_slewing_ends_where_the_exponential_slope_is_sr():
    # 0.4 V at 100 V/us with 2.5 ns: slew down to 0.25 V, which takes 1.5 ns
    assert settling.slewing_time_measured(0.4, 100e6, 2.5e-9) == pytest.approx(1.5e-9, rel=1e-12)
    assert settling.slewing_time_measured(0.2, 100e6, 2.5e-9) == 0.0
    band = 0.4 * 7.3e-4
    expected = 1.5e-9 + 2.5e-9 * math.log(0.25 / band)
    assert settling.settling_time_measured(0.4, band, 100e6, 2.5e-9) == pytest.approx(expected, rel=1e-12)
    assert settling.settling_time_measured(0.2, band, 100e6, 2.5e-9) == pytest.approx(
        2.5e-9 * math.log(0.2 / band), rel=1e-12)


def test_measured_slewing_is_the_revised_model_with_tau_of_beta_gbw():
    beta, veff, gbw, vstep = 0.43, 0.1333, 9.1e8, 0.44
    tau = 1 / (beta * gbw)
    slew = settling.slew_rate(veff, gbw)
    assert settling.slewing_time_measured(vstep, slew, tau) == pytest.approx(
        settling.slewing_time_revised(vstep, beta, veff, gbw), rel=1e-12)


def test_measured_settling_time_matches_the_slope_limited_response():
    slew, tau, distance = 100e6, 2.5e-9, 0.4
    band = distance * 7.3e-4

    def slope(t, v):
        return [-min(slew, v[0] / tau)]

    def inside(t, v):
        return v[0] - band

    inside.terminal = True
    solution = solve_ivp(slope, (0, 50e-9), [distance], events=inside, max_step=1e-12, rtol=1e-10,
                         atol=1e-15)
    assert settling.settling_time_measured(distance, band, slew, tau) == pytest.approx(
        solution.t_events[0][0], rel=1e-4)


@pytest.mark.parametrize("name", ["distance", "band", "slew", "tau"])
def test_measured_settling_without_a_figure_fails(name):
    arguments = dict(distance=0.4, band=3e-4, slew=1e8, tau=2e-9)
    arguments[name] = None
    with pytest.raises(settling.SettlingError, match=f"missing parameter: {name}"):
        settling.settling_time_measured(**arguments)


# fixed delays of the stage
def test_delays_come_off_the_settling_time():
    delays = [(0.41e-9, "PH2 after P2 at ss_hot"), ("0.1e-9", "another")]
    assert settling.time_left(20e-9, delays) == pytest.approx(19.49e-9, rel=1e-12)
    assert settling.time_left(20e-9, [(0, "none at this corner")]) == 20e-9


@pytest.mark.parametrize("delays", [None, []])
def test_missing_delay_fails(delays):
    with pytest.raises(settling.SettlingError, match="missing parameter: delay"):
        settling.time_left(20e-9, delays)


@pytest.mark.parametrize("delays", [[(20e-9, "as long")], [(25e-9, "longer")],
                                    [(12e-9, "first"), (8e-9, "second")]])
def test_delay_as_long_as_the_settling_time_fails(delays):
    with pytest.raises(settling.SettlingError, match="leave nothing"):
        settling.time_left(20e-9, delays)


@pytest.mark.parametrize("delay, source, message", [
    (-0.1e-9, "PH2", "zero or positive"),
    (float("nan"), "PH2", "zero or positive"),
    ("late", "PH2", "not a number"),
    (0.41e-9, " ", "no source"),
    (0.41e-9, None, "no source"),
    (0.41e-9, "--gm-id", "no source"),
])
def test_bad_delay_fails(delay, source, message):
    with pytest.raises(settling.SettlingError, match=message):
        settling.time_left(20e-9, [(delay, source)])
