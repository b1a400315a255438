"""Sizing tool and array compiler for low-current segmented current-steering DACs."""
