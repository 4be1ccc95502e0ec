"""Arran converter model and measurement code."""
