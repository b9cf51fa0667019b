import re

import pytest

from anktick import tables


def ramp_node(rise_at, fall_at, vdd=1.2, edge=20.0, end=2000.0):
    """A high pulse with linear 20 ps edges, sampled every 5 ps, crossing mid-rail at the given times."""
    times = [5.0 * index for index in range(int(end / 5.0) + 1)]
    values = []
    for time in times:
        up = min(max((time - rise_at) / edge + 0.5, 0.0), 1.0)
        down = min(max((time - fall_at) / edge + 0.5, 0.0), 1.0)
        values.append(vdd * (up - down))
    return times, values


def inverted_node(fall_at, rise_at, vdd=1.2, edge=20.0, end=2000.0):
    times, values = ramp_node(fall_at, rise_at, vdd, edge, end)
    return times, [vdd - value for value in values]


# chain of one-edge cells: odd cells fall on the hit in 55 ps, even cells rise in 70 ps,
# and every cell passes the reset in 90 ps

FALL_PS = 55.0
RISE_PS = 70.0
RESET_PS = 90.0


def chain_edges(cells=4, launch=100.0, width=1000.0):
    """Crossing times (rising, falling) of each node, node 0 rising on the hit."""
    hit, reset = launch, launch + width
    edges = [(hit, reset)]
    for k in range(1, cells + 1):
        hit += FALL_PS if k % 2 else RISE_PS
        reset += RESET_PS
        edges.append((reset, hit) if k % 2 else (hit, reset))
    return edges


def test_cell_delays_keep_hit_and_reset_apart():
    fall, rise, reset = tables.cell_delays(chain_edges(), range(1, 5))
    assert fall == pytest.approx(FALL_PS, abs=1e-9)
    assert rise == pytest.approx(RISE_PS, abs=1e-9)
    assert reset == pytest.approx(RESET_PS, abs=1e-9)


def test_cell_delays_from_sampled_waveforms():
    edges = chain_edges()
    found = []
    for rising, falling in edges:
        if rising < falling:
            times, values = ramp_node(rising, falling)
        else:
            times, values = inverted_node(falling, rising)
        found.append(tables.node_edges(times, values, 0.6))
    for (rising, falling), (expected_rising, expected_falling) in zip(found, edges):
        assert rising == pytest.approx(expected_rising, abs=0.01)
        assert falling == pytest.approx(expected_falling, abs=0.01)
    fall, rise, reset = tables.cell_delays(found, range(1, 5))
    assert fall == pytest.approx(FALL_PS, abs=0.01)
    assert rise == pytest.approx(RISE_PS, abs=0.01)
    assert reset == pytest.approx(RESET_PS, abs=0.01)


def test_swapped_parity_is_not_read_as_a_hit():
    # a chain whose node 0 falls on the hit puts the reset where the hit belongs
    edges = [(falling, rising) for rising, falling in chain_edges()]
    with pytest.raises(ValueError):
        tables.cell_delays(edges, range(1, 5))


def test_edges_out_of_order_raise():
    edges = chain_edges()
    edges[2] = (edges[2][1], edges[2][0])
    with pytest.raises(ValueError):
        tables.cell_delays(edges, range(1, 5))


def test_cells_of_one_parity_raise():
    with pytest.raises(ValueError):
        tables.cell_delays(chain_edges(), [1, 3])


def test_node_that_never_moves_raises():
    times = [5.0 * index for index in range(100)]
    with pytest.raises(ValueError):
        tables.node_edges(times, [0.0] * 100, 0.6)


def test_node_with_two_pulses_raises():
    times, first = ramp_node(100.0, 300.0)
    _, second = ramp_node(600.0, 900.0)
    with pytest.raises(ValueError):
        tables.node_edges(times, [a + b for a, b in zip(first, second)], 0.6)


def test_cell_outside_the_chain_raises():
    with pytest.raises(ValueError):
        tables.cell_delays(chain_edges(cells=4), range(3, 7))


# delay against current, tau_0 = 30 ps and 3600 ps uA

CURRENTS = [20, 30, 45, 65, 90, 115, 150, 200, 260, 340, 450, 600]


def delay(current):
    return 30.0 + 3600.0 / current


def test_current_for_delay():
    delays = [delay(current) for current in CURRENTS]
    assert tables.current_for_delay(CURRENTS, delays, 62.5) == pytest.approx(3600.0 / 32.5, rel=1e-9)
    assert tables.current_for_delay(CURRENTS, delays, 46.875) == pytest.approx(3600.0 / 16.875, rel=1e-9)


def test_current_for_delay_in_either_order():
    delays = [delay(current) for current in CURRENTS]
    reversed_pairs = list(zip(CURRENTS, delays))[::-1]
    found = tables.current_for_delay([pair[0] for pair in reversed_pairs],
                                     [pair[1] for pair in reversed_pairs], 62.5)
    assert found == pytest.approx(3600.0 / 32.5, rel=1e-9)


def test_unreached_delay_gives_none():
    delays = [delay(current) for current in CURRENTS]
    assert tables.current_for_delay(CURRENTS, delays, 35.0) is None
    assert tables.current_for_delay(CURRENTS, delays, 500.0) is None


def test_tau0_fit():
    delays = [delay(current) for current in CURRENTS]
    assert tables.tau0_fit(CURRENTS, delays, 110.0) == pytest.approx(30.0, abs=1e-6)


def test_tau0_fit_is_local():
    # a delay that bends at low current must not move the fit near 250 uA
    delays = [delay(current) + (200.0 / current) ** 2 for current in CURRENTS]
    assert tables.tau0_fit(CURRENTS, delays, 250.0) == pytest.approx(30.0, abs=1.0)


