"""ngspice sessions, deck templates, stimulus and measurements."""
