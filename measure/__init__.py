"""Waveform measurements of the NEVA-BIAS benches."""
