"""Start levels of the ring and its held band plates"""

# Stage levels that start the ring at once, with stage 0 out of step
RING_LEVELS = {"a0": 0, "a1": 1, "a2": 0, "a3": 1, "b0": 1, "b1": 0, "b2": 1, "b3": 0}

# Where an open band plate settles behind its hold resistor
# The plate follows its node through its capacitor (0.88 of the node's swing)
# and settles with its peak 0.16 V above vdd, where the open switch starts to
# conduct on each peak (deck of the whole loop at tt and band 53, 30 ns).
# A plate started elsewhere pulls the ring's frequency by several hundred ppm
# while it settles with its hold's 4 ns time constant.
PLATE_COUPLING = 0.88
PLATE_PEAK = 0.16


def open_plate(vdd, node):
    """Start level of an open band plate whose node starts at node (V)."""
    return vdd + PLATE_PEAK + PLATE_COUPLING * (node - vdd)
