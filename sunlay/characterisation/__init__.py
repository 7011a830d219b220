"""Characterisation of the blocks: the operating-point study, the trim sweep, the servo's
settling and start-up, calibration's proof and per-bit check, and the mismatch runs. The
blocks' own packages hold parameters and schematics and import nothing from here."""
