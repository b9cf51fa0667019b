import os

import pytest

from anktick import plots

CASES = os.path.join(os.path.dirname(__file__), "cases")
SIZE_LIMIT = 60_000


def run_folder(root, bench, corner, view="schematic"):
    """An empty signoff run folder ROOT/spec/BENCH/CORNER with its netlists and deck."""
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (root / "netlists").mkdir(exist_ok=True)
    (root / "netlists" / f"pfd.{view}.spice").write_text("")
    (folder / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n.temp 27\n.param vdd=1.2\n")
    return folder


def write_conversions(folder, codes, stops=(2.5, 6.5, 10.5, 14.5, 18.5, 22.5, 26.5, 29.5)):
    lines = []
    for stop, code in zip(stops, codes):
        lines.append(f"conversion {stop} " + " ".join(["1"] * code + ["0"] * (32 - code)))
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def write_lock(folder, enable=10000.0, release=12500.0, end=90000.0):
    """1 GHz reference with node 16 settling from 700 ps to 1 ns by 0.8 of the error a cycle."""
    lines = ["time v(ref) v(fb) v(vctrl) v(release) v(en)"]
    ref = [500.0 + 1000.0 * n for n in range(int(end / 1000.0))]
    cycles_after = [sum(1 for other in ref if release < other < edge) for edge in ref]
    fb = [edge + (1000.0 - 300.0 * 0.8 ** count if edge > release else 700.0)
          for edge, count in zip(ref, cycles_after)]
    for step in range(0, int(end), 10):
        high_ref = any(edge <= step < edge + 400.0 for edge in ref if edge <= step < edge + 1000.0)
        high_fb = any(edge <= step < edge + 400.0 for edge in fb if edge - 1000.0 <= step <= edge + 400.0)
        row = [step * 1e-12, 1.2 * high_ref, 1.2 * high_fb, 0.5,
               1.2 * (step >= release), 1.2 * (step >= enable)]
        lines.append(" ".join(f"{value:.9e}" for value in row))
    (folder / "convert_wave.txt").write_text("\n".join(lines) + "\n")


def test_run_label_names_bench_corner_and_view(tmp_path):
    folder = run_folder(tmp_path, "convert", "slow_cold")
    assert plots.run_label(str(folder)) == "convert, slow_cold, schematic"
    assert plots.run_label(str(folder), "model") == "convert, slow_cold, model"
    with pytest.raises(OSError):
        plots.run_label(str(tmp_path / "other" / "spec" / "convert" / "typical"))


def test_linearity_of_a_known_density():
    # code 10 takes half an LSB more than its share and code 20 half an LSB less
    inner, dnl, inl = plots.linearity(*plots.read_density(os.path.join(CASES, "model_density.csv")))
    assert inner == list(range(1, 32))
    assert dnl[9] == pytest.approx(0.5) and dnl[19] == pytest.approx(-0.5)
    assert max(abs(step) for index, step in enumerate(dnl) if index not in (9, 19)) == pytest.approx(0.0)
    assert inl[8] == pytest.approx(0.0)
    assert inl[9] == pytest.approx(0.5) and inl[18] == pytest.approx(0.5)
    assert inl[19] == pytest.approx(0.0) and inl[-1] == pytest.approx(0.0)


def test_linearity_in_the_other_order():
    codes, hits = plots.read_density(os.path.join(CASES, "model_density.csv"))
    hits[10], hits[20] = hits[20], hits[10]
    _, dnl, inl = plots.linearity(codes, hits)
    assert dnl[9] == pytest.approx(-0.5) and dnl[19] == pytest.approx(0.5)
    assert min(inl) == pytest.approx(-0.5)


@pytest.mark.parametrize("case", ["model_density_garbled.csv", "model_density_missing_code.csv",
                                  "no_such_density.csv"])
def test_bad_density_fails(case, tmp_path):
    with pytest.raises((ValueError, OSError)):
        plots.density(os.path.join(CASES, case), str(tmp_path), "model, typical, model", "model_typical")
    assert not list(tmp_path.iterdir())


def test_plots_are_small_and_named_after_their_run(tmp_path):
    convert = run_folder(tmp_path / "convert_run", "convert", "typical")
    write_conversions(convert, [2, 6, 10, 14, 18, 22, 26, 29])
    write_lock(convert)
    model = run_folder(tmp_path / "model_run", "model", "typical")
    (model / "code_density.csv").write_text(open(os.path.join(CASES, "model_density.csv")).read())
    out = tmp_path / "plots"
    plots.main(["--out", str(out), "--convert", str(convert), "--model", str(model)])
    written = sorted(path.name for path in out.iterdir())
    assert written == ["linearity_model_typical.png", "lock_convert_typical.png",
                       "transfer_convert_typical.png"]
    assert all(0 < (out / name).stat().st_size < SIZE_LIMIT for name in written)


def test_transfer_of_a_short_record_fails(tmp_path):
    convert = run_folder(tmp_path, "convert", "typical")
    write_conversions(convert, [2, 6, 10, 14, 18, 22, 26])
    with pytest.raises(ValueError):
        plots.transfer(str(convert), str(tmp_path))
    assert not list(tmp_path.glob("*.png"))
