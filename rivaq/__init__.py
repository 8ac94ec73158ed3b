"""Measurements and model of the Rivaq SiPM charge channel."""
