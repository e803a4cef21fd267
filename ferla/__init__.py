"""FERLA measurement and model code."""
