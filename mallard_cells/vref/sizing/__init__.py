"""Sizing study of the subthreshold voltage reference."""
