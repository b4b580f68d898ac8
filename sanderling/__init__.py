"""Measurements, trim searches and sign-off post-processing for Sanderling-clock."""
