# ==============================================================================
# bands.py        band choice of the power-up search
# ==============================================================================

TARGET = 4.0e9


def search(frequency_of, target=TARGET):
    """The band that the power-up search chooses, given each band's frequency.

    Bits are tried from the MSB down and kept while the oscillator is fast.
    The final code and the last rejected one are compared, and band 0000 is
    counted when every bit was rejected.
    """
    code, rejected = 0, None
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if frequency_of(trial) > target:
            code = trial
        else:
            rejected = trial
    candidates = [code] + ([rejected] if rejected is not None else [])
    return min(candidates, key=lambda band: abs(frequency_of(band) - target))
