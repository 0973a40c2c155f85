"""Benches: each is a pure Jinja2 template of (DUT netlist, condition point); Python iterates."""
