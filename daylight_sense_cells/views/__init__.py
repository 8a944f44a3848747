"""Views made from the layouts: pictures and datasheets."""
