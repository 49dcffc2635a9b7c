"""Magic Tcl layout primitives for SKY130 analog design."""

__version__ = "0.1.0"
