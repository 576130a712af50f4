# Nakvel's error-and-noise model and its measurements.
