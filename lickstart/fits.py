# ---------------------------------------------------------------------------
# fits.py  block runs and fits of the closed loop's blocks
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lickstart import measure, spice
from lickstart.benches import ring as ring_bench

# ---------------------------------------------------------------------------
# plan of a run
# ---------------------------------------------------------------------------
RATIO             = 32
SELECT            = 2           # div678 modulus 8
F_TARGET          = 8.0e9
SELECTS           = {24: 0, 28: 1, 32: 2}
T_REF             = 4e-9
EDGE              = 25e-12
FIRST_EDGE        = 0.5e-9      # start of the first reference rise
RELEASE           = 1           # reference edge that takes the release
SEARCH_CYCLES     = 128         # the fine search's last count
CODE_EDGE         = 20e-12      # logic output edges
COSIM_DELAY       = 1e-12       # least d_cosim delay
BRIDGE_DELAY      = 1e-12
ROUTE             = "2f"        # route from the logic to a block
REFERENCE_NET     = "50f"       # reference net from its receiver, with 50 ohm of drive
CODE_DELAY        = BRIDGE_DELAY + COSIM_DELAY + CODE_EDGE / 2   # bridged reference edge to a code line

# A block output that the logic reads carries one flip-flop D pin and a route. The pin is DFFHQNx1_ASAP7_75t_R
# in the kit's RVT TT NLDM Liberty of sequential cells (D capacitance 0.5588 fF), taken at every corner.
LOGIC_PIN         = 0.559e-15

# The ring settles for about three reference cycles after its release, by about as much as the quarter
# element moves it, so each element run holds both elements off that long before its judged states. The
# two runs go side by side.
ELEMENT_RUNS      = ((0, 0, 0, 1, 0, 1), (0, 0, 0, 2, 0, 3))
SETTLE_WINDOWS    = 3

WORKERS           = 4           # ngspice processes side by side, one thread each

# Register values, chosen with the acquisition model (lickstart.acquisition). The wide gear starts with an
# acquisition phase that adds 4 fine units to both elements and steps the integral by 12/64 unit, and it
# ends after 6 sign changes. The wide gear proper then steps by 2/64 unit (see the design notes).
KI_ACQUIRE        = 12
KI_WIDE           = 2
KI_NARROW         = 1
PROP_ACQUIRE      = 4
PROP_WIDE         = 3
PROP_NARROW       = 1
ACQUIRE_CHANGES   = 6
GEAR_CHANGES      = 2

ANALOG = ["refbuf", "retimer", "bbpd", "ring", "div4", "div678", "cntfe", "ckgate", "outbuf"]


class LoopError(RuntimeError):
    pass


def select_for(ratio):
    if ratio not in SELECTS:
        raise LoopError(f"no sel gives ratio {ratio}")
    return SELECTS[ratio]


def target_for(ratio):
    return F_TARGET * ratio / RATIO


def reference_edge(index):
    """50 % point of reference edge index at the source."""
    return FIRST_EDGE + EDGE / 2 + index * T_REF


# ---------------------------------------------------------------------------
# deck pieces
# ---------------------------------------------------------------------------
def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def static_line(node, level):
    """A code or control line held by the logic: its output resistance and the route's capacitance."""
    return f"v{node} {node}_src 0 {{{level}*vdd}}\nr{node} {node}_src {node} 1k\nc{node} {node} 0 {ROUTE}\n"


def bus(name, width):
    return " ".join(f"{name}{bit}" for bit in reversed(range(width)))


def controls(trim, start4, start678, select=SELECT):
    lines = [static_line(node, level) for node, level in zip(bus("trim", 5).split(), bits(trim, 5))]
    lines += [static_line(node, level) for node, level in zip(bus("sel", 2).split(), bits(select, 2))]
    lines += [static_line(node, level) for node, level in zip(bus("sfour", 2).split(), bits(start4, 2))]
    lines += [static_line(node, level) for node, level in zip(bus("seight", 3).split(), bits(start678, 3))]
    lines.append(static_line("gate_en", 1))
    return "".join(lines)


def coarse_lines(coarse):
    return "".join(static_line(node, level) for node, level in zip(bus("coarse", 7).split(), bits(coarse, 7)))


