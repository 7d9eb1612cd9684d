import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.runio import MeasurementError
from meas.sweep import check_window, decode_events, largest_drop, logic, read_events, sweep_figures

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

COARSE = [0, 128, 256, 384, 512, 640, 768, 896, 1023]


def synthetic(turn, peak, extra=()):
    near = range(max(0, turn - 3), min(1024, turn + 4))
    codes = np.array(sorted(set(COARSE) | set(near) | set(extra)))
    bits = (codes >= turn).astype(int)
    td = np.maximum(20, 130 - 9 * np.abs(codes - peak))
    return codes, bits, td


def run_main(tmp_path, case, early=None):
    for name in ("sweep.dat", "sweep_late.dat"):
        (tmp_path / name).write_bytes((CASES / case).read_bytes())
    (tmp_path / "sweep_early.dat").write_bytes((CASES / (early or case)).read_bytes())
    return subprocess.run([sys.executable, "-m", "meas.sweep"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})


# known turn and peak
@pytest.mark.parametrize("peak, offset", [(344, 1), (345, 0), (347, 2), (341, 4), (0, 345)])
def test_turn_and_peak(peak, offset):
    codes, bits, td = synthetic(345, peak, extra=[peak])
    assert sweep_figures(codes, bits, td) == (345, offset)


def test_order_of_events_does_not_matter():
    codes, bits, td = synthetic(600, 602)
    forward = sweep_figures(codes, bits, td)
    backward = sweep_figures(codes[::-1], bits[::-1], td[::-1])
    shuffled = np.random.default_rng(1).permutation(len(codes))
    assert forward == backward == sweep_figures(codes[shuffled], bits[shuffled], td[shuffled]) == (600, 2)


@pytest.mark.parametrize("first, second", [(343, 348), (348, 343)])
def test_tie_takes_the_farther_code(first, second):
    codes, bits, td = synthetic(345, 345)
    td = np.where(np.isin(codes, [first, second]), 500, td)
    assert sweep_figures(codes, bits, td) == (345, 3)


def test_turn_at_the_ends_of_the_span():
    codes, bits, td = synthetic(1023, 1022)
    assert sweep_figures(codes, bits, td) == (1023, 1)
    codes, bits, td = synthetic(1, 0)
    assert sweep_figures(codes, bits, td) == (1, 1)


# patterns that cannot pass
def test_bit_falling_back_fails():
    codes, bits, td = synthetic(345, 344)
    bits[codes == 768] = 0
    with pytest.raises(MeasurementError, match="not monotonic"):
        sweep_figures(codes, bits, td)


@pytest.mark.parametrize("level", [0, 1])
def test_no_turn_fails(level):
    codes, _, td = synthetic(345, 344)
    with pytest.raises(MeasurementError, match="no turn"):
        sweep_figures(codes, np.full(len(codes), level), td)


def test_unresolved_turn_fails():
    codes = np.array(COARSE)
    with pytest.raises(MeasurementError, match="not resolved"):
        sweep_figures(codes, (codes >= 300).astype(int), np.full(len(codes), 20))


def test_one_code_with_two_results_fails():
    codes, bits, td = synthetic(345, 344)
    codes = np.append(codes, 345)
    bits = np.append(bits, 0)
    td = np.append(td, 20)
    with pytest.raises(MeasurementError, match="two results"):
        sweep_figures(codes, bits, td)


def test_middle_level_is_undecided():
    assert list(logic([0.0, 0.1, 1.1, 1.2], 1.2, "bit_q")) == [0, 0, 1, 1]
    with pytest.raises(MeasurementError, match="undecided"):
        logic([0.0, 0.6, 1.2], 1.2, "bit_q")


# tables as the deck writes them
def test_table_decodes_to_known_codes():
    codes, bits, td = decode_events(read_events(CASES / "sweep_turn345_peak344.dat"))
    assert td[codes == 344][0] == 130
    assert td[codes == 0][0] == 20
    assert sweep_figures(codes, bits, td) == (345, 1)


@pytest.mark.parametrize("case, turn, offset", [("sweep_turn345_peak344.dat", 345, 1),
                                                ("sweep_turn345_peak347_reversed.dat", 345, 2)])
def test_main_prints_figures(tmp_path, case, turn, offset):
    result = run_main(tmp_path, case)
    assert result.returncode == 0, result.stderr
    assert f"turn_code = {turn}\n" in result.stdout
    assert f"peak_offset_codes = {offset}\n" in result.stdout


@pytest.mark.parametrize("case", ["sweep_nonmonotonic.dat", "sweep_undecided.dat"])
def test_main_fails_on_bad_sweep(tmp_path, case):
    result = run_main(tmp_path, case)
    assert result.returncode != 0
    assert "peak_offset_codes" not in result.stdout


def test_main_prints_the_largest_drop(tmp_path):
    result = run_main(tmp_path, "sweep_turn345_peak344.dat")
    assert result.returncode == 0, result.stderr
    assert "max_drop_steps = 0\n" in result.stdout


def test_main_fails_when_an_output_moves_at_the_capture_edge(tmp_path):
    result = run_main(tmp_path, "sweep_turn345_peak344.dat", early="sweep_turn345_peak344_early_moved.dat")
    assert result.returncode != 0
    assert "capture window" in result.stderr


