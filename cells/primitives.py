from badtile.magic import Request
from badtile.testcells import DeviceCell, PassiveCell, RingCell, RouteCell


def nmos(w, l, nf=1):
    return Request("sg13_hv_nmos", w, l, nf)


def pmos(w, l, nf=1):
    return Request("sg13_hv_pmos", w, l, nf)


# minimum length (each kind's own), a long device, and four fingers or more
DEVICES = {
    "dev_n_min": DeviceCell(nmos(2, 0.45)),
    "dev_n_long": DeviceCell(nmos(4, 5)),
    "dev_n_fingers": DeviceCell(nmos(16, 1, 4)),
    "dev_p_min": DeviceCell(pmos(4, 0.4)),
    "dev_p_long": DeviceCell(pmos(8, 5)),
    "dev_p_fingers": DeviceCell(pmos(24, 1, 6)),
}

# ring width in nm; one, two and four devices inside
RINGS = {
    "ring_ptap_s": RingCell(nmos(2, 1), 1, 360),
    "ring_ptap_m": RingCell(nmos(6, 2, 2), 2, 500),
    "ring_ptap_l": RingCell(nmos(10, 2, 2), 4, 1000),
    "ring_ntap_s": RingCell(pmos(4, 1), 1, 360),
    "ring_ntap_m": RingCell(pmos(12, 2, 2), 2, 500),
    "ring_ntap_l": RingCell(pmos(20, 2, 2), 4, 1000),
}

# route length in nm between the two devices
ROUTES = {
    "route_m2": RouteCell(nmos(2, 0.45), 2, 10000),
    "route_m3": RouteCell(nmos(2, 0.45), 3, 40000),
    "route_m4": RouteCell(nmos(2, 0.45), 4, 100000),
}

# rppd at its narrowest width, a plain unit and a wide long one; cap_cmim from its smallest to its largest side
PASSIVES = {
    "dev_rppd_narrow": PassiveCell(Request("rppd", 0.5, 5)),
    "dev_rppd_unit": PassiveCell(Request("rppd", 1, 10)),
    "dev_rppd_wide": PassiveCell(Request("rppd", 2, 40)),
    "dev_cmim_min": PassiveCell(Request("cap_cmim", 2, 2)),
    "dev_cmim_load": PassiveCell(Request("cap_cmim", 6.55, 6.55)),
    "dev_cmim_max": PassiveCell(Request("cap_cmim", 30, 30)),
}

CELLS = {**DEVICES, **RINGS, **ROUTES, **PASSIVES}