def fine_lines(units):
    return "".join(static_line(f"fine{index}", int(index < units)) for index in range(64))


def prop_lines(prop):
    return static_line("prop1", (prop >> 1) & 1) + static_line("prop0", prop & 1)


def driven_lines(nodes):
    """Code lines driven by the logic's bridge, with the output resistance and route of a static line."""
    return "".join(f"r{node} {node}_src {node} 1k\nc{node} {node} 0 {ROUTE}\n" for node in nodes)


def logic_input(node):
    """A logic input on a block output: one flip-flop D pin and its route."""
    return f"c{node}_pin {node} 0 {LOGIC_PIN:.4g}\nc{node}_route {node} 0 {ROUTE}\n"


def logic_line(node, start, low_first):
    """A control line that the logic switches once, at start."""
    levels = ("0", "{vdd}") if low_first else ("{vdd}", "0")
    return (f"v{node} {node}_src 0 pwl(0 {levels[0]} {start} {levels[0]} {start + EDGE} {levels[1]})\n"
            f"r{node} {node}_src {node} 1k\nc{node} {node} 0 {ROUTE}\n")


def sequence():
    """Reset, preset, and the run request half a cycle before the release edge."""
    request = reference_edge(RELEASE) - T_REF / 2
    return (logic_line("rst_n", 0.2e-9, True) + logic_line("preset", 2e-9, False) + logic_line("clr", request, False)
            + logic_line("run_ring", request, True) + logic_line("run_div", request, True))


def reference_source(moves=(), cycles=0):
    """The reference at its source: a pulse train, or with moves ((compared edge, shift), ...) a
    piecewise-linear one whose edges from each compared edge on come later by the shifts so far."""
    if not moves:
        return f"vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE} {EDGE} {EDGE} {T_REF / 2 - EDGE} {T_REF})\n"
    points = ["0 0"]
    for index in range(RELEASE + 2 + cycles):
        shift = sum(size for edge, size in moves if index >= RELEASE + 1 + edge)
        start = FIRST_EDGE + index * T_REF + shift
        for at, level in ((start, "0"), (start + EDGE, "{vdd}"), (start + T_REF / 2, "{vdd}"),
                          (start + T_REF / 2 + EDGE, "0")):
            points.append(f"{at:.6e} {level}")
    return "vref ref_src 0 pwl(" + " ".join(points) + ")\n"


def front_end(moves=(), cycles=0):
    """Supply, reference, and the blocks that are transistors in every run."""
    return (f"vsup vdd 0 {{vdd}}\n"
            + reference_source(moves, cycles) +
            f"rref ref_src ref_in 50\n"
            f"cref ref_in 0 {REFERENCE_NET}\n"
            f"xrefbuf ref_in ref vdd 0 refbuf\n"
            f"xretimer ref run_ring run_div {bus('trim', 5)} rel_ring rel_div vdd 0 retimer\n"
            f"xbbpd ref div early early_b vdd 0 bbpd\n"
            + logic_input("early") + logic_input("early_b"))


def chain():
    """Ring, dividers and the clock path on transistors."""
    return (f"xring rel_ring {bus('coarse', 7)} {bus('fine', 64)} prop1 prop0 ck vdd 0 ring\n"
            f"xdiv4 ck rel_div sfour1 sfour0 ck4 vdd 0 div4\n"
            f"xdiv678 ck4 rel_div sel1 sel0 seight2 seight1 seight0 div vdd 0 div678\n"
            f"xcntfe ck4 clr {bus('count', 8)} vdd 0 cntfe\n"
            f"xckgate ck gate_en gck vdd 0 ckgate\n"
            f"xoutbuf gck ck_tx vdd 0 outbuf\n"
            f"cload ck_tx 0 10f\n"
            + logic_input("div") + "".join(logic_input(node) for node in bus("count", 8).split()))


BRIDGES = (".model ctl_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} "
           f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})\n"
           f".model code_bridge dac_bridge(out_low=0 out_high={{vdd}} t_rise={CODE_EDGE} t_fall={CODE_EDGE})\n")


