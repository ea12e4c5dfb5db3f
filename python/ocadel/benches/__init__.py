"""Command benches, one module each."""
