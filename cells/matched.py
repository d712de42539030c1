from badtile.mirror import mirror
from badtile.pair import pair

# unit (w, l, nf) in um, then each output's ratio to the input and the input's count of units
MIRRORS = {
    "mirror_1x1": mirror((6.25, 8, 1), [1, 1], input_count=4),
    "mirror_1x2": mirror((36, 8.4, 4), [2]),
    "mirror_1x4": mirror((6.25, 6, 1), [4]),
}

# each side `count` devices of (w, l, nf)
PAIRS = {
    "pair_s": pair(2.5, 1, count=4),
    "pair_m": pair(5, 10, count=4),
    "pair_l": pair(20, 10, 2, count=4),
}

CELLS = {**MIRRORS, **PAIRS}
