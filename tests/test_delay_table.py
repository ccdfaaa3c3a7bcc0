import numpy as np
import pytest

from sizing import corners, delay_table

T = np.linspace(0, 3e-9, 3001)


def ramp(start, slope=1e9):
    """0 V until start, then rising at slope V/s up to 1.2 V."""
    return np.clip((T - start) * slope, 0, 1.2)


def test_crossing_of_a_ramp():
    assert delay_table.crossing(T, ramp(1e-9), 0.6, 0.0) == pytest.approx(1.6e-9, abs=1e-15)


def test_falling_edge_is_not_a_crossing():
    falling = 1.2 - ramp(1e-9)
    assert delay_table.crossing(T, falling, 0.6, 0.0) is None


def test_crossing_before_the_clock_is_ignored():
    pulse = np.where((T > 0.2e-9) & (T < 0.5e-9), 1.2, 0.0)
    assert delay_table.crossing(T, pulse, 0.6, 1e-9) is None


@pytest.mark.parametrize("first, second, winner", [("positive", "negative", "OP"), ("negative", "positive", "ON")])
def test_first_output_wins_in_both_orders(first, second, winner):
    clock = ramp(0.5e-9, 1e11)
    outputs = {first: ramp(1.0e-9, 1e10), second: ramp(1.4e-9, 1e10)}
    found, delay = delay_table.decide(T, clock, outputs["positive"], outputs["negative"], 0.6)
    assert found == winner
    # clock crosses 0.6 V at 0.506 ns, the first output at 1.06 ns
    assert delay == pytest.approx(1.06e-9 - 0.506e-9, abs=1e-13)


def test_no_decision_fails():
    with pytest.raises(delay_table.DelayError, match="neither"):
        delay_table.decide(T, ramp(0.5e-9, 1e11), np.zeros(T.size), np.full(T.size, 0.3), 0.6)


def test_unclocked_comparator_fails():
    with pytest.raises(delay_table.DelayError, match="clock"):
        delay_table.decide(T, np.zeros(T.size), ramp(1e-9), np.zeros(T.size), 0.6)


def test_garbled_vectors_fail():
    with pytest.raises(delay_table.DelayError, match="must match"):
        delay_table.crossing(T, ramp(1e-9)[:-5], 0.6, 0.0)
    with pytest.raises(delay_table.DelayError, match="must match"):
        delay_table.crossing(T[::-1], ramp(1e-9), 0.6, 0.0)


def test_deck_places_the_threshold_and_overdrives():
    corner = corners.Corner("ss_cold", "ss", 1.08, -40)
    text, saves = delay_table.deck(corner, "/design/subadc.spice", 0.1, 50e-12)
    assert "vrefp refp 0 0.590000" in text and "vrefn refn 0 0.490000" in text
    # +5 mV above a 100 mV threshold
    index = delay_table.OVERDRIVES_MV.index(5)
    assert f"vinp{index} inp{index} 0 0.592500" in text
    assert f"vinn{index} inn{index} 0 0.487500" in text
    assert f"xcmp{index} inp{index} inn{index} refp refn clk op{index} on{index} vdd 0 strongarm" in text
    assert len(saves) == 2 + 2 * len(delay_table.OVERDRIVES_MV)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        delay_table.main(["--out", str(tmp_path), "--subadc", str(tmp_path / "subadc.spice")])
    assert stop.value.code != 0
