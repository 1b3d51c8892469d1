"""Production trim of the NEVA-BIAS output."""
