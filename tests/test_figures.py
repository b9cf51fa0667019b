import pytest

from anktick import figures


def square(edges, times):
    """0 or 1.2 V at each time, rising at each edge and falling 400 ps later."""
    return [1.2 if any(edge <= time < edge + 400.0 for edge in edges) else 0.0 for time in times]


def step(time, rise, low=None):
    """1.2 V from rise on, except inside the low window."""
    if low and low[0] <= time < low[1]:
        return 0.0
    return 1.2 if time >= rise else 0.0


def write_record(path, ref, fb, release, enable, end=60000.0, enable_low=None, release_low=None):
    times = [step_ * 10.0 for step_ in range(int(end / 10.0))]
    columns = [square(ref, times), square(fb, times),
               [0.5] * len(times),
               [step(time, release, release_low) for time in times],
               [step(time, enable, enable_low) for time in times]]
    with open(path, "w") as wave:
        wave.write("time ref fb vctrl release en\n")
        for index, time in enumerate(times):
            wave.write(" ".join(f"{value:.6g}" for value in [time * 1e-12] + [column[index] for column in columns]) + "\n")


@pytest.fixture
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


def test_lock_record_pairs_edges_from_the_release(tmp_path, supply):
    # the parked replica drops two edges before the release at 10.5 ns
    ref = [1000.0 + 1000.0 * n for n in range(58)]
    fb = [edge + 700.0 for edge in ref if not 4000.0 <= edge <= 5000.0]
    path = tmp_path / "convert_wave.txt"
    write_record(path, ref, fb, release=10500.0, enable=10000.0)
    delays, unpaired, _, _ = figures.lock_record(str(path))
    assert unpaired == 0
    assert delays[0] == pytest.approx(700.0, abs=1.0)
    assert all(delay == pytest.approx(700.0, abs=1.0) for delay in delays)


def test_lock_record_ignores_a_release_before_the_enable(tmp_path, supply):
    ref = [1000.0 + 1000.0 * n for n in range(58)]
    fb = [edge + 300.0 for edge in ref[:20]] + [edge + 900.0 for edge in ref[20:]]
    path = tmp_path / "convert_wave.txt"
    write_record(path, ref, fb, release=200.0, enable=30000.0)
    # the release column is high from 200 ps, so it never rises after the enable
    with pytest.raises(ValueError):
        figures.lock_record(str(path))


def test_lock_record_without_enable_fails(tmp_path, supply):
    ref = [1000.0 + 1000.0 * n for n in range(58)]
    path = tmp_path / "convert_wave.txt"
    write_record(path, ref, [edge + 700.0 for edge in ref], release=10500.0, enable=1e9)
    with pytest.raises(ValueError):
        figures.lock_record(str(path))


def test_lock_record_needs_no_partner_for_the_last_reference_edge(tmp_path, supply):
    # locked at one period, the last reference edge's partner falls after the end of the run
    ref = [1000.0 + 1000.0 * n for n in range(59)]
    fb = [edge + 1000.0 for edge in ref[:-1]]
    path = tmp_path / "convert_wave.txt"
    write_record(path, ref, fb, release=10500.0, enable=10000.0)
    delays, unpaired, _, _ = figures.lock_record(str(path))
    assert unpaired == 0
    assert delays[-1] == pytest.approx(1000.0, abs=1.0)


def test_relock_record_starts_after_the_last_enable(tmp_path, supply):
    # locked at 700 ps, EN low from 30 ns to 33 ns, then locked again at 1 ns
    ref = [1000.0 + 1000.0 * n for n in range(78)]
    fb = [edge + 700.0 for edge in ref if edge < 30000.0] + [edge + 1000.0 for edge in ref if edge > 33000.0][:-1]
    path = tmp_path / "relock_wave.txt"
    write_record(path, ref, fb, release=10500.0, enable=10000.0, end=80000.0,
                 enable_low=(30000.0, 33000.0), release_low=(30000.0, 34500.0))
    first, _, _, _ = figures.lock_record(str(path))
    assert first[0] == pytest.approx(700.0, abs=1.0)
    again, unpaired, _, _ = figures.lock_record(str(path), last_enable=True)
    assert unpaired == 0
    assert again[0] == pytest.approx(1000.0, abs=1.0)
    assert len(again) < len(first)


def test_relock_record_without_a_release_after_the_last_enable_fails(tmp_path, supply):
    ref = [1000.0 + 1000.0 * n for n in range(78)]
    path = tmp_path / "relock_wave.txt"
    # the release never returns after EN rises again at 33 ns
    write_record(path, ref, [edge + 700.0 for edge in ref], release=10500.0, enable=10000.0, end=80000.0,
                 enable_low=(30000.0, 33000.0), release_low=(30000.0, 90000.0))
    with pytest.raises(ValueError):
        figures.lock_record(str(path), last_enable=True)
