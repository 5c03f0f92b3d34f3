"""Measurement code of the Makring receive mixer."""