def pattern(levels, first):
    """PWL of a logic level that takes levels[k] half a reference cycle before reference edge first + k."""
    points, level = ["0 0"], "0"
    for index, bit in enumerate(levels):
        change = reference_edge(first + index) - T_REF / 2
        new = "{vdd}" if bit else "0"
        points += [f"{change:.6g} {level}", f"{change + EDGE:.6g} {new}"]
        level = new
    return f"pwl({' '.join(points)})"


def element_lines(states):
    """prop1 and prop0 stepped through states as the filter drives them: a flip-flop on the bridged
    reference, the code bridge, and the static lines' resistance and route."""
    first = RELEASE + 1
    return (BRIDGES
            + f".model element_flop d_dff(clk_delay={COSIM_DELAY} set_delay={COSIM_DELAY} "
            f"reset_delay={COSIM_DELAY} rise_delay={COSIM_DELAY} fall_delay={COSIM_DELAY} ic=0)\n"
            + f"vpattern1 pattern1 0 {pattern([(state >> 1) & 1 for state in states], first)}\n"
            + f"vpattern0 pattern0 0 {pattern([state & 1 for state in states], first)}\n"
            + "aelement_in [ref pattern1 pattern0] [ref_d pattern1_d pattern0_d] ctl_bridge\n"
            + "aelement1 pattern1_d ref_d NULL NULL prop1_d NULL element_flop\n"
            + "aelement0 pattern0_d ref_d NULL NULL prop0_d NULL element_flop\n"
            + "aelement [prop1_d prop0_d] [prop1_src prop0_src] code_bridge\n"
            + driven_lines(["prop1", "prop0"]))


def transient(stop, step, vectors, name, method="trap"):
    return (f".option method={method} klu rshunt=1e10\n"
            f".tran 1p {stop} 0 {step}\n"
            ".control\nrun\n"
            f"wrdata {name}.txt {' '.join(vectors)}\n"
            "rusage all\n"
            ".endc\n")


def blocks(names):
    return spice.blocks(names)


# ---------------------------------------------------------------------------
# progress and side-by-side runs
# ---------------------------------------------------------------------------
def say(at, text):
    print(f"loop {at.name}: {text}", flush=True)


def side_by_side(pool, calls):
    """Results of calls [(function, arguments...)], run in the pool at once, in order."""
    jobs = [pool.submit(*call) for call in calls]
    return [job.result() for job in jobs]


# ---------------------------------------------------------------------------
# parameters of the behavioural ring and dividers
# ---------------------------------------------------------------------------
@dataclass
class Fit:
    coarse: int
    units: float            # fine units for the target frequency
    f0: float
    kfine: float
    kfine2: float
    kprop0: float
    kprop1: float
    ring_start: float
    first_extra: float
    div4_k0: int
    div4_tcq: float
    div678_m0: int
    div678_tcq: float
    div_edge: float          # 10-90 % of div, as a linear ramp
    trims: list
    start4: int
    start678: int
    trim_probe: int
    error_probe: float       # first comparison of the chain run, at the start code
    power_chain: float
    error_chain: float = 0.0     # first comparison of the chain run, at its own code
    period_chain: float = 0.0
    count: int = 0               # ring edges up to the first divided edge
    kprop0_static: float = 0.0   # ring bench releases, for comparison only
    kprop1_static: float = 0.0
    element_base: float = 0.0    # element run with both elements off
    element_residual: float = 0.0


def ring_frequency(at, folder, coarse, units, prop=0):
    return ring_bench.measure(at, folder, coarse, units, prop)["freq_hz"]


def bracket(frequencies, low, high, per_round, target=F_TARGET):
    """Adjacent codes whose frequencies straddle the target on a curve that falls with code.

    frequencies(codes) measures a list of codes at once and returns {code: Hz}. Each round splits the
    bracket at per_round codes. Returns the code closer to the target and every frequency measured.
    """
    found = dict(frequencies([low, high]))
    if not found[high] < target < found[low]:
        raise LoopError(f"the ring misses {target / 1e9:.1f} GHz at mid fine code: "
                        f"{found[high] / 1e9:.3f} to {found[low] / 1e9:.3f} GHz")
    while high - low > 1:
        inner = sorted({int(round(low + (high - low) * step / (per_round + 1))) for step in range(1, per_round + 1)}
                       - {low, high})
        found.update(frequencies(inner))
        low = max(code for code in found if low <= code <= high and found[code] > target)
        high = min(code for code in found if low < code <= high)
    return min((low, high), key=lambda code: abs(found[code] - target)), found


