"""Measurements of the cuypll charge-pump PLL, shared by the transistor benches and the loop model."""
