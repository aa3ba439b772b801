"""Tayfin CTLE sizing."""

__version__ = "0.1.0"
