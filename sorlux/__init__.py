"""Bench measurements and simulation helpers of the sorlux-rx receiver."""
