"""Measurement code of the Boule SAR ADC: code linearity, bit weights and the whole-converter benches."""
