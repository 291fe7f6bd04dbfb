"""Sizing, drawing and verification of a 10-bit 1 MS/s SAR ADC on IHP SG13G2."""
