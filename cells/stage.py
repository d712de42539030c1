from badtile.starved import sizes

# (w, l, nf) in um; stage_m holds the ring's sizes, stage_s and stage_l bracket them
STAGES = {
    "stage_s": sizes(starve_p=(8, 2, 1), invert_p=(4, 1, 1), invert_n=(2, 1, 1), starve_n=(4, 2, 1)),
    "stage_m": sizes(starve_p=(40, 4, 2), invert_p=(14, 0.45, 1), invert_n=(5, 0.45, 1), starve_n=(14, 4, 1)),
    "stage_l": sizes(starve_p=(80, 4, 4), invert_p=(28, 0.45, 2), invert_n=(10, 0.45, 2), starve_n=(28, 4, 2)),
}
