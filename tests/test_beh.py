# ---------------------------------------------------------------------------
# test_beh.py  behavioural models and loop wrapper against known answers
# ---------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TYPICAL = CASES / "beh_typical.params"
MODELS = [ROOT / "beh" / f"{name}.sv" for name in ("beh_params", "refbuf", "retimer", "ring", "divider", "bbpd")]
FILTER = ROOT / "rtl" / "lickstart_filter.sv"
WRAPPER = ROOT / "benches" / "cosim" / "loop_cosim.sv"

FS = 1e-3   # one femtosecond in ps


# ---------------------------------------------------------------------------
# Building and running
# ---------------------------------------------------------------------------
def compile_image(folder, top, sources):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the behavioural models cannot be checked")
    missing = [str(path.relative_to(ROOT)) for path in sources if not path.is_file()]
    if missing:
        pytest.fail(f"missing source {missing[0]}")
    image = folder / f"{top}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "benches" / "cosim"), "-s", top, "-o",
                           str(image), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")
    return image


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_image(tmp_path_factory.mktemp("beh"), "beh_tb", MODELS + [CASES / "beh_tb.sv"])


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    return compile_image(tmp_path_factory.mktemp("loop"), "beh_loop_tb",
                         MODELS + [FILTER, WRAPPER, CASES / "beh_loop_tb.sv"])


def read_params(path=TYPICAL):
    table = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields:
            table[fields[0]] = fields[1:]
    return table


def write_params(folder, name="run.params", **changes):
    """The typical file with some values changed, removed (None) or added."""
    table = read_params()
    for key, value in changes.items():
        if value is None:
            table.pop(key, None)
        else:
            table[key] = [str(item) for item in value] if isinstance(value, (list, tuple)) else [str(value)]
    path = Path(folder) / name
    path.write_text("".join(f"{key} {' '.join(values)}\n" for key, values in table.items()))
    return path


def value(name, table=None):
    return float((table or read_params())[name][0])


def simulate(image, params, *plusargs, advance=0.0, lag=0.0, fails=False):
    arguments = ["vvp", "-n", str(image), f"+params:{params}", f"+out_advance:{advance}", f"+in_lag:{lag}", *plusargs]
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=Path(params).parent)
    text = done.stdout + done.stderr
    if fails:
        assert done.returncode != 0, "the run should have stopped"
        return text
    assert done.returncode == 0, text
    return text


def events(text, name, level=None):
    """Times (ps) at which the logged signal took the given level, zero-time entries dropped."""
    times = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == name and (level is None or fields[1] == str(level)):
            if float(fields[2]) > 0.0:
                times.append(float(fields[2]))
    return times


# ---------------------------------------------------------------------------
# Ring
# ---------------------------------------------------------------------------
def ring_hz(table, units, prop):
    return (value("ring_f0_hz", table) + value("ring_kfine_hz", table) * units
            + value("ring_kfine2_hz", table) * units * units
            + value("ring_kprop0_hz", table) * (prop & 1) + value("ring_kprop1_hz", table) * (prop >> 1))


def ring_closed_form(table, release, units, prop, cycles):
    """Rising and falling edges (ps) of a ring with a constant code."""
    start = value("ring_start_s", table) * 1e12
    extra = value("ring_first_extra_s", table) * 1e12
    period = 1e12 / ring_hz(table, units, prop)
    first = release + start
    rises = [first] + [first + extra + n * period for n in range(1, cycles)]
    falls = [first + (period + extra) / 2] + [first + extra + (n + 0.5) * period for n in range(1, cycles)]
    return rises, falls


def ring_stepped(table, release, codes, cycles):
    """Edges (ps) of a ring whose code changes: codes is [(time, units, prop), ...], the first at release."""
    start = value("ring_start_s", table) * 1e12
    extra = value("ring_first_extra_s", table) * 1e12
    rises, falls = [release + start], []
    time, phase, half = release + start, 0.0, 1
    while len(rises) < cycles:
        active = [code for code in codes if code[0] <= time][-1]
        later = [code[0] for code in codes if code[0] > time]
        f = ring_hz(table, active[1], active[2]) * 1e-12
        rate = f / (1 + f * extra) if half <= 2 else f
        crossing = time + (half / 2 - phase) / rate
        if later and later[0] < crossing:
            phase += rate * (later[0] - time)
            time = later[0]
            continue
        (rises if half % 2 == 0 else falls).append(crossing)
        time, phase, half = crossing, half / 2, half + 1
    return rises, falls


