# ==========================================================================
# tb/trim_procedure.py: the production trim procedure of the datasheet, section 6
# ==========================================================================
# dut.write(code) drives TRIM[6:0] and TRIM_S from a signed code (TRIM_S = 1 for a negative code);
# dut.read() starts the offset reader and returns its count, ups - downs over 16,383 cycles.
# A positive code moves ota1's offset up, so a positive count asks for negative codes.
MAG_BITS  = 7
CODE_MAX  = 2 ** MAG_BITS - 1


def sign(x):
    return (x > 0) - (x < 0)


def calibrate(dut):
    """The whole procedure; returns the code to store. Step 3: the bit search's code and its two
    neighbours, one read each; the smallest |count| is kept, a tie keeping the bit search's code."""
    dut.write(0)
    c0 = dut.read()
    if c0 == 0:
        raise ValueError("a count over an odd number of cycles cannot be 0")
    s = -sign(c0)
    m, cm = 0, c0
    for k in range(MAG_BITS - 1, -1, -1):
        trial = m + (1 << k)
        dut.write(s * trial)
        c = dut.read()
        if sign(c) == sign(c0):
            m, cm = trial, c
    best, best_abs = s * m, abs(cm)
    for n in (m - 1, m + 1):
        if 0 <= n <= CODE_MAX:
            dut.write(s * n)
            c = dut.read()
            if abs(c) < best_abs:
                best, best_abs = s * n, abs(c)
    return best