def choose_coarse(at, folder, pool, target=F_TARGET):
    """Coarse code whose mid fine code is closest to the target: the band search's job, done here by a
    search of three codes a round. Returns the code, {code: Hz} and the releases at fine 32 by code."""
    releases = {}

    def frequencies(codes):
        found = side_by_side(pool, [(ring_bench.measure, at, folder, code, 32, 0) for code in codes])
        releases.update(zip(codes, found))
        return {code: result["freq_hz"] for code, result in zip(codes, found)}

    code, scanned = bracket(frequencies, 0, 127, WORKERS - 1, target)
    return code, scanned, releases


def quadratic(f):
    """f0, kfine, kfine2 of the curve through fine codes 0, 32 and 64, {units: Hz}."""
    kfine2 = (f[64] - 2 * f[32] + f[0]) / (2 * 32 ** 2)
    kfine = (f[64] - f[0]) / 64 - kfine2 * 64
    return f[0], kfine, kfine2


def lock_units(f0, kfine, kfine2, target=F_TARGET):
    roots = np.roots([kfine2, kfine, f0 - target]) if kfine2 else np.array([(target - f0) / kfine])
    roots = roots[np.isreal(roots)].real
    inside = roots[(roots >= 0) & (roots <= 64)]
    if inside.size == 0:
        raise LoopError(f"no fine code reaches {target / 1e9:.1f} GHz in the chosen band")
    return float(inside[0])


def chain_body(coarse, units, trim, start4, start678, stop, prop, vectors, name, select=SELECT):
    """Ring and dividers on transistors at a fine code, released once. prop is a static code or the
    element states."""
    codes = prop_lines(prop) if isinstance(prop, int) else element_lines(prop)
    return (blocks(ANALOG) + front_end() + chain() + coarse_lines(coarse) + fine_lines(units) + codes
            + controls(trim, start4, start678, select) + sequence() + transient(stop, 1e-12, vectors, name))


def chain_run(at, folder, coarse, units, trim, start4, start678, ratio=RATIO):
    """Ring and dividers on transistors with static codes, released once, for the timing fit."""
    name = f"chain_c{coarse}_u{units}_t{trim}_n{start4 + 4 * start678 + 1}"
    stop = reference_edge(RELEASE + 1) + T_REF / 4
    vectors = ["v(ref)", "v(rel_ring)", "v(rel_div)", "v(ck)", "v(ck4)", "v(div)", "i(vsup)"]
    body = chain_body(coarse, units, trim, start4, start678, stop, 0, vectors, name, select_for(ratio))
    spice.run(body, folder, name, at, title="ring and dividers released with static codes")
    return measure.read_wrdata(Path(folder) / f"{name}.txt", ["ref", "rel_ring", "rel_div", "ck", "ck4", "div", "supply"])


def element_run(at, folder, coarse, units, trim, start4, start678, states):
    """The chain at the lock code with prop lines stepped through states as the filter drives them."""
    name = f"elements_c{coarse}_u{units}_s{''.join(str(state) for state in states)}"
    stop = reference_edge(RELEASE + 1 + len(states)) + T_REF / 4
    vectors = ["v(ref)", "v(ck)", "v(prop1)", "v(prop0)"]
    body = chain_body(coarse, units, trim, start4, start678, stop, tuple(states), vectors, name)
    spice.run(body, folder, name, at, title="ring and dividers released, proportional elements stepped")
    return measure.read_wrdata(Path(folder) / f"{name}.txt", ["ref", "ck", "prop1", "prop0"])


def rising(wave, name, at):
    return measure.edges(wave["time"], wave[name], at.vdd / 2)


