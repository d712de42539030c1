from badtile.arrays import Capacitor, CapacitorArray, Resistor, ResistorArray
from badtile.magic import Request


def rppd(w, l):
    return Request("rppd", w, l)


# the second resistor over the first: 2, 4 and 15; res_pair_l holds 900 squares, the largest resistor of the bias
RESISTORS = {
    "res_pair_s": ResistorArray(rppd(1, 10), (Resistor("A1", "A2", 2), Resistor("B1", "B2", 4))),
    "res_pair_m": ResistorArray(rppd(1, 20), (Resistor("A1", "A2", 2, "parallel"), Resistor("B1", "B2", 2))),
    "res_pair_l": ResistorArray(rppd(1, 30), (Resistor("A1", "A2", 2), Resistor("B1", "B2", 30))),
}



def cmim(side):
    return Request("cap_cmim", side, side)


# the second cap over the first: 1, 2 and 3; units of about 31 fF, the ring's 65 fF load, and 300 fF of decoupling
CAPACITORS = {
    "cap_pair_s": CapacitorArray(cmim(4.45), (Capacitor("TA", 2), Capacitor("TB", 2))),
    "cap_pair_m": CapacitorArray(cmim(6.55), (Capacitor("TA", 2), Capacitor("TB", 4))),
    "cap_pair_l": CapacitorArray(cmim(14.1), (Capacitor("TA", 2), Capacitor("TB", 6))),
}

CELLS = {**RESISTORS, **CAPACITORS}
