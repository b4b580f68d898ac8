"""Robust sizing of the sanderling ring, DAC currents and mirror ratio."""
