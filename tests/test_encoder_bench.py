import shutil

import pytest

from anktick import encoder_bench

VECTOR_LOG = """mismatch: T 01111111111111111111111111111111 gives CODE 30 OVER 0, model 31 0
vectors = 200
failures = 3
encoder_tb.sv:63: $finish called at 2005000 (1ps)
"""

RESET_LOG = """unknown output in reset: OVER x CODE xxxxx
checks = 11
reset_failures = 1
reset_unknowns = 6
"""


# reading the logs

def test_known_logs():
    figures = encoder_bench.bench_figures(VECTOR_LOG, RESET_LOG, 200)
    assert figures["vector_failures"] == 3
    assert figures["reset_failures"] == 1
    assert figures["failures"] == 4
    assert figures["reset_unknowns"] == 6


def test_fewer_vectors_than_written_fails():
    with pytest.raises(ValueError, match="200 vectors checked of 5000"):
        encoder_bench.bench_figures(VECTOR_LOG, RESET_LOG, 5000)


def test_missing_figure_fails():
    log = VECTOR_LOG.replace("failures = 3\n", "")
    with pytest.raises(ValueError, match="not printed: failures"):
        encoder_bench.bench_figures(log, RESET_LOG, 200)


def test_garbled_figure_fails():
    log = RESET_LOG.replace("reset_unknowns = 6", "reset_unknowns = x")
    with pytest.raises(ValueError, match="not an integer"):
        encoder_bench.bench_figures(VECTOR_LOG, log, 200)


def test_repeated_figure_fails():
    with pytest.raises(ValueError, match="printed twice"):
        encoder_bench.bench_figures(VECTOR_LOG + "failures = 0\n", RESET_LOG, 200)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        encoder_bench.bench_figures("", RESET_LOG, 200)


# the benches in Icarus

@pytest.fixture
def icarus():
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("Icarus Verilog is not installed")


def test_encoder_passes_a_short_run(icarus, tmp_path):
    figures = encoder_bench.run_bench(tmp_path, count=300, seed=4)
    assert figures["vectors"] == 300
    assert figures["bubbled_vectors"] > 0
    assert figures["failures"] == 0
    assert figures["reset_unknowns"] == 0


def test_garbled_vector_file_stops_the_bench(icarus, tmp_path):
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("0000000000000000000000000000000111 3 0\n")
    with pytest.raises(SystemExit, match="failed"):
        encoder_bench.simulate(tmp_path, "encoder_tb", encoder_bench.VECTOR_BENCH, [f"+vectors={vectors}"])
