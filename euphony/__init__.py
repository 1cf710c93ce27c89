"""Measurements of the euphony-phase oscillator's outputs."""
