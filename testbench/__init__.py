"""Deck builder and measurements of the NONA command benches."""
