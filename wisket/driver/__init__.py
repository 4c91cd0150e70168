"""Models of the Q pins as drivers."""
