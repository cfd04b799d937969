# ----------------------------------------------------------------------
# waves.py   pulse trains for the measurement tests
# ----------------------------------------------------------------------
import numpy as np


def pulses(time, edges, volts, edge=20e-12):
    """0 to volts level with straight edges at each (rise, fall) pair."""
    level = np.zeros_like(time)
    for rise, fall in edges:
        level += volts * (np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1))
    return level
