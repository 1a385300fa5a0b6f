"""Botbuf measurements."""
