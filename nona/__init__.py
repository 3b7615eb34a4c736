"""NONA channel: production trim procedure and the measurements of its testbenches."""
