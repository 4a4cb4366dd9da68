"""Tacmir measurement code."""