@pytest.mark.parametrize("units, prop", [(32, 0), (0, 3), (64, 2), (17, 1)])
def test_ring_constant_code(bench, tmp_path, units, prop):
    table = read_params()
    text = simulate(bench, write_params(tmp_path), "+test:ring", f"+units:{units}", f"+prop:{prop}",
                    "+release:1000", "+end:14000")
    rises, falls = ring_closed_form(table, 1000.0, units, prop, 100)
    got_rises, got_falls = events(text, "ck", 1)[:100], events(text, "ck", 0)[:100]
    assert len(got_rises) == 100 and len(got_falls) == 100
    assert max(abs(a - b) for a, b in zip(got_rises, rises)) <= FS
    assert max(abs(a - b) for a, b in zip(got_falls, falls)) <= FS


def test_ring_code_change_mid_period(bench, tmp_path):
    table = read_params()
    period = 1e12 / ring_hz(table, 32, 0)
    change = 1000.0 + 15.0 + 2.0 + 50.3 * period
    text = simulate(bench, write_params(tmp_path), "+test:ring", "+units:32", "+prop:0", "+release:1000",
                    f"+change:{change}", "+units2:40", "+prop2:2", "+end:14000")
    rises, falls = ring_stepped(table, 1000.0, [(1000.0, 32, 0), (change, 40, 2)], 100)
    got_rises, got_falls = events(text, "ck", 1)[:100], events(text, "ck", 0)[:99]
    assert max(abs(a - b) for a, b in zip(got_rises, rises)) <= FS
    assert max(abs(a - b) for a, b in zip(got_falls, falls)) <= FS

    # the code change must move the edges after it, by the slower period
    steady, _ = ring_closed_form(table, 1000.0, 32, 0, 100)
    assert abs(got_rises[50] - steady[50]) <= FS
    assert got_rises[99] - steady[99] > 40 * (1e12 / ring_hz(table, 41, 0) - period)


def test_ring_advance_and_lag(bench, tmp_path):
    table = read_params()
    text = simulate(bench, write_params(tmp_path), "+test:ring", "+units:32", "+prop:0", "+release:1000",
                    "+end:3000", "+analog", advance=11e-12, lag=1e-12)
    rises, _ = ring_closed_form(table, 1000.0 - 1.0, 32, 0, 10)
    assert max(abs(a - b) for a, b in zip(events(text, "ck", 1), rises)) <= FS
    assert max(abs(a - (b - 11.0)) for a, b in zip(events(text, "ck_ahead", 1), rises)) <= FS


def test_ring_hold(bench, tmp_path):
    table = read_params()
    rises, falls = ring_closed_form(table, 1000.0, 32, 0, 20)
    stop = rises[10] + 10.0
    text = simulate(bench, write_params(tmp_path), "+test:ring", "+units:32", "+prop:0", "+release:1000",
                    f"+stop:{stop}", "+end:8000")
    got_rises, got_falls = events(text, "ck", 1), events(text, "ck", 0)
    assert len(got_rises) == 11
    assert len(got_falls) == 11 and abs(got_falls[-1] - falls[10]) <= FS


# ---------------------------------------------------------------------------
# Dividers
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("k0", [1, 2, 3, 4])
def test_div4_first_edge_and_modulus(bench, tmp_path, k0):
    tcq = value("div4_tcq_s") * 1e12
    text = simulate(bench, write_params(tmp_path, div4_k0=k0), "+test:div4", "+release:1000", "+period:125",
                    "+first:1100", "+cycles:40")
    clock = events(text, "clock", 1)
    rises, falls = events(text, "q", 1), events(text, "q", 0)
    assert abs(rises[0] - (clock[k0 - 1] + tcq)) <= FS
    assert all(abs(t - (clock[k0 - 1 + 4 * n] + tcq)) <= FS for n, t in enumerate(rises))
    assert all(abs(t - (clock[k0 + 1 + 4 * n] + tcq)) <= FS for n, t in enumerate(falls))
    assert len(rises) == (40 - k0) // 4 + 1


