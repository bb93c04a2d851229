"""ward-stack characteriser."""
