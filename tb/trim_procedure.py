# ==========================================================================
# tb/trim_procedure.py: the production trim procedure of the datasheet, section 6
# ==========================================================================
# dut.write(code) drives TRIM[6:0] and TRIM_S from a signed code (TRIM_S = 1 for a negative code);
# dut.read() starts the offset reader and returns its count, ups - downs over 16,383 cycles.
# A positive code moves ota1's offset up, so a positive count asks for negative codes.
MAG_BITS  = 7
CODE_MAX  = 2 ** MAG_BITS - 1
SUM_READS = 8     # reads summed for each candidate of the final ranking
WALK_MAX  = 6     # codes walked past the bit search's result, at most


def sign(x):
    return (x > 0) - (x < 0)


def bit_search(dut):
    """Steps 3 and 4: the sign from the count at code 0, then the seven magnitude bits from the MSB,
    one read each: a bit is kept while the count keeps the first count's sign. Returns the code."""
    dut.write(0)
    c0 = dut.read()
    if c0 == 0:
        raise ValueError("a count over an odd number of cycles cannot be 0")
    s = -sign(c0)
    m = 0
    for k in range(MAG_BITS - 1, -1, -1):
        trial = m + (1 << k)
        dut.write(s * trial)
        if sign(dut.read()) == sign(c0):
            m = trial
    return s * m


def summed(dut, code):
    """The sum of SUM_READS reads at code, back to back with the code unchanged."""
    dut.write(code)
    return sum(dut.read() for _ in range(SUM_READS))


def rank(totals, lo, hi):
    """Of two codes with their summed counts, the one with the smaller |count|; a tie keeps the
    smaller magnitude, which holds less trim current and so drifts less with temperature."""
    return min((lo, hi), key=lambda c: (abs(totals[c]), abs(c), c))


def calibrate(dut):
    """The whole procedure; returns the code to store. Step 5: from the bit search's code, walk
    one code at a time towards zero summed count until two neighbours' sums have opposite signs
    (or one is 0), and keep the one with the smaller |sum|."""
    code = bit_search(dut)
    totals = {code: summed(dut, code)}
    if totals[code] == 0:
        return code
    step = -sign(totals[code])
    for _ in range(WALK_MAX):
        nxt = code + step
        if abs(nxt) > CODE_MAX:
            return code
        totals[nxt] = summed(dut, nxt)
        if totals[nxt] == 0:
            return nxt
        if sign(totals[nxt]) != sign(totals[code]):
            return rank(totals, code, nxt)
        code = nxt
    return code
