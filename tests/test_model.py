"""Tests of model/raw.py, model/crossing.py and model/fit.py (pytest; run from the repository root).

Each test says in a comment the bug it would catch. Inputs: real ngspice raw files and their cut and
garbled copies in tests/cases/model/ (decks and make_cases.py there), and synthetic ramps and grids
built here with known crossings, lines and errors.
"""
import math
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.raw import RawError, read_raw                                  # noqa: E402
from model.crossing import crossing_time                                  # noqa: E402
from model.fit import (code_err_counts, code_law, endpoint_line, err_pct,  # noqa: E402
                       inl_dnl, worst)
from model.table import TableError, read_sweep, sweep_rows, write_sweep   # noqa: E402
from model.table import main as table_main                                # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
CF, DV, T0 = 1e-12, 0.5, 20e-9          # the conversion's numbers: 1 pF, 0.5 V swing, 20 ns of delay
A = CF * DV                              # t = A/I + T0: 500 ns at 1 uA, 50 us at 10 nA


def snapshot(folder):
    """Names, sizes and modification times of everything under a folder."""
    return sorted((str(p.relative_to(folder)), p.stat().st_size, p.stat().st_mtime_ns)
                  for p in Path(folder).rglob("*"))


# ---------------------------------------------------------------- the reader, on real ngspice files

