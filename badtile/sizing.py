"""Hand model of a current-starved stage: edge delay from stage current and node capacitance.

An edge moves its output node through VDD - V_release at the stage current, where V_release is the
input level at which the inverter device of the other side lets go of the node. The node carries the
load and the net capacitance of the inverter devices, which is less than their junction and overlap
capacitance because the starving devices' drain node shares its charge with the output as the edge starts.

The three constants were fitted by least worst error to the stage bench (xschem/benches/stage.sch) on
schematic netlists of stage_s, stage_m and stage_l at the five corners, outside CI; the worst error
there was 12 %. Sign-off holds the model to the same bench on extracted netlists.
"""

RELEASE_RISE_V = 1.37
RELEASE_FALL_V = 1.02
DEVICE_F_PER_UM = 0.48e-15


def node_capacitance(stage, load):
    """Load plus what the stage's inverter devices add to their output, in F."""
    if load < 0:
        raise ValueError(f"load capacitance {load} F is negative")
    return load + DEVICE_F_PER_UM * (stage.invert_p.w + stage.invert_n.w)


def edge_delay(capacitance, current, vdd, release):
    if current <= 0:
        raise ValueError(f"stage current {current} A must be positive")
    if capacitance <= 0:
        raise ValueError(f"node capacitance {capacitance} F must be positive")
    swing = vdd - release
    if swing <= 0:
        raise ValueError(f"supply {vdd} V is at or below the release level {release} V")
    return capacitance * swing / current


def stage_delays(stage, current, load, vdd):
    """(rising, falling) output delay in s, input mid-rail to output mid-rail."""
    capacitance = node_capacitance(stage, load)
    return (
        edge_delay(capacitance, current, vdd, RELEASE_RISE_V),
        edge_delay(capacitance, current, vdd, RELEASE_FALL_V),
    )


def ring_frequency(rise, fall, stages=5):
    """Frequency of a ring of `stages` inverting stages, each with the given edge delays."""
    if stages < 3 or stages % 2 == 0:
        raise ValueError(f"a ring needs an odd number of stages, three or more, not {stages}")
    return 1.0 / (stages * (rise + fall))
