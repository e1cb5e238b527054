"""SG13G2 layout primitives and mixer blocks"""

__version__ = "0.1.0"
