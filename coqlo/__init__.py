"""Python side of the Coqlo trimmed oscillator: measurements and bench commands."""
