"""Errors of odcw."""


class OdcwError(Exception):
    """Base of every error that odcw reports to the user."""


class ConfigError(OdcwError):
    """A missing or garbled corners.yaml, cellset.yaml or netlist, or an unknown corner."""


class SearchError(OdcwError):
    """A bracket that does not bracket after its counted widenings, or a search out of rounds."""


class CharError(OdcwError):
    """A cell-corner that could not be characterised; its Liberty file is not written."""
