"""Sulvane measurements: INL, switching times and skew, SFDR, ramp steps."""
