"""One-off studies of daylight-sense-cells."""
