"""Measurements used by the cleom benches."""
