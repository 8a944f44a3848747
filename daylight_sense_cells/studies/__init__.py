"""One-off characterisations of daylight-sense-cells.

Each module is a command that runs a study once, outside CI, and writes
the table under doc/ that the reports quote.
"""
