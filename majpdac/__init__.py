"""Measurements and link model of the majpdac transmitter."""
