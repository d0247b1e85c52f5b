"""Measurement code for the kemdelta modulator benches."""
