"""Altsen measurements."""
