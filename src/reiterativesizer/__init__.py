"""Sizer, renderer and bench runner for the integrator OTA."""
__version__ = "0.1.0"
