from badtile.starved import sizes

# (w, l, nf) in um; stage_m holds the ring's sizes, stage_s (the feasibility sizes) and stage_l bracket them
CELLS = {
    "stage_s": sizes(starve_p=(8, 2, 1), invert_p=(4, 1, 1), invert_n=(2, 1, 1), starve_n=(4, 2, 1)),
    "stage_m": sizes(starve_p=(48, 4, 6), invert_p=(16.5, 0.45, 2), invert_n=(7.5, 0.45, 1), starve_n=(22, 4, 4)),
    "stage_l": sizes(starve_p=(64, 5, 8), invert_p=(24, 0.5, 3), invert_n=(10, 0.5, 2), starve_n=(30, 5, 3)),
}
