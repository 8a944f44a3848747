"""Pictures and datasheets of the layouts."""
