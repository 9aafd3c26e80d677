"""Baseband model of howler-rx: its parameters from block runs, and its gain against the transistors'."""