def window_frequencies(wave, at, states):
    """Ring frequency in each reference cycle of an element run, the lines checked against the states."""
    states = np.asarray(states, int)
    references = rising(wave, "ref", at)
    first = RELEASE + 1
    if references.size < first + states.size + 1:
        raise LoopError(f"the element run holds {references.size} reference edges, not {first + states.size + 1}")
    bounds = references[first:first + states.size + 1] + CODE_DELAY
    clocks = rising(wave, "ck", at)
    if clocks.size < 2 or bounds[0] < clocks[0] or bounds[-1] > clocks[-1]:
        raise LoopError("the ring did not run through the element run")

    # every line must hold its state through its window
    middle = (bounds[:-1] + bounds[1:]) / 2
    for bit, name in ((1, "prop1"), (0, "prop0")):
        held = np.interp(middle, wave["time"], wave[name]) > at.vdd / 2
        if not np.array_equal(held, ((states >> bit) & 1).astype(bool)):
            raise LoopError(f"{name} did not follow the element states {states.tolist()}: {held.astype(int).tolist()}")

    # Whole ring cycles inside each window: a straight phase between the edges either side of a code
    # change would spread the step over both windows.
    frequency = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = clocks[(clocks > start) & (clocks < stop)]
        if inside.size < RATIO // 2:
            raise LoopError(f"the ring gave {inside.size} edges in a reference cycle of the element run")
        frequency.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequency)


def fit_elements(waves, at, runs=ELEMENT_RUNS, settle=SETTLE_WINDOWS):
    """Ring frequency with both elements off, kprop0 and kprop1 (Hz), and the largest residual, from the
    ring's cycles between code changes of the element runs, each after its first settle cycles."""
    if len(waves) != len(runs):
        raise LoopError(f"{len(waves)} element runs for {len(runs)} state patterns")
    states, frequency = [], []
    for wave, pattern in zip(waves, runs):
        if len(pattern) <= settle:
            raise LoopError(f"the element states {list(pattern)} end within the {settle} settling cycles")
        frequency.append(window_frequencies(wave, at, pattern)[settle:])
        states.append(np.asarray(pattern[settle:], int))
    states, frequency = np.concatenate(states), np.concatenate(frequency)
    design = np.column_stack([np.ones(states.size), states & 1, (states >> 1) & 1]).astype(float)
    solution, _, rank, _ = np.linalg.lstsq(design, frequency, rcond=None)
    if rank < design.shape[1]:
        raise LoopError(f"the element states {states.tolist()} do not separate the two elements")
    residual = np.max(np.abs(frequency - design @ solution))
    return dict(base=solution[0], kprop0=solution[1], kprop1=solution[2], residual=residual)


def fit_chain(wave, at, start4, start678, ratio=RATIO):
    half = at.vdd / 2
    references = rising(wave, "ref", at)
    release = references[RELEASE]
    rel_ring = rising(wave, "rel_ring", at)
    rel_div = rising(wave, "rel_div", at)
    rel_ring, rel_div = rel_ring[rel_ring > release], rel_div[rel_div > release]
    if rel_ring.size == 0 or rel_div.size == 0:
        raise LoopError("the chain run did not release the ring and dividers")
    rel_ring, rel_div = rel_ring[0], rel_div[0]
    clocks = rising(wave, "ck", at)
    clocks = clocks[clocks > rel_ring]
    quarters = rising(wave, "ck4", at)
    quarters = quarters[quarters > rel_div]
    divided = rising(wave, "div", at)
    divided = divided[divided > rel_div]
    if clocks.size < ratio + 4 or quarters.size < 2 or divided.size < 1:
        raise LoopError("the chain run did not release the ring and dividers")
    index = np.arange(clocks.size)
    settled = slice(8, None)
    period, offset = np.polyfit(index[settled], clocks[settled], 1)
    k0 = int(np.searchsorted(clocks, quarters[0]))
    m0 = int(np.searchsorted(quarters, divided[0]))
    if k0 != start4 + 1 or m0 != first_quarter(start678, ratio):
        raise LoopError(f"the dividers counted {k0} and {m0} edges, not {start4 + 1} and "
                        f"{first_quarter(start678, ratio)}")

    falling_div = wave["div"]
    edge_times = [measure.edges(wave["time"], falling_div, level * at.vdd) for level in (0.1, 0.9)]
    low, high = edge_times[0][edge_times[0] > rel_div][0], edge_times[1][edge_times[1] > rel_div][0]
    comparison = references[RELEASE + 1]
    supply = measure.average(wave["time"], -wave["supply"], release + T_REF / 2, comparison) * at.vdd
    return dict(ring_start=clocks[0] - rel_ring,
                first_extra=offset - clocks[0],
                period=period,
                div4_k0=k0, div4_tcq=quarters[0] - clocks[k0 - 1],
                div678_m0=m0, div678_tcq=divided[0] - quarters[m0 - 1],
                div_edge=(high - low) / 0.8,
                error=divided[0] - comparison,
                power=supply,
                half=half)


