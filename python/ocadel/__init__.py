"""Ocadel sigma-delta modulator: loop coefficients, measurements and model."""
