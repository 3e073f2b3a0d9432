"""Pufcyc measurement code for the benches' post scripts."""
