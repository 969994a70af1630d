"""Sizing tools of the BioIsoLink receiver."""
