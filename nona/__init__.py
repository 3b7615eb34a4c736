"""NONA channel: the production trim procedure."""
