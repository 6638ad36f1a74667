# ---------------------------------------------------------------------------
# benches  block bench drivers
# ---------------------------------------------------------------------------

# Highest ring frequency at each corner, every bank unit off, about 5 % above
# the ring bench's f_high (9.06, 11.90 and 14.84 GHz at ss, tt and ff). The band
# search runs the ring there, so div4 must divide at it and cntfe must count a
# quarter of it.
RING_HIGHEST_HZ = {"tt": 12.5e9, "ss": 9.5e9, "ff": 15.5e9}
