"""Measurements of the Legook transmitter benches."""
