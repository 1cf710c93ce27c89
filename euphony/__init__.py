"""euphony-phase in Python: the measurements of the phase outputs, the block runs and the ring model."""
