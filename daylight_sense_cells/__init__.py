"""daylight-sense-cells: SG13G2 layout primitives and an ultra-low-power peak current sensor."""
