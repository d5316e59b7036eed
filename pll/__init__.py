"""Clock source measurements."""
