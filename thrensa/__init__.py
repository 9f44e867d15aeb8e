"""Thrensa column sample-and-hold: design scripts and production trim."""
