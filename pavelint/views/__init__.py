"""Views of a geom Cell for the tools (Magic .mag, ...)."""
