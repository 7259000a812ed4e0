import math

# (order, second tap) for x^order + x^tap + 1
POLYNOMIALS = {7: 6, 15: 14}


def prbs(order, count, seed=1):
    """count bits of PRBS(order); b[n] = b[n - order] xor b[n - tap].

    The seed is the register: bit 0 holds the most recent bit, so the first
    bit out is seed bit (order - 1) xor seed bit (tap - 1).
    """
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS{order} here, only {sorted(POLYNOMIALS)}")
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise TypeError("seed must be an integer")
    mask = (1 << order) - 1
    if not 0 < seed <= mask:
        raise ValueError(f"PRBS{order} seed must be 1 to {mask}, not {seed}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, not {count!r}")

    tap = POLYNOMIALS[order]
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def prbs7(count, seed=1):
    return prbs(7, count, seed)


def prbs15(count, seed=1):
    return prbs(15, count, seed)


def pwl(bits, ui, delay, low, high, edge, per_line=8):
    """PWL source text for a bit stream.

    Bit k holds from delay + k * ui, and a change between bits is a linear
    edge that starts on the bit boundary and lasts edge seconds. The source
    holds the first bit's level from time 0 and the last bit's level after
    the stream. Long streams are split over SPICE continuation lines.
    """
    bits = list(bits)
    if not bits:
        raise ValueError("no bits")
    for bit in bits:
        if isinstance(bit, bool) or bit not in (0, 1):
            raise ValueError(f"bit {bit!r} is not 0 or 1")
    for name, value in (("ui", ui), ("edge", edge)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive time, not {value!r}")
    if edge >= ui:
        raise ValueError(f"edge {edge} s must be shorter than the UI {ui} s")
    if not (math.isfinite(delay) and delay >= 0):
        raise ValueError(f"delay must be zero or more, not {delay!r}")

    level = (low, high)
    points = [(0.0, level[bits[0]])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            start = delay + k * ui
            points.append((start, level[bits[k - 1]]))
            points.append((start + edge, level[bits[k]]))

    text = [f"{t:.6e} {v:.6g}" for t, v in points]
    rows = [" ".join(text[i:i + per_line]) for i in range(0, len(text), per_line)]
    return "pwl(" + "\n+ ".join(rows) + ")"
