"""puctapline design scripts and measurements."""
