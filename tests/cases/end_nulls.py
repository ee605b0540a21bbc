# ============================================================================
# end_nulls.py   signed IM2 of a draw whose null lies next to code 31
# ============================================================================

# ff_cold sample 79190002 of `signoff sim signoff/im2buf.toml twotone --corner
# ff_cold --samples 10 --seed 7919`, extracted with wire resistance. The search
# of that run stopped at the axis check of code 31. Codes 0 and 26 to 31 were
# then run one at a time with `search.py --code` on the run's own header and
# cells. The null lies between codes 28 and 29, and near it the quadrature
# part is larger than the signed IM2.

import math

# code: (im2_signed, quadrature), of the 21 MHz tone
FF_COLD_79190002 = {
    0:  (-6.73407e-3, 1.55348e-4),
    26: (-4.82072e-4, 1.94511e-4),
    27: (-2.97122e-4, 1.99497e-4),
    28: (-1.15310e-4, 2.04970e-4),
    29: (6.58501e-5,  2.10938e-4),
    30: (2.38796e-4,  2.17356e-4),
    31: (4.16844e-4,  2.24311e-4),
}


def _between(table, code):
    codes = sorted(table)
    if code in table:
        return table[code]
    low = max(known for known in codes if known < code)
    high = min(known for known in codes if known > code)
    share = (code - low) / (high - low)
    return tuple(a + share * (b - a) for a, b in zip(table[low], table[high]))


def figures(signed, quadrature):
    return {"im2_signed": signed, "quadrature": quadrature,
            "im2_dbc": 20 * math.log10(math.hypot(signed, quadrature))}


def top_end(code):
    """The measured draw, straight between the measured codes 0 and 26."""
    return figures(*_between(FF_COLD_79190002, code))


def bottom_end(code):
    """Its mirror, with the null between codes 2 and 3 and the signed IM2 falling."""
    return figures(*_between(FF_COLD_79190002, 31 - code))