def first_quarter(start678, ratio=RATIO):
    """ck4 edge that first sets div after release. A held state with the counter's top bit set skips the
    states that the modulus leaves out."""
    return start678 + 1 - (8 - ratio // 4) * (start678 >= 4)


def presets_for(count, ratio=RATIO):
    """div4 and div678 start codes that put the first divided edge on ring edge count (1 to ratio)."""
    if not 1 <= count <= ratio:
        raise LoopError(f"no preset gives a first divided edge on ring edge {count}")
    quarter = (count - 1) // 4 + 1
    return (count - 1) % 4, quarter - 1 + (8 - ratio // 4) * (quarter > 4)


def nearest_trim(trims, probe, shift):
    """Trim code whose delay moves the probe's edge by shift."""
    wanted = trims[probe] + shift
    code = int(np.argmin(np.abs(np.asarray(trims) - wanted)))
    return code, trims[code] - trims[probe]


def search_error(found, ratio=RATIO):
    """Fine units of one ck4 edge in the fine search's last count, the resolution a cold start leaves."""
    slope = found.kfine + 2 * found.kfine2 * found.units
    return target_for(ratio) / (SEARCH_CYCLES * ratio / 4) / abs(slope)


def start_integral(found, ratio=RATIO):
    """Integral preset in 1/64 unit. The acquisition's proportional step (the wide elements and PROP_ACQUIRE
    fine units) toggles about half the time in lock, so the integral sits half its weight below the lock code,
    and a late start then gains the full step. The preset is one search resolution lower again, the side on
    which the acquisition model settles a late start slowest."""
    element = (found.kprop1 if PROP_WIDE & 2 else 0.0) + (found.kprop0 if PROP_WIDE & 1 else 0.0)
    units = PROP_ACQUIRE if ACQUIRE_CHANGES else 0
    return int(round((found.units - search_error(found, ratio) - 0.5 * (element / found.kfine + units)) * 64))


def lock_integral(found):
    """Integral in 1/64 unit for a start in lock in the narrow gear: half the narrow element's weight
    below the lock code, in units of the fine curve's slope there."""
    element = (found.kprop1 if PROP_NARROW & 2 else 0.0) + (found.kprop0 if PROP_NARROW & 1 else 0.0)
    slope = found.kfine + 2 * found.kfine2 * found.units
    return int(round((found.units - 0.5 * element / slope) * 64))


def ring_hz(found, units, prop=0):
    """The behavioural ring's frequency at a unit count and prop code."""
    return (found.f0 + found.kfine * units + found.kfine2 * units ** 2
            + found.kprop0 * (prop & 1) + found.kprop1 * ((prop >> 1) & 1))


def probe_error(found, units):
    """First comparison at the probe trim when the ring runs at a whole unit count up to the first divided
    edge: the chain run's error moved by the period change over the edges counted."""
    return found.error_chain + (found.count - 1) * (1 / ring_hz(found, units) - found.period_chain)


def trim_end(at, folder, code):
    log = spice.run(spice.deck(spice.ROOT / "benches" / "retimer.sp", {"code": code}),
                    folder, f"trim{code}", at, title=f"retimer at trim {code}")
    return spice.values(log)["ring_delay_s"]


def fit(at, folder, pool, ratio=RATIO, elements=True):
    """Fit of the ring and dividers at ratio. Without elements the two element runs are left out, and the
    elements come from the static releases."""
    folder = Path(folder)
    ring = folder / "ring"
    target = target_for(ratio)

    # retimer trim ends beside the coarse search; the trim is monotonic and its steps vary by about 3 %,
    # so the codes between its ends lie on a straight line
    say(at, "fit: retimer trim ends and coarse search")
    trim_jobs = [pool.submit(trim_end, at, folder / "retimer", code) for code in (0, 31)]
    coarse, scanned, releases = choose_coarse(at, ring, pool, target)
    say(at, f"fit: coarse code {coarse}, {scanned[coarse] / 1e9:.4f} GHz at fine 32")

    # fine curve, and the elements as static releases for comparison
    empty, full, static0, static1 = side_by_side(pool, [(ring_frequency, at, ring, coarse, units, prop)
                                                        for units, prop in ((0, 0), (64, 0), (32, 1), (32, 2))])
    f0, kfine, kfine2 = quadratic({0: empty, 32: scanned[coarse], 64: full})
    units = lock_units(f0, kfine, kfine2, target)
    trims = list(np.linspace(*[job.result() for job in trim_jobs], 32))
    say(at, f"fit: fine curve, lock at {units:.2f} units")

    # The preset search and the element run at the lock code go side by side. The first preset guess
    # takes the ring's start delay at mid fine code.
    chained = round(units)
    probe = len(trims) // 2
    period = 1 / target
    start_delay = releases[coarse]["start_delay_s"]
    count = int(round((T_REF - (trims[probe] + start_delay + 60e-12)) / period)) + 1
    start4, start678 = presets_for(count, ratio)
    element_jobs = [pool.submit(element_run, at, folder / "chain", coarse, chained, probe, start4, start678, states)
                    for states in ELEMENT_RUNS] if elements else []
    say(at, f"fit: {'element run and ' if elements else ''}chain run at fine {chained}")
    for attempt in range(3):
        start4, start678 = presets_for(count, ratio)
        wave = pool.submit(chain_run, at, folder / "chain", coarse, chained, probe, start4, start678, ratio).result()
        timing = fit_chain(wave, at, start4, start678, ratio)
        slip = int(round(timing["error"] / timing["period"]))
        if slip == 0:
            break
        count -= slip
    else:
        raise LoopError(f"the first divided edge stays {timing['error'] * 1e12:.1f} ps from its reference edge")
    scale = (1 / timing["period"]) / (f0 + kfine * chained + kfine2 * chained ** 2)
    static0, static1 = (static0 - scanned[coarse]) * scale, (static1 - scanned[coarse]) * scale
    if elements:
        measured = fit_elements([job.result() for job in element_jobs], at)
        say(at, f"fit: kprop0 {measured['kprop0'] / 1e6:.2f} MHz, kprop1 {measured['kprop1'] / 1e6:.2f} MHz "
                f"with the lines driven, {static0 / scale / 1e6:.2f} and "
                f"{static1 / scale / 1e6:.2f} MHz from static releases")
    else:
        # the element run's own figures are marked as not measured
        measured = {"kprop0": static0, "kprop1": static1, "base": float("nan"), "residual": float("nan")}

    # The chain sets the running frequency of the fine curve. The elements come from the element run
    # as they are, because it drives their lines as the loop does.
    f0, kfine, kfine2 = (value * scale for value in (f0, kfine, kfine2))
    found = Fit(coarse=coarse, units=lock_units(f0, kfine, kfine2, target), f0=f0, kfine=kfine, kfine2=kfine2,
                kprop0=measured["kprop0"], kprop1=measured["kprop1"],
                ring_start=timing["ring_start"], first_extra=timing["first_extra"],
                div4_k0=timing["div4_k0"], div4_tcq=timing["div4_tcq"],
                div678_m0=timing["div678_m0"], div678_tcq=timing["div678_tcq"],
                div_edge=timing["div_edge"], trims=[float(value) for value in trims],
                start4=start4, start678=start678, trim_probe=probe, error_probe=timing["error"],
                power_chain=timing["power"], error_chain=timing["error"], period_chain=timing["period"],
                count=count, kprop0_static=static0, kprop1_static=static1,
                element_base=measured["base"], element_residual=measured["residual"])
    found.error_probe = probe_error(found, (start_integral(found, ratio) + 32) // 64)
    return found