def test_main_fails_without_the_window_tables(tmp_path):
    (tmp_path / "sweep.dat").write_bytes((CASES / "sweep_turn345_peak344.dat").read_bytes())
    result = subprocess.run([sys.executable, "-m", "meas.sweep"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "missing" in result.stderr


# capture window
def test_window_of_other_events_fails():
    events = read_events(CASES / "sweep_turn345_peak344.dat")
    other = dict(events, trim_code=events["trim_code"][::-1])
    with pytest.raises(MeasurementError, match="other events"):
        check_window(events, {"early": other})


def test_steady_window_passes():
    events = read_events(CASES / "sweep_turn345_peak344.dat")
    check_window(events, {"early": events, "late": events})


# misdecoded events
def test_no_drop_on_a_clean_sweep():
    codes, bits, td = synthetic(345, 345)
    assert largest_drop(codes, bits, td) == 0


@pytest.mark.parametrize("code, expected", [(343, 103 - 3), (768, 20 - 3)])
def test_drop_of_one_misread_event(code, expected):
    # one event read as 3 steps, next to the turn (its farther neighbour reads 103) or far above it
    codes, bits, td = synthetic(345, 345)
    td = np.where(codes == code, 3, td)
    assert largest_drop(codes, bits, td) == expected


@pytest.mark.parametrize("near, far", [(40, 44), (44, 40)])
def test_drop_above_the_turn_in_both_orders(near, far):
    # above the turn t_d must fall with the code, so a farther code reading longer is a drop
    codes = np.array([0, 100, 200, 301, 400, 500])
    bits = (codes >= 301).astype(int)
    td = np.array([10, 20, 30, 61, near, far])
    assert largest_drop(codes, bits, td) == max(0, far - near)
    assert largest_drop(codes[::-1], bits[::-1], td[::-1]) == max(0, far - near)


@pytest.mark.parametrize("far, near", [(33, 30), (30, 33)])
def test_drop_below_the_turn_in_both_orders(far, near):
    codes = np.array([0, 100, 200, 301, 400, 500])
    bits = (codes >= 301).astype(int)
    td = np.array([10, far, near, 61, 30, 20])
    assert largest_drop(codes, bits, td) == max(0, far - near)


def test_too_few_events_for_a_drop():
    with pytest.raises(MeasurementError, match="too few"):
        largest_drop([0, 1, 2], [0, 1, 1], [5, 9, 4])


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_events(tmp_path / "sweep.dat")


def test_garbled_table_fails(tmp_path):
    text = (CASES / "sweep_turn345_peak344.dat").read_text().splitlines()
    path = tmp_path / "sweep.dat"
    path.write_text("\n".join(text[:3] + [text[3][:200]] + text[4:]) + "\n")
    with pytest.raises(MeasurementError, match="columns"):
        read_events(path)


def test_event_without_result_fails(tmp_path):
    table = np.loadtxt(CASES / "sweep_turn345_peak344.dat")
    table[5, -1] = 0.0
    path = tmp_path / "sweep.dat"
    np.savetxt(path, table)
    with pytest.raises(MeasurementError, match="captured no result"):
        decode_events(read_events(path))


# plot of a finished sweep
def test_plot_reads_the_run_named_in_the_log(tmp_path):
    from meas.plot_sweep import table_path

    log = "sweep tt: turn_code=345, peak_offset_codes=1\nNot a sign-off. runs in build/signoff/x/spec\n"
    path, corner = table_path(log, tmp_path)
    assert corner == "tt"
    assert path == tmp_path / "build/signoff/x/spec/sweep/tt/sweep.dat"
    with pytest.raises(MeasurementError):
        table_path("power tt: power_uw=6.7\n", tmp_path)


def test_plot_writes_png(tmp_path):
    run = tmp_path / "run" / "sweep" / "tt"
    run.mkdir(parents=True)
    (run / "sweep.dat").write_bytes((CASES / "sweep_turn345_peak344.dat").read_bytes())
    log = tmp_path / "sweep.log"
    log.write_text(f"sweep tt: turn_code=345\nruns in {tmp_path / 'run'}\n")
    png = tmp_path / "sweep.png"
    result = run_plot(log, png)
    assert result.returncode == 0, result.stderr
    assert png.read_bytes()[:4] == b"\x89PNG"


def run_plot(source, png):
    return subprocess.run([sys.executable, "-m", "meas.plot_sweep", str(source), str(png)], cwd=ROOT,
                          capture_output=True, text=True)


def test_plot_reads_a_table_directly(tmp_path):
    run = tmp_path / "fast"
    run.mkdir()
    table = run / "sweep.dat"
    table.write_bytes((CASES / "sweep_turn345_peak344.dat").read_bytes())
    png = tmp_path / "sweep.png"
    result = run_plot(table, png)
    assert result.returncode == 0, result.stderr
    assert png.read_bytes()[:4] == b"\x89PNG"


def test_plot_of_a_bad_table_fails(tmp_path):
    table = tmp_path / "sweep.dat"
    table.write_text("0 1 2\n")
    assert run_plot(table, tmp_path / "sweep.png").returncode != 0


def test_plot_without_log_fails(tmp_path):
    assert run_plot(tmp_path / "none.log", tmp_path / "sweep.png").returncode != 0
