"""Measurement helpers for the reuse-window benches."""
