"""Shared bench support for wacmd: running ngspice decks and measuring waveforms."""