def test_tau0_fit_needs_enough_points():
    with pytest.raises(ValueError):
        tables.tau0_fit([100, 200], [66.0, 48.0], 150.0)
    with pytest.raises(ValueError):
        tables.tau0_fit(CURRENTS, [delay(current) for current in CURRENTS[:-1]], 150.0)


def test_delay_rising_with_current_raises():
    with pytest.raises(ValueError):
        tables.tau0_fit(CURRENTS, [100.0 - delay(current) for current in CURRENTS], 110.0)


def rows(shift_fall, shift_rise, scale=1.0):
    return [{"current_ua": current, "hit_fall_ps": f"{scale * delay(current) + shift_fall:.6f}",
             "hit_rise_ps": f"{scale * delay(current) + shift_rise:.6f}"} for current in CURRENTS]


def test_tau0_row_with_an_unreached_fast_delay():
    # mean delay 45 + 3600 / I reaches 62.5 ps at 206 uA, and 46.875 ps only at 1920 uA
    row = tables.tau0_row("slow_hot", {"slow": rows(20.0, 10.0), "fast": rows(20.0, 10.0)})
    assert float(row["current_slow_ua"]) == pytest.approx(3600.0 / 17.5, rel=1e-3)
    assert float(row["tau0_slow_ps"]) == pytest.approx(45.0, abs=0.01)
    assert row["current_fast_ua"] == "" and row["tau0_fast_ps"] == ""
    assert "fast line: 46.875 ps not reached" in row["note"]
    assert row["ratio_fast_slow"] == ""


def test_tau0_row_ratio():
    # the fast line carries 0.75 of the slow line's delay at every current
    row = tables.tau0_row("typical", {"slow": rows(3.0, -3.0), "fast": rows(2.25, -2.25, 0.75)})
    assert float(row["current_slow_ua"]) == pytest.approx(3600.0 / 32.5, rel=1e-3)
    assert float(row["current_fast_ua"]) == pytest.approx(3600.0 / 32.5, rel=1e-3)
    assert float(row["ratio_fast_slow"]) == pytest.approx(1.0, abs=2e-3)
    assert float(row["tau0_slow_ps"]) == pytest.approx(30.0, abs=0.01)
    assert float(row["tau0_fast_ps"]) == pytest.approx(22.5, abs=0.01)
    assert row["note"] == ""


def test_tau0_row_ratio_is_fast_over_slow():
    # a fast line at 0.8 of the slow line's delay plus 5 ps needs more current than the slow one
    fast = [{"current_ua": current, "hit_fall_ps": f"{0.8 * delay(current) + 5.0:.6f}",
             "hit_rise_ps": f"{0.8 * delay(current) + 5.0:.6f}"} for current in CURRENTS]
    row = tables.tau0_row("typical", {"slow": rows(0.0, 0.0), "fast": fast})
    expected = (2880.0 / (46.875 - 29.0)) / (3600.0 / 32.5)
    assert float(row["ratio_fast_slow"]) == pytest.approx(expected, rel=2e-3)
    assert float(row["ratio_fast_slow"]) > 1.0


def test_tau0_row_skips_rows_without_a_delay():
    slow = rows(0.0, 0.0)
    slow[0] = {"current_ua": CURRENTS[0], "hit_fall_ps": "", "hit_rise_ps": "", "note": "no delay"}
    row = tables.tau0_row("typical", {"slow": slow, "fast": rows(0.0, 0.0, 0.75)})
    assert float(row["current_slow_ua"]) == pytest.approx(3600.0 / 32.5, rel=1e-3)


def test_tau0_row_needs_both_lines():
    with pytest.raises(KeyError):
        tables.tau0_row("typical", {"slow": rows(0.0, 0.0)})


def test_garbled_wave_file_raises():
    with pytest.raises(ValueError):
        tables.table_rows("time v(n0)\n1e-12 0.1\n2e-12\n", 2)
    with pytest.raises(ValueError):
        tables.table_rows("time v(n0)\n1e-12 zero\n", 2)
    with pytest.raises(ValueError):
        tables.table_rows("time v(n0)\n", 2)
    with pytest.raises(ValueError):
        tables.table_rows("time v(n0)\n1e-12 nan\n", 2)


# chain deck

def chain_deck(monkeypatch, current_ua=40):
    monkeypatch.setattr(tables, "header", lambda corner: "* kit")
    return tables.chain_deck("typical", current_ua, 0)


def test_reference_units_are_one_starving_finger():
    fingers = tables.starving_fingers()
    assert fingers["xmn_starve"] == fingers["xmp_starve"]
    assert fingers["xmn_starve"] == (4.0, 0.18)


def test_p_units_carry_half_an_n_unit(monkeypatch):
    deck = chain_deck(monkeypatch, current_ua=40)
    n_current = re.search(r"^iref_n vdd vbn ([\d.]+)u$", deck, re.MULTILINE)
    p_current = re.search(r"^iref_p vbp 0 ([\d.]+)u$", deck, re.MULTILINE)
    assert float(n_current.group(1)) == pytest.approx(160.0)
    assert float(p_current.group(1)) == pytest.approx(80.0)


def test_taps_follow_the_node_parity(monkeypatch):
    taps = re.findall(r"^xtap_[sf](\d+) \S+ vdd 0 tap_(\w+)$", chain_deck(monkeypatch), re.MULTILINE)
    assert len(taps) == 2 * tables.CHAIN_STAGES
    for node, parity in taps:
        assert parity == ("odd" if int(node) % 2 else "even")