@pytest.mark.parametrize("modulus, m0", [(6, 1), (6, 6), (7, 1), (7, 4), (8, 1), (8, 8)])
def test_div678_first_edge_and_modulus(bench, tmp_path, modulus, m0):
    tcq = value("div678_tcq_s") * 1e12
    params = write_params(tmp_path, div678_modulus=modulus, div678_m0=m0)
    text = simulate(bench, params, "+test:div678", "+release:1000", "+period:500", "+first:1100", "+cycles:50")
    clock = events(text, "clock", 1)
    rises, falls = events(text, "q", 1), events(text, "q", 0)
    assert abs(rises[0] - (clock[m0 - 1] + tcq)) <= FS
    assert all(abs(t - (clock[m0 - 1 + modulus * n] + tcq)) <= FS for n, t in enumerate(rises))
    assert all(abs(t - (clock[m0 - 1 + modulus // 2 + modulus * n] + tcq)) <= FS for n, t in enumerate(falls))
    assert len(rises) == (50 - m0) // modulus + 1


def test_divider_release_edge_not_counted(bench, tmp_path):
    tcq = value("div4_tcq_s") * 1e12
    text = simulate(bench, write_params(tmp_path, div4_k0=1), "+test:div4", "+release:1100", "+period:125",
                    "+first:1100", "+cycles:8")
    clock = events(text, "clock", 1)
    assert abs(events(text, "q", 1)[0] - (clock[1] + tcq)) <= FS


# ---------------------------------------------------------------------------
# Detector
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [0.0, 3.0, -3.0])
def test_bbpd_decision_either_side_of_offset(bench, tmp_path, offset):
    tcq = value("pd_tcq_s") * 1e12
    skews = [-20.0, offset - 0.01, offset + 0.01, 20.0, offset + 0.01, offset - 0.01]
    params = write_params(tmp_path, pd_offset_s=offset * 1e-12)
    text = simulate(bench, params, "+test:bbpd", "+skews:" + ":".join(f"{skew:.4f}" for skew in skews))
    clock = events(text, "clock", 1)
    decisions = []
    for edge in clock:
        settled = [line.split() for line in text.splitlines() if line.startswith("q ")]
        levels = [int(fields[1]) for fields in settled if float(fields[2]) <= edge + tcq + FS]
        decisions.append(levels[-1])
    assert decisions == [1, 1, 0, 0, 0, 1]
    changes = events(text, "q")
    assert all(any(abs(t - (edge + tcq)) <= FS for edge in clock) for t in changes)


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------
def test_missing_parameter_fails(bench, tmp_path):
    text = simulate(bench, write_params(tmp_path, ring_f0_hz=None), "+test:ring", "+units:32", "+prop:0",
                    "+release:1000", "+end:2000", fails=True)
    assert "parameter ring_f0_hz is missing" in text


def test_unknown_parameter_fails(bench, tmp_path):
    text = simulate(bench, write_params(tmp_path, ring_gain_hz=1.0), "+test:div4", "+release:1000",
                    "+period:125", "+first:1100", "+cycles:4", fails=True)
    assert "unknown parameter ring_gain_hz" in text


def test_short_table_fails(bench, tmp_path):
    trim = read_params()["ret_trim_s"][:31]
    text = simulate(bench, write_params(tmp_path, ret_trim_s=trim), "+test:div4", "+release:1000",
                    "+period:125", "+first:1100", "+cycles:4", fails=True)
    assert "ret_trim_s needs 32 value(s), not 31" in text


def test_bad_number_fails(bench, tmp_path):
    text = simulate(bench, write_params(tmp_path, div4_tcq_s="20ps"), "+test:div4", "+release:1000",
                    "+period:125", "+first:1100", "+cycles:4", fails=True)
    assert "div4_tcq_s has 20ps, which is not a number" in text


def test_missing_parameter_file_fails(bench, tmp_path):
    text = simulate(bench, tmp_path / "absent.params", "+test:div4", "+release:1000", "+period:125",
                    "+first:1100", "+cycles:4", fails=True)
    assert "cannot open the parameter file" in text


# ---------------------------------------------------------------------------
# Loop wrapper
# ---------------------------------------------------------------------------
ALL = "+beh:refbuf:retimer:ring:div4:div678:bbpd"


def trace_rows(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.startswith("#"):
            cycle, time, error, early, used, units, prop, gear, integral = line.split()
            rows.append({"cycle": int(cycle), "time": float(time), "error": float(error), "early": early,
                         "units": int(units), "prop": prop, "gear": gear, "integral": int(integral)})
    return rows


def first_error(table):
    """Divided edge less reference edge at the first comparison after release (ps)."""
    start = value("ring_start_s", table) * 1e12
    extra = value("ring_first_extra_s", table) * 1e12
    trim = float(table["ret_trim_s"][int(value("ret_trim_code", table))]) * 1e12
    period = 1e12 / ring_hz(table, round(value("integ_init", table) / 64), 0)
    edge = int(value("div4_k0", table)) + 4 * (int(value("div678_m0", table)) - 1)
    divided = trim + start + extra + (edge - 1) * period + (value("div4_tcq_s", table)
                                                           + value("div678_tcq_s", table)) * 1e12
    return divided - 4000.0


def test_loop_locks_and_shifts_gear(loop, tmp_path):
    table = read_params()
    simulate(loop, write_params(tmp_path), ALL, "+trace:trace.txt", "+cycles:400")
    rows = trace_rows(tmp_path / "trace.txt")
    compared = [row for row in rows if row["error"] == row["error"]]
    assert abs(compared[0]["error"] - first_error(table)) <= FS
    assert 40.0 < compared[0]["error"] < 60.0
    narrow = [row for row in rows if row["gear"] == "narrow"]
    assert narrow and narrow[0]["cycle"] < 300
    assert all(abs(row["error"]) < 2.0 for row in compared[-100:])
    assert all(row["gear"] == "narrow" for row in rows[-100:])


def test_unknown_block_fails(loop, tmp_path):
    text = simulate(loop, write_params(tmp_path), "+beh:refbuf:rings", "+cycles:1", fails=True)
    assert "unknown block 'rings'" in text


def test_unknown_parameter_stops_the_wrapper(loop, tmp_path):
    text = simulate(loop, write_params(tmp_path, ring_gain_hz=1.0), "+beh:none", "+cycles:1", fails=True)
    assert "unknown parameter ring_gain_hz" in text


def test_missing_block_list_fails(loop, tmp_path):
    text = simulate(loop, write_params(tmp_path), "+cycles:1", fails=True)
    assert "no +beh:LIST" in text


def toggled_bits(text):
    """Bits of out (9 = clk_ref ... 0 = narrow) that were ever 1, and whether fine moved."""
    bits = set()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "out":
            bits |= {9 - k for k, bit in enumerate(fields[1]) if bit == "1"}
    return bits, any(line.startswith("fine ") for line in text.splitlines())


def test_unread_outputs_stay_still(loop, tmp_path):
    text = simulate(loop, write_params(tmp_path), ALL, "+cycles:60")
    assert toggled_bits(text) == (set(), False)


def test_shown_output_toggles_alone(loop, tmp_path):
    text = simulate(loop, write_params(tmp_path), ALL, "+show:div", "+cycles:60")
    assert toggled_bits(text) == ({4}, False)


def test_outputs_for_a_transistor_ring(loop, tmp_path):
    text = simulate(loop, write_params(tmp_path), "+beh:refbuf:retimer:div4:div678:bbpd", "+cycles:20")
    bits, fine = toggled_bits(text)
    assert 8 in bits and fine
    assert bits <= {8, 2, 1}


def test_show_needs_the_behavioural_block(loop, tmp_path):
    text = simulate(loop, write_params(tmp_path), "+beh:refbuf:retimer", "+show:ck", "+cycles:1", fails=True)
    assert "+show:ck needs the behavioural ring" in text


def test_unknown_output_fails(loop, tmp_path):
    text = simulate(loop, write_params(tmp_path), ALL, "+show:clock", "+cycles:1", fails=True)
    assert "unknown output 'clock'" in text
