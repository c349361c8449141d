"""Measurement, state-table and bench post-processing code of the phaser."""
