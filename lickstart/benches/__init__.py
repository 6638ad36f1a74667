# ---------------------------------------------------------------------------
# benches  block bench drivers
# ---------------------------------------------------------------------------

# Highest ring frequency at each corner, every bank unit off, with margin over
# the ring's planned top (8.4 to 9, 11 to 12 and 13.5 to 14.5 GHz). The band
# search runs the ring there, so div4 must divide at it and cntfe must count a
# quarter of it. Change it here once the ring's own figures are final.
RING_HIGHEST_HZ = {"tt": 12.5e9, "ss": 9.5e9, "ff": 15e9}
