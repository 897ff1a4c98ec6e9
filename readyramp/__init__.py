"""ready-ramp: sizing tool for current-mode relaxation oscillators."""

__version__ = "0.1.0"
