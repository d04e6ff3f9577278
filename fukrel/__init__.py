"""Fukrel sizing tool."""
