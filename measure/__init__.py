"""Measurement code of the wold-tx benches."""
