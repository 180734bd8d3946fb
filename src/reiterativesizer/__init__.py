"""Sizer, renderer and layout generator for the integrator OTA."""
__version__ = "0.1.0"
