"""Pufcyc measurement code: ngspice raw files and the settling finder, used by the benches' post scripts."""
