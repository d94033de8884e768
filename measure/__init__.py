"""Readings of the channel's OUT pulses from transistor bench runs."""
