"""gm/ID sizing of low-noise audio gain stages on SKY130."""

__version__ = "0.1.0"
