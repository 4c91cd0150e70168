"""Characterisation of the cells."""
