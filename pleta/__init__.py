"""Measurements for the PLETA converter benches."""
