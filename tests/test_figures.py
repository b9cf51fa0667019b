import pytest

from anktick import figures


def square(edges, times):
    """0 or 1.2 V at each time, rising at each edge and falling 400 ps later."""
    return [1.2 if any(edge <= time < edge + 400.0 for edge in edges) else 0.0 for time in times]


def write_record(path, ref, fb, release, enable, end=60000.0):
    times = [step * 10.0 for step in range(int(end / 10.0))]
    columns = [square(ref, times), square(fb, times),
               [0.5] * len(times),
               [1.2 if time >= release else 0.0 for time in times],
               [1.2 if time >= enable else 0.0 for time in times]]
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