def test_binary_raw_known_edges():
    # Catches: a wrong byte order or vector-major instead of point-major layout (the ramps would be
    # scrambled), names shifted against their columns (v(fall) read as v(rise): the edges swap),
    # names not lowercased, a point dropped or added.
    d = read_raw(CASES / "ramp_bin.raw")
    assert list(d) == ["time", "v(fall)", "v(rise)", "v(vo)"]
    assert all(len(col) == 140 for col in d.values())         # 'No. Points: 140' in the header
    t = d["time"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(2.4e-6, rel=1e-12)
    assert all(b > a for a, b in zip(t, t[1:]))
    # deck ramp.cir: v(fall) crosses 0.5 V falling, v(rise) 0.9 V rising, both at exactly 1.1 us
    assert crossing_time(t, d["v(fall)"], 0.5, rising=False) == pytest.approx(1.1e-6, abs=1e-15)
    assert crossing_time(t, d["v(rise)"], 0.9, rising=True) == pytest.approx(1.1e-6, abs=1e-15)
    # the RC node lags its source by about tau = 1 ns (0.5 us of ramp per 0.5 V: 1 mV of lag)
    lag = crossing_time(t, d["v(vo)"], 0.5, rising=False) - 1.1e-6
    assert 0.5e-9 < lag < 1.5e-9


def test_ascii_raw_equals_binary():
    # Catches: an ascii parser that skips the value on the index line, takes the index as a value,
    # or misreads exponents; both files come from the same ngspice run.
    b = read_raw(CASES / "ramp_bin.raw")
    a = read_raw(CASES / "ramp_ascii.raw")
    assert list(a) == list(b)
    for name in b:
        assert a[name] == pytest.approx(b[name], rel=1e-14, abs=1e-20)


def test_first_plot_only():
    # Catches: reading past the first plot (the second plot's header taken as data, or its data
    # appended), or taking the last plot. ngspice -b -r wrote the DC sweep first, then the transient.
    d = read_raw(CASES / "twoplots_bin.raw")
    assert list(d) == ["v(v-sweep)", "v(fall)", "v(vo)", "i(vfall)"]
    assert d["v(v-sweep)"] == pytest.approx([0.0, 0.25, 0.5, 0.75, 1.0], abs=1e-15)
    assert d["v(vo)"] == pytest.approx(d["v(v-sweep)"], abs=1e-12)


def test_complex_plot_refused():
    # Catches: an AC plot read as real numbers (twice as many values, every other one an imaginary part).
    with pytest.raises(RawError) as err:
        read_raw(CASES / "ac_bin.raw")
    assert "Flags 'complex': only real data" in str(err.value)


def test_good_read_writes_nothing(tmp_path):
    # Catches: a reader that leaves a cache, an index or a converted copy beside the file it read.
    src = tmp_path / "ramp_bin.raw"
    shutil.copyfile(CASES / "ramp_bin.raw", src)
    before = snapshot(tmp_path)
    cwd = os.getcwd()
    os.chdir(tmp_path)
    try:
        assert len(read_raw(src)["time"]) == 140
    finally:
        os.chdir(cwd)
    assert snapshot(tmp_path) == before


BAD = {
    "bad_empty.raw": "empty",
    "bad_bin_cut_data.raw": "truncated",
    "bad_bin_cut_at_data.raw": "truncated",
    "bad_bin_cut_header.raw": "no 'Binary:' or 'Values:'",
    "bad_bin_points_small.raw": "not a next plot",
    "bad_bin_points_large.raw": "truncated",
    "bad_bin_garbled_header.raw": "not text",
    "bad_ascii_no_points.raw": "'No. Points' is missing",
    "bad_ascii_cut_data.raw": "truncated",
    "bad_ascii_bad_number.raw": "bad number",
    "bad_ascii_nan.raw": "not finite",
    "bad_ascii_dropped_point.raw": "index 70",
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_raw_fails_clearly_and_writes_nothing(name, tmp_path):
    # Catches: a cut or garbled file read as a shorter or shifted waveform (a run killed mid-write
    # would give a wrong crossing, silently); a bare IndexError/struct.error/ValueError instead of
    # RawError naming the file and the fault; a reader that writes a cache or a fixed copy.
    src = tmp_path / name
    shutil.copyfile(CASES / name, src)
    before_tmp, before_cases = snapshot(tmp_path), snapshot(CASES)
    cwd = os.getcwd()
    os.chdir(tmp_path)
    try:
        with pytest.raises(RawError) as err:
            read_raw(src)
    finally:
        os.chdir(cwd)
    assert name in str(err.value) and BAD[name] in str(err.value)
    assert snapshot(tmp_path) == before_tmp
    assert snapshot(CASES) == before_cases


def test_missing_file_is_raw_error(tmp_path):
    # Catches: a missing run output surfacing as a bare OSError with no word of the raw file.
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "none.raw")


# ---------------------------------------------------------------- crossing times

TRI_T = [0.0, 1.0, 2.0, 3.0, 4.0]
TRI_V = [0.0, 1.0, 0.0, 1.0, 0.0]        # two up-and-down triangles


def test_crossing_direction():
    # Catches: rising and falling swapped (0.75 and 1.75 trade places), or a crossing found
    # in either direction.
    assert crossing_time(TRI_T, TRI_V, 0.25, rising=True) == pytest.approx(0.25, abs=1e-15)
    assert crossing_time(TRI_T, TRI_V, 0.25, rising=False) == pytest.approx(1.75, abs=1e-15)


def test_crossing_interpolates():
    # Catches: the sample after (or before) the crossing returned instead of the interpolated time,
    # an interpolation with (v - level) of the wrong sample or the wrong sign, a factor of 2.
    assert crossing_time([0.0, 1e-6], [0.0, 4.0], 1.0, rising=True) == pytest.approx(0.25e-6, rel=1e-12)
    assert crossing_time([0.0, 1e-6], [1.0, 0.0], 0.8, rising=False) == pytest.approx(0.2e-6, rel=1e-12)
    # a sample exactly on the level, the signal coming from below, is the crossing
    assert crossing_time([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5, rising=True) == 1.0


def test_crossing_after():
    # Catches: 'after' ignored (the first edge returned), or a crossing just before 'after' in the
    # same step taken; the second triangle's edges are at 2.25 and 3.75.
    assert crossing_time(TRI_T, TRI_V, 0.25, rising=True, after=1.0) == pytest.approx(2.25, abs=1e-15)
    assert crossing_time(TRI_T, TRI_V, 0.25, rising=True, after=0.3) == pytest.approx(2.25, abs=1e-15)
    assert crossing_time(TRI_T, TRI_V, 0.25, rising=True, after=0.25) == pytest.approx(0.25, abs=1e-15)
    assert crossing_time(TRI_T, TRI_V, 0.25, rising=False, after=2.0) == pytest.approx(3.75, abs=1e-15)


def test_crossing_none_raises():
    # Catches: a missing edge returned as 0, the last time or NaN (a stuck comparator would read
    # as a short conversion); a signal that starts beyond the level counted as a crossing.
    with pytest.raises(ValueError, match="no falling crossing"):
        crossing_time([0, 1, 2], [0.0, 0.4, 0.9], 0.5, rising=False)
    with pytest.raises(ValueError, match="no rising crossing"):
        crossing_time([0, 1, 2], [0.6, 0.7, 0.9], 0.5, rising=True)
    with pytest.raises(ValueError, match="after"):
        crossing_time(TRI_T, TRI_V, 0.25, rising=True, after=3.5)
    with pytest.raises(ValueError):
        crossing_time([0, 1], [0.0, 1.0, 2.0], 0.5, rising=True)     # lengths differ


def ramp(i_a, step=0.2e-9):
    """The integrator: vref 1.0 V held for T0, then falling at I/Cf; samples on a jittered grid."""
    t, v, tk = [], [], 0.0
    t_end = T0 + 1.2 * A / i_a
    for k in range(100000):
        if tk > t_end:
            break
        t.append(tk)
        v.append(1.0 if tk < T0 else 1.0 - i_a * (tk - T0) / CF)
        tk += step * (1.0 + 0.5 * math.sin(k))            # uneven steps, as a simulator takes them
    return t, v


def test_synthetic_ramps_end_to_end():
    # Catches, through the whole chain: the falling edge searched as rising (no crossing), vthr
    # and vref swapped (no crossing), a factor 2 in the line's slope or offset, 1/I taken as I.
    currents = [100e-9, 250e-9, 500e-9, 1e-6]
    times = []
    for i in currents:
        t, v = ramp(i, step=max(0.2e-9, 0.2e-9 * 1e-6 / i))
        times.append(crossing_time(t, v, 0.5, rising=False))
    assert times == pytest.approx([A / i + T0 for i in currents], rel=1e-9)
    a, b = endpoint_line(currents[0], times[0], currents[-1], times[-1])
    assert a == pytest.approx(A, rel=1e-9) and b == pytest.approx(T0, rel=1e-6)
    assert max(map(abs, err_pct(currents, times, a, b))) < 1e-6


# ---------------------------------------------------------------- the endpoint line and its error

def test_endpoint_line_known():
    # Catches: a factor 2 in a (Cf*dV), b with the wrong sign, the ends swapped inside the formula;
    # the line must not depend on which end is given first.
    t_lo, t_hi = A / 10e-9 + T0, A / 1e-6 + T0          # 50.02 us and 520 ns
    for args in ((10e-9, t_lo, 1e-6, t_hi), (1e-6, t_hi, 10e-9, t_lo)):
        a, b = endpoint_line(*args)
        assert a == pytest.approx(A, rel=1e-12)
        assert b == pytest.approx(T0, rel=1e-9)
    with pytest.raises(ValueError):
        endpoint_line(1e-6, t_hi, 1e-6, t_hi)


def test_err_pct_known_bow():
    # Catches: the sign flipped (line - t), a fraction instead of percent (factor 100), the error
    # divided by t instead of the line (0.8 % would read 0.7937 %).
    currents = [10e-9, 30e-9, 100e-9, 300e-9, 1e-6]
    planted = [0.0, 0.8, -0.5, 0.3, 0.0]
    times = [(A / i + T0) * (1 + e / 100) for i, e in zip(currents, planted)]
    a, b = endpoint_line(currents[0], times[0], currents[-1], times[-1])
    assert err_pct(currents, times, a, b) == pytest.approx(planted, abs=1e-9)


# ---------------------------------------------------------------- the code law

def test_code_law_floor_and_overflow():
    # Catches: round or ceil instead of floor (49.99 ns-counts read 50, 50.6 read 51), an off-by-one,
    # a missing overflow clamp at 16383, a period taken for a frequency.
    assert code_law(0.0) == 0
    assert code_law(499.99e-9) == 49
    assert code_law(500e-9) == 50
    assert code_law(506e-9) == 50
    assert code_law(50e-6) == 5000
    assert code_law(163.83e-6) == 16383
    assert code_law(163.84e-6) == 16383                   # 2^14 counts: ovf, held at 16383
    assert code_law(1.0) == 16383
    assert code_law(500e-9, f_clk=50e6) == 25
    with pytest.raises(ValueError):
        code_law(-1e-9)


def test_code_law_every_count():
    # Catches: floating-point floor errors (k*10 ns giving k - 1 for some k, e.g. 0.29e-6*1e8 = 28.999...).
    assert [code_law(k * 1e-8) for k in range(16384)] == list(range(16384))


def test_code_err_counts_worst_in_both_orders():
    # Catches: the signed error returned (a code 10 low would pass as -10 <= 1), the first or last
    # reading's error instead of the worst, max() without abs() (a low code missed).
    codes, times = [50, 5000, 100], [500.5e-9, 49.9e-6, 1.003e-6]      # errors -0.05, +10, -0.3
    assert code_err_counts(codes, times) == pytest.approx(10.0, abs=1e-9)
    assert code_err_counts(codes[::-1], times[::-1]) == pytest.approx(10.0, abs=1e-9)
    codes, times = [50, 4990, 100], [500.5e-9, 50e-6, 1.003e-6]        # errors -0.05, -10, -0.3
    assert code_err_counts(codes, times) == pytest.approx(10.0, abs=1e-9)
    assert code_err_counts(codes[::-1], times[::-1]) == pytest.approx(10.0, abs=1e-9)


# ---------------------------------------------------------------- INL and DNL

# 1/I = 1, 2, 3, 4 (in 1/uA): the ideal line through the ends is code = 10/I, steps of 10 codes
GRID = [1.0e-6, 0.5e-6, 1e-6 / 3, 0.25e-6]


def test_inl_dnl_known_positive_worst():
    # Catches: INL with the sign flipped (line - code), DNL as code steps without the ideal step
    # (9, 14, 7 instead of -0.1, 0.4, -0.3), DNL not less one (0.9, 1.4, 0.7), the line fitted
    # against I instead of 1/I, a worst picked by value and not by magnitude.
    codes = [10, 19, 33, 40]
    for order in (1, -1):                                 # the grid given rising, then falling
        inl, dnl, w_inl, w_dnl = inl_dnl(GRID[::order], codes[::order])
        assert inl == pytest.approx([0, -1, 3, 0][::order], abs=1e-9)
        assert dnl == pytest.approx([-0.1, 0.4, -0.3][::order], abs=1e-9)
        assert w_inl == pytest.approx(3.0, abs=1e-9)
        assert w_dnl == pytest.approx(0.4, abs=1e-9)


def test_inl_dnl_known_negative_worst():
    # Catches: the worst taken as the largest value (a negative excursion lost), abs() applied to
    # the lists, a sign flip that the positive case alone would not show.
    codes = [10, 21, 27, 40]
    for order in (1, -1):
        inl, dnl, w_inl, w_dnl = inl_dnl(GRID[::order], codes[::order])
        assert inl == pytest.approx([0, 1, -3, 0][::order], abs=1e-9)
        assert dnl == pytest.approx([0.1, -0.4, 0.3][::order], abs=1e-9)
        assert w_inl == pytest.approx(-3.0, abs=1e-9)
        assert w_dnl == pytest.approx(-0.4, abs=1e-9)


def test_inl_on_the_conversion_grid():
    # Catches: the endpoint line through the wrong points (the INL at the ends must be 0), an
    # offset c dropped (codes here carry the 2 counts of T0 at 100 MHz).
    currents = [10e-9 * 10 ** (k / 4) for k in range(9)]            # 10 nA .. 1 uA, 4 a decade
    ideal = [1e8 * (A / i + T0) for i in currents]
    bow = [0.0, 0.2, 0.5, 0.9, 1.2, 0.9, -0.4, -0.2, 0.0]
    inl, dnl, w_inl, _ = inl_dnl(currents, [c + e for c, e in zip(ideal, bow)])
    assert inl == pytest.approx(bow, abs=1e-7)
    assert w_inl == pytest.approx(1.2, abs=1e-7)


def test_inl_dnl_needs_a_monotonic_grid():
    # Catches: DNL taken between points that are not neighbours on the grid (a shuffled list).
    with pytest.raises(ValueError, match="strictly"):
        inl_dnl([1e-6, 0.25e-6, 0.5e-6, 1e-6 / 3], [10, 40, 20, 30])


# ---------------------------------------------------------------- picking the worst

def test_worst_unequal_in_both_orders():
    # Catches: the last or first value instead of the worst, max by value (a larger negative
    # excursion lost), the index of the reversed list.
    assert worst([1.0, -3.0, 2.0]) == (1, -3.0)
    assert worst([2.0, -3.0, 1.0]) == (1, -3.0)
    assert worst([3.0, -5.0]) == (1, -5.0)
    assert worst([-5.0, 3.0]) == (0, -5.0)
    assert worst([5.0, -3.0]) == (0, 5.0)
    assert worst([-3.0, 5.0]) == (1, 5.0)
    assert worst([0.1, 0.4, 0.2], key=lambda x: x) == (1, 0.4)


def test_worst_ties():
    # Catches: a value that depends on the order when magnitudes tie (-2 and +2), and a last-index
    # pick among equal values.
    assert worst([-2.0, 2.0])[1] == worst([2.0, -2.0])[1] == 2.0
    assert worst([4.0, 1.0, 4.0]) == (0, 4.0)
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([1.0, float("nan")])


# ---------------------------------------------------------------- the sweep table (model/table.py)

def table_case():
    """A three-current sweep with a known bow: rows as model/bench.py makes them."""
    currents = [10e-9, 100e-9, 1e-6]
    times = [A / 10e-9 + T0, (A / 100e-9 + T0) * 1.01, A / 1e-6 + T0]
    a, b = endpoint_line(currents[0], times[0], currents[-1], times[-1])
    codes = [code_law(t) for t in times]
    inl, dnl, _, _ = inl_dnl(currents, codes)
    return sweep_rows(currents, times, a, b, codes, inl, dnl, 100e6)


def test_sweep_rows_known():
    # Catches: the error against t instead of the line, a unit slip (ns for us, pA for nA), the
    # DNL shifted by one row (the first row must have none), the code of another row.
    rows = table_case()
    assert [r["i_na"] for r in rows] == pytest.approx([10, 100, 1000])
    assert [r["err_pct"] for r in rows] == pytest.approx([0, 1.0, 0], abs=1e-9)
    assert rows[1]["t_us"] == pytest.approx((5.0 + 0.02) * 1.01, rel=1e-12)
    assert [r["code"] for r in rows] == [5002, 507, 52]
    assert rows[0]["dnl_lsb"] is None and rows[1]["dnl_lsb"] is not None


def test_sweep_round_trip_and_bad_lines(tmp_path):
    # Catches: a writer and reader that disagree on columns or the first row's empty DNL, and a
    # garbled or cut line read as a number or skipped (the datasheet table would lose a row).
    rows = table_case()
    path = tmp_path / "model_sweep.csv"
    write_sweep(path, "tt 27 C", rows)
    label, back = read_sweep(path)
    assert label == "tt 27 C" and [r["code"] for r in back] == [5002, 507, 52]
    assert back[1]["err_pct"] == pytest.approx(1.0, rel=1e-5)
    text = path.read_text().splitlines()

    def last_err(value):                  # the last row with its err_pct cell replaced
        cells = text[-1].split(",")
        cells[3] = value
        return text[:-1] + [",".join(cells)]

    for bad, says in ((text[:-1] + [text[-1] + ",7"], "9 cells"), (text[:-1], "2 rows"),
                      (last_err("0.0x1"), "bad number"), (last_err("nan"), "not finite"),
                      ([l for l in text if not l.startswith("# run:")], "no '# run:'")):
        path.write_text("\n".join(bad) + "\n")
        with pytest.raises(TableError, match=says):
            read_sweep(path)


def test_table_main_writes_nothing_on_a_missing_run(tmp_path):
    # Catches: a gathered table that silently leaves out a corner whose run wrote no table.
    (tmp_path / "runs" / "tt").mkdir(parents=True)
    (tmp_path / "runs" / "ss_cold").mkdir()
    write_sweep(tmp_path / "runs" / "tt" / "model_sweep.csv", "tt 27 C", table_case())
    with pytest.raises(TableError, match="ss_cold"):
        table_main(["table", str(tmp_path / "runs"), str(tmp_path / "out")])
    assert not list(tmp_path.glob("out*"))


def test_table_main_same_run_once(tmp_path):
    # Catches: a corner run twice at one temperature (ff_hot and ff_hot at 70 C) listed twice, and
    # two different tables under one name merged silently.
    for name in ("ff_hot", "ff_hot_temp_70"):
        (tmp_path / "runs" / name).mkdir(parents=True)
        write_sweep(tmp_path / "runs" / name / "model_sweep.csv", "ff_hot 70 C", table_case())
    table_main(["table", str(tmp_path / "runs"), str(tmp_path / "out")])
    text = (tmp_path / "out.csv").read_text().splitlines()
    assert len([l for l in text if l.startswith("ff_hot 70 C,")]) == 3
    rows = table_case()
    rows[1]["code"] += 1
    write_sweep(tmp_path / "runs" / "ff_hot" / "model_sweep.csv", "ff_hot 70 C", rows)
    with pytest.raises(TableError, match="different tables"):
        table_main(["table", str(tmp_path / "runs"), str(tmp_path / "out2")])
