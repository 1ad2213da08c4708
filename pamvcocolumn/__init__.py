"""Measurements, trim and model of the pamvcocolumn column readout."""
