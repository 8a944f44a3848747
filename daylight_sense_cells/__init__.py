"""SG13G2 layout primitives and a peak current sensor."""
