# ---------------------------------------------------------------------------
# cntfe.py  Johnson counter front end bench driver
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from lickstart import spice
from lickstart.benches import RING_HIGHEST_HZ

DECK = spice.ROOT / "benches" / "cntfe.sp"
BITS = 8
FREE_EDGES = 20
F_USE = 2e9

# The state farthest from the count: the vote brings it in on edge 13.
STRAY = 0x4d


@dataclass(frozen=True)
class Result:
    words: list          # count[7:0] before the first edge, then after each free edge
    word_in_clear: int
    word_resumed: int
    clear_s: float
    power_w: float


def johnson(index):
    """count[7:0] after index edges from the cleared state."""
    index %= 2 * BITS
    if index <= BITS:
        return (1 << index) - 1
    return (0xff << (index - BITS)) & 0xff


def next_word(word):
    """count[7:0] one edge on: stage 0 takes not count7, stage 1 the vote, the others shift."""
    bits = [word >> index & 1 for index in range(BITS)]
    vote = int(bits[0] + bits[1] + 1 - bits[4] >= 2)
    return (word << 1) & 0xfc | vote << 1 | 1 - bits[7]


def stray_words(start, edges=FREE_EDGES):
    """count[7:0] from start before the first edge, then after each edge."""
    words = [start]
    for _ in range(edges):
        words.append(next_word(words[-1]))
    return words


def sampled_word(figures, tag):
    if "vdd_v" not in figures:
        raise spice.SimulationError("no supply sample vdd_v in the log")
    word = 0
    for bit in range(BITS):
        key = f"{tag}_v{bit}"
        if key not in figures:
            raise spice.SimulationError(f"no sample {key} in the log")
        word |= int(figures[key] > figures["vdd_v"] / 2) << bit
    return word


def body(fck, stray=None):
    """The deck at fck; with stray, the first clear is skipped and the counter starts from that word."""
    text = DECK.read_text()
    if text.startswith("*"):
        text = text.split("\n", 1)[1]
    text = re.sub(r"(?im)^\.end\s*$", "", text)
    lines = [f".param fck={fck}", f".param nfree={FREE_EDGES}", ".meas tran vdd_v param='vdd'"]

    # ck4 rests low until the first edge, so each stage holds its qb as set
    if stray is not None:
        if stray not in range(1 << BITS):
            raise ValueError(f"{stray} is not an {BITS}-bit word")
        lines.append(".param clr0=0")
        lines.append(".ic " + " ".join(f"v(xdut.q{bit}b)={{{1 - (stray >> bit & 1)}*vdd}}" for bit in range(BITS)))

    # every output just before the first edge and after each edge
    for edge in range(FREE_EDGES + 1):
        time = f"tck0+({edge}-1+0.3)*tper" if edge else "tck0-0.2*tper"
        lines += [f".meas tran e{edge}_v{bit} find v(count{bit}) at={{{time}}}" for bit in range(BITS)]
    lines += [f".meas tran clear_v{bit} find v(count{bit}) at={{tclr2-0.1*tper}}" for bit in range(BITS)]
    lines += [f".meas tran resumed_v{bit} find v(count{bit}) at={{tstop-0.05*tper}}" for bit in range(BITS)]
    return text + "\n".join(lines) + "\n"


def fastest(at):
    """ck4 at the ring's highest frequency at this corner."""
    if at.name not in RING_HIGHEST_HZ:
        raise spice.SimulationError(f"no highest ring frequency is set for corner {at.name}")
    return RING_HIGHEST_HZ[at.name] / 4


def measure(at, folder, fck=F_USE, stray=None):
    name = f"cntfe_{fck / 1e9:g}ghz" + ("" if stray is None else f"_from_{stray:02x}")
    figures = spice.values(spice.run(body(fck, stray), folder, name, at))
    words = [sampled_word(figures, f"e{edge}") for edge in range(FREE_EDGES + 1)]
    missing = [key for key in ("clear_ps", "power_mw") if key not in figures]
    if missing:
        raise spice.SimulationError(f"{name}: no figure {missing[0]} in the log")
    return Result(words, sampled_word(figures, "clear"), sampled_word(figures, "resumed"),
                  figures["clear_ps"] * 1e-12, figures["power_mw"] * 1e-3)


def counts_right(result):
    return len(result.words) == FREE_EDGES + 1 and all(word == johnson(edge) for edge, word in enumerate(result.words))


def recovers_right(result, stray):
    return result.words == stray_words(stray)


def clears_right(result):
    return result.words[0] == 0 and result.word_in_clear == 0 and result.word_resumed == johnson(3)


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="cntfe count sequence, clear and power at a corner")
    spice.corner_options(parser)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    args = parser.parse_args(argv)
    try:
        at = spice.corner(args.corner, args.at)
        highest = fastest(at)
        nominal = measure(at, args.out)
        fast = measure(at, args.out, highest)
        recovery = measure(at, args.out, F_USE, STRAY)
    except (spice.SimulationError, OSError) as error:
        print(f"cntfe: {error}", file=sys.stderr)
        return 1
    figures = {
        "counts_ok": int(counts_right(nominal)),
        "clear_ok": int(clears_right(nominal)),
        "clear_ps": nominal.clear_s * 1e12,
        "power_mw": nominal.power_w * 1e3,
        "f_max_ghz": highest / 1e9,
        "counts_max_ok": int(counts_right(fast) and clears_right(fast)),
        "recovers_ok": int(recovers_right(recovery, STRAY)),
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
