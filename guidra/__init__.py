"""SKY130 analog layout primitives and the fdota amplifier built from them."""

__version__ = "0.1.0"
