"""Measurements of the lowpass benches."""
