"""Measurement code for arbringswitch benches."""
