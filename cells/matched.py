from badtile.mirror import mirror
from badtile.pair import pair

# unit (w, l, nf) in um; the input is two units, each output its ratio times that
MIRRORS = {
    "mirror_1x1": mirror((12.5, 8, 2), [1, 1]),
    "mirror_1x2": mirror((36, 8.4, 4), [2]),
    "mirror_1x4": mirror((6.25, 4, 1), [4]),
}

# each side `count` devices of (w, l, nf)
PAIRS = {
    "pair_s": pair(5, 1),
    "pair_m": pair(10, 10),
    "pair_l": pair(20, 10, 2, count=4),
}

CELLS = {**MIRRORS, **PAIRS}
