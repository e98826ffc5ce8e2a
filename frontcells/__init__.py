"""Analog primitives and the charge-sensitive front end of ibar-frontcells."""
