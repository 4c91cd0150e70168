"""wisket: timing models of SG13G2 sequential cells, measured in ngspice."""
