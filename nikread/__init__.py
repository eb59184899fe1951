"""Measurement and model code for the nikread read-out."""
