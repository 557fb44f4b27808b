"""Measurements shared by benches' post scripts, studies and datasheets."""
