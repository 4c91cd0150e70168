"""Coupled RC nets: layer RC, the net writer and its checks."""
