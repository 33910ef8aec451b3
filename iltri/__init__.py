"""Iltri: an open cell library for IHP SG13G2 (Iltri specification)."""
