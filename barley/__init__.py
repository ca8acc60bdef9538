"""Measurement and bench support for the barley-pipe converter."""
