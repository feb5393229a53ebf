"""Benches, measurements and models of the YELKA ADPLL."""
