# ---------------------------------------------------------------------------
# regmap.py  addresses and bits of rtl/lickstart_registers.sv that the benches write and read
# ---------------------------------------------------------------------------
CONTROL     = 0               # sel[1:0], standby, recalibrate, manual, self-test
STATUS      = 8               # locked, holdover, alarm, narrow, monitor up, down, done
COARSE      = 10              # the code addresses: a write stores a manual start code, a read gives the live one
UNITS       = 11
TRIM        = 12
PRESETS     = 13              # start678 << 2 | start4
BAND_STEP   = 14
SEQUENCE    = 15              # state[3:0], self-test busy, pass, fail
CODES       = (COARSE, UNITS, TRIM, PRESETS, BAND_STEP)

STANDBY     = 4               # CONTROL bits
RECALIBRATE = 8
MANUAL      = 16
SELFTEST    = 32
LOCKED      = 1               # STATUS bit

TEST_BUSY   = 16              # SEQUENCE bits
TEST_PASS   = 32
TEST_FAIL   = 64
