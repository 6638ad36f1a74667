# ---------------------------------------------------------------------------
# fits.py  coarse search, chain run and the behavioural loop's numbers
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lickstart import measure, model, spice
from lickstart.benches import ring as ring_bench
from lickstart.model import ModelError

# ---------------------------------------------------------------------------
# plan of a run
# ---------------------------------------------------------------------------
RATIO             = 32
F_TARGET          = 8.0e9
SELECTS           = {24: 0, 28: 1, 32: 2}
T_REF             = 4e-9
EDGE              = 25e-12
FIRST_EDGE        = 0.5e-9      # start of the first reference rise
RELEASE           = 1           # reference edge that takes the release
SEARCH_CYCLES     = 128         # the fine search's last count
COSIM_DELAY       = 1e-12       # least d_cosim delay
CODE_EDGE         = 20e-12      # logic output edges
BRIDGE_DELAY      = 1e-12
CODE_DELAY        = BRIDGE_DELAY + COSIM_DELAY + CODE_EDGE / 2   # bridged reference edge to a code line
ROUTE             = "2f"        # route from the logic to a block

# Largest time step of every deck that holds the running ring with its dividers. At 2 ps the chain's ring ran
# 0.068 % slower than at 1 ps and 0.083 % slower than at 0.5 ps, so the chain run that anchors the model and
# the loop's transistor run take the same step (design notes, loop bench 6).
STEP              = 2e-12

# A block output that the logic reads carries one flip-flop D pin and a route. The pin is DFFHQNx1_ASAP7_75t_R
# in the kit's RVT TT NLDM Liberty of sequential cells (D capacitance 0.5588 fF), taken at every corner.
LOGIC_PIN         = 0.559e-15

WORKERS           = 3           # ngspice processes side by side, one thread each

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

CHAIN_DECK        = spice.ROOT / "benches" / "chain.sp"


class LoopError(RuntimeError):
    pass


def select_for(ratio):
    if ratio not in SELECTS:
        raise LoopError(f"no sel gives ratio {ratio}")
    return SELECTS[ratio]


def target_for(ratio):
    return F_TARGET * ratio / RATIO


def model_scale(parameters, coarse, lock, ratio):
    """Frequency factor that puts the model's lock code at coarse onto lock."""
    return parameters.ring_period(coarse, lock, 0) * target_for(ratio)


def reference_edge(index):
    """50 % point of reference edge index at the source."""
    return FIRST_EDGE + EDGE / 2 + index * T_REF


def say(at, text):
    print(f"loop {at.name}: {text}", flush=True)


def side_by_side(pool, calls):
    """Results of calls [(function, arguments...)], run in the pool at once, in order."""
    jobs = [pool.submit(*call) for call in calls]
    return [job.result() for job in jobs]


# ---------------------------------------------------------------------------
# coarse search
# ---------------------------------------------------------------------------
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


def choose_coarse(at, folder, pool, target=F_TARGET, per_round=WORKERS, step=ring_bench.STEP):
    """Coarse code whose mid fine code is closest to the target, by a search of per_round codes a round,
    each release taking step. Returns the code, {code: Hz} and the releases at fine 32 by code."""
    releases = {}

    def frequencies(codes):
        found = side_by_side(pool, [(ring_bench.measure, at, folder, code, 32, 0, ring_bench.SLOWEST_PERIOD_S,
                                     ring_bench.WINDOW_EDGES, step) for code in codes])
        releases.update(zip(codes, found))
        return {code: result["freq_hz"] for code, result in zip(codes, found)}

    code, scanned = bracket(frequencies, 0, 127, per_round, target)
    return code, scanned, releases


# ---------------------------------------------------------------------------
# chain run: every analog block released once with static codes
# ---------------------------------------------------------------------------
CHAIN_WAVES = ["ref", "rel_ring", "rel_div", "ck", "ck4", "div", "supply"]


def chain_run(at, folder, coarse, units, trim, start4, start678, ratio=RATIO, step=STEP):
    """The chain at static codes, released on reference edge RELEASE, run a quarter cycle past the next."""
    name = f"chain_c{coarse}_u{units}_t{trim}_n{start4 + 4 * start678 + 1}"
    params = {"coarse": coarse, "nfine": units, "prop": 0, "trim": trim, "sfour": start4, "seight": start678,
              "sel": select_for(ratio), "tstop": f"{reference_edge(RELEASE + 1) + T_REF / 4:.6e}",
              "tstep": f"{step:.3e}"}
    spice.run(spice.deck(CHAIN_DECK, params), Path(folder) / name, "chain", at,
              title="ring and dividers released with static codes")
    return measure.read_wrdata(Path(folder) / name / "chain.txt", CHAIN_WAVES)


def rising(wave, name, at):
    return measure.edges(wave["time"], wave[name], at.vdd / 2)


def fit_chain(wave, at, start4, start678, ratio=RATIO):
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

    edge_times = [measure.edges(wave["time"], wave["div"], level * at.vdd) for level in (0.1, 0.9)]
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
                power=supply)


def first_quarter(start678, ratio=RATIO):
    """ck4 edge that first sets div after release, from the model's first-edge table at the ratio's modulus."""
    try:
        return model.first_quarter(start678, ratio // 4)
    except ModelError as error:
        raise LoopError(str(error)) from None


def presets_for(count, ratio=RATIO):
    """div4 and div678 start codes that put the first divided edge on ring edge count (1 to ratio)."""
    try:
        return model.presets_for(count, ratio // 4)
    except ModelError as error:
        raise LoopError(str(error)) from None


def trim_end(at, folder, code):
    log = spice.run(spice.deck(spice.ROOT / "benches" / "retimer.sp", {"code": code}),
                    folder, f"trim{code}", at, title=f"retimer at trim {code}")
    return spice.values(log)["ring_delay_s"]


# ---------------------------------------------------------------------------
# numbers of the behavioural ring and dividers, from the model's block fits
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
    modulus: int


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


def behavioural(parameters, coarse, start4, start678, div_edge, ratio=RATIO):
    """The behavioural ring at a coarse code and the dividers at their presets, from the model's parameters.

    The fine curve passes through the model's periods at 0, 32 and 64 units, and each element is the model's
    frequency step at the lock code."""
    select_for(ratio)
    curve = {units: 1 / parameters.ring_period(coarse, units, 0) for units in (0, 32, 64)}
    f0, kfine, kfine2 = quadratic(curve)
    units = lock_units(f0, kfine, kfine2, target_for(ratio))
    whole = int(round(units))
    base = 1 / parameters.ring_period(coarse, whole, 0)
    kprop0 = 1 / parameters.ring_period(coarse, whole, 1) - base
    kprop1 = 1 / parameters.ring_period(coarse, whole, 2) - base
    return Fit(coarse=coarse, units=units, f0=f0, kfine=kfine, kfine2=kfine2, kprop0=kprop0, kprop1=kprop1,
               ring_start=parameters.ring_start, first_extra=parameters.first_extra,
               div4_k0=start4 + 1, div4_tcq=parameters.div4_delay,
               div678_m0=first_quarter(start678, ratio), div678_tcq=parameters.div678_delay,
               div_edge=div_edge, trims=[float(value) for value in parameters.trims],
               start4=start4, start678=start678, modulus=ratio // 4)


def ring_hz(found, units, prop=0):
    """The behavioural ring's frequency at a unit count and prop code."""
    return (found.f0 + found.kfine * units + found.kfine2 * units ** 2
            + found.kprop0 * (prop & 1) + found.kprop1 * ((prop >> 1) & 1))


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
