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
